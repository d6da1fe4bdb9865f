NVTCAM column driver testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param boost=0.3
.include ../../spice/mtj_bench.sp
.include ../../spice/column_driver.sp

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0
VSSA VSSA 0 0

* inputs through 300 Ohm with 50 ps edges
VEVAL EVAL_S 0 pwl(0 0 3n 0 3.05n {vdd} 4.5n {vdd} 4.55n 0 8n 0 8.05n {vdd} 9.5n {vdd} 9.55n 0)
VSET SET_S 0 pwl(0 0 13n 0 13.05n {vdd} 18n {vdd} 18.05n 0)
VCLR CLR_S 0 pwl(0 0 21n 0 21.05n {vdd} 26n {vdd} 26.05n 0)
VD1 D1_S 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 11.5n 0 11.55n {vdd} 19n {vdd} 19.05n 0)
VD0 D0_S 0 pwl(0 0 6.5n 0 6.55n {vdd} 11n {vdd} 11.05n 0 19.5n 0 19.55n {vdd} 27n {vdd} 27.05n 0)
REVAL EVAL_S EVAL 300
RSET SET_S SET 300
RCLR CLR_S CLR 300
RD1 D1_S D1 300
RD0 D0_S D0 300

* row selects: every row in the searches and the set, the first row alone in the clear
VWLN0 WLN0 0 {vdd+boost}
VWLP0 WLP_B0 0 {-boost}
VWLN WLN 0 pwl(0 {vdd+boost} 19n {vdd+boost} 19.05n 0)
VWLP WLP_B 0 pwl(0 {-boost} 19n {-boost} 19.05n {vdd})
VWWL WWL 0 pwl(0 0 20n 0 20.05n {vdd+boost} 27n {vdd+boost} 27.05n 0)
VWWLB WWL_B 0 pwl(0 {vdd} 20n {vdd} 20.05n {-boost} 27n {-boost} 27.05n {vdd})

* device under test, with ammeters on its outputs
XD EVAL SET CLR D1 D0 SLD SLBD WBLD VDD VSSA VSS column_driver
VISL SLD SL 0
VISLB SLBD SLB 0
VIWBL WBLD WBL 0

* column wires and the feedback gates of eight cells
XWSL SL VSS cparasitic c=20f
XWSLB SLB VSS cparasitic c=20f
XWWBL WBL VSS cparasitic c=10f

