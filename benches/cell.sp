NVTCAM cell testbench
* One column of eight cells with their MTJs, the column driver, a row driver, the timing block and
* a one-seventeenth slice of the footer, so each cell sees the drops of a full-array search with
* every key bit 1. Column A runs with feedback, column B holds VF at its start value. Two searches
* (key 1, then key 0) run over the stored values 0 1 X 0 1 X 1 0.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2
.include ../spice/mtj_bench.sp
.include ../spice/cell.sp
.include ../spice/column_driver.sp
.include ../spice/row_driver.sp
.include ../spice/timing.sp
.include ../spice/match_sense.sp

* stored value per row (0, 1 or X) as MTJ start states (1 = high)
.param b1_0=0 b2_0=1 b1_1=1 b2_1=0 b1_2=1 b2_2=1 b1_3=0 b2_3=1
.param b1_4=1 b2_4=0 b1_5=1 b2_5=1 b1_6=1 b2_6=0 b1_7=0 b2_7=1

* footer slice, one seventeenth of the sleep switch footer
.param footer_w=3000u

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* inputs through 300 Ohm with 60 ps edges
* key 1 from 2 ns, search at 3 ns; key 0 from 10 ns, search at 11 ns
VSRCH SRCH_S 0 pwl(0 0 3n 0 3.06n {vdd} 8n {vdd} 8.06n 0 11n 0 11.06n {vdd} 16n {vdd} 16.06n 0)
VD1 D1_S 0 pwl(0 0 2n 0 2.06n {vdd} 9n {vdd} 9.06n 0)
VD0 D0_S 0 pwl(0 0 10n 0 10.06n {vdd} 17n {vdd} 17.06n 0)
VACT ACT_S 0 {vdd}
RSRCH SRCH_S SRCH 300
RD1 D1_S D1 300
RD0 D0_S D0 300
RACT ACT_S ACT 300

.subckt column_bench SRCH ACT D1 D0 VDD VSS
* window timing, loaded as in the core
* Timing and row drivers serve the whole array, so their current returns through a full
* footer of its own and only each column's share passes its slice.
XT SRCH PRE_B EVAL BOOST FBE_IN VDD VSSG VSS timing
XFG VSSG VDD VSS VSS sg13_hv_nmos w={footer_w} l=0.45u ng=300
XWE EVAL VSS cparasitic c=230f
XWB BOOST VSS cparasitic c=140f
XWF FBE_IN VSS cparasitic c=140f
XWP PRE_B VSS cparasitic c=20f

* In a search every row is driven alike, so one row driver serves the word lines of both
* columns' eight cells, which with one more cell of load make up the 17 cells of a row.
XR0 ACT VSS VSS VSS BOOST FBE_IN WLP_B WLN WWL WWL_B FBE VDD VSSG VSS row_driver
XL0 WLP_B WLN WWL WWL_B FBE VDD VSS row_load

* column A with feedback, column B with FBE held low
XA EVAL PRE_B D1 D0 WLP_B WLN WWL WWL_B FBE VDD VSS column
XB EVAL PRE_B D1 D0 WLP_B WLN WWL WWL_B VSS VDD VSS column
.ends column_bench

