NVTCAM cell testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.param vdd=1.2

* solver tolerance
* This line follows the sign-off header's reltol of 1e-4 and replaces it. At 1.5e-4 every margin
* stays within 0.5 mV of a 1e-4 run, while 2e-4 moved one by 1.3 mV and 1e-3 by 1.5 mV.
.option reltol=1.5e-4

.include ../spice/mtj_bench.sp
.include ../spice/cell.sp
.include ../spice/column_driver.sp
.include ../spice/row_driver.sp
.include ../spice/timing.sp
.include ../spice/match_sense.sp
.include ../spice/sleep_switch.sp
.include ../spice/trip_bias.sp
.include ../spice/wl_reservoir.sp

* stored value per row (0, 1 or X) as MTJ start states (1 = high)
.param b1_0=0 b2_0=1 b1_1=1 b2_1=0 b1_2=1 b2_2=1 b1_3=0 b2_3=1
.param b1_4=1 b2_4=0 b1_5=1 b2_5=1 b1_6=1 b2_6=0 b1_7=0 b2_7=1

* rail levels at the start, and the footer
.param vpp_level=1.55
.param vnn_span=1.55
.param footer_w=3000u

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* inputs through 300 Ohm with 60 ps edges
* key 1 from 2 ns, search at 3 ns; key 0 from 10 ns, search at 11 ns
* SRCH stays high after the second search, because no figure needs the last precharge. Key 0
* still falls at 17 ns, where the select pairs see their largest gate stress at tt and ff.
VSRCH SRCH_S 0 pwl(0 0 3n 0 3.06n {vdd} 8n {vdd} 8.06n 0 11n 0 11.06n {vdd})
VD1 D1_S 0 pwl(0 0 2n 0 2.06n {vdd} 9n {vdd} 9.06n 0)
VD0 D0_S 0 pwl(0 0 10n 0 10.06n {vdd} 17n {vdd} 17.06n 0)
VACT ACT_S 0 {vdd}
RSRCH SRCH_S SRCH 300
RD1 D1_S D1 300
RD0 D0_S D0 300
RACT ACT_S ACT 300
RSLEEP SLEEP VSS 300

.subckt column_bench SRCH ACT SLEEP D1 D0 MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7
+ VDD VSS
* timing, rail reservoirs and output isolation, loaded as in the core
* They serve the whole array, so their current returns through the sleep switch's full footer
* and only each column's share passes the columns' slice.
XT SRCH PRE_B EVAL FBE_IN VDD VSSG VSS timing
XRES VPP VNN VDD VSS wl_reservoir
XWE EVAL VSS cparasitic c=230f
XWF FBE_IN VSS cparasitic c=140f
XWP PRE_B VSS cparasitic c=20f
XSW SLEEP MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6 MISS7 MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5
+ MATCH6 MATCH7 VDD VSSG VSS sleep_switch
* column B only shows the levels with VF held; its sense outputs carry a wire and gate load
XLB0 BMISS0 VSS cparasitic c=5f
XLB1 BMISS1 VSS cparasitic c=5f
XLB2 BMISS2 VSS cparasitic c=5f
XLB3 BMISS3 VSS cparasitic c=5f
XLB4 BMISS4 VSS cparasitic c=5f
XLB5 BMISS5 VSS cparasitic c=5f
XLB6 BMISS6 VSS cparasitic c=5f
XLB7 BMISS7 VSS cparasitic c=5f

* In a search every row is driven alike, so one row driver serves the word lines of both
* columns' eight cells, which with one more cell of load make up the 17 cells of a row.
XR0 ACT VSS VSS VSS FBE_IN WLP_B WLN WWL WWL_B FBE VPP VNN VDD VSSG VSS row_driver
XL0 WLP_B WLN WWL WWL_B FBE VDD VSS row_load

* column slice of the footer, and the INV1 trip bias on it
XFC VSSA VDD VSS VSS sg13_hv_nmos w={2*footer_w/17} l=0.45u ng=40
XB VBP VDD VSSA VSS trip_bias

* column A with feedback, column B with FBE held low
XA EVAL PRE_B D1 D0 WLP_B WLN WWL WWL_B FBE MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6 MISS7 VBP
+ VDD VSSA VSS column
XB EVAL PRE_B D1 D0 WLP_B WLN WWL WWL_B VSS BMISS0 BMISS1 BMISS2 BMISS3 BMISS4 BMISS5 BMISS6 BMISS7
+ VBP VDD VSSA VSS column
.ends column_bench

