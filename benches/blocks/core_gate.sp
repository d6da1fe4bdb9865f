NVTCAM core input gate testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2
.include ../../spice/core_gate.sp
.include ../../spice/timing.sp

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0
VSSA VSSA 0 0

* inputs through 300 Ohm with 50 ps edges
VACT ACT_S 0 pwl(0 0 2n 0 2.05n {vdd})
VSRCH SRCH_S 0 pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 20n 0 20.05n {vdd})
VSET SET_S 0 pwl(0 0 10n 0 10.05n {vdd} 13n {vdd} 13.05n 0 20n 0 20.05n {vdd})
VCLR CLR_S 0 pwl(0 0 15n 0 15.05n {vdd} 18n {vdd} 18.05n 0 20n 0 20.05n {vdd})
VGOOD GOOD_S 0 pwl(0 {vdd} 24n {vdd} 24.05n 0 30n 0 30.05n {vdd})
VREADY READY_S 0 {vdd}
VRST RST_S 0 pwl(0 0 36n 0 36.05n {vdd})
RACT ACT_S ACT 300
RSRCH SRCH_S SRCH 300
RSET SET_S SET 300
RCLR CLR_S CLR 300
RGOOD GOOD_S SUPPLY_OK 300
RREADY READY_S READY 300
RRST RST_S RST 300

* device under test
XG ACT SRCH SET CLR SUPPLY_OK READY RST ACT_G SRCH_G SET_G CLR_G GOOD VDD VSSA VSS core_gate
XWGOOD GOOD VSS cparasitic c=10f

* next stages: the timing block with its output loads, and eight row-driver inputs per line
XT SRCH_G PRE_B EVAL FBE_IN VDD VSSA VSS timing
XWEVAL EVAL VSS cparasitic c=260f
XWFBE FBE_IN VSS cparasitic c=180f
XWPRE PRE_B VSS cparasitic c=35f
XWSRCH SRCH_G VSS cparasitic c=5f
XWACT ACT_G VSS cparasitic c=180f
XWSET SET_G VSS cparasitic c=180f
XWCLR CLR_G VSS cparasitic c=180f

.control
set num_threads=1
save v(vdd) v(act) v(srch) v(set) v(clr) v(supply_ok) v(good) v(rst)
+ v(act_g) v(srch_g) v(set_g) v(clr_g) v(eval)
+ i(vact) i(vsrch) i(vset) i(vclr) i(vgood) i(vrst)
tran 5p 40n

let vsup = v(vdd)[0]
let half = vsup / 2

* absent until measured, since a failed meas keeps the old value
foreach name ta ts tsf tt1 tc tga tgs tgt tgc tra trs trt trc qa qs qt qc qg qr
  let $name = -1e9
end

* pass delays
meas tran ta trig v(act) val=$&half rise=1 targ v(act_g) val=$&half rise=1
meas tran ts trig v(srch) val=$&half rise=1 targ v(srch_g) val=$&half rise=1
meas tran tsf trig v(srch) val=$&half fall=1 targ v(srch_g) val=$&half fall=1
meas tran tt1 trig v(set) val=$&half rise=1 targ v(set_g) val=$&half rise=1
meas tran tc trig v(clr) val=$&half rise=1 targ v(clr_g) val=$&half rise=1

* SUPPLY_OK falling with every input high
meas tran tga trig v(supply_ok) val=$&half fall=1 targ v(act_g) val=$&half fall=1 td=22n
meas tran tgs trig v(supply_ok) val=$&half fall=1 targ v(srch_g) val=$&half fall=1 td=22n
meas tran tgt trig v(supply_ok) val=$&half fall=1 targ v(set_g) val=$&half fall=1 td=22n
meas tran tgc trig v(supply_ok) val=$&half fall=1 targ v(clr_g) val=$&half fall=1 td=22n

* RST rising with every input high
meas tran tra trig v(rst) val=$&half rise=1 targ v(act_g) val=$&half fall=1 td=34n
meas tran trs trig v(rst) val=$&half rise=1 targ v(srch_g) val=$&half fall=1 td=34n
meas tran trt trig v(rst) val=$&half rise=1 targ v(set_g) val=$&half fall=1 td=34n
meas tran trc trig v(rst) val=$&half rise=1 targ v(clr_g) val=$&half fall=1 td=34n

* input charge over a rising edge, outputs switching
meas tran qa integ i(vact) from=1.95n to=3n
meas tran qs integ i(vsrch) from=3.95n to=5n
meas tran qt integ i(vset) from=9.95n to=11n
meas tran qc integ i(vclr) from=14.95n to=16n
meas tran qg integ i(vgood) from=29.95n to=31n
meas tran qr integ i(vrst) from=35.95n to=37n

if ta > -1e8
  let act_delay_ns = ta * 1e9
  print act_delay_ns
end
if ts > -1e8
  let srch_delay_ns = ts * 1e9
  print srch_delay_ns
end
if tsf > -1e8
  let srch_fall_delay_ns = tsf * 1e9
  print srch_fall_delay_ns
end
if tt1 > -1e8
  let set_delay_ns = tt1 * 1e9
  print set_delay_ns
end
if tc > -1e8
  let clr_delay_ns = tc * 1e9
  print clr_delay_ns
end
if tga > -1e8
  if tgs > -1e8
    if tgt > -1e8
      if tgc > -1e8
        compose tgood values $&tga $&tgs $&tgt $&tgc
        let good_to_low_ns = vecmax(tgood) * 1e9
        print good_to_low_ns
      end
    end
  end
end
if tra > -1e8
  if trs > -1e8
    if trt > -1e8
      if trc > -1e8
        compose trst values $&tra $&trs $&trt $&trc
        let rst_to_low_ns = vecmax(trst) * 1e9
        print rst_to_low_ns
      end
    end
  end
end
let cin_act_ff = -qa / vsup * 1e15
let cin_srch_ff = -qs / vsup * 1e15
let cin_set_ff = -qt / vsup * 1e15
let cin_clr_ff = -qc / vsup * 1e15
let cin_good_ff = -qg / vsup * 1e15
let cin_rst_ff = -qr / vsup * 1e15
print cin_act_ff cin_srch_ff cin_set_ff cin_clr_ff cin_good_ff cin_rst_ff
.endc

.end
