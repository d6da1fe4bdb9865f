NVTCAM cell testbench
* One column of eight cells with their MTJs, the column driver, eight row drivers, the timing
* block and a one-seventeenth slice of the footer, so each cell sees the drops of a full-array
* search with every key bit 1. Column A runs with feedback, column B holds VF at its start value.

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

.subckt column_bench SRCH ACT D1 D0 FBE_EN VDD VSS
* window timing, loaded as in the core
* Timing and row drivers serve the whole array, so their current returns through a full
* footer of its own and only the column's share passes the slice below.
XT SRCH PRE_B EVAL BOOST FBE_TIMED VDD VSSG VSS timing
XAND FBE_IN FBE_TIMED FBE_EN VDD VSSG VSS fbe_gate
XFG VSSG VDD VSS VSS sg13_hv_nmos w={footer_w} l=0.45u ng=300
XWE EVAL VSS cparasitic c=250f
XWB BOOST VSS cparasitic c=140f
XWF FBE_IN VSS cparasitic c=140f
XWP PRE_B VSS cparasitic c=20f

* column driver
XD EVAL VSS VSS D1 D0 SL SLB WBL VDD VSSA VSS column_driver
XWSL SL VSS cparasitic c=10f
XWSLB SLB VSS cparasitic c=10f
XWWBL WBL VSS cparasitic c=10f

* footer slice
XF VSSA VDD VSS VSS sg13_hv_nmos w={footer_w/17} l=0.45u ng=20

* eight rows
XR0 ACT VSS VSS VSS BOOST FBE_IN WLP_B0 WLN0 WWL0 WWL_B0 FBE0 VDD VSSG VSS row_driver
XR1 ACT VSS VSS VSS BOOST FBE_IN WLP_B1 WLN1 WWL1 WWL_B1 FBE1 VDD VSSG VSS row_driver
XR2 ACT VSS VSS VSS BOOST FBE_IN WLP_B2 WLN2 WWL2 WWL_B2 FBE2 VDD VSSG VSS row_driver
XR3 ACT VSS VSS VSS BOOST FBE_IN WLP_B3 WLN3 WWL3 WWL_B3 FBE3 VDD VSSG VSS row_driver
XR4 ACT VSS VSS VSS BOOST FBE_IN WLP_B4 WLN4 WWL4 WWL_B4 FBE4 VDD VSSG VSS row_driver
XR5 ACT VSS VSS VSS BOOST FBE_IN WLP_B5 WLN5 WWL5 WWL_B5 FBE5 VDD VSSG VSS row_driver
XR6 ACT VSS VSS VSS BOOST FBE_IN WLP_B6 WLN6 WWL6 WWL_B6 FBE6 VDD VSSG VSS row_driver
XR7 ACT VSS VSS VSS BOOST FBE_IN WLP_B7 WLN7 WWL7 WWL_B7 FBE7 VDD VSSG VSS row_driver
XL0 WLP_B0 WLN0 WWL0 WWL_B0 FBE0 VDD VSS row_load
XL1 WLP_B1 WLN1 WWL1 WWL_B1 FBE1 VDD VSS row_load
XL2 WLP_B2 WLN2 WWL2 WWL_B2 FBE2 VDD VSS row_load
XL3 WLP_B3 WLN3 WWL3 WWL_B3 FBE3 VDD VSS row_load
XL4 WLP_B4 WLN4 WWL4 WWL_B4 FBE4 VDD VSS row_load
XL5 WLP_B5 WLN5 WWL5 WWL_B5 FBE5 VDD VSS row_load
XL6 WLP_B6 WLN6 WWL6 WWL_B6 FBE6 VDD VSS row_load
XL7 WLP_B7 WLN7 WWL7 WWL_B7 FBE7 VDD VSS row_load

* cells with their MTJs and match-line sense
XC0 SL SLB WBL WLP_B0 WLN0 WWL0 WWL_B0 FBE0 ML0 B1T0 MID0 B2T0 VDD VSSA VSS cell
XC1 SL SLB WBL WLP_B1 WLN1 WWL1 WWL_B1 FBE1 ML1 B1T1 MID1 B2T1 VDD VSSA VSS cell
XC2 SL SLB WBL WLP_B2 WLN2 WWL2 WWL_B2 FBE2 ML2 B1T2 MID2 B2T2 VDD VSSA VSS cell
XC3 SL SLB WBL WLP_B3 WLN3 WWL3 WWL_B3 FBE3 ML3 B1T3 MID3 B2T3 VDD VSSA VSS cell
XC4 SL SLB WBL WLP_B4 WLN4 WWL4 WWL_B4 FBE4 ML4 B1T4 MID4 B2T4 VDD VSSA VSS cell
XC5 SL SLB WBL WLP_B5 WLN5 WWL5 WWL_B5 FBE5 ML5 B1T5 MID5 B2T5 VDD VSSA VSS cell
XC6 SL SLB WBL WLP_B6 WLN6 WWL6 WWL_B6 FBE6 ML6 B1T6 MID6 B2T6 VDD VSSA VSS cell
XC7 SL SLB WBL WLP_B7 WLN7 WWL7 WWL_B7 FBE7 ML7 B1T7 MID7 B2T7 VDD VSSA VSS cell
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
.ends column_bench