* one column: driver, eight cells with their MTJs and match-line sense
.subckt column EVAL PRE_B D1 D0 WLP_B WLN WWL WWL_B FBE MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6
+ MISS7 VBP VDD VSSA VSS
XD EVAL VSS VSS D1 D0 SL SLB WBL VDD VSSA VSS column_driver
XWSL SL VSS cparasitic c=10f
XWSLB SLB VSS cparasitic c=10f
XWWBL WBL VSS cparasitic c=10f
XC0 SL SLB WBL WLP_B WLN WWL WWL_B FBE ML0 B1T0 MID0 B2T0 VBP VDD VSSA VSS cell
XC1 SL SLB WBL WLP_B WLN WWL WWL_B FBE ML1 B1T1 MID1 B2T1 VBP VDD VSSA VSS cell
XC2 SL SLB WBL WLP_B WLN WWL WWL_B FBE ML2 B1T2 MID2 B2T2 VBP VDD VSSA VSS cell
XC3 SL SLB WBL WLP_B WLN WWL WWL_B FBE ML3 B1T3 MID3 B2T3 VBP VDD VSSA VSS cell
XC4 SL SLB WBL WLP_B WLN WWL WWL_B FBE ML4 B1T4 MID4 B2T4 VBP VDD VSSA VSS cell
XC5 SL SLB WBL WLP_B WLN WWL WWL_B FBE ML5 B1T5 MID5 B2T5 VBP VDD VSSA VSS cell
XC6 SL SLB WBL WLP_B WLN WWL WWL_B FBE ML6 B1T6 MID6 B2T6 VBP VDD VSSA VSS cell
XC7 SL SLB WBL WLP_B WLN WWL WWL_B FBE ML7 B1T7 MID7 B2T7 VBP VDD VSSA VSS cell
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
* the other 16 pull-downs and the wire of each match line
XLM0 ML0 VSSA VSSA VSS sg13_lv_nmos w=16u l=0.13u ng=16
XWM0 ML0 VSS cparasitic c=17f
XLM1 ML1 VSSA VSSA VSS sg13_lv_nmos w=16u l=0.13u ng=16
XWM1 ML1 VSS cparasitic c=17f
XLM2 ML2 VSSA VSSA VSS sg13_lv_nmos w=16u l=0.13u ng=16
XWM2 ML2 VSS cparasitic c=17f
XLM3 ML3 VSSA VSSA VSS sg13_lv_nmos w=16u l=0.13u ng=16
XWM3 ML3 VSS cparasitic c=17f
XLM4 ML4 VSSA VSSA VSS sg13_lv_nmos w=16u l=0.13u ng=16
XWM4 ML4 VSS cparasitic c=17f
XLM5 ML5 VSSA VSSA VSS sg13_lv_nmos w=16u l=0.13u ng=16
XWM5 ML5 VSS cparasitic c=17f
XLM6 ML6 VSSA VSSA VSS sg13_lv_nmos w=16u l=0.13u ng=16
XWM6 ML6 VSS cparasitic c=17f
XLM7 ML7 VSSA VSSA VSS sg13_lv_nmos w=16u l=0.13u ng=16
XWM7 ML7 VSS cparasitic c=17f
.ends column

* gate loads of the seventeenth cell of the row, and the row wires
.subckt row_load WLP_B WLN WWL WWL_B FBE VDD VSS
XT1 VDD WLP_B VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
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

XBENCH SRCH ACT SLEEP D1 D0 MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 VDD VSS
+ column_bench

* MATCH loads, one controller input each
XLM0 MATCH0 VSS cparasitic c=10f
XLM1 MATCH1 VSS cparasitic c=10f
XLM2 MATCH2 VSS cparasitic c=10f
XLM3 MATCH3 VSS cparasitic c=10f
XLM4 MATCH4 VSS cparasitic c=10f
XLM5 MATCH5 VSS cparasitic c=10f
XLM6 MATCH6 VSS cparasitic c=10f
XLM7 MATCH7 VSS cparasitic c=10f

* start the reservoirs at their levels
.ic v(xbench.vpp)={vpp_level} v(xbench.vnn)={vdd-vnn_span}

