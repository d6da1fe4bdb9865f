NVTCAM supply monitor testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2
.include ../../spice/supply_monitor.sp
.include ../../spice/core_gate.sp

* supply: up at 1 V/us, hold, down at 1 V/us from 2.6 us, up again from 3.35 us, step at 4.6 us
VDD VDD 0 dc {vdd} pwl(0 0 {vdd*1u} {vdd} 2.6u {vdd} {2.6u+(vdd-0.6)*1u} 0.6 3.35u 0.6
+ {3.35u+(vdd-0.6)*1u} {vdd} 4.6u {vdd} 4.603u 0.7)
VSS VSS 0 0

* SLEEP through 300 Ohm with 50 ps edges, asserted from 2.0 to 2.3 us
VSLEEP SLEEP_S 0 pwl(0 0 2u 0 2.00005u {vdd} 2.3u {vdd} 2.30005u 0)
RSLEEP SLEEP_S SLEEP 300

* device under test
XM SLEEP SUPPLY_OK VDDM VSS supply_monitor
VIMON VDD VDDM 0

* next stage: the core gate with its input wire, and the wire to the controller
XWOK SUPPLY_OK VSS cparasitic c=10f
XG VSS VSS VSS VSS SUPPLY_OK VDD VSS ACT_G SRCH_G SET_G CLR_G GOOD VDD VSS VSS core_gate
XWGOOD GOOD VSS cparasitic c=10f

.control
set num_threads=1

* absent until measured, since a failed meas keeps the old value
foreach name tfall trise imax tup tdown vdown glitch iawake isleep twake qsl tstep
  let $name = -1e9
end

* trip points, the sweep following each branch of the hysteresis
dc VDD 1.32 0.6 -0.001
let good_ratio = v(good) / v(vdd)
meas dc tfall find v(vdd) when good_ratio=0.5 cross=1
let isup = i(vimon)
let imax = isup[0]
dc VDD 0.6 1.32 0.001
let good_ratio = v(good) / v(vdd)
meas dc trise find v(vdd) when good_ratio=0.5 cross=1

* power-up, sleep and collapse
tran 0.1n 4.7u 0 0.2n
let vsup = vecmax(v(vdd))
let good_low = v(good) - v(vdd) / 2
meas tran glitch max v(good) from=0 to=0.85u
meas tran tup when good_low=0 rise=1
meas tran iawake avg i(vimon) from=1.7u to=1.95u
meas tran isleep avg i(vimon) from=2.2u to=2.29u
meas tran twake when good_low=0 rise=1 td=2.3u
meas tran tdown when good_low=0 fall=1 td=2.6u
meas tran vdown find v(vdd) at=tdown
meas tran qsl integ i(vsleep) from=1.99995u to=2.0005u
meas tran tstep when good_low=0 fall=1 td=4.6u

if tfall > -1e8
  let trip_fall_v = tfall
  print trip_fall_v
end
if trise > -1e8
  let trip_rise_v = trise
  print trip_rise_v
end
if tfall > -1e8
  if trise > -1e8
    let hysteresis_mv = (trise - tfall) * 1000
    print hysteresis_mv
  end
end
if imax > -1e8
  let idd_max_ua = imax * 1e6
  print idd_max_ua
end
if glitch > -1e8
  let powerup_glitch_mv = glitch * 1000
  print powerup_glitch_mv
end
if tup > -1e8
  let powerup_good_v = tup * 1e6
  print powerup_good_v
end
if iawake > -1e8
  let idd_awake_ua = iawake * 1e6
  print idd_awake_ua
end
if isleep > -1e8
  let idd_sleep_na = isleep * 1e9
  print idd_sleep_na
end
if twake > -1e8
  let wake_ns = (twake - 2.3u) * 1e9
  print wake_ns
end
if tfall > -1e8
  if tdown > -1e8
    let tcross = 2.6u + (vsup - tfall) * 1u
    let good_delay_ns = (tdown - tcross) * 1e9
    print good_delay_ns
  end
end
if tstep > -1e8
  let step_delay_ns = (tstep - 4.6u) * 1e9
  print step_delay_ns
end
let cin_sleep_ff = -qsl / vsup * 1e15
print cin_sleep_ff
.endc

.end
