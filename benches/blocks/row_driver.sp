NVTCAM row driver testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2
.include ../../spice/row_driver.sp

* rail levels and footer share
.param rail=1.55
.param footer_w=3000u

* supplies
* Every supply ramps up from zero over 1 ns, which gives a known start where the level
* shifters' own operating point would not converge.
VDD VDD 0 pwl(0 0 1n {vdd})
VSS VSS 0 0

* word-line rails
* These sources stand in for the word-line supply, which has its own testbench. Each feeds a
* MIM reservoir of about one row's share through 20 Ohm. In sleep VPP decays to VDD and VNN
* is returned to VSSA. VPP reaches VDD before the footer turns off, because a VPP node left
* floating above a falling VPP discharges through its junction for microseconds.
VPPS VPP_S 0 pwl(0 0 1n {rail} 92n {rail} 100n {vdd})
RPP VPP_S VPP 20
XCPP VPP VSS cap_cmim w=80u l=80u
VNNS VNN_S 0 pwl(0 0 1n {vdd-rail})
RNN VNN_S VNN_R 20
SNN VNN_R VNN AWAKE 0 closed
SNR VNN VSSA SLEEP 0 return
XCNN VNN VSS cap_cmim w=80u l=80u
.model closed sw vt=0.6 vh=0.05 ron=1 roff=1e12
.model return sw vt=0.6 vh=0.05 ron=300 roff=1e12

* footer share and sleep
* VNN returns to VSSA through 300 Ohm while the footer is still on, so its reservoir discharges
* to VSS and does not pull VSSA below ground. LIFT stands for the rest of the core, whose
* leakage lifts VSSA toward VDD once the footer is off.
VAWAKE AWAKE 0 pwl(0 {vdd} 89.9n {vdd} 89.96n 0)
VSLEEP SLEEP 0 pwl(0 0 90n 0 90.06n {vdd})
VFOOT FOOT 0 pwl(0 0 1n {vdd} 100n {vdd} 120n 0)
VLIFT LIFT 0 pwl(0 0 115n 0 115.06n {vdd})
XFOOT VSSA FOOT VSS VSS sg13_hv_nmos w={footer_w/17} l=0.45u ng=18
SLIFT VDD VSSA LIFT 0 lift
.model lift sw vt=0.6 vh=0.05 ron=200 roff=1e12

* inputs through 300 Ohm with 60 ps edges, referred to VSSA
* write: SEL 12-46 ns, SET 14-24 ns, CLR 34-44 ns; search: ACT 50-82 ns
VACT ACT_S VSSA pwl(0 0 50n 0 50.06n {vdd} 82n {vdd} 82.06n 0)
VSEL SEL_S VSSA pwl(0 0 12n 0 12.06n {vdd} 46n {vdd} 46.06n 0)
VSET SET_S VSSA pwl(0 0 14n 0 14.06n {vdd} 24n {vdd} 24.06n 0)
VCLR CLR_S VSSA pwl(0 0 34n 0 34.06n {vdd} 44n {vdd} 44.06n 0)
VFBE FBE_S VSSA pwl(0 0 58.6n 0 58.66n {vdd} 59.4n {vdd} 59.46n 0 68.6n 0 68.66n {vdd} 69.4n {vdd} 69.46n 0)
RACT ACT_S ACT 300
RSEL SEL_S SEL 300
RSET SET_S SET 300
RCLR CLR_S CLR 300
RFBE FBE_S FBE_IN 300

* search lines
* Key 0 from 58 ns and key 1 from 68 ns on the 16 data columns, 1.5 ns windows. The valid
* column searches with key 1 both times. Each column sees its source through 20 Ohm, about the
* column driver's output, and returns to ground, because the drivers' current would otherwise
* pass this row's small share of the footer.
VSLD SLD_S 0 pwl(0 0 68n 0 68.06n {vdd} 69.5n {vdd} 69.56n 0)
VSLBD SLBD_S 0 pwl(0 0 58n 0 58.06n {vdd} 59.5n {vdd} 59.56n 0)
VSLV SLV_S 0 pwl(0 0 58n 0 58.06n {vdd} 59.5n {vdd} 59.56n 0 68n 0 68.06n {vdd} 69.5n {vdd} 69.56n 0)
VSLBV SLBV_S 0 0