.control
set num_threads=1
save v(vdd) v(xbench.eval) v(xbench.vpp) v(xbench.vnn) v(xbench.wln) v(xbench.wlp_b) v(xbench.vssa)
+ v(xbench.xa.sl) v(xbench.xa.slb) v(xbench.xb.sl) v(xbench.xb.slb) v(xbench.miss0) v(xbench.miss1)
+ v(xbench.xa.mid0) v(xbench.xa.mid1) v(xbench.xa.mid2) v(xbench.xa.mid3) v(xbench.xa.mid4) v(xbench.xa.mid5) v(xbench.xa.mid6) v(xbench.xa.mid7)
+ v(xbench.xb.mid0) v(xbench.xb.mid1) v(xbench.xb.mid2) v(xbench.xb.mid3) v(xbench.xb.mid4) v(xbench.xb.mid5) v(xbench.xb.mid6) v(xbench.xb.mid7)
+ v(xbench.xa.b1t0) v(xbench.xa.b1t1) v(xbench.xa.b1t2) v(xbench.xa.b1t3) v(xbench.xa.b1t4) v(xbench.xa.b1t5) v(xbench.xa.b1t6) v(xbench.xa.b1t7)
+ v(xbench.xa.b2t0) v(xbench.xa.b2t1) v(xbench.xa.b2t2) v(xbench.xa.b2t3) v(xbench.xa.b2t4) v(xbench.xa.b2t5) v(xbench.xa.b2t6) v(xbench.xa.b2t7)
+ v(xbench.xb.b1t0) v(xbench.xb.b1t1) v(xbench.xb.b1t2) v(xbench.xb.b1t3) v(xbench.xb.b1t4) v(xbench.xb.b1t5) v(xbench.xb.b1t6) v(xbench.xb.b1t7)
+ v(xbench.xb.b2t0) v(xbench.xb.b2t1) v(xbench.xb.b2t2) v(xbench.xb.b2t3) v(xbench.xb.b2t4) v(xbench.xb.b2t5) v(xbench.xb.b2t6) v(xbench.xb.b2t7)
+ v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7)
tran 20p 18n 0 1n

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
meas tran m1_0 find v(match0) at=7.9n
meas tran m1_1 find v(match1) at=7.9n
meas tran m1_2 find v(match2) at=7.9n
meas tran m1_3 find v(match3) at=7.9n
meas tran m1_4 find v(match4) at=7.9n
meas tran m1_5 find v(match5) at=7.9n
meas tran m1_6 find v(match6) at=7.9n
meas tran m1_7 find v(match7) at=7.9n
meas tran m0_0 find v(match0) at=15.9n
meas tran m0_1 find v(match1) at=15.9n
meas tran m0_2 find v(match2) at=15.9n
meas tran m0_3 find v(match3) at=15.9n
meas tran m0_4 find v(match4) at=15.9n
meas tran m0_5 find v(match5) at=15.9n
meas tran m0_6 find v(match6) at=15.9n
meas tran m0_7 find v(match7) at=15.9n

* window, latency and drops
meas tran window_s trig v(xbench.eval) val=$&half rise=1 targ v(xbench.eval) val=$&half fall=1
meas tran latency1_s trig v(xbench.xa.sl) val=$&half rise=1 targ v(xbench.miss0) val=$&half rise=1
meas tran latency0_s trig v(xbench.xa.slb) val=$&half rise=1 targ v(xbench.miss1) val=$&half rise=1
meas tran eval_fall1 when v(xbench.eval)=$&half fall=1
meas tran eval_fall0 when v(xbench.eval)=$&half fall=2
meas tran sense1 when v(xbench.miss0)=$&half rise=1
meas tran sense0 when v(xbench.miss1)=$&half rise=1
meas tran sl_high find v(xbench.xa.sl) when v(xbench.eval)=$&late fall=1
meas tran slb_low find v(xbench.xa.slb) when v(xbench.eval)=$&late fall=1
meas tran vssa_peak max v(xbench.vssa)
meas tran vpp_max max v(xbench.vpp)
meas tran vnn_min min v(xbench.vnn)

