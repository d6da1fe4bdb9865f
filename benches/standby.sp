NVTCAM standby testbench
* The whole core asleep from its operating point, with the footer off, the word-line supply off
* and every gated node drifted up toward the supply, then held for 2 us. The standby current is the supply current over the last 200 ns, with
* the footer and the footer's gate driver printed apart. The rest is the output isolation, the
* supply monitor in sleep and the junction leakage of every device.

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
.include ../spice/supply_monitor.sp
.include ../spice/trip_bias.sp
.include ../spice/wl_comparator.sp
.include ../spice/wl_control.sp
.include ../spice/wl_dividers.sp
.include ../spice/wl_oscillator.sp
.include ../spice/wl_reference.sp
.include ../spice/wl_vnn_clamp.sp
.include ../spice/wl_vnn_pump.sp
.include ../spice/wl_vpp_pump.sp
.include ../spice/wl_reservoir.sp
.include ../spice/wordline_supply.sp
.include ../spice/word.sp
.include ../spice/array.sp
.include ../spice/core.sp
.include states/energy.inc


* supply, reset and sleep
VDD VDD 0 {vdd}
VSS VSS 0 0
VRST RST_S 0 {vdd}
VSLEEP SLEEP_S 0 {vdd}
RRST RST_S RST 300
RSLEEP SLEEP_S SLEEP 300
RACT ACT VSS 300
RSRCH SRCH VSS 300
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
R1_0 D1_0 VSS 300
R0_0 D0_0 VSS 300
R1_1 D1_1 VSS 300
R0_1 D0_1 VSS 300
R1_2 D1_2 VSS 300
R0_2 D0_2 VSS 300
R1_3 D1_3 VSS 300
R0_3 D0_3 VSS 300
R1_4 D1_4 VSS 300
R0_4 D0_4 VSS 300
R1_5 D1_5 VSS 300
R0_5 D0_5 VSS 300
R1_6 D1_6 VSS 300
R0_6 D0_6 VSS 300
R1_7 D1_7 VSS 300
R0_7 D0_7 VSS 300
R1_8 D1_8 VSS 300
R0_8 D0_8 VSS 300
R1_9 D1_9 VSS 300
R0_9 D0_9 VSS 300
R1_10 D1_10 VSS 300
R0_10 D0_10 VSS 300
R1_11 D1_11 VSS 300
R0_11 D0_11 VSS 300
R1_12 D1_12 VSS 300
R0_12 D0_12 VSS 300
R1_13 D1_13 VSS 300
R0_13 D0_13 VSS 300
R1_14 D1_14 VSS 300
R0_14 D0_14 VSS 300
R1_15 D1_15 VSS 300
R0_15 D0_15 VSS 300
R1_16 D1_16 VSS 300
R0_16 D0_16 VSS 300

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
save i(vdd) v(vdd) v(xcore.vssa) v(match0) v(good) @n.xcore.xc.xp.xf.nsg13_hv_nmos[ids] @n.xcore.xc.xp.xdp.nsg13_hv_pmos[ids]
tran 1n 2u
meas tran supply_a avg i(vdd) from=1.8u to=2u
meas tran footer_a avg @n.xcore.xc.xp.xf.nsg13_hv_nmos[ids] from=1.8u to=2u
meas tran driver_a avg @n.xcore.xc.xp.xdp.nsg13_hv_pmos[ids] from=1.8u to=2u
meas tran vssa_end find v(xcore.vssa) at=2u
meas tran vssa_mid find v(xcore.vssa) at=1u
meas tran match_end max v(match0) from=1.8u to=2u
let current_na = -supply_a * 1e9
let footer_na = footer_a * 1e9
let gate_driver_na = abs(driver_a) * 1e9
let other_na = current_na - footer_na - gate_driver_na
let vssa_drift_mv = 1000 * (vssa_end - vssa_mid)
print current_na footer_na gate_driver_na other_na vssa_end vssa_drift_mv match_end
.endc
.end