* one column: driver, footer slice, eight cells with their MTJs and match-line sense
.subckt column EVAL PRE_B D1 D0 WLP_B WLN WWL WWL_B FBE VDD VSS
XD EVAL VSS VSS D1 D0 SL SLB WBL VDD VSSA VSS column_driver
XWSL SL VSS cparasitic c=10f
XWSLB SLB VSS cparasitic c=10f
XWWBL WBL VSS cparasitic c=10f
XF VSSA VDD VSS VSS sg13_hv_nmos w={footer_w/17} l=0.45u ng=20
XC0 SL SLB WBL WLP_B WLN WWL WWL_B FBE ML0 B1T0 MID0 B2T0 VDD VSSA VSS cell
XC1 SL SLB WBL WLP_B WLN WWL WWL_B FBE ML1 B1T1 MID1 B2T1 VDD VSSA VSS cell
XC2 SL SLB WBL WLP_B WLN WWL WWL_B FBE ML2 B1T2 MID2 B2T2 VDD VSSA VSS cell
XC3 SL SLB WBL WLP_B WLN WWL WWL_B FBE ML3 B1T3 MID3 B2T3 VDD VSSA VSS cell
XC4 SL SLB WBL WLP_B WLN WWL WWL_B FBE ML4 B1T4 MID4 B2T4 VDD VSSA VSS cell
XC5 SL SLB WBL WLP_B WLN WWL WWL_B FBE ML5 B1T5 MID5 B2T5 VDD VSSA VSS cell
XC6 SL SLB WBL WLP_B WLN WWL WWL_B FBE ML6 B1T6 MID6 B2T6 VDD VSSA VSS cell
XC7 SL SLB WBL WLP_B WLN WWL WWL_B FBE ML7 B1T7 MID7 B2T7 VDD VSSA VSS cell
N10 B1T0 MID0 mtj_bench start_high={b1_0}
N20 MID0 B2T0 mtj_bench start_high={b2_0}
N11 B1T1 MID1 mtj_bench start_high={b1_1}
N21 MID1 B2T1 mtj_bench start_high={b2_1}
N12 B1T2 MID2 mtj_bench start_high={b1_2}
N22 MID2 B2T2 mtj_bench start_high={b2_2}
N13 B1T3 MID3 mtj_bench start_high={b1_3}
N23 MID3 B2T3 mtj_bench start_high={b2_3}
N14 B1T4 MID4 mtj_bench start_high={b1_4}
N24 MID4 B2T4 mtj_bench start_high={b2_4}
N15 B1T5 MID5 mtj_bench start_high={b1_5}
N25 MID5 B2T5 mtj_bench start_high={b2_5}
N16 B1T6 MID6 mtj_bench start_high={b1_6}
N26 MID6 B2T6 mtj_bench start_high={b2_6}
N17 B1T7 MID7 mtj_bench start_high={b1_7}
N27 MID7 B2T7 mtj_bench start_high={b2_7}
XS0 ML0 PRE_B MISS0 VDD VSSA VSS match_sense
XS1 ML1 PRE_B MISS1 VDD VSSA VSS match_sense
XS2 ML2 PRE_B MISS2 VDD VSSA VSS match_sense
XS3 ML3 PRE_B MISS3 VDD VSSA VSS match_sense
XS4 ML4 PRE_B MISS4 VDD VSSA VSS match_sense
XS5 ML5 PRE_B MISS5 VDD VSSA VSS match_sense
XS6 ML6 PRE_B MISS6 VDD VSSA VSS match_sense
XS7 ML7 PRE_B MISS7 VDD VSSA VSS match_sense
.ends column

* gate loads of the seventeenth cell of the row, and the row wires
.subckt row_load WLP_B WLN WWL WWL_B FBE VDD VSS
XT1 VDD WLP_B VDD VDD sg13_lv_pmos w=2u l=0.13u
XT2 VSS WLN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XTGN VSS WWL VSS VSS sg13_lv_nmos w=1u l=0.13u
XTGP VDD WWL_B VDD VDD sg13_lv_pmos w=2u l=0.13u
XFN VSS FBE VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=9
XFP VDD FBE VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=9
XW1 WLP_B VSS cparasitic c=17f
XW2 WLN VSS cparasitic c=17f
XW3 WWL VSS cparasitic c=17f
XW4 WWL_B VSS cparasitic c=17f
XW5 FBE VSS cparasitic c=17f
.ends row_load


XBENCH SRCH ACT D1 D0 VDD VSS column_bench

.control
set num_threads=1
save v(vdd) v(xbench.eval) v(xbench.eval) v(xbench.xa.sl) v(xbench.xa.slb) v(xbench.xb.sl) v(xbench.xb.slb)
+ v(xbench.xa.mid0) v(xbench.xa.mid1) v(xbench.xa.mid2) v(xbench.xa.mid3) v(xbench.xa.mid4) v(xbench.xa.mid5) v(xbench.xa.mid6) v(xbench.xa.mid7)
+ v(xbench.xb.mid0) v(xbench.xb.mid1) v(xbench.xb.mid2) v(xbench.xb.mid3) v(xbench.xb.mid4) v(xbench.xb.mid5) v(xbench.xb.mid6) v(xbench.xb.mid7)
+ v(xbench.xa.xc0.x1) v(xbench.xa.xc1.x1) v(xbench.xa.xc2.x1) v(xbench.xa.xc3.x1) v(xbench.xa.xc4.x1) v(xbench.xa.xc5.x1) v(xbench.xa.xc6.x1) v(xbench.xa.xc7.x1)
+ v(xbench.xa.sl) v(xbench.xa.slb) v(xbench.xa.vssa)
+ v(xbench.wln) v(xbench.wlp_b)
tran 20p 18n