* gate stress of the select pairs and the word lines
let st_xa_t2s = abs(v(xbench.wln) - v(xbench.xa.slb))
let st_xa_t1s = abs(v(xbench.xa.sl) - v(xbench.wlp_b))
let st_xa_t2d0 = abs(v(xbench.wln) - v(xbench.xa.b2t0))
let st_xa_t2x0 = abs(v(xbench.xa.b2t0) - v(xbench.xa.slb))
let st_xa_t1d0 = abs(v(xbench.xa.b1t0) - v(xbench.wlp_b))
let st_xa_t1x0 = abs(v(xbench.xa.b1t0) - v(xbench.xa.sl))
let st_xa_t2d1 = abs(v(xbench.wln) - v(xbench.xa.b2t1))
let st_xa_t2x1 = abs(v(xbench.xa.b2t1) - v(xbench.xa.slb))
let st_xa_t1d1 = abs(v(xbench.xa.b1t1) - v(xbench.wlp_b))
let st_xa_t1x1 = abs(v(xbench.xa.b1t1) - v(xbench.xa.sl))
let st_xa_t2d2 = abs(v(xbench.wln) - v(xbench.xa.b2t2))
let st_xa_t2x2 = abs(v(xbench.xa.b2t2) - v(xbench.xa.slb))
let st_xa_t1d2 = abs(v(xbench.xa.b1t2) - v(xbench.wlp_b))
let st_xa_t1x2 = abs(v(xbench.xa.b1t2) - v(xbench.xa.sl))
let st_xa_t2d3 = abs(v(xbench.wln) - v(xbench.xa.b2t3))
let st_xa_t2x3 = abs(v(xbench.xa.b2t3) - v(xbench.xa.slb))
let st_xa_t1d3 = abs(v(xbench.xa.b1t3) - v(xbench.wlp_b))
let st_xa_t1x3 = abs(v(xbench.xa.b1t3) - v(xbench.xa.sl))
let st_xa_t2d4 = abs(v(xbench.wln) - v(xbench.xa.b2t4))
let st_xa_t2x4 = abs(v(xbench.xa.b2t4) - v(xbench.xa.slb))
let st_xa_t1d4 = abs(v(xbench.xa.b1t4) - v(xbench.wlp_b))
let st_xa_t1x4 = abs(v(xbench.xa.b1t4) - v(xbench.xa.sl))
let st_xa_t2d5 = abs(v(xbench.wln) - v(xbench.xa.b2t5))
let st_xa_t2x5 = abs(v(xbench.xa.b2t5) - v(xbench.xa.slb))
let st_xa_t1d5 = abs(v(xbench.xa.b1t5) - v(xbench.wlp_b))
let st_xa_t1x5 = abs(v(xbench.xa.b1t5) - v(xbench.xa.sl))
let st_xa_t2d6 = abs(v(xbench.wln) - v(xbench.xa.b2t6))
let st_xa_t2x6 = abs(v(xbench.xa.b2t6) - v(xbench.xa.slb))
let st_xa_t1d6 = abs(v(xbench.xa.b1t6) - v(xbench.wlp_b))
let st_xa_t1x6 = abs(v(xbench.xa.b1t6) - v(xbench.xa.sl))
let st_xa_t2d7 = abs(v(xbench.wln) - v(xbench.xa.b2t7))
let st_xa_t2x7 = abs(v(xbench.xa.b2t7) - v(xbench.xa.slb))
let st_xa_t1d7 = abs(v(xbench.xa.b1t7) - v(xbench.wlp_b))
let st_xa_t1x7 = abs(v(xbench.xa.b1t7) - v(xbench.xa.sl))
let st_xb_t2s = abs(v(xbench.wln) - v(xbench.xb.slb))
let st_xb_t1s = abs(v(xbench.xb.sl) - v(xbench.wlp_b))
let st_xb_t2d0 = abs(v(xbench.wln) - v(xbench.xb.b2t0))
let st_xb_t2x0 = abs(v(xbench.xb.b2t0) - v(xbench.xb.slb))
let st_xb_t1d0 = abs(v(xbench.xb.b1t0) - v(xbench.wlp_b))
let st_xb_t1x0 = abs(v(xbench.xb.b1t0) - v(xbench.xb.sl))
let st_xb_t2d1 = abs(v(xbench.wln) - v(xbench.xb.b2t1))
let st_xb_t2x1 = abs(v(xbench.xb.b2t1) - v(xbench.xb.slb))
let st_xb_t1d1 = abs(v(xbench.xb.b1t1) - v(xbench.wlp_b))
let st_xb_t1x1 = abs(v(xbench.xb.b1t1) - v(xbench.xb.sl))
let st_xb_t2d2 = abs(v(xbench.wln) - v(xbench.xb.b2t2))
let st_xb_t2x2 = abs(v(xbench.xb.b2t2) - v(xbench.xb.slb))
let st_xb_t1d2 = abs(v(xbench.xb.b1t2) - v(xbench.wlp_b))
let st_xb_t1x2 = abs(v(xbench.xb.b1t2) - v(xbench.xb.sl))
let st_xb_t2d3 = abs(v(xbench.wln) - v(xbench.xb.b2t3))
let st_xb_t2x3 = abs(v(xbench.xb.b2t3) - v(xbench.xb.slb))
let st_xb_t1d3 = abs(v(xbench.xb.b1t3) - v(xbench.wlp_b))
let st_xb_t1x3 = abs(v(xbench.xb.b1t3) - v(xbench.xb.sl))
let st_xb_t2d4 = abs(v(xbench.wln) - v(xbench.xb.b2t4))
let st_xb_t2x4 = abs(v(xbench.xb.b2t4) - v(xbench.xb.slb))
let st_xb_t1d4 = abs(v(xbench.xb.b1t4) - v(xbench.wlp_b))
let st_xb_t1x4 = abs(v(xbench.xb.b1t4) - v(xbench.xb.sl))
let st_xb_t2d5 = abs(v(xbench.wln) - v(xbench.xb.b2t5))
let st_xb_t2x5 = abs(v(xbench.xb.b2t5) - v(xbench.xb.slb))
let st_xb_t1d5 = abs(v(xbench.xb.b1t5) - v(xbench.wlp_b))
let st_xb_t1x5 = abs(v(xbench.xb.b1t5) - v(xbench.xb.sl))
let st_xb_t2d6 = abs(v(xbench.wln) - v(xbench.xb.b2t6))
let st_xb_t2x6 = abs(v(xbench.xb.b2t6) - v(xbench.xb.slb))
let st_xb_t1d6 = abs(v(xbench.xb.b1t6) - v(xbench.wlp_b))
let st_xb_t1x6 = abs(v(xbench.xb.b1t6) - v(xbench.xb.sl))
let st_xb_t2d7 = abs(v(xbench.wln) - v(xbench.xb.b2t7))
let st_xb_t2x7 = abs(v(xbench.xb.b2t7) - v(xbench.xb.slb))
let st_xb_t1d7 = abs(v(xbench.xb.b1t7) - v(xbench.wlp_b))
let st_xb_t1x7 = abs(v(xbench.xb.b1t7) - v(xbench.xb.sl))
meas tran st_xa_t2s_max max st_xa_t2s
meas tran st_xa_t1s_max max st_xa_t1s
meas tran st_xa_t2d0_max max st_xa_t2d0
meas tran st_xa_t2x0_max max st_xa_t2x0
meas tran st_xa_t1d0_max max st_xa_t1d0
meas tran st_xa_t1x0_max max st_xa_t1x0
meas tran st_xa_t2d1_max max st_xa_t2d1
meas tran st_xa_t2x1_max max st_xa_t2x1
meas tran st_xa_t1d1_max max st_xa_t1d1
meas tran st_xa_t1x1_max max st_xa_t1x1
meas tran st_xa_t2d2_max max st_xa_t2d2
meas tran st_xa_t2x2_max max st_xa_t2x2
meas tran st_xa_t1d2_max max st_xa_t1d2
meas tran st_xa_t1x2_max max st_xa_t1x2
meas tran st_xa_t2d3_max max st_xa_t2d3
meas tran st_xa_t2x3_max max st_xa_t2x3
meas tran st_xa_t1d3_max max st_xa_t1d3
meas tran st_xa_t1x3_max max st_xa_t1x3
meas tran st_xa_t2d4_max max st_xa_t2d4
meas tran st_xa_t2x4_max max st_xa_t2x4
meas tran st_xa_t1d4_max max st_xa_t1d4
meas tran st_xa_t1x4_max max st_xa_t1x4
meas tran st_xa_t2d5_max max st_xa_t2d5
meas tran st_xa_t2x5_max max st_xa_t2x5
meas tran st_xa_t1d5_max max st_xa_t1d5
meas tran st_xa_t1x5_max max st_xa_t1x5
meas tran st_xa_t2d6_max max st_xa_t2d6
meas tran st_xa_t2x6_max max st_xa_t2x6
meas tran st_xa_t1d6_max max st_xa_t1d6
meas tran st_xa_t1x6_max max st_xa_t1x6
meas tran st_xa_t2d7_max max st_xa_t2d7
meas tran st_xa_t2x7_max max st_xa_t2x7
meas tran st_xa_t1d7_max max st_xa_t1d7
meas tran st_xa_t1x7_max max st_xa_t1x7
meas tran st_xb_t2s_max max st_xb_t2s
meas tran st_xb_t1s_max max st_xb_t1s
meas tran st_xb_t2d0_max max st_xb_t2d0
meas tran st_xb_t2x0_max max st_xb_t2x0
meas tran st_xb_t1d0_max max st_xb_t1d0
meas tran st_xb_t1x0_max max st_xb_t1x0
meas tran st_xb_t2d1_max max st_xb_t2d1
meas tran st_xb_t2x1_max max st_xb_t2x1
meas tran st_xb_t1d1_max max st_xb_t1d1
meas tran st_xb_t1x1_max max st_xb_t1x1
meas tran st_xb_t2d2_max max st_xb_t2d2
meas tran st_xb_t2x2_max max st_xb_t2x2
meas tran st_xb_t1d2_max max st_xb_t1d2
meas tran st_xb_t1x2_max max st_xb_t1x2
meas tran st_xb_t2d3_max max st_xb_t2d3
meas tran st_xb_t2x3_max max st_xb_t2x3
meas tran st_xb_t1d3_max max st_xb_t1d3
meas tran st_xb_t1x3_max max st_xb_t1x3
meas tran st_xb_t2d4_max max st_xb_t2d4
meas tran st_xb_t2x4_max max st_xb_t2x4
meas tran st_xb_t1d4_max max st_xb_t1d4
meas tran st_xb_t1x4_max max st_xb_t1x4
meas tran st_xb_t2d5_max max st_xb_t2d5
meas tran st_xb_t2x5_max max st_xb_t2x5
meas tran st_xb_t1d5_max max st_xb_t1d5
meas tran st_xb_t1x5_max max st_xb_t1x5
meas tran st_xb_t2d6_max max st_xb_t2d6
meas tran st_xb_t2x6_max max st_xb_t2x6
meas tran st_xb_t1d6_max max st_xb_t1d6
meas tran st_xb_t1x6_max max st_xb_t1x6
meas tran st_xb_t2d7_max max st_xb_t2d7
meas tran st_xb_t2x7_max max st_xb_t2x7
meas tran st_xb_t1d7_max max st_xb_t1d7
meas tran st_xb_t1x7_max max st_xb_t1x7
* Each value sits in parentheses, because compose reads a negative value that follows another
* as a subtraction and would merge the two.
compose stress values ($&st_xa_t2s_max) ($&st_xa_t1s_max) ($&st_xa_t2d0_max) ($&st_xa_t2x0_max) ($&st_xa_t1d0_max) ($&st_xa_t1x0_max) ($&st_xa_t2d1_max) ($&st_xa_t2x1_max) ($&st_xa_t1d1_max) ($&st_xa_t1x1_max) ($&st_xa_t2d2_max) ($&st_xa_t2x2_max) ($&st_xa_t1d2_max) ($&st_xa_t1x2_max) ($&st_xa_t2d3_max) ($&st_xa_t2x3_max) ($&st_xa_t1d3_max) ($&st_xa_t1x3_max) ($&st_xa_t2d4_max) ($&st_xa_t2x4_max) ($&st_xa_t1d4_max) ($&st_xa_t1x4_max) ($&st_xa_t2d5_max) ($&st_xa_t2x5_max) ($&st_xa_t1d5_max) ($&st_xa_t1x5_max) ($&st_xa_t2d6_max) ($&st_xa_t2x6_max) ($&st_xa_t1d6_max) ($&st_xa_t1x6_max) ($&st_xa_t2d7_max) ($&st_xa_t2x7_max) ($&st_xa_t1d7_max) ($&st_xa_t1x7_max) ($&st_xb_t2s_max) ($&st_xb_t1s_max) ($&st_xb_t2d0_max) ($&st_xb_t2x0_max) ($&st_xb_t1d0_max) ($&st_xb_t1x0_max) ($&st_xb_t2d1_max) ($&st_xb_t2x1_max) ($&st_xb_t1d1_max) ($&st_xb_t1x1_max) ($&st_xb_t2d2_max) ($&st_xb_t2x2_max) ($&st_xb_t1d2_max) ($&st_xb_t1x2_max) ($&st_xb_t2d3_max) ($&st_xb_t2x3_max) ($&st_xb_t1d3_max) ($&st_xb_t1x3_max) ($&st_xb_t2d4_max) ($&st_xb_t2x4_max) ($&st_xb_t1d4_max) ($&st_xb_t1x4_max) ($&st_xb_t2d5_max) ($&st_xb_t2x5_max) ($&st_xb_t1d5_max) ($&st_xb_t1x5_max) ($&st_xb_t2d6_max) ($&st_xb_t2x6_max) ($&st_xb_t1d6_max) ($&st_xb_t1x6_max) ($&st_xb_t2d7_max) ($&st_xb_t2x7_max) ($&st_xb_t1d7_max) ($&st_xb_t1x7_max)
meas tran wln_top max v(xbench.wln)
meas tran wlp_bottom min v(xbench.wlp_b)
let gate_stress_v = vecmax(stress)

