NVTCAM standby testbench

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
.include states/energy.inc

* supplies
* The core's blocks are placed here as in core.sp, each group on a source of its own at the
* same level, so each share reads apart. The search path (core gate, timing, trip bias, column
* drivers and array) is on VPWR, because ngspice loses a node named like the parameter vdd on
* the array's long instance line. The controller is not in transistors yet, so its footer, its
* always-on part and the isolation of its outputs are not in the figure.
VPWR VPWR 0 {vdd}
VDDR VDDR 0 {vdd}
VDDW VDDW 0 {vdd}
VDDM VDDM 0 {vdd}
VDDS VDDS 0 {vdd}
VSS VSS 0 0

* reset and sleep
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

* core blocks, wired as in core.sp
XG ACT SRCH SET CLR SUPPLY_OK READY RST ACT_G SRCH_G SET_G CLR_G GOOD VPWR VSSA VSS core_gate
XT SRCH_G PRE_B EVAL FBE_IN VPWR VSSA VSS timing
XB VBP VPWR VSSA VSS trip_bias

* row drivers
XR0 ACT_G SEL0 SET_G CLR_G FBE_IN WLP_B0 WLN0 WWL0 WWL_B0 FBE0 VPP VNN VDDR VSSA VSS row_driver
XR1 ACT_G SEL1 SET_G CLR_G FBE_IN WLP_B1 WLN1 WWL1 WWL_B1 FBE1 VPP VNN VDDR VSSA VSS row_driver
XR2 ACT_G SEL2 SET_G CLR_G FBE_IN WLP_B2 WLN2 WWL2 WWL_B2 FBE2 VPP VNN VDDR VSSA VSS row_driver
XR3 ACT_G SEL3 SET_G CLR_G FBE_IN WLP_B3 WLN3 WWL3 WWL_B3 FBE3 VPP VNN VDDR VSSA VSS row_driver
XR4 ACT_G SEL4 SET_G CLR_G FBE_IN WLP_B4 WLN4 WWL4 WWL_B4 FBE4 VPP VNN VDDR VSSA VSS row_driver
XR5 ACT_G SEL5 SET_G CLR_G FBE_IN WLP_B5 WLN5 WWL5 WWL_B5 FBE5 VPP VNN VDDR VSSA VSS row_driver
XR6 ACT_G SEL6 SET_G CLR_G FBE_IN WLP_B6 WLN6 WWL6 WWL_B6 FBE6 VPP VNN VDDR VSSA VSS row_driver
XR7 ACT_G SEL7 SET_G CLR_G FBE_IN WLP_B7 WLN7 WWL7 WWL_B7 FBE7 VPP VNN VDDR VSSA VSS row_driver

* column drivers, the valid column last
XD0 EVAL SET_G CLR_G D1_0 D0_0 SL0 SLB0 WBL0 VPWR VSSA VSS column_driver
XD1 EVAL SET_G CLR_G D1_1 D0_1 SL1 SLB1 WBL1 VPWR VSSA VSS column_driver
XD2 EVAL SET_G CLR_G D1_2 D0_2 SL2 SLB2 WBL2 VPWR VSSA VSS column_driver
XD3 EVAL SET_G CLR_G D1_3 D0_3 SL3 SLB3 WBL3 VPWR VSSA VSS column_driver
XD4 EVAL SET_G CLR_G D1_4 D0_4 SL4 SLB4 WBL4 VPWR VSSA VSS column_driver
XD5 EVAL SET_G CLR_G D1_5 D0_5 SL5 SLB5 WBL5 VPWR VSSA VSS column_driver
XD6 EVAL SET_G CLR_G D1_6 D0_6 SL6 SLB6 WBL6 VPWR VSSA VSS column_driver
XD7 EVAL SET_G CLR_G D1_7 D0_7 SL7 SLB7 WBL7 VPWR VSSA VSS column_driver
XD8 EVAL SET_G CLR_G D1_8 D0_8 SL8 SLB8 WBL8 VPWR VSSA VSS column_driver
XD9 EVAL SET_G CLR_G D1_9 D0_9 SL9 SLB9 WBL9 VPWR VSSA VSS column_driver
XD10 EVAL SET_G CLR_G D1_10 D0_10 SL10 SLB10 WBL10 VPWR VSSA VSS column_driver
XD11 EVAL SET_G CLR_G D1_11 D0_11 SL11 SLB11 WBL11 VPWR VSSA VSS column_driver
XD12 EVAL SET_G CLR_G D1_12 D0_12 SL12 SLB12 WBL12 VPWR VSSA VSS column_driver
XD13 EVAL SET_G CLR_G D1_13 D0_13 SL13 SLB13 WBL13 VPWR VSSA VSS column_driver
XD14 EVAL SET_G CLR_G D1_14 D0_14 SL14 SLB14 WBL14 VPWR VSSA VSS column_driver
XD15 EVAL SET_G CLR_G D1_15 D0_15 SL15 SLB15 WBL15 VPWR VSSA VSS column_driver
XD16 EVAL SET_G CLR_G D1_16 D0_16 SL16 SLB16 WBL16 VPWR VSSA VSS column_driver

