NVTCAM power-up testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2 ramp_ns=10
.option method=gear reltol=1e-4 klu
.include ../spice/row_driver.sp
.include ../spice/core_gate.sp
.include ../spice/timing.sp
.include ../spice/sleep_switch.sp
.include ../spice/supply_monitor.sp
.include ../spice/trip_bias.sp
.include ../spice/wl_reference.sp
.include ../spice/wl_comparator.sp
.include ../spice/wl_dividers.sp
.include ../spice/wl_oscillator.sp
.include ../spice/wl_vpp_pump.sp
.include ../spice/wl_vnn_pump.sp
.include ../spice/wl_control.sp
.include ../spice/wl_vnn_clamp.sp
.include ../spice/wl_reservoir.sp
.include ../spice/wordline_supply.sp

* ramp the supply from 0 V and hold it
VDD VDD 0 pwl(0 0 {ramp_ns*1e-9} {vdd})
VSS VSS 0 0
.csparam t_stop={ramp_ns*1e-9+2000e-9}

* drive the controller's outputs out of reset, through 300 Ohm
* RST follows the supply, as the controller's own output does while it ramps.
ERST RST_S 0 VDD 0 1
RRST RST_S RST 300
VLOW LOW 0 0
RSLEEP LOW SLEEP 300
RACT LOW ACT 300
RSRCH LOW SRCH 300
RSET LOW SET 300
RCLR LOW CLR 300
RSEL LOW SEL 300

* place the monitor, word-line supply, input gate, timing and trip bias
XM SLEEP SUPPLY_OK VDD VSS supply_monitor
XWL SUPPLY_OK READY VPP VNN VDD VSSA VSS wordline_supply
XG ACT SRCH SET CLR SUPPLY_OK READY RST ACT_G SRCH_G SET_G CLR_G GOOD VDD VSSA VSS core_gate
* The timing block is kept because it drives the row drivers' FBE_IN, as in the core.
XT SRCH_G PRE_B EVAL FBE_IN VDD VSSA VSS timing
XB VBP VDD VSSA VSS trip_bias

* load GOOD as the controller's input does
XGDP GOOD_B GOOD VDD VDD sg13_lv_pmos w=1u l=0.13u
XGDN GOOD_B GOOD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XGDW GOOD VSS cparasitic c=10f

* place the footer and output isolation, misses held low
RMISS MISS VSS 300
XP SLEEP MISS MISS MISS MISS MISS MISS MISS MISS MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6
+ MATCH7 VDD VSSA VSS sleep_switch
XW0 MATCH0 VSS cparasitic c=10f
XW1 MATCH1 VSS cparasitic c=10f
XW2 MATCH2 VSS cparasitic c=10f
XW3 MATCH3 VSS cparasitic c=10f
XW4 MATCH4 VSS cparasitic c=10f
XW5 MATCH5 VSS cparasitic c=10f
XW6 MATCH6 VSS cparasitic c=10f
XW7 MATCH7 VSS cparasitic c=10f

* place the row drivers and their lines
XR0 ACT_G SEL SET_G CLR_G FBE_IN WLP_B0 WLN0 WWL0 WWL_B0 FBE0 VPP VNN VDD VSSA VSS row_driver
XL0 WLP_B0 WLN0 WWL0 WWL_B0 FBE0 VSS line_wires
XR1 ACT_G SEL SET_G CLR_G FBE_IN WLP_B1 WLN1 WWL1 WWL_B1 FBE1 VPP VNN VDD VSSA VSS row_driver
XL1 WLP_B1 WLN1 WWL1 WWL_B1 FBE1 VSS line_wires
XR2 ACT_G SEL SET_G CLR_G FBE_IN WLP_B2 WLN2 WWL2 WWL_B2 FBE2 VPP VNN VDD VSSA VSS row_driver
XL2 WLP_B2 WLN2 WWL2 WWL_B2 FBE2 VSS line_wires
XR3 ACT_G SEL SET_G CLR_G FBE_IN WLP_B3 WLN3 WWL3 WWL_B3 FBE3 VPP VNN VDD VSSA VSS row_driver
XL3 WLP_B3 WLN3 WWL3 WWL_B3 FBE3 VSS line_wires
XR4 ACT_G SEL SET_G CLR_G FBE_IN WLP_B4 WLN4 WWL4 WWL_B4 FBE4 VPP VNN VDD VSSA VSS row_driver
XL4 WLP_B4 WLN4 WWL4 WWL_B4 FBE4 VSS line_wires
XR5 ACT_G SEL SET_G CLR_G FBE_IN WLP_B5 WLN5 WWL5 WWL_B5 FBE5 VPP VNN VDD VSSA VSS row_driver
XL5 WLP_B5 WLN5 WWL5 WWL_B5 FBE5 VSS line_wires
XR6 ACT_G SEL SET_G CLR_G FBE_IN WLP_B6 WLN6 WWL6 WWL_B6 FBE6 VPP VNN VDD VSSA VSS row_driver
XL6 WLP_B6 WLN6 WWL6 WWL_B6 FBE6 VSS line_wires
XR7 ACT_G SEL SET_G CLR_G FBE_IN WLP_B7 WLN7 WWL7 WWL_B7 FBE7 VPP VNN VDD VSSA VSS row_driver
XL7 WLP_B7 WLN7 WWL7 WWL_B7 FBE7 VSS line_wires

.subckt line_wires WLP_B WLN WWL WWL_B FBE VSS
XW0 WLP_B VSS cparasitic c=17f
XW1 WLN VSS cparasitic c=17f
XW2 WWL VSS cparasitic c=17f
XW3 WWL_B VSS cparasitic c=17f
XW4 FBE VSS cparasitic c=17f
.ends line_wires

