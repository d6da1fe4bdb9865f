NVTCAM word testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.param vdd=1.2

* solver tolerance
* This line follows the sign-off header's reltol of 1e-4 and replaces it. At 1.5e-4 the latencies
* and the window slack stay within 2.5 ps of a 1e-4 run, while 1e-3 moved the slack by 16 ps.
.option reltol=1.5e-4

.include ../spice/mtj_bench.sp
.include ../spice/cell.sp
.include ../spice/match_sense.sp
.include ../spice/column_driver.sp
.include ../spice/row_driver.sp
.include ../spice/core_gate.sp
.include ../spice/timing.sp
.include ../spice/sleep_switch.sp
.include ../spice/trip_bias.sp
.include ../spice/wl_reservoir.sp
.include ../spice/word.sp
.include ../spice/array.sp
.include ../spice/core.sp
.include states/word.inc

* rail levels at the start
.param vpp_level=1.55
.param vnn_span=1.55

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* control inputs: awake, out of reset and in search mode from the start
* The run ends as the third search ends, because nothing after it is measured.
VACT ACT_S 0 {vdd}
VSRCH SRCH_S 0 pwl(0 0 10n 0 10.06n {vdd} 20n {vdd} 20.06n 0
+ 30n 0 30.06n {vdd} 40n {vdd} 40.06n 0 50n 0 50.06n {vdd})
RRST RST VSS 300
RACT ACT_S ACT 300
RSRCH SRCH_S SRCH 300
RSLEEP SLEEP VSS 300
RSET SET VSS 300
RCLR CLR VSS 300
RSEL0 SEL0 VSS 300
RSEL1 SEL1 VSS 300
RSEL2 SEL2 VSS 300
RSEL3 SEL3 VSS 300
RSEL4 SEL4 VSS 300
RSEL5 SEL5 VSS 300
RSEL6 SEL6 VSS 300
RSEL7 SEL7 VSS 300

* key columns 0 and 15: search 1 flips bit 0, search 2 flips bit 15, search 3 is word 0 itself
* The key changes as SRCH falls. EVAL already holds every column line low then, and the key's
* edges share the time steps of the precharge.
VK1_0 K1_0 0 pwl(0 0 2n 0 2.06n {vdd} 20n {vdd} 20.06n 0)
VK0_0 K0_0 0 pwl(0 0 20n 0 20.06n {vdd})
VK1_15 K1_15 0 pwl(0 0 2n 0 2.06n {vdd} 20n {vdd} 20.06n 0 40n 0 40.06n {vdd})
VK0_15 K0_15 0 pwl(0 0 20n 0 20.06n {vdd} 40n {vdd} 40.06n 0)
R1_0 K1_0 D1_0 300
R0_0 K0_0 D0_0 300
R1_15 K1_15 D1_15 300
R0_15 K0_15 D0_15 300

* key columns 1 to 14 hold word 0's bits from the first search on
VKON KON 0 pwl(0 0 2n 0 2.06n {vdd})
R1_1 KON D1_1 300
R0_1 VSS D0_1 300
R1_2 VSS D1_2 300
R0_2 KON D0_2 300
R1_3 KON D1_3 300
R0_3 VSS D0_3 300
R1_4 VSS D1_4 300
R0_4 KON D0_4 300
R1_5 KON D1_5 300
R0_5 VSS D0_5 300
R1_6 VSS D1_6 300
R0_6 KON D0_6 300
R1_7 VSS D1_7 300
R0_7 KON D0_7 300
R1_8 KON D1_8 300
R0_8 VSS D0_8 300
R1_9 KON D1_9 300
R0_9 VSS D0_9 300
R1_10 KON D1_10 300
R0_10 VSS D0_10 300
R1_11 VSS D1_11 300
R0_11 KON D0_11 300
R1_12 VSS D1_12 300
R0_12 KON D0_12 300
R1_13 KON D1_13 300
R0_13 VSS D0_13 300
R1_14 VSS D1_14 300
R0_14 KON D0_14 300

* valid column, always key 1
R1_16 KON D1_16 300
R0_16 VSS D0_16 300

XCORE VDD VSS SLEEP ACT SRCH SET CLR RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D1_7 D1_8 D1_9 D1_10 D1_11 D1_12 D1_13 D1_14 D1_15 D1_16
+ D0_0 D0_1 D0_2 D0_3 D0_4 D0_5 D0_6 D0_7 D0_8 D0_9 D0_10 D0_11 D0_12 D0_13 D0_14 D0_15 D0_16
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 GOOD SUPPLY_OK READY VPP VNN VSSA core_path

* the word-line supply's reservoirs, charged to their levels, and its status inputs
XRES VPP VNN VDD VSS wl_reservoir
RSOK VDD SUPPLY_OK 300
RRDY VDD READY 300

