NVTCAM search energy testbench
* The core's search path driven through 300 Ohm from the testbench in place of the controller,
* awake from the start, with the word-line rails from the supply's reservoirs charged to their
* levels. The supply's own idle current is measured in the rails testbench and is not in this
* figure. Every key bit is 1 over data without
* don't-cares, so every cell draws its divider current (the largest search energy). Three
* searches run 100 ns apart, which is 10 million searches per second.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.param vdd=1.2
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
.include states/energy.inc

* rail levels at the start
.param vpp_level=1.55
.param vnn_span=1.55

* supplies, and control inputs in search mode from the start
VDD VDD 0 {vdd}
VSS VSS 0 0
VACT ACT_S 0 {vdd}
VSRCH SRCH_S 0 pwl(0 0 20n 0 20.06n {vdd} 30n {vdd} 30.06n 0
+ 120n 0 120.06n {vdd} 130n {vdd} 130.06n 0 220n 0 220.06n {vdd} 230n {vdd} 230.06n 0)
VKEY KEY 0 pwl(0 0 12n 0 12.06n {vdd})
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
R1_0 KEY D1_0 300
R0_0 VSS D0_0 300
R1_1 KEY D1_1 300
R0_1 VSS D0_1 300
R1_2 KEY D1_2 300
R0_2 VSS D0_2 300
R1_3 KEY D1_3 300
R0_3 VSS D0_3 300
R1_4 KEY D1_4 300
R0_4 VSS D0_4 300
R1_5 KEY D1_5 300
R0_5 VSS D0_5 300
R1_6 KEY D1_6 300
R0_6 VSS D0_6 300
R1_7 KEY D1_7 300
R0_7 VSS D0_7 300
R1_8 KEY D1_8 300
R0_8 VSS D0_8 300
R1_9 KEY D1_9 300
R0_9 VSS D0_9 300
R1_10 KEY D1_10 300
R0_10 VSS D0_10 300
R1_11 KEY D1_11 300
R0_11 VSS D0_11 300
R1_12 KEY D1_12 300
R0_12 VSS D0_12 300
R1_13 KEY D1_13 300
R0_13 VSS D0_13 300
R1_14 KEY D1_14 300
R0_14 VSS D0_14 300
R1_15 KEY D1_15 300
R0_15 VSS D0_15 300
R1_16 KEY D1_16 300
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

.control
set num_threads=1
save i(vdd) v(vdd) v(xcore.eval) v(match0) v(good)
tran 100p 320n
let supply = -v(vdd) * i(vdd)
let half = vecmax(v(vdd)) / 2

* one search cycle, SRCH high and the precharge cycle after it
meas tran search_j integ supply from=19n to=39n
meas tran cycle_w avg supply from=119n to=219n
meas tran window trig v(xcore.eval) val=$&half rise=1 td=115n targ v(xcore.eval) val=$&half fall=1 td=115n
let search_fj_per_bit = search_j / 128 * 1e15
let search_pj = search_j * 1e12
let power_mw = cycle_w * 1e3
let window_ns = window * 1e9
print search_fj_per_bit search_pj power_mw window_ns
.endc
.end