* device under test, with ammeters on its supplies
XR ACT SEL SET CLR FBE_IN WLP_B WLN WWL WWL_B FBE VPP_ROW VNN_ROW VDD_ROW VSSA VSS row_driver
VIDD VDD VDD_ROW 0
VIPP VPP VPP_ROW 0
VINN VNN VNN_ROW 0

* gate load of one cell, its MTJs as resistors
.subckt load_cell SL_S SLB_S WLP_B WLN WWL WWL_B FBE VDD VSS
RSL SL_S SL 20
RSLB SLB_S SLB 20
XWSL SL VSS cparasitic c=10f
XWSLB SLB VSS cparasitic c=10f
XT1 B1T WLP_B SL VDD sg13_lv_pmos w=16u l=0.13u ng=8
RB1 B1T MID 4k
RB2 MID B2T 2k
XT2 B2T WLN SLB VSS sg13_lv_nmos w=8u l=0.13u ng=4
XTGN MID WWL VSS VSS sg13_lv_nmos w=1u l=0.13u
XTGP MID WWL_B VSS VDD sg13_lv_pmos w=2u l=0.13u
XFN VSS FBE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XFP VDD FBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends load_cell

* row load, 16 data cells and the valid cell
XC0 SLD_S SLBD_S WLP_B WLN WWL WWL_B FBE VDD VSS load_cell
XC1 SLD_S SLBD_S WLP_B WLN WWL WWL_B FBE VDD VSS load_cell
XC2 SLD_S SLBD_S WLP_B WLN WWL WWL_B FBE VDD VSS load_cell
XC3 SLD_S SLBD_S WLP_B WLN WWL WWL_B FBE VDD VSS load_cell
XC4 SLD_S SLBD_S WLP_B WLN WWL WWL_B FBE VDD VSS load_cell
XC5 SLD_S SLBD_S WLP_B WLN WWL WWL_B FBE VDD VSS load_cell
XC6 SLD_S SLBD_S WLP_B WLN WWL WWL_B FBE VDD VSS load_cell
XC7 SLD_S SLBD_S WLP_B WLN WWL WWL_B FBE VDD VSS load_cell
XC8 SLD_S SLBD_S WLP_B WLN WWL WWL_B FBE VDD VSS load_cell
XC9 SLD_S SLBD_S WLP_B WLN WWL WWL_B FBE VDD VSS load_cell
XC10 SLD_S SLBD_S WLP_B WLN WWL WWL_B FBE VDD VSS load_cell
XC11 SLD_S SLBD_S WLP_B WLN WWL WWL_B FBE VDD VSS load_cell
XC12 SLD_S SLBD_S WLP_B WLN WWL WWL_B FBE VDD VSS load_cell
XC13 SLD_S SLBD_S WLP_B WLN WWL WWL_B FBE VDD VSS load_cell
XC14 SLD_S SLBD_S WLP_B WLN WWL WWL_B FBE VDD VSS load_cell
XC15 SLD_S SLBD_S WLP_B WLN WWL WWL_B FBE VDD VSS load_cell
XC16 SLV_S SLBV_S WLP_B WLN WWL WWL_B FBE VDD VSS load_cell

* row wires
XWWLP_B WLP_B VSS cparasitic c=17f
XWWLN WLN VSS cparasitic c=17f
XWWWL WWL VSS cparasitic c=17f
XWWWL_B WWL_B VSS cparasitic c=17f
XWFBE FBE VSS cparasitic c=17f