.control
set num_threads=1
save v(vdd) v(supply_ok) v(ready) v(good) v(vpp) v(vnn) v(vssa) v(xp.gate)
+ v(xwl.xctl.ok) v(xwl.xctl.k1) v(xwl.xctl.k3) v(xwl.xctl.okd)
+ v(xwl.xctl.seenp) v(xwl.xctl.seenn) v(xwl.xctl.qp) v(xwl.xctl.qn)
* At most 0.2 ns per step, because a 1 ns step across a VNN pump restart diverged in the
* rails testbench.
tran 0.1n $&t_stop 0 0.2n

* keep the rails and the READY latches for a look at the start-up
write powerup.raw

* fail every figure of a run that stopped early
let points = length(time)
let t_end = time[points - 1]
let complete = t_end gt (t_stop - 1e-12)

* split each vector into the two ends of every interval
let last = points - 1
let prev = points - 2
let t0 = time[0,$&prev]
let t1 = time[1,$&last]
let half = v(vdd)[last] / 2
let good0 = v(good)[0,$&prev]
let good1 = v(good)[1,$&last]
let ok0 = v(supply_ok)[0,$&prev]
let ok1 = v(supply_ok)[1,$&last]

* find GOOD's crossings of half the supply, interpolated within their intervals
let good_up = (good0 le half) * (good1 gt half)
let good_down = (good0 gt half) * (good1 le half)
let good_cross = good_up + good_down
let good_t = t0 + (half - good0) * (t1 - t0) / (good1 - good0 + 1 - good_cross)
let good_edges = floor(mean(good_up) * length(good_up) + 0.5) * complete

* find SUPPLY_OK's first rise
let ok_up = (ok0 le half) * (ok1 gt half)
let ok_t = t0 + (half - ok0) * (t1 - t0) / (ok1 - ok0 + 1 - ok_up)
let ok_rose = vecmax(ok_up) * complete
let supply_ok_ns = -1
if ok_rose > 0
  let supply_ok_ns = vecmin(ok_up * ok_t + (1 - ok_up)) * 1e9
end

* interpolate the rails at each crossing
let share = (good_t - t0) / (t1 - t0)
let vpp0 = v(vpp)[0,$&prev]
let vpp1 = v(vpp)[1,$&last]
let span0 = v(vdd)[0,$&prev] - v(vnn)[0,$&prev]
let span1 = v(vdd)[1,$&last] - v(vnn)[1,$&last]
let vpp_t = vpp0 + (vpp1 - vpp0) * share
let span_t = span0 + (span1 - span0) * share

* set failing values for a GOOD that never rose
let good_rose = 0
let good_first_ns = -1
let good_first_vpp_v = 0
let good_first_span_v = 0
let good_last_ns = -1
let good_last_vpp_v = 0
let good_last_span_v = 0
let ready_ns = -1
let good_pulse_ns = -1
let good_early_v = 9

* read the first and last GOOD rise
if good_edges > 0
  let good_rose = 1
* avg is a running mean, so avg times the sample count numbers the edges 1, 2, 3 in turn.
  let count = vector(length(good_up)) + 1
  let rise_index = floor(avg(good_up) * count + 0.5) * good_up
  let fall_index = floor(avg(good_down) * count + 0.5) * good_down
  let first_rise = rise_index eq 1
  let last_rise = rise_index eq good_edges
  let good_first_ns = mean(first_rise * good_t) * length(good_t) * 1e9
  let good_first_vpp_v = mean(first_rise * vpp_t) * length(good_t)
  let good_first_span_v = mean(first_rise * span_t) * length(good_t)
  let good_last_ns = mean(last_rise * good_t) * length(good_t) * 1e9
  let good_last_vpp_v = mean(last_rise * vpp_t) * length(good_t)
  let good_last_span_v = mean(last_rise * span_t) * length(good_t)
  if supply_ok_ns > 0
    let ready_ns = good_last_ns - supply_ok_ns
  end

* take the highest GOOD until 2 ns before its last rise, which shows a runt below half
  let early = time lt (good_last_ns * 1e-9 - 2e-9)
  let good_early_v = vecmax(v(good) * early)

* measure the longest pulse before the last rise
* GOOD starts low, so fall k closes the pulse opened by rise k. The first 100 pulses are
* searched, which is plenty for a figure that already fails on its edge count.
  let good_pulse_ns = 0
  let pulse = 1
  let pulse_end = good_edges - (good_edges - 101) * (good_edges gt 101)
  while pulse < pulse_end
    let rise_t = mean((rise_index eq pulse) * good_t) * length(good_t)
    let fall_t = mean((fall_index eq pulse) * good_t) * length(good_t)
    let width_ns = (fall_t - rise_t) * 1e9
    if width_ns > good_pulse_ns
      let good_pulse_ns = width_ns
    end
    let pulse = pulse + 1
  end
end

* check that GOOD is still high at the end
let good_held = (v(good)[last] gt half) * complete

* take the lower rail at GOOD's first rise, which must already be ready
let good_rails_v = good_first_vpp_v
if good_first_span_v < good_rails_v
  let good_rails_v = good_first_span_v
end

print good_edges good_rose good_held good_first_ns good_first_vpp_v good_first_span_v
print good_last_ns good_last_vpp_v good_last_span_v good_rails_v supply_ok_ns ready_ns good_pulse_ns
+ good_early_v
print points
.endc
.end
