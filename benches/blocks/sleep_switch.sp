NVTCAM sleep switch testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.include ../../spice/sleep_switch.sp

* supplies: the block's own, and the gated core behind VSSA
VDD VDD 0 {vdd}
VSS VSS 0 0
VCORE CORE 0 {vdd}

* inputs through 300 Ohm with 50 ps edges
VSLEEP SLEEP_S 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 500n 0 500.05n {vdd})
VMISS0 MISS0_S 0 pwl(0 {vdd} 450n {vdd} 450.05n 0 470n 0 470.05n {vdd})
VMISSH MISSH_S 0 {vdd}
VMISSL MISSL_S 0 0
RSLEEP SLEEP_S SLEEP 300
RMISS0 MISS0_S MISS0 300
RMISS1 MISSH_S MISS1 300
RMISS2 MISSH_S MISS2 300
RMISS3 MISSH_S MISS3 300
RMISS4 MISSL_S MISS4 300
RMISS5 MISSL_S MISS5 300
RMISS6 MISSL_S MISS6 300
RMISS7 MISSL_S MISS7 300

* device under test
XP SLEEP MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6 MISS7 MATCH0 MATCH1 MATCH2 MATCH3 MATCH4
+ MATCH5 MATCH6 MATCH7 VDD VSSA VSSB sleep_switch
VIVSS VSSB VSS 0

* gated core: node capacitance, leakage that lifts VSSA in sleep, and the search current
XCVSSA VSSA VSS cparasitic c=30p
RLEAK CORE VSSA 100k
ISRCH CORE VSSA pwl(0 0 400n 0 401n 19m 440n 19m 441n 0)

* output loads
XW0 MATCH0 VSS cparasitic c=20f
XW1 MATCH1 VSS cparasitic c=20f
XW2 MATCH2 VSS cparasitic c=20f
XW3 MATCH3 VSS cparasitic c=20f
XW4 MATCH4 VSS cparasitic c=20f
XW5 MATCH5 VSS cparasitic c=20f
XW6 MATCH6 VSS cparasitic c=20f
XW7 MATCH7 VSS cparasitic c=20f

.control
set num_threads=1
save v(vdd) v(vssa) v(xp.gate) v(sleep) v(miss0) v(match0) v(match1) v(match4)
+ i(vdd) i(vcore) i(vivss) i(vsleep)
tran 0.1n 560n 0 0.2n

let vsup = v(vdd)[0]
let half = vsup / 2

* absent until measured, since a failed meas keeps the old value
foreach name ifoot ion t10 t90 tdown ipeak vdrop tmr tmf tsl mmax qsl
  let $name = -1e9
end

* standby, settled from the sleep operating point
meas tran ifoot avg i(vcore) from=5n to=15n
meas tran ion avg i(vdd) from=5n to=15n
meas tran mmax max v(match1) from=0 to=20n

* wake: gate ramp, virtual ground settling, in-rush
meas tran t10 when v(xp.gate)=$&vsup*0.1 rise=1
meas tran t90 when v(xp.gate)=$&vsup*0.9 rise=1
meas tran tdown when v(vssa)=0.05 fall=1
meas tran ipeak max i(vivss) from=20n to=390n

* footer drop at the full search current
meas tran vdrop find v(vssa) at=438n

* output isolation while awake, and as sleep is asserted
meas tran tmf trig v(miss0) val=$&half fall=1 targ v(match0) val=$&half rise=1 td=400n
meas tran tmr trig v(miss0) val=$&half rise=1 td=400n targ v(match0) val=$&half fall=1 td=400n
meas tran tsl trig v(sleep) val=$&half rise=1 td=400n targ v(match4) val=$&half fall=1 td=400n

* SLEEP input charge over its falling edge
meas tran qsl integ i(vsleep) from=19.95n to=21n

if ifoot > -1e8
  let footer_leak_na = -ifoot * 1e9
  print footer_leak_na
end
if ion > -1e8
  let always_on_leak_na = -ion * 1e9
  print always_on_leak_na
end
if mmax > -1e8
  let match_sleep_mv = mmax * 1000
  print match_sleep_mv
end
if t90 > -1e8
  let gate_ramp_ns = (t90 - t10) * 1e9
  print gate_ramp_ns
end
if tdown > -1e8
  let wake_ns = (tdown - 20n) * 1e9
  print wake_ns
end
if ipeak > -1e8
  let inrush_ma = ipeak * 1000
  print inrush_ma
end
if vdrop > -1e8
  let footer_drop_mv = vdrop * 1000
  print footer_drop_mv
end
if tmf > -1e8
  let nor_rise_ns = tmf * 1e9
  print nor_rise_ns
end
if tmr > -1e8
  let nor_fall_ns = tmr * 1e9
  print nor_fall_ns
end
if tsl > -1e8
  let sleep_to_match_ns = tsl * 1e9
  print sleep_to_match_ns
end
let cin_sleep_ff = qsl / vsup * 1e15
print cin_sleep_ff
.endc

.end
