NVTCAM window timing testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2
.include ../../spice/timing.sp
.include ../../spice/column_driver.sp
.include ../../spice/match_sense.sp

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0
VSSA VSSA 0 0

* SRCH through 300 Ohm with 50 ps edges, one 10 ns search cycle
VSRCH SRCH_S 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0)
RSRCH SRCH_S SRCH 300

* device under test
XT SRCH PRE_B EVAL FBE_IN VDD VSSA VSS timing

* EVAL: 17 column drivers searching key 1, and the row wire
XD0 EVAL VSS VSS VDD VSS SL0 SLB0 WBL0 VDD VSSA VSS column_driver
XD1 EVAL VSS VSS VDD VSS SL1 SLB1 WBL1 VDD VSSA VSS column_driver
XD2 EVAL VSS VSS VDD VSS SL2 SLB2 WBL2 VDD VSSA VSS column_driver
XD3 EVAL VSS VSS VDD VSS SL3 SLB3 WBL3 VDD VSSA VSS column_driver
XD4 EVAL VSS VSS VDD VSS SL4 SLB4 WBL4 VDD VSSA VSS column_driver
XD5 EVAL VSS VSS VDD VSS SL5 SLB5 WBL5 VDD VSSA VSS column_driver
XD6 EVAL VSS VSS VDD VSS SL6 SLB6 WBL6 VDD VSSA VSS column_driver
XD7 EVAL VSS VSS VDD VSS SL7 SLB7 WBL7 VDD VSSA VSS column_driver
XD8 EVAL VSS VSS VDD VSS SL8 SLB8 WBL8 VDD VSSA VSS column_driver
XD9 EVAL VSS VSS VDD VSS SL9 SLB9 WBL9 VDD VSSA VSS column_driver
XD10 EVAL VSS VSS VDD VSS SL10 SLB10 WBL10 VDD VSSA VSS column_driver
XD11 EVAL VSS VSS VDD VSS SL11 SLB11 WBL11 VDD VSSA VSS column_driver
XD12 EVAL VSS VSS VDD VSS SL12 SLB12 WBL12 VDD VSSA VSS column_driver
XD13 EVAL VSS VSS VDD VSS SL13 SLB13 WBL13 VDD VSSA VSS column_driver
XD14 EVAL VSS VSS VDD VSS SL14 SLB14 WBL14 VDD VSSA VSS column_driver
XD15 EVAL VSS VSS VDD VSS SL15 SLB15 WBL15 VDD VSSA VSS column_driver
XD16 EVAL VSS VSS VDD VSS SL16 SLB16 WBL16 VDD VSSA VSS column_driver
XWEVAL EVAL VSS cparasitic c=30f

* PRE_B: 8 match-line senses on idle match lines, and the wire
XS0 ML0 PRE_B MISS0 VDD VSSA VSS match_sense
XS1 ML1 PRE_B MISS1 VDD VSSA VSS match_sense
XS2 ML2 PRE_B MISS2 VDD VSSA VSS match_sense
XS3 ML3 PRE_B MISS3 VDD VSSA VSS match_sense
XS4 ML4 PRE_B MISS4 VDD VSSA VSS match_sense
XS5 ML5 PRE_B MISS5 VDD VSSA VSS match_sense
XS6 ML6 PRE_B MISS6 VDD VSSA VSS match_sense
XS7 ML7 PRE_B MISS7 VDD VSSA VSS match_sense
XWML0 ML0 VSS cparasitic c=50f
XWML1 ML1 VSS cparasitic c=50f
XWML2 ML2 VSS cparasitic c=50f
XWML3 ML3 VSS cparasitic c=50f
XWML4 ML4 VSS cparasitic c=50f
XWML5 ML5 VSS cparasitic c=50f
XWML6 ML6 VSS cparasitic c=50f
XWML7 ML7 VSS cparasitic c=50f
XWPRE PRE_B VSS cparasitic c=20f

* FBE_IN: 8 row-driver inputs of about 20 fF each, and the wire
XWFBE FBE_IN VSS cparasitic c=180f

.control
set num_threads=1
save v(vdd) v(srch) v(pre_b) v(eval) v(fbe_in) v(sl0) v(slb0) i(vsrch)
tran 5p 13n

let vsup = v(vdd)[0]
let half = vsup / 2

* absent until measured, since a failed meas keeps the old value
foreach name tw tpr tev tfb tfbf tpf tre tfe qs
  let $name = -1e9
end

meas tran tw trig v(eval) val=$&half rise=1 targ v(eval) val=$&half fall=1
meas tran tpr trig v(srch) val=$&half rise=1 targ v(pre_b) val=$&half rise=1
meas tran tev trig v(srch) val=$&half rise=1 targ v(eval) val=$&half rise=1
meas tran tfb trig v(eval) val=$&half rise=1 targ v(fbe_in) val=$&half rise=1
meas tran tfbf trig v(eval) val=$&half fall=1 targ v(fbe_in) val=$&half fall=1
meas tran tpf trig v(srch) val=$&half fall=1 targ v(pre_b) val=$&half fall=1
let lo = 0.1 * vsup
let hi = 0.9 * vsup
meas tran tre trig v(eval) val=$&lo rise=1 targ v(eval) val=$&hi rise=1
meas tran tfe trig v(eval) val=$&hi fall=1 targ v(eval) val=$&lo fall=1

* SRCH input charge over its rising edge
meas tran qs integ i(vsrch) from=1.95n to=2.5n

if tw > -1e8
  let window_ns = tw * 1e9
  print window_ns
end
if tpr > -1e8
  let srch_to_pre_b_ns = tpr * 1e9
  print srch_to_pre_b_ns
end
if tev > -1e8
  let srch_to_eval_ns = tev * 1e9
  print srch_to_eval_ns
end
if tfb > -1e8
  let eval_to_fbe_ns = tfb * 1e9
  print eval_to_fbe_ns
end
if tfbf > -1e8
  let fbe_fall_skew_ns = tfbf * 1e9
  print fbe_fall_skew_ns
end
if tpf > -1e8
  let srch_fall_to_pre_b_ns = tpf * 1e9
  print srch_fall_to_pre_b_ns
end
if tre > -1e8
  let eval_rise_ns = tre * 1e9
  print eval_rise_ns
end
if tfe > -1e8
  let eval_fall_ns = tfe * 1e9
  print eval_fall_ns
end
let cin_srch_ff = -qs / vsup * 1e15
print cin_srch_ff
.endc

.end
