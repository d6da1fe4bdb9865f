NVTCAM match-line sense testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.include ../../spice/match_sense.sp
.include ../../spice/sleep_switch.sp

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* inputs through 300 Ohm with 50 ps edges
* precharge until 2 ns, one pull-down on from 2.3 to 3.5 ns, precharge again from 5 ns,
* then a matching search from 8 to 18 ns
VPRE PRE_S 0 pwl(0 0 2n 0 2.05n {vdd} 5n {vdd} 5.05n 0 8n 0 8.05n {vdd} 18n {vdd} 18.05n 0)
VY Y_S 0 pwl(0 0 2.3n 0 2.35n {vdd} 3.5n {vdd} 3.55n 0)
VSLEEP SLEEP_S 0 0
RPRE PRE_S PRE_B 300
RY Y_S Y 300
RSLEEP SLEEP_S SLEEP 300

* device under test
XS ML PRE_B MISS VDD VSSA VSS match_sense

* match line: 17 cell pull-downs, one of them driven, and the wire
XTM0 ML Y VSSA VSS sg13_lv_nmos w=1u l=0.13u
XTM1 ML VSSA VSSA VSS sg13_lv_nmos w=16u l=0.13u ng=16
XWML ML VSS cparasitic c=30f

* next stage: the output isolation, with the footer supplying VSSA
XP SLEEP MISS VSS VSS VSS VSS VSS VSS VSS MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6
+ MATCH7 VDD VSSA VSS sleep_switch
XWMISS MISS VSS cparasitic c=5f
XWMATCH MATCH0 VSS cparasitic c=20f

.control
set num_threads=1
save v(vdd) v(ml) v(y) v(pre_b) v(miss) v(match0) i(vpre)
tran 2p 19n

let vsup = v(vdd)[0]
let half = vsup / 2
let high = 0.9 * vsup

* absent until measured, since a failed meas keeps the old value
foreach name tsense tml tpre tmissf vml0 vml1 vmiss qpre
  let $name = -1e9
end

* one-bit miss: pull-down gate to MISS, and to the match line at half supply
meas tran tsense trig v(y) val=$&half rise=1 targ v(miss) val=$&half rise=1
meas tran tml trig v(y) val=$&half rise=1 targ v(ml) val=$&half fall=1

* precharge: PRE_B falling to the match line at 90 percent, and MISS back low
meas tran tpre trig v(pre_b) val=$&half fall=1 td=4n targ v(ml) val=$&high rise=1 td=4n
meas tran tmissf trig v(pre_b) val=$&half fall=1 td=4n targ v(miss) val=$&half fall=1 td=4n

* match held by charge for the whole search cycle
meas tran vml0 find v(ml) at=8.2n
meas tran vml1 find v(ml) at=18n
meas tran vmiss max v(miss) from=8n to=18n

* PRE_B input charge over its rising edge
meas tran qpre integ i(vpre) from=1.95n to=2.6n

if tsense > -1e8
  let sense_delay_ns = tsense * 1e9
  print sense_delay_ns
end
if tml > -1e8
  let ml_fall_ns = tml * 1e9
  print ml_fall_ns
end
if tpre > -1e8
  let precharge_ns = tpre * 1e9
  print precharge_ns
end
if tmissf > -1e8
  let miss_reset_ns = tmissf * 1e9
  print miss_reset_ns
end
if vml1 > -1e8
  let droop_cycle_mv = (vml0 - vml1) * 1000
  print droop_cycle_mv
end
if vmiss > -1e8
  let miss_glitch_mv = vmiss * 1000
  print miss_glitch_mv
end
let cin_pre_b_ff = -qpre / vsup * 1e15
print cin_pre_b_ff
.endc

.end