.control
set num_threads=1

* terminals (drain, gate, source) of every thin-oxide device in the driver and of two cells'
* select pairs
set devices = ( xr.on_b act xr.sn1  xr.sn1 sel vdd_row  xr.sn1 set xr.sn2 )
set devices = ( $devices xr.sn2 clr vdd_row  xr.on_b act vssa  xr.on_b sel xr.sn3 )
set devices = ( $devices xr.sn3 set vssa  xr.sn3 clr vssa  xr.on xr.on_b vdd_row )
set devices = ( $devices xr.on xr.on_b vssa  xr.wln_up_b xr.up_en vpp_row  xr.wln_up_b xr.up_en vssa )
set devices = ( $devices wln xr.wln_up_b vpp_row  xr.vp1 xr.on vdd_row  xr.vp1 xr.xnf_on_v vdd_row )
set devices = ( $devices xr.up_off_b xr.on xr.vn1  xr.vn1 xr.xnf_on_v vssa  xr.wlp_up_b xr.up_off_b vdd_row )
set devices = ( $devices xr.wlp_up_b xr.up_off_b vssa  xr.pu_on xr.wlp_up_b vdd_row  xr.pu_on xr.wlp_up_b vssa )
set devices = ( $devices xr.dp1 xr.on_b vdd_row  xr.dn xr.pu_on xr.dp1  xr.dn_b xr.on vdd_row )
set devices = ( $devices xr.dn_b xr.wlp_up_b vdd_row  xr.dn xr.dn_b vnn_row  xr.dn_b xr.dn vnn_row )
set devices = ( $devices xr.dn xr.dn_b vdd_row  xr.dn_b xr.dn vdd_row  xr.wlp_down xr.dn_b vdd_row )
set devices = ( $devices xr.wlp_down xr.dn_b vnn_row  wlp_b xr.wlp_down vnn_row  wwl_b sel vdd_row )
set devices = ( $devices wwl_b clr vdd_row  wwl_b sel xr.an1  xr.an1 clr vssa )
set devices = ( $devices wwl wwl_b vdd_row  wwl wwl_b vssa  xr.fbe_b act vdd_row )
set devices = ( $devices xr.fbe_b fbe_in vdd_row  xr.fbe_b act xr.en1  xr.en1 fbe_in vssa )
set devices = ( $devices fbe xr.fbe_b vdd_row  fbe xr.fbe_b vssa  xc0.b2t wln xc0.slb )
set devices = ( $devices xc0.b1t wlp_b xc0.sl  xc16.b2t wln xc16.slb  xc16.b1t wlp_b xc16.sl )

* KLU finds no operating point for this deck, Sparse does
* The run goes on to 2 us because the sleep current still falls after sleep entry. Nodes
* that VSSA's rise leaves above VDD discharge through their junctions roughly as 1/t, and no
* operating point of the sleep state converges at -40 C.
option sparse
tran 20p 2u 0 1n

let vsup = vecmax(v(vdd))
let half = vsup / 2

* absent until measured, since a failed meas keeps the old value
set figures = ( idd_off ipp_off inn_off idd_set ipp_set inn_set idd_clr ipp_clr inn_clr )
set figures = ( $figures idd_search ipp_search inn_search idd_sleep ipp_sleep inn_sleep )
set figures = ( $figures wln_top wln_bottom wlp_top wlp_bottom wln_level wlp_level )
set figures = ( $figures t_act t_wln_act t_wlp_act t_set t_wln_set t_wlp_set )
set figures = ( $figures t_clr t_wln_clr t_wlp_clr qpp qnn )
set figures = ( $figures off_na set_na clr_na write_na search_na sleep_na set_delay clr_delay )
foreach name $figures
  let $name = -1e30
end