* gate loads of the other sixteen cells on each row line, and the row wires
.subckt row_load WLP_B WLN WWL WWL_B FBE VDD VSS
XT1 VDD WLP_B VDD VDD sg13_lv_pmos w=64u l=0.13u ng=32
XT2 VSS WLN VSS VSS sg13_lv_nmos w=96u l=0.13u ng=48
XTGN VSS WWL VSS VSS sg13_lv_nmos w=16u l=0.13u ng=16
XTGP VDD WWL_B VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16
XFN VSS FBE VSS VSS sg13_lv_nmos w=8u l=0.13u ng=16
XFP VDD FBE VDD VDD sg13_lv_pmos w=8u l=0.13u ng=16
XW1 WLP_B VSS cparasitic c=17f
XW2 WLN VSS cparasitic c=17f
XW3 WWL VSS cparasitic c=17f
XW4 WWL_B VSS cparasitic c=17f
XW5 FBE VSS cparasitic c=17f
.ends row_load

* feedback enable, AND of the timed enable and the bench's choice
.subckt fbe_gate Y A B VDD VSSA VSS
XP1 N A VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2 N B VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 N A M VSS sg13_lv_nmos w=1u l=0.13u
XN2 M B VSSA VSS sg13_lv_nmos w=1u l=0.13u
XP3 Y N VDD VDD sg13_lv_pmos w=2u l=0.13u
XN3 Y N VSSA VSS sg13_lv_nmos w=1u l=0.13u
.ends fbe_gate

XA SRCH ACT D1 D0 VDD VDD VSS column_bench
XB SRCH ACT D1 D0 VSS VDD VSS column_bench

.control
set num_threads=1
save v(vdd) v(xa.eval) v(xb.eval) v(xa.sl) v(xa.slb) v(xb.sl) v(xb.slb)
+ v(xa.mid0) v(xa.mid1) v(xa.mid2) v(xa.mid3) v(xa.mid4) v(xa.mid5) v(xa.mid6) v(xa.mid7)
+ v(xb.mid0) v(xb.mid1) v(xb.mid2) v(xb.mid3) v(xb.mid4) v(xb.mid5) v(xb.mid6) v(xb.mid7)
+ v(xa.xc0.x1) v(xa.xc1.x1) v(xa.xc2.x1) v(xa.xc3.x1) v(xa.xc4.x1) v(xa.xc5.x1) v(xa.xc6.x1) v(xa.xc7.x1)
+ v(xa.sl) v(xa.slb) v(xa.vssa)
+ v(xa.wln0) v(xa.wln1) v(xa.wln2) v(xa.wln3) v(xa.wln4) v(xa.wln5) v(xa.wln6) v(xa.wln7)
+ v(xa.wlp_b0) v(xa.wlp_b1) v(xa.wlp_b2) v(xa.wlp_b3) v(xa.wlp_b4) v(xa.wlp_b5) v(xa.wlp_b6) v(xa.wlp_b7)
tran 20p 18n

