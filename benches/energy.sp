NVTCAM search energy testbench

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

* rail levels at the start
.param vpp_level=1.55
.param vnn_span=1.55

* supplies
* The word-line supply and the supply monitor sit on sources of their own at the core's level,
* so that their shares read apart.
VDD VDD 0 {vdd}
VDDW VDDW 0 {vdd}
VDDM VDDM 0 {vdd}
VSS VSS 0 0

* control inputs
* ACT rises after the operating point, because with ACT high and the supply in the operating
* point does not converge. Every key bit is 1 over data without don't-cares, so every cell
* draws its divider current and every word misses. The searches start 100 ns apart, which is
* 10 million searches per second.
VACT ACT_S 0 pwl(0 0 5n 0 5.06n {vdd})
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

* search path of the core
XCORE VDD VSS SLEEP ACT SRCH SET CLR RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D1_7 D1_8 D1_9 D1_10 D1_11 D1_12 D1_13 D1_14 D1_15 D1_16
+ D0_0 D0_1 D0_2 D0_3 D0_4 D0_5 D0_6 D0_7 D0_8 D0_9 D0_10 D0_11 D0_12 D0_13 D0_14 D0_15 D0_16
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 GOOD SUPPLY_OK READY VPP VNN VSSA core_path

* word-line supply and supply monitor, wired as in the core
XWL SUPPLY_OK READY VPP VNN VDDW VSSA VSS wordline_supply
XM SLEEP SUPPLY_OK VDDM VSS supply_monitor
.ic v(vpp)={vpp_level} v(vnn)={vdd-vnn_span}

* awake state of the word-line supply, held through the operating point
* A node set does not survive the core's dynamic gmin stepping. The values are those of the
* macro testbench.
* comparators, rails reached
.ic v(xwl.reqp)=0 v(xwl.reqn)=0 v(xwl.over)=0
* control latches, READY set
.ic v(xwl.xctl.okd)={vdd} v(xwl.xctl.seenp)={vdd} v(xwl.xctl.seenn)={vdd} v(xwl.xctl.qp)={vdd}
+ v(xwl.xctl.qn)={vdd} v(ready)={vdd}
* rings parked with PH2 high
.ic v(xwl.runp)=0 v(xwl.runn)=0 v(xwl.xpp.ph1)=0 v(xwl.xpp.ph2)={vdd} v(xwl.xpn.ph1)=0
+ v(xwl.xpn.ph2)={vdd}
* clamp off, level shifters on VNN
.ic v(xwl.dis)=0 v(xwl.xcl.sa)={vdd-vnn_span} v(xwl.xcl.sb)={vdd} v(xwl.xcl.la)={vdd-vnn_span}
+ v(xwl.xcl.lb)={vdd}
* idle pumps, flying nodes at their rails
.ic v(xwl.xpp.f1)={vpp_level} v(xwl.xpp.f2)={vpp_level} v(xwl.xpp.ga)={vdd} v(xwl.xpp.gb)={vdd}
+ v(xwl.xpn.f1)={vdd-vnn_span} v(xwl.xpn.f2)={vdd-vnn_span} v(xwl.xpn.na)=0 v(xwl.xpn.nb)=0
* supply good
.ic v(supply_ok)={vdd}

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
save i(vdd) i(vddw) i(vddm) v(vdd) v(vddw) v(vddm) v(xcore.eval) v(good) v(vpp) v(vnn)
+ v(xwl.runp) v(xwl.runn) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6)
+ v(match7)
* KLU finds no operating point for this deck with the supply in, Sparse with these pivots does
option sparse
option pivtol=1e-18 pivrel=1e-8
tran 100p 320n
let core = -v(vdd) * i(vdd)
let supply = -v(vddw) * i(vddw)
let monitor = -v(vddm) * i(vddm)
let half = vecmax(v(vdd)) / 2

* sentinels, kept by a failed measurement so that the figures fail
let burst_on = 1
let burst_off = 1
let burst_j = 0
let burst_vpp0 = 0
let burst_vpp1 = 1
let search_j = 0
let search_supply_j = 0
let search_monitor_j = 0
let window = 0
let cycle_w = 0
let supply_w = 0
let monitor_w = 0
let vpp0 = 0
let vpp1 = 0
let vnn0 = 0
let vnn1 = 0
let runp_max = 9
let runn_max = 9
let good_min = 0