* supply currents over settled stretches of each state
meas tran idd_off avg i(vidd) from=6n to=12n
meas tran ipp_off avg i(vipp) from=6n to=12n
meas tran inn_off avg i(vinn) from=6n to=12n
meas tran idd_set avg i(vidd) from=20n to=24n
meas tran ipp_set avg i(vipp) from=20n to=24n
meas tran inn_set avg i(vinn) from=20n to=24n
meas tran idd_clr avg i(vidd) from=40n to=44n
meas tran ipp_clr avg i(vipp) from=40n to=44n
meas tran inn_clr avg i(vinn) from=40n to=44n
meas tran idd_search avg i(vidd) from=75n to=81n
meas tran ipp_search avg i(vipp) from=75n to=81n
meas tran inn_search avg i(vinn) from=75n to=81n
* sleep about 1.8 us after VSSA is lifted
meas tran idd_sleep avg i(vidd) from=1.9u to=2u
meas tran ipp_sleep avg i(vipp) from=1.9u to=2u
meas tran inn_sleep avg i(vinn) from=1.9u to=2u

* line levels before the searches and their excursions during both windows
let wln_off_rail = v(wln) - v(vpp_row)
let wlp_off_rail = v(wlp_b) - v(vnn_row)
meas tran wln_level find v(wln) at=57.5n
meas tran wlp_level find v(wlp_b) at=57.5n
meas tran wln_top max wln_off_rail from=57.9n to=72n
meas tran wln_bottom min wln_off_rail from=57.9n to=72n
meas tran wlp_top max wlp_off_rail from=57.9n to=72n
meas tran wlp_bottom min wlp_off_rail from=57.9n to=72n

* lines within 30 mV of their rails after ACT, SET and CLR
meas tran t_act when v(act)=$&half rise=1
meas tran t_wln_act when wln_off_rail=-0.03 rise=1 from=50n
meas tran t_wlp_act when wlp_off_rail=0.03 fall=1 from=50n
meas tran t_set when v(set)=$&half rise=1
meas tran t_wln_set when wln_off_rail=-0.03 rise=1 from=14n
meas tran t_wlp_set when wlp_off_rail=0.03 fall=1 from=14n
meas tran t_clr when v(clr)=$&half rise=1
meas tran t_wln_clr when wln_off_rail=-0.03 rise=1 from=34n
meas tran t_wlp_clr when wlp_off_rail=0.03 fall=1 from=34n

* rail charge of one ACT edge
meas tran qpp integ i(vipp) from=50n to=56n
meas tran qnn integ i(vinn) from=50n to=56n

* supply current of each state, VDD, VPP and VNN summed
* compose would read a negative value as a subtraction, so maxima are taken by arithmetic
let absent = -1e29
if idd_off > absent
  if ipp_off > absent
    if inn_off > absent
      let off_na = 1e9 * (abs(idd_off) + abs(ipp_off) + abs(inn_off))
      print off_na
    end
  end
end
if idd_set > absent
  if ipp_set > absent
    if inn_set > absent
      let set_na = 1e9 * (abs(idd_set) + abs(ipp_set) + abs(inn_set))
    end
  end
end
if idd_clr > absent
  if ipp_clr > absent
    if inn_clr > absent
      let clr_na = 1e9 * (abs(idd_clr) + abs(ipp_clr) + abs(inn_clr))
    end
  end
end
if idd_search > absent
  if ipp_search > absent
    if inn_search > absent
      let search_na = 1e9 * (abs(idd_search) + abs(ipp_search) + abs(inn_search))
      print search_na
    end
  end
end
if idd_sleep > absent
  if ipp_sleep > absent
    if inn_sleep > absent
      let sleep_na = 1e9 * (abs(idd_sleep) + abs(ipp_sleep) + abs(inn_sleep))
      print sleep_na
    end
  end
end
if set_na > absent
  if clr_na > absent
    let write_na = (set_na + clr_na + abs(set_na - clr_na)) / 2
    print write_na
  end