* eight cell paths, stored 1 and 0 alternately
XT10 B1T0 WLP_B0 SL VDD sg13_lv_pmos w=4u l=0.13u ng=2
XT20 B2T0 WLN0 SLB VSS sg13_lv_nmos w=6u l=0.13u ng=3
N10 B1T0 MID0 mtj_bench start_high=1
N20 MID0 B2T0 mtj_bench start_high=1
XTGN0 MID0 WWL WBL VSS sg13_lv_nmos w=1u l=0.13u
XTGP0 MID0 WWL_B WBL VDD sg13_lv_pmos w=2u l=0.13u
XT11 B1T1 WLP_B SL VDD sg13_lv_pmos w=4u l=0.13u ng=2
XT21 B2T1 WLN SLB VSS sg13_lv_nmos w=6u l=0.13u ng=3
N11 B1T1 MID1 mtj_bench start_high=0
N21 MID1 B2T1 mtj_bench start_high=1
XTGN1 MID1 VSS WBL VSS sg13_lv_nmos w=1u l=0.13u
XTGP1 MID1 VDD WBL VDD sg13_lv_pmos w=2u l=0.13u
XT12 B1T2 WLP_B SL VDD sg13_lv_pmos w=4u l=0.13u ng=2
XT22 B2T2 WLN SLB VSS sg13_lv_nmos w=6u l=0.13u ng=3
N12 B1T2 MID2 mtj_bench start_high=1
N22 MID2 B2T2 mtj_bench start_high=0
XTGN2 MID2 VSS WBL VSS sg13_lv_nmos w=1u l=0.13u
XTGP2 MID2 VDD WBL VDD sg13_lv_pmos w=2u l=0.13u
XT13 B1T3 WLP_B SL VDD sg13_lv_pmos w=4u l=0.13u ng=2
XT23 B2T3 WLN SLB VSS sg13_lv_nmos w=6u l=0.13u ng=3
N13 B1T3 MID3 mtj_bench start_high=0
N23 MID3 B2T3 mtj_bench start_high=1
XTGN3 MID3 VSS WBL VSS sg13_lv_nmos w=1u l=0.13u
XTGP3 MID3 VDD WBL VDD sg13_lv_pmos w=2u l=0.13u
XT14 B1T4 WLP_B SL VDD sg13_lv_pmos w=4u l=0.13u ng=2
XT24 B2T4 WLN SLB VSS sg13_lv_nmos w=6u l=0.13u ng=3
N14 B1T4 MID4 mtj_bench start_high=1
N24 MID4 B2T4 mtj_bench start_high=0
XTGN4 MID4 VSS WBL VSS sg13_lv_nmos w=1u l=0.13u
XTGP4 MID4 VDD WBL VDD sg13_lv_pmos w=2u l=0.13u
XT15 B1T5 WLP_B SL VDD sg13_lv_pmos w=4u l=0.13u ng=2
XT25 B2T5 WLN SLB VSS sg13_lv_nmos w=6u l=0.13u ng=3
N15 B1T5 MID5 mtj_bench start_high=0
N25 MID5 B2T5 mtj_bench start_high=1
XTGN5 MID5 VSS WBL VSS sg13_lv_nmos w=1u l=0.13u
XTGP5 MID5 VDD WBL VDD sg13_lv_pmos w=2u l=0.13u
XT16 B1T6 WLP_B SL VDD sg13_lv_pmos w=4u l=0.13u ng=2
XT26 B2T6 WLN SLB VSS sg13_lv_nmos w=6u l=0.13u ng=3
N16 B1T6 MID6 mtj_bench start_high=1
N26 MID6 B2T6 mtj_bench start_high=0
XTGN6 MID6 VSS WBL VSS sg13_lv_nmos w=1u l=0.13u
XTGP6 MID6 VDD WBL VDD sg13_lv_pmos w=2u l=0.13u
XT17 B1T7 WLP_B SL VDD sg13_lv_pmos w=4u l=0.13u ng=2
XT27 B2T7 WLN SLB VSS sg13_lv_nmos w=6u l=0.13u ng=3
N17 B1T7 MID7 mtj_bench start_high=0
N27 MID7 B2T7 mtj_bench start_high=1
XTGN7 MID7 VSS WBL VSS sg13_lv_nmos w=1u l=0.13u
XTGP7 MID7 VDD WBL VDD sg13_lv_pmos w=2u l=0.13u

.control
set num_threads=1
save v(vdd) v(eval) v(set) v(sl) v(slb) v(wbl) i(vdd) i(visl) i(vislb) i(viwbl)
+ i(veval) i(vset) i(vclr) i(vd1) i(vd0)
tran 2p 28n

let vsup = v(vdd)[0]
let half = vsup / 2

* absent until measured, since a failed meas keeps the old value
foreach name vsl1 vslb1 isl1 vsl0 vslb0 isl0 tslr tslf tslbr tslbf tset vwbl iwbl
  let $name = -1e9
end

* drops and column current at the end of each window
meas tran vsl1 find v(sl) at=4.45n
meas tran vslb1 find v(slb) at=4.45n
meas tran isl1 find i(visl) at=4.45n
meas tran vsl0 find v(sl) at=9.45n
meas tran vslb0 find v(slb) at=9.45n
meas tran isl0 find i(visl) at=9.45n