* sample every level as the search line starts to fall, where the cell's window ends
let supply = vecmax(v(vdd))
let half = supply / 2
let late = 0.95 * supply
meas tran a1_0 find v(xbench.xa.mid0) when v(xbench.xa.sl)=$&late fall=1
meas tran a1_1 find v(xbench.xa.mid1) when v(xbench.xa.sl)=$&late fall=1
meas tran a1_2 find v(xbench.xa.mid2) when v(xbench.xa.sl)=$&late fall=1
meas tran a1_3 find v(xbench.xa.mid3) when v(xbench.xa.sl)=$&late fall=1
meas tran a1_4 find v(xbench.xa.mid4) when v(xbench.xa.sl)=$&late fall=1
meas tran a1_5 find v(xbench.xa.mid5) when v(xbench.xa.sl)=$&late fall=1
meas tran a1_6 find v(xbench.xa.mid6) when v(xbench.xa.sl)=$&late fall=1
meas tran a1_7 find v(xbench.xa.mid7) when v(xbench.xa.sl)=$&late fall=1
meas tran a0_0 find v(xbench.xa.mid0) when v(xbench.xa.slb)=$&late fall=1
meas tran a0_1 find v(xbench.xa.mid1) when v(xbench.xa.slb)=$&late fall=1
meas tran a0_2 find v(xbench.xa.mid2) when v(xbench.xa.slb)=$&late fall=1
meas tran a0_3 find v(xbench.xa.mid3) when v(xbench.xa.slb)=$&late fall=1
meas tran a0_4 find v(xbench.xa.mid4) when v(xbench.xa.slb)=$&late fall=1
meas tran a0_5 find v(xbench.xa.mid5) when v(xbench.xa.slb)=$&late fall=1
meas tran a0_6 find v(xbench.xa.mid6) when v(xbench.xa.slb)=$&late fall=1
meas tran a0_7 find v(xbench.xa.mid7) when v(xbench.xa.slb)=$&late fall=1
meas tran b1_0 find v(xbench.xb.mid0) when v(xbench.xb.sl)=$&late fall=1
meas tran b1_1 find v(xbench.xb.mid1) when v(xbench.xb.sl)=$&late fall=1
meas tran b1_2 find v(xbench.xb.mid2) when v(xbench.xb.sl)=$&late fall=1
meas tran b1_3 find v(xbench.xb.mid3) when v(xbench.xb.sl)=$&late fall=1
meas tran b1_4 find v(xbench.xb.mid4) when v(xbench.xb.sl)=$&late fall=1
meas tran b1_5 find v(xbench.xb.mid5) when v(xbench.xb.sl)=$&late fall=1
meas tran b1_6 find v(xbench.xb.mid6) when v(xbench.xb.sl)=$&late fall=1
meas tran b1_7 find v(xbench.xb.mid7) when v(xbench.xb.sl)=$&late fall=1
meas tran b0_0 find v(xbench.xb.mid0) when v(xbench.xb.slb)=$&late fall=1
meas tran b0_1 find v(xbench.xb.mid1) when v(xbench.xb.slb)=$&late fall=1
meas tran b0_2 find v(xbench.xb.mid2) when v(xbench.xb.slb)=$&late fall=1
meas tran b0_3 find v(xbench.xb.mid3) when v(xbench.xb.slb)=$&late fall=1
meas tran b0_4 find v(xbench.xb.mid4) when v(xbench.xb.slb)=$&late fall=1
meas tran b0_5 find v(xbench.xb.mid5) when v(xbench.xb.slb)=$&late fall=1
meas tran b0_6 find v(xbench.xb.mid6) when v(xbench.xb.slb)=$&late fall=1
meas tran b0_7 find v(xbench.xb.mid7) when v(xbench.xb.slb)=$&late fall=1

* decisions at INV1's output
meas tran x1_0 find v(xbench.xa.xc0.x1) when v(xbench.xa.sl)=$&late fall=1
meas tran x1_1 find v(xbench.xa.xc1.x1) when v(xbench.xa.sl)=$&late fall=1
meas tran x1_2 find v(xbench.xa.xc2.x1) when v(xbench.xa.sl)=$&late fall=1
meas tran x1_3 find v(xbench.xa.xc3.x1) when v(xbench.xa.sl)=$&late fall=1
meas tran x1_4 find v(xbench.xa.xc4.x1) when v(xbench.xa.sl)=$&late fall=1
meas tran x1_5 find v(xbench.xa.xc5.x1) when v(xbench.xa.sl)=$&late fall=1
meas tran x1_6 find v(xbench.xa.xc6.x1) when v(xbench.xa.sl)=$&late fall=1
meas tran x1_7 find v(xbench.xa.xc7.x1) when v(xbench.xa.sl)=$&late fall=1
meas tran x0_0 find v(xbench.xa.xc0.x1) when v(xbench.xa.slb)=$&late fall=1
meas tran x0_1 find v(xbench.xa.xc1.x1) when v(xbench.xa.slb)=$&late fall=1
meas tran x0_2 find v(xbench.xa.xc2.x1) when v(xbench.xa.slb)=$&late fall=1
meas tran x0_3 find v(xbench.xa.xc3.x1) when v(xbench.xa.slb)=$&late fall=1
meas tran x0_4 find v(xbench.xa.xc4.x1) when v(xbench.xa.slb)=$&late fall=1
meas tran x0_5 find v(xbench.xa.xc5.x1) when v(xbench.xa.slb)=$&late fall=1
meas tran x0_6 find v(xbench.xa.xc6.x1) when v(xbench.xa.slb)=$&late fall=1
meas tran x0_7 find v(xbench.xa.xc7.x1) when v(xbench.xa.slb)=$&late fall=1