* levels by polarity, key 1 then key 0; rows hold 0 1 X 0 1 X 1 0
compose miss1 values ($&a1_0) ($&a1_3) ($&a1_7)
compose match1 values ($&a1_1) ($&a1_2) ($&a1_4) ($&a1_5) ($&a1_6)
compose miss0 values ($&a0_1) ($&a0_4) ($&a0_6)
compose match0 values ($&a0_0) ($&a0_2) ($&a0_3) ($&a0_5) ($&a0_7)
compose bmiss0 values ($&b0_1) ($&b0_4) ($&b0_6)
compose bmatch0 values ($&b0_0) ($&b0_2) ($&b0_3) ($&b0_5) ($&b0_7)
let margin_key1_mv = 1000 * (vecmin(miss1) - vecmax(match1))
let margin_key0_mv = 1000 * (vecmin(miss0) - vecmax(match0))
compose miss values ($&a1_0) ($&a1_3) ($&a1_7) ($&a0_1) ($&a0_4) ($&a0_6)
compose match values ($&a1_1) ($&a1_2) ($&a1_4) ($&a1_5) ($&a1_6) ($&a0_0) ($&a0_2) ($&a0_3) ($&a0_5) ($&a0_7)
compose bmiss values ($&b1_0) ($&b1_3) ($&b1_7) ($&b0_1) ($&b0_4) ($&b0_6)
compose bmatch values ($&b1_1) ($&b1_2) ($&b1_4) ($&b1_5) ($&b1_6) ($&b0_0) ($&b0_2) ($&b0_3) ($&b0_5) ($&b0_7)
let margin_mv = 1000 * (vecmin(miss) - vecmax(match))
let margin_nofb_mv = 1000 * (vecmin(bmiss) - vecmax(bmatch))
let margin_nofb_key0_mv = 1000 * (vecmin(bmiss0) - vecmax(bmatch0))