* output loads, one controller input each
XLM0 MATCH0 VSS cparasitic c=10f
XLM1 MATCH1 VSS cparasitic c=10f
XLM2 MATCH2 VSS cparasitic c=10f
XLM3 MATCH3 VSS cparasitic c=10f
XLM4 MATCH4 VSS cparasitic c=10f
XLM5 MATCH5 VSS cparasitic c=10f
XLM6 MATCH6 VSS cparasitic c=10f
XLM7 MATCH7 VSS cparasitic c=10f
XLG GOOD VSS cparasitic c=10f

* start the reservoirs at their levels
.ic v(vpp)={vpp_level} v(vnn)={vdd-vnn_span}

* start the operating point near the awake state
* Without it the operating point fails at some corners, with every node NaN.
.nodeset v(vssa)=0.02

.control
set num_threads=1
save v(vdd) v(xcore.sl0) v(xcore.slb0) v(xcore.sl15) v(xcore.slb15) v(xcore.miss0) v(xcore.miss1)
+ v(xcore.xa.xw0.ml) v(xcore.eval) v(match0) v(match1) v(good) v(vpp)

* run with steps of up to 1 ns between the searches
tran 50p 60n 0 1n
let half = vecmax(v(vdd)) / 2

* one-bit miss latency, both polarities, both end columns
meas tran strong_col0 trig v(xcore.sl0) val=$&half rise=1 td=9n targ v(xcore.miss0) val=$&half rise=1 td=9n
meas tran strong_col15 trig v(xcore.sl15) val=$&half rise=1 td=9n targ v(xcore.miss1) val=$&half rise=1 td=9n
meas tran weak_col15 trig v(xcore.slb15) val=$&half rise=1 td=29n targ v(xcore.miss0) val=$&half rise=1 td=29n
meas tran weak_col0 trig v(xcore.slb0) val=$&half rise=1 td=29n targ v(xcore.miss1) val=$&half rise=1 td=29n
* Each value sits in parentheses, because compose reads a negative value that follows another
* as a subtraction and would merge the two.
compose latencies values ($&strong_col0) ($&strong_col15) ($&weak_col15) ($&weak_col0)
let latency_ns = 1e9 * vecmax(latencies)

* window slack, EVAL falling less the sense output of each one-bit miss
meas tran eval_fall1 when v(xcore.eval)=$&half fall=1
meas tran eval_fall2 when v(xcore.eval)=$&half fall=2
meas tran sense_s1w0 when v(xcore.miss0)=$&half rise=1 td=9n
meas tran sense_s1w1 when v(xcore.miss1)=$&half rise=1 td=9n
meas tran sense_s2w0 when v(xcore.miss0)=$&half rise=1 td=29n
meas tran sense_s2w1 when v(xcore.miss1)=$&half rise=1 td=29n
let slack1 = eval_fall1 - sense_s1w0
let slack2 = eval_fall1 - sense_s1w1
let slack3 = eval_fall2 - sense_s2w0
let slack4 = eval_fall2 - sense_s2w1
let least12 = (slack1 lt slack2) * slack1 + (slack1 ge slack2) * slack2
let least34 = (slack3 lt slack4) * slack3 + (slack3 ge slack4) * slack4
let least = (least12 lt least34) * least12 + (least12 ge least34) * least34
let window_slack_ns = 1e9 * least

* droop of word 0's match line on its full match
meas tran ml_before find v(xcore.xa.xw0.ml) at=49.9n
meas tran eval_fall3 when v(xcore.eval)=$&half fall=3
meas tran ml_window min v(xcore.xa.xw0.ml) from=50n to=$&eval_fall3
meas tran ml_cycle min v(xcore.xa.xw0.ml) from=50n to=60n
meas tran window trig v(xcore.eval) val=$&half rise=3 targ v(xcore.eval) val=$&half fall=3
let droop_mv = 1000 * (ml_before - ml_window)
let droop_cycle_mv = 1000 * (ml_before - ml_cycle)
let window_ns = 1e9 * window

* outputs late in each search: word 0 misses search 1 and 2 and matches search 3, word 1 the
* other way round in searches 1 and 2
meas tran match0_s1 find v(match0) at=19.9n
meas tran match1_s1 find v(match1) at=19.9n
meas tran match0_s2 find v(match0) at=39.9n
meas tran match1_s2 find v(match1) at=39.9n
meas tran match0_s3 find v(match0) at=59.9n
meas tran good_end find v(good) at=60n
meas tran vpp_max max v(vpp)
meas tran vpp_min min v(vpp)

let strong_col0_ns = 1e9 * strong_col0
let strong_col15_ns = 1e9 * strong_col15
let weak_col15_ns = 1e9 * weak_col15
let weak_col0_ns = 1e9 * weak_col0
print latency_ns window_slack_ns strong_col0_ns strong_col15_ns weak_col15_ns weak_col0_ns
print droop_mv droop_cycle_mv window_ns match0_s1 match1_s1 match0_s2 match1_s2 match0_s3 good_end
print vpp_max vpp_min
.endc
.end