* sample every level as the search line starts to fall, where the cell's window ends
let half = vecmax(v(vdd)) / 2
let late = 0.95 * vecmax(v(vdd))
meas tran a1_0 find v(xa.mid0) when v(xa.sl)=$&late fall=1
meas tran a1_1 find v(xa.mid1) when v(xa.sl)=$&late fall=1
meas tran a1_2 find v(xa.mid2) when v(xa.sl)=$&late fall=1
meas tran a1_3 find v(xa.mid3) when v(xa.sl)=$&late fall=1
meas tran a1_4 find v(xa.mid4) when v(xa.sl)=$&late fall=1
meas tran a1_5 find v(xa.mid5) when v(xa.sl)=$&late fall=1
meas tran a1_6 find v(xa.mid6) when v(xa.sl)=$&late fall=1
meas tran a1_7 find v(xa.mid7) when v(xa.sl)=$&late fall=1
meas tran a0_0 find v(xa.mid0) when v(xa.slb)=$&late fall=1
meas tran a0_1 find v(xa.mid1) when v(xa.slb)=$&late fall=1
meas tran a0_2 find v(xa.mid2) when v(xa.slb)=$&late fall=1
meas tran a0_3 find v(xa.mid3) when v(xa.slb)=$&late fall=1
meas tran a0_4 find v(xa.mid4) when v(xa.slb)=$&late fall=1
meas tran a0_5 find v(xa.mid5) when v(xa.slb)=$&late fall=1
meas tran a0_6 find v(xa.mid6) when v(xa.slb)=$&late fall=1
meas tran a0_7 find v(xa.mid7) when v(xa.slb)=$&late fall=1
meas tran b1_0 find v(xb.mid0) when v(xb.sl)=$&late fall=1
meas tran b1_1 find v(xb.mid1) when v(xb.sl)=$&late fall=1
meas tran b1_2 find v(xb.mid2) when v(xb.sl)=$&late fall=1
meas tran b1_3 find v(xb.mid3) when v(xb.sl)=$&late fall=1
meas tran b1_4 find v(xb.mid4) when v(xb.sl)=$&late fall=1
meas tran b1_5 find v(xb.mid5) when v(xb.sl)=$&late fall=1
meas tran b1_6 find v(xb.mid6) when v(xb.sl)=$&late fall=1
meas tran b1_7 find v(xb.mid7) when v(xb.sl)=$&late fall=1
meas tran b0_0 find v(xb.mid0) when v(xb.slb)=$&late fall=1
meas tran b0_1 find v(xb.mid1) when v(xb.slb)=$&late fall=1
meas tran b0_2 find v(xb.mid2) when v(xb.slb)=$&late fall=1
meas tran b0_3 find v(xb.mid3) when v(xb.slb)=$&late fall=1
meas tran b0_4 find v(xb.mid4) when v(xb.slb)=$&late fall=1
meas tran b0_5 find v(xb.mid5) when v(xb.slb)=$&late fall=1
meas tran b0_6 find v(xb.mid6) when v(xb.slb)=$&late fall=1
meas tran b0_7 find v(xb.mid7) when v(xb.slb)=$&late fall=1

* decisions at INV1's output
meas tran x1_0 find v(xa.xc0.x1) when v(xa.sl)=$&late fall=1
meas tran x1_1 find v(xa.xc1.x1) when v(xa.sl)=$&late fall=1
meas tran x1_2 find v(xa.xc2.x1) when v(xa.sl)=$&late fall=1
meas tran x1_3 find v(xa.xc3.x1) when v(xa.sl)=$&late fall=1
meas tran x1_4 find v(xa.xc4.x1) when v(xa.sl)=$&late fall=1
meas tran x1_5 find v(xa.xc5.x1) when v(xa.sl)=$&late fall=1
meas tran x1_6 find v(xa.xc6.x1) when v(xa.sl)=$&late fall=1
meas tran x1_7 find v(xa.xc7.x1) when v(xa.sl)=$&late fall=1
meas tran x0_0 find v(xa.xc0.x1) when v(xa.slb)=$&late fall=1
meas tran x0_1 find v(xa.xc1.x1) when v(xa.slb)=$&late fall=1
meas tran x0_2 find v(xa.xc2.x1) when v(xa.slb)=$&late fall=1
meas tran x0_3 find v(xa.xc3.x1) when v(xa.slb)=$&late fall=1
meas tran x0_4 find v(xa.xc4.x1) when v(xa.slb)=$&late fall=1
meas tran x0_5 find v(xa.xc5.x1) when v(xa.slb)=$&late fall=1
meas tran x0_6 find v(xa.xc6.x1) when v(xa.slb)=$&late fall=1
meas tran x0_7 find v(xa.xc7.x1) when v(xa.slb)=$&late fall=1

* window and drops
meas tran window_ns trig v(xa.eval) val=$&half rise=1 targ v(xa.eval) val=$&half fall=1
meas tran sl_high find v(xa.sl) when v(xa.sl)=$&late fall=1
meas tran slb_low find v(xa.slb) when v(xa.sl)=$&late fall=1
meas tran vssa_peak max v(xa.vssa)

* largest gate-source voltage of the select transistors
let vgs_t2 = vecmax(v(xa.wln0)) - 0
let vgs_t1 = vecmax(v(xa.sl) - v(xa.wlp_b0))
meas tran wln_top max v(xa.wln0)
meas tran wlp_bottom min v(xa.wlp_b0)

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

let sl_drop_mv = 1000 * (vdd - sl_high)
let slb_rise_mv = 1000 * slb_low
let vssa_peak_mv = 1000 * vssa_peak
let window = window_ns * 1e9
print margin_mv margin_key1_mv margin_key0_mv margin_nofb_mv margin_nofb_key0_mv decision_errors
print window sl_drop_mv slb_rise_mv vssa_peak_mv wln_top wlp_bottom vgs_t1 vgs_t2
.endc
.end