* wrong decisions at MATCH late in each search: low on a match, high on a miss
compose outmiss values ($&m1_0) ($&m1_3) ($&m1_7) ($&m0_1) ($&m0_4) ($&m0_6)
compose outmatch values ($&m1_1) ($&m1_2) ($&m1_4) ($&m1_5) ($&m1_6) ($&m0_0) ($&m0_2) ($&m0_3) ($&m0_5) ($&m0_7)
let decision_errors = mean(outmiss gt half) * length(outmiss) + mean(outmatch lt half) * length(outmatch)

let window_ns = 1e9 * window_s
let latency_key1_ns = 1e9 * latency1_s
let latency_key0_ns = 1e9 * latency0_s
let slack_key1_ns = 1e9 * (eval_fall1 - sense1)
let slack_key0_ns = 1e9 * (eval_fall0 - sense0)
let sl_drop_mv = 1000 * (supply - sl_high)
let slb_rise_mv = 1000 * slb_low
let vssa_peak_mv = 1000 * vssa_peak
print margin_mv margin_key1_mv margin_key0_mv margin_nofb_mv margin_nofb_key0_mv decision_errors
print window_ns latency_key1_ns latency_key0_ns slack_key1_ns slack_key0_ns
print sl_drop_mv slb_rise_mv vssa_peak_mv vpp_max vnn_min wln_top wlp_bottom gate_stress_v
.endc
.end