end
* largest voltage across any terminal pair
let stress_v = 0
let slot = 0
foreach node $devices
  let slot = slot + 1
  if slot eq 1
    set drain = $node
  end
  if slot eq 2
    set gate = $node
  end
  if slot eq 3
    let pair_dg = vecmax(abs(v($drain) - v($gate)))
    let pair_gs = vecmax(abs(v($gate) - v($node)))
    let pair_ds = vecmax(abs(v($drain) - v($node)))
    let pair_max = (pair_dg + pair_gs + abs(pair_dg - pair_gs)) / 2
    let pair_max = (pair_max + pair_ds + abs(pair_max - pair_ds)) / 2
    let stress_v = (stress_v + pair_max + abs(stress_v - pair_max)) / 2
    let slot = 0
  end
end
print stress_v

if wln_level > absent
  let wln_high_v = wln_level
  print wln_high_v
end
if wlp_level > absent
  let wlp_low_v = wlp_level
  print wlp_low_v
end
if wln_top > absent
  if wln_bottom > absent
    let wln_bump_mv = 1000 * (abs(wln_top) + abs(wln_bottom) + abs(abs(wln_top) - abs(wln_bottom))) / 2
    print wln_bump_mv
  end
end
if wlp_top > absent
  if wlp_bottom > absent
    let wlp_bump_mv = 1000 * (abs(wlp_top) + abs(wlp_bottom) + abs(abs(wlp_top) - abs(wlp_bottom))) / 2
    print wlp_bump_mv
  end
end
if t_act > absent
  if t_wln_act > absent
    if t_wlp_act > absent
      let act_ready = (t_wln_act + t_wlp_act + abs(t_wln_act - t_wlp_act)) / 2
      let act_to_lines_ns = 1e9 * (act_ready - t_act)
      print act_to_lines_ns
    end
  end
end
if t_set > absent
  if t_wln_set > absent
    if t_wlp_set > absent
      let set_ready = (t_wln_set + t_wlp_set + abs(t_wln_set - t_wlp_set)) / 2
      let set_delay = set_ready - t_set
    end
  end
end
if t_clr > absent
  if t_wln_clr > absent
    if t_wlp_clr > absent
      let clr_ready = (t_wln_clr + t_wlp_clr + abs(t_wln_clr - t_wlp_clr)) / 2
      let clr_delay = clr_ready - t_clr
    end
  end
end
if set_delay > absent
  if clr_delay > absent
    let sel_to_lines_ns = 1e9 * (set_delay + clr_delay + abs(set_delay - clr_delay)) / 2
    print sel_to_lines_ns
  end
end
if qpp > absent
  let vpp_charge_fc = 1e15 * qpp
  print vpp_charge_fc
end
if qnn > absent
  let vnn_charge_fc = -1e15 * qnn
  print vnn_charge_fc
end

* off current bound of the off state at ff, 1.32 V, 105 C
* Off widths in um of the off state (XNF and XPF off), by device and drain bias, times the off
* current per um measured with the kit's ff models at 105 C, gate on source, at that drain bias
* (1.32 V or 1.58 V). The widths must follow any resize of the driver.
let lv_nmos_na = 8.5 * 3.74 + 108 * 4.25 + 0.5 * 27.8
let lv_pmos_na = 22 * 8.16 + 152.5 * 9.88
let hv_na = 2 * 0.033 + 13.5 * 0.036 + 4 * 0.060 + 5.5 * 0.063
let bound_na = lv_nmos_na + lv_pmos_na + hv_na
print bound_na

let upper_na = (off_na + write_na + abs(off_na - write_na)) / 2
let lower_na = (search_na + sleep_na + abs(search_na - sleep_na)) / 2
let current_max_na = (upper_na + lower_na + abs(upper_na - lower_na)) / 2
if off_na > absent
  if write_na > absent
    if search_na > absent
      if sleep_na > absent
        print current_max_na
      end
    end
  end
end

.endc
.end