* edges from EVAL and SET
meas tran tslr trig v(eval) val=$&half rise=1 td=2n targ v(sl) val=$&half rise=1 td=2n
meas tran tslf trig v(eval) val=$&half fall=1 td=2n targ v(sl) val=$&half fall=1 td=2n
meas tran tslbr trig v(eval) val=$&half rise=1 td=7n targ v(slb) val=$&half rise=1 td=7n
meas tran tslbf trig v(eval) val=$&half fall=1 td=7n targ v(slb) val=$&half fall=1 td=7n
meas tran tset trig v(set) val=$&half rise=1 td=12n targ v(sl) val=$&half rise=1 td=12n

* write access current in the clear
meas tran vwbl find v(wbl) at=22n
meas tran iwbl find i(viwbl) at=22n

* supply charge over each search, less the charge the cells draw
meas tran qdd1 integ i(vdd) from=2.9n to=6n
meas tran qcell1 integ i(visl) from=2.9n to=6n
meas tran qdd0 integ i(vdd) from=7.9n to=11n
meas tran qcell0 integ i(vislb) from=7.9n to=11n

* input charge over each rising edge
meas tran qeval integ i(veval) from=2.95n to=4n
meas tran qset integ i(vset) from=12.95n to=14n
meas tran qclr integ i(vclr) from=20.95n to=22n
meas tran qd1 integ i(vd1) from=0.95n to=2n
meas tran qd0 integ i(vd0) from=6.45n to=7.5n

* print what was measured
if vsl1 > -1e8
  let sl_drop_key1_mv = (vsup - vsl1) * 1000
  print sl_drop_key1_mv
end
if vslb1 > -1e8
  let slb_drop_key1_mv = vslb1 * 1000
  print slb_drop_key1_mv
end
if isl1 > -1e8
  let column_key1_ua = isl1 * 1e6
  print column_key1_ua
end
if vslb0 > -1e8
  let slb_drop_key0_mv = (vsup - vslb0) * 1000
  print slb_drop_key0_mv
end
if vsl0 > -1e8
  let sl_drop_key0_mv = vsl0 * 1000
  print sl_drop_key0_mv
end
if isl0 > -1e8
  let column_key0_ua = -isl0 * 1e6
  print column_key0_ua
end
if isl1 > 1e-5
  let sl_source_ohm = (vsup - vsl1) / isl1
  let slb_sink_ohm = vslb1 / isl1
  print sl_source_ohm slb_sink_ohm
end
if isl0 < -1e-5
  let slb_source_ohm = (vsup - vslb0) / (-isl0)
  let sl_sink_ohm = vsl0 / (-isl0)
  print slb_source_ohm sl_sink_ohm
end
if tslr > -1e8
  let eval_to_sl_rise_ns = tslr * 1e9
  print eval_to_sl_rise_ns
end
if tslf > -1e8
  let eval_to_sl_fall_ns = tslf * 1e9
  print eval_to_sl_fall_ns
end
if tslbr > -1e8
  let eval_to_slb_rise_ns = tslbr * 1e9
  print eval_to_slb_rise_ns
end
if tslbf > -1e8
  let eval_to_slb_fall_ns = tslbf * 1e9
  print eval_to_slb_fall_ns
end
if tset > -1e8
  let set_to_sl_ns = tset * 1e9
  print set_to_sl_ns
end
if vwbl > -1e8
  let wbl_drop_clear_mv = (vsup - vwbl) * 1000
  print wbl_drop_clear_mv
end
if iwbl > -1e8
  let wbl_clear_ua = iwbl * 1e6
  print wbl_clear_ua
end
let driver_energy_key1_fj = -(qdd1 + qcell1) * vsup * 1e15
let driver_energy_key0_fj = -(qdd0 + qcell0) * vsup * 1e15
print driver_energy_key1_fj driver_energy_key0_fj
let cin_eval_ff = -qeval / vsup * 1e15
let cin_set_ff = -qset / vsup * 1e15
let cin_clr_ff = -qclr / vsup * 1e15
let cin_d1_ff = -qd1 / vsup * 1e15
let cin_d0_ff = -qd0 / vsup * 1e15
print cin_eval_ff cin_set_ff cin_clr_ff cin_d1_ff cin_d0_ff
.endc

.end