* the VPP pump's burst after the ACT edge
meas tran burst_on when v(xwl.runp)=$&half rise=1
meas tran burst_off when v(xwl.runp)=$&half fall=1
let burst_start = burst_on - 2n
let burst_end = burst_off + 10n
meas tran burst_j integ supply from=$&burst_start to=$&burst_end
meas tran burst_vpp0 find v(vpp) at=$&burst_start
meas tran burst_vpp1 find v(vpp) at=$&burst_end

* the third search cycle, SRCH high and the precharge cycle after it
meas tran search_j integ core from=219n to=239n
meas tran search_supply_j integ supply from=219n to=239n
meas tran search_monitor_j integ monitor from=219n to=239n
meas tran window trig v(xcore.eval) val=$&half rise=1 td=215n targ v(xcore.eval) val=$&half fall=1 td=215n

* one period of the train after the third search
meas tran cycle_w avg core from=219n to=319n
meas tran supply_w avg supply from=219n to=319n
meas tran monitor_w avg monitor from=219n to=319n
meas tran vpp0 find v(vpp) at=219n
meas tran vpp1 find v(vpp) at=319n
meas tran vnn0 find v(vnn) at=219n
meas tran vnn1 find v(vnn) at=319n

* pumps idle, GOOD high and every word missing in that period
meas tran runp_max max v(xwl.runp) from=219n to=319n
meas tran runn_max max v(xwl.runn) from=219n to=319n
meas tran good_min min v(good) from=10n to=319n
let m0 = 9
let m1 = 9
let m2 = 9
let m3 = 9
let m4 = 9
let m5 = 9
let m6 = 9
let m7 = 9
meas tran m0 find v(match0) at=229n
meas tran m1 find v(match1) at=229n
meas tran m2 find v(match2) at=229n
meas tran m3 find v(match3) at=229n
meas tran m4 find v(match4) at=229n
meas tran m5 find v(match5) at=229n
meas tran m6 find v(match6) at=229n
meas tran m7 find v(match7) at=229n
compose matches values ($&m0) ($&m1) ($&m2) ($&m3) ($&m4) ($&m5) ($&m6) ($&m7)
let match_max = vecmax(matches)

* regulation
* The pumps run in bursts about 1 us apart, so the period holds none. The rails' droop over
* the period is charged at the energy the VPP burst drew per volt of its reservoir, on both
* rails because the VNN pump does not run in this testbench and both reservoirs are 200 pF.
let burst_extra_j = burst_j - supply_w * (burst_end - burst_start)
let vpp_droop = vpp0 - vpp1
let vnn_droop = vnn1 - vnn0
let per_volt_j = burst_extra_j / (burst_vpp1 - burst_vpp0 + vpp_droop * (burst_end - burst_start) / 100n)
let regulation_w = per_volt_j * (vpp_droop + vnn_droop) / 100n

* figures, failed unless the period is clean
let ok = (burst_off lt 215n) * (runp_max lt half) * (runn_max lt half) * (good_min gt half)
let ok = ok * (match_max lt half) * (window gt 0.3n) * (window lt 1.5n)
let total_w = cycle_w + supply_w + monitor_w + regulation_w
let search_total_j = search_j + search_supply_j + search_monitor_j + regulation_w * 20n
let search_fj_per_bit = (search_j / 128 * 1e15) * ok + 1e6 * (1 - ok)
let power_mw = (total_w * 1e3) * ok + 1e6 * (1 - ok)
let search_total_fj_per_bit = search_total_j / 128 * 1e15
let core_mw = cycle_w * 1e3
let supply_idle_ua = supply_w / (2 * half) * 1e6
let regulation_ua = regulation_w / (2 * half) * 1e6
let supply_mw = (supply_w + regulation_w) * 1e3
let monitor_mw = monitor_w * 1e3
let window_ns = window * 1e9
let burst_ns = burst_on * 1e9
let vpp_droop_mv = vpp_droop * 1e3
let vnn_droop_mv = vnn_droop * 1e3
print search_fj_per_bit power_mw ok
print search_total_fj_per_bit core_mw supply_mw monitor_mw supply_idle_ua regulation_ua
print window_ns burst_ns vpp_droop_mv vnn_droop_mv per_volt_j vpp1 vnn1 match_max
.endc
.end