* window and drops
meas tran window_ns trig v(xbench.eval) val=$&half rise=1 targ v(xbench.eval) val=$&half fall=1
meas tran sl_high find v(xbench.xa.sl) when v(xbench.eval)=$&late fall=1
meas tran slb_low find v(xbench.xa.slb) when v(xbench.eval)=$&late fall=1
meas tran vssa_peak max v(xbench.xa.vssa)

* largest gate-source voltage of the select transistors
let vgs_t2 = v(xbench.wln) - v(xbench.xa.slb)
let vgs_t1 = v(xbench.xa.sl) - v(xbench.wlp_b)
meas tran stress_t2 max vgs_t2
meas tran stress_t1 max vgs_t1
compose stress values $&stress_t2 $&stress_t1
let gate_stress_v = vecmax(stress)
meas tran wln_top max v(xbench.wln)
meas tran wlp_bottom min v(xbench.wlp_b)

* levels by polarity, key 1 then key 0; rows hold 0 1 X 0 1 X 1 0
compose miss1 values $&a1_0 $&a1_3 $&a1_7
compose match1 values $&a1_1 $&a1_2 $&a1_4 $&a1_5 $&a1_6
compose miss0 values $&a0_1 $&a0_4 $&a0_6
compose match0 values $&a0_0 $&a0_2 $&a0_3 $&a0_5 $&a0_7
compose bmiss1 values $&b1_0 $&b1_3 $&b1_7
compose bmatch1 values $&b1_1 $&b1_2 $&b1_4 $&b1_5 $&b1_6
compose bmiss0 values $&b0_1 $&b0_4 $&b0_6
compose bmatch0 values $&b0_0 $&b0_2 $&b0_3 $&b0_5 $&b0_7
let margin_key1_mv = 1000 * (vecmin(miss1) - vecmax(match1))
let margin_key0_mv = 1000 * (vecmin(miss0) - vecmax(match0))
compose miss values $&a1_0 $&a1_3 $&a1_7 $&a0_1 $&a0_4 $&a0_6
compose match values $&a1_1 $&a1_2 $&a1_4 $&a1_5 $&a1_6 $&a0_0 $&a0_2 $&a0_3 $&a0_5 $&a0_7
compose bmiss values $&b1_0 $&b1_3 $&b1_7 $&b0_1 $&b0_4 $&b0_6
compose bmatch values $&b1_1 $&b1_2 $&b1_4 $&b1_5 $&b1_6 $&b0_0 $&b0_2 $&b0_3 $&b0_5 $&b0_7
let margin_mv = 1000 * (vecmin(miss) - vecmax(match))
let margin_nofb_mv = 1000 * (vecmin(bmiss) - vecmax(bmatch))
let margin_nofb_key0_mv = 1000 * (vecmin(bmiss0) - vecmax(bmatch0))

* wrong decisions: X1 high on a match, low on a miss
compose xmiss values $&x1_0 $&x1_3 $&x1_7 $&x0_1 $&x0_4 $&x0_6
compose xmatch values $&x1_1 $&x1_2 $&x1_4 $&x1_5 $&x1_6 $&x0_0 $&x0_2 $&x0_3 $&x0_5 $&x0_7
let decision_errors = mean(xmiss gt half) * length(xmiss) + mean(xmatch lt half) * length(xmatch)

let sl_drop_mv = 1000 * (supply - sl_high)
let slb_rise_mv = 1000 * slb_low
let vssa_peak_mv = 1000 * vssa_peak
let window = window_ns * 1e9
print margin_mv margin_key1_mv margin_key0_mv margin_nofb_mv margin_nofb_key0_mv decision_errors
print window sl_drop_mv slb_rise_mv vssa_peak_mv wln_top wlp_bottom gate_stress_v
.endc
.end