* array
XA SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SL16 SLB0 SLB1 SLB2 SLB3
+ SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 SLB16 WBL0 WBL1 WBL2 WBL3 WBL4
+ WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBL16 WLP_B0 WLP_B1 WLP_B2 WLP_B3
+ WLP_B4 WLP_B5 WLP_B6 WLP_B7 WLN0 WLN1 WLN2 WLN3 WLN4 WLN5 WLN6 WLN7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5
+ WWL6 WWL7 WWL_B0 WWL_B1 WWL_B2 WWL_B3 WWL_B4 WWL_B5 WWL_B6 WWL_B7 FBE0 FBE1 FBE2 FBE3 FBE4 FBE5
+ FBE6 FBE7 PRE_B MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6 MISS7 VBP VPWR VSSA VSS array

* footer, its gate driver and the output isolation
XP SLEEP MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6 MISS7 MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5
+ MATCH6 MATCH7 VDDS VSSA VSS sleep_switch

* word-line supply and supply monitor
XWL SUPPLY_OK READY VPP VNN VDDW VSSA VSS wordline_supply
XM SLEEP SUPPLY_OK VDDM VSS supply_monitor

* settled sleep state
* Without these the operating point at ff, 1.32 V, 105 C does not converge with the row driver's
* step devices (gmin and source stepping fail, and the transient operating point stops in row
* driver 0's isolation junction). The converged state has VSSA and VNN at 1.316 V and VPP at
* 1.32 V.
.nodeset v(vssa)={vdd-0.05} v(vnn)={vdd-0.05} v(vpp)={vdd}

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
save i(vpwr) i(vddr) i(vddw) i(vddm) i(vdds) v(vpwr) v(vssa) v(vpp) v(vnn) v(match0) v(good)
+ @n.xp.xf.nsg13_hv_nmos[ids] @n.xp.xdp.nsg13_hv_pmos[ids]
tran 1n 2u

* sentinels, kept by a failed measurement so that the figure fails
let vssa_end = 0
let vssa_mid = 1

* block currents over the last 200 ns
meas tran path_a avg i(vpwr) from=1.8u to=2u
meas tran rows_a avg i(vddr) from=1.8u to=2u
meas tran supply_a avg i(vddw) from=1.8u to=2u
meas tran monitor_a avg i(vddm) from=1.8u to=2u
meas tran switch_a avg i(vdds) from=1.8u to=2u
meas tran footer_a avg @n.xp.xf.nsg13_hv_nmos[ids] from=1.8u to=2u
meas tran driver_a avg @n.xp.xdp.nsg13_hv_pmos[ids] from=1.8u to=2u

* settled state
meas tran vssa_end find v(vssa) at=2u
meas tran vssa_mid find v(vssa) at=1u
meas tran vpp_end find v(vpp) at=2u
meas tran vnn_end find v(vnn) at=2u
meas tran match_end max v(match0) from=1.8u to=2u

* shares by source
* The footer is not a share of its own. It carries the part of the gated blocks' current that
* returns through VSSA, and the rest reaches VSS through their wells and the substrate.
let path_na = -path_a * 1e9
let row_drivers_na = -rows_a * 1e9
let wordline_supply_na = -supply_a * 1e9
let monitor_na = -monitor_a * 1e9
let gate_driver_na = abs(driver_a) * 1e9
let isolation_na = -switch_a * 1e9 - gate_driver_na
let sum_na = path_na + row_drivers_na + wordline_supply_na + monitor_na - switch_a * 1e9
let footer_na = footer_a * 1e9
let other_na = sum_na - footer_na - gate_driver_na
let vssa_drift_mv = 1000 * (vssa_end - vssa_mid)

* figure, failed unless VSSA has settled
let settled = abs(vssa_drift_mv) lt 1
let current_na = sum_na * settled + 1e6 * (1 - settled)
print current_na footer_na gate_driver_na isolation_na row_drivers_na wordline_supply_na monitor_na
print path_na other_na vssa_end vssa_drift_mv vpp_end vnn_end match_end
.endc
.end
