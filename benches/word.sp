NVTCAM word testbench
* The whole core with its eight words, driven through 300 Ohm from the testbench in place of
* the controller. Words 0 and 1 differ in bits 0 and 15, so each key below gives one of them a
* one-bit miss at an end column: search 1 in the strong polarity, search 2 in the weak one.
* Search 3 is a full match on word 0 for the match-line droop. The other six words miss everywhere
* and load every column line as in the full array.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2
.include ../spice/mtj_bench.sp
.include ../spice/cell.sp
.include ../spice/match_sense.sp
.include ../spice/column_driver.sp
.include ../spice/row_driver.sp
.include ../spice/core_gate.sp
.include ../spice/timing.sp
.include ../spice/sleep_switch.sp
.include ../spice/supply_monitor.sp
.include ../spice/word.sp
.include ../spice/array.sp
.include ../spice/core.sp
.include states/word.inc

* supply ramp and reset
VDD VDD 0 pwl(0 0 10n {vdd})
VSS VSS 0 0


* control inputs
VRST RST_S 0 pwl(0 {vdd} 10n {vdd} 30n {vdd} 30.06n 0)
VACT ACT_S 0 pwl(0 0 320n 0 320.06n {vdd})
VSRCH SRCH_S 0 pwl(0 0 350n 0 350.06n {vdd} 360n {vdd} 360.06n 0
+ 370n 0 370.06n {vdd} 380n {vdd} 380.06n 0 390n 0 390.06n {vdd} 400n {vdd} 400.06n 0)
RRST RST_S RST 300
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
VK1_0 K1_0 0 pwl(0 0 342n 0 342.06n {vdd} 362n {vdd} 362.06n 0)
VK0_0 K0_0 0 pwl(0 0 362n 0 362.06n {vdd})
VK1_15 K1_15 0 pwl(0 0 342n 0 342.06n {vdd} 362n {vdd} 362.06n 0 382n 0 382.06n {vdd})
VK0_15 K0_15 0 pwl(0 0 362n 0 362.06n {vdd} 382n {vdd} 382.06n 0)
R1_0 K1_0 D1_0 300
R0_0 K0_0 D0_0 300
R1_15 K1_15 D1_15 300
R0_15 K0_15 D0_15 300

* key columns 1 to 14 hold word 0's bits from the first search on
VKON KON 0 pwl(0 0 342n 0 342.06n {vdd})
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
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 GOOD core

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

.control
set num_threads=1
save v(vdd) v(xcore.sl0) v(xcore.slb0) v(xcore.sl15) v(xcore.slb15) v(xcore.miss0) v(xcore.miss1)
+ v(xcore.xa.xw0.ml) v(xcore.eval) v(match0) v(match1) v(match2) v(good) v(srch)
tran 100p 405n
let half = vecmax(v(vdd)) / 2

* one-bit miss latency, both polarities, both end columns
meas tran strong_col0 trig v(xcore.sl0) val=$&half rise=1 td=345n targ v(xcore.miss0) val=$&half rise=1 td=345n
meas tran strong_col15 trig v(xcore.sl15) val=$&half rise=1 td=345n targ v(xcore.miss1) val=$&half rise=1 td=345n
meas tran weak_col15 trig v(xcore.slb15) val=$&half rise=1 td=365n targ v(xcore.miss0) val=$&half rise=1 td=365n
meas tran weak_col0 trig v(xcore.slb0) val=$&half rise=1 td=365n targ v(xcore.miss1) val=$&half rise=1 td=365n
compose latencies values $&strong_col0 $&strong_col15 $&weak_col15 $&weak_col0
let latency_ns = 1e9 * vecmax(latencies)

* droop of word 0's match line on its full match
meas tran ml_before find v(xcore.xa.xw0.ml) at=389.9n
meas tran eval_fall when v(xcore.eval)=$&half fall=1 td=385n
meas tran ml_window min v(xcore.xa.xw0.ml) from=390n to=$&eval_fall
meas tran ml_cycle min v(xcore.xa.xw0.ml) from=390n to=400n
meas tran window trig v(xcore.eval) val=$&half rise=1 td=385n targ v(xcore.eval) val=$&half fall=1 td=385n
let droop_mv = 1000 * (ml_before - ml_window)
let droop_cycle_mv = 1000 * (ml_before - ml_cycle)
let window_ns = 1e9 * window

* outputs late in each search
meas tran match0_s3 find v(match0) at=399n
meas tran match0_s1 find v(match0) at=359n
meas tran match1_s1 find v(match1) at=359n
meas tran good_end find v(good) at=400n

let strong_col0_ns = 1e9 * strong_col0
let strong_col15_ns = 1e9 * strong_col15
let weak_col15_ns = 1e9 * weak_col15
let weak_col0_ns = 1e9 * weak_col0
print latency_ns strong_col0_ns strong_col15_ns weak_col15_ns weak_col0_ns
print droop_mv droop_cycle_mv window_ns match0_s3 match0_s1 match1_s1 good_end
.endc
.end
