* NVTCAM row driver
.subckt row_driver ACT SEL SET CLR BOOST FBE_IN WLP_B WLN WWL WWL_B FBE VDD VSSA VSS

* write pulse decode
XW1 PULSE_B SET WP1 VDD sg13_lv_pmos w=1u l=0.13u
XW2 WP1 CLR VDD VDD sg13_lv_pmos w=1u l=0.13u
XW3 PULSE_B SET VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XW4 PULSE_B CLR VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XW5 WRITE_B SEL VDD VDD sg13_lv_pmos w=1u l=0.13u
XW6 WRITE_B PULSE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XW7 WRITE_B SEL WN1 VSS sg13_lv_nmos w=1u l=0.13u
XW8 WN1 PULSE_B VSSA VSS sg13_lv_nmos w=1u l=0.13u
XW9 WRITE WRITE_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XW10 WRITE WRITE_B VSSA VSS sg13_lv_nmos w=0.5u l=0.13u

* line select, ON = ACT + write
XS1 SN1 ACT VDD VDD sg13_lv_pmos w=2u l=0.13u
XS2 ON_B WRITE SN1 VDD sg13_lv_pmos w=2u l=0.13u
XS3 ON_B ACT VSSA VSS sg13_lv_nmos w=1u l=0.13u
XS4 ON_B WRITE VSSA VSS sg13_lv_nmos w=1u l=0.13u
XS5 ON ON_B VDD VDD sg13_lv_pmos w=2u l=0.13u
XS6 ON ON_B VSSA VSS sg13_lv_nmos w=1u l=0.13u

* write boost request, about 1 ns after the pulse starts
* long-channel inverters set the delay, so the line is at its level before the kick
XD1 WD1 WRITE VDD VDD sg13_lv_pmos w=0.3u l=1u
XD2 WD1 WRITE VSSA VSS sg13_lv_nmos w=0.15u l=1u
XD3 WD2 WD1 VDD VDD sg13_lv_pmos w=0.3u l=1u
XD4 WD2 WD1 VSSA VSS sg13_lv_nmos w=0.15u l=1u
XD5 WD3 WD2 VDD VDD sg13_lv_pmos w=0.3u l=1u
XD6 WD3 WD2 VSSA VSS sg13_lv_nmos w=0.15u l=1u
XD7 WLATE WD3 VDD VDD sg13_lv_pmos w=0.3u l=1u
XD8 WLATE WD3 VSSA VSS sg13_lv_nmos w=0.15u l=1u

* search boost delay
* The kick waits until the search lines have switched, so the charge that T2's channel couples
* into WLN when SLB rises is taken by the pull-up and not added to the boost.
XB1 BD1 BOOST VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XB2 BD1 BOOST VSSA VSS sg13_lv_nmos w=0.3u l=0.25u
XB3 BD2 BD1 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XB4 BD2 BD1 VSSA VSS sg13_lv_nmos w=0.3u l=0.25u
XB5 BD3 BD2 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XB6 BD3 BD2 VSSA VSS sg13_lv_nmos w=0.3u l=0.25u
XB7 BLATE BD3 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XB8 BLATE BD3 VSSA VSS sg13_lv_nmos w=0.3u l=0.25u

* kick request, KICK_B = NOT(ON (BLATE + WRITE WLATE))
XK1 KICK_B ON VDD VDD sg13_lv_pmos w=2u l=0.13u
XK2 KICK_B BLATE KP1 VDD sg13_lv_pmos w=2u l=0.13u
XK3 KP1 WLATE VDD VDD sg13_lv_pmos w=2u l=0.13u
XK4 KICK_B ON KN1 VSS sg13_lv_nmos w=2u l=0.13u
XK5 KN1 BLATE VSSA VSS sg13_lv_nmos w=2u l=0.13u
XK6 KN1 WLATE VSSA VSS sg13_lv_nmos w=2u l=0.13u
XK7 KICK KICK_B VDD VDD sg13_lv_pmos w=2u l=0.13u
XK8 KICK KICK_B VSSA VSS sg13_lv_nmos w=1u l=0.13u

* WLN: hold, then release and kick
* The pull-up lets go two gates before the kick plate rises, and its thick oxide keeps it
* off with its drain above VDD.
XN1 GN_B ON VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 GN_B KICK_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XN3 GN_B ON GN1 VSS sg13_lv_nmos w=1u l=0.13u
XN4 GN1 KICK_B VSSA VSS sg13_lv_nmos w=1u l=0.13u
* 50 Ohm pull-up holds WLN at VDD while 16 T2 channels couple in the SLB edge
XNU WLN GN_B VDD VDD sg13_lv_pmos w=40u l=0.13u ng=8
XND WLN ON_B VSSA VSS sg13_lv_nmos w=4u l=0.13u ng=2
XNK1 PN KICK VDD VDD sg13_lv_pmos w=1u l=0.13u
XNK2 PN KICK VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XNK3 PLATE_N PN VDD VDD sg13_lv_pmos w=6u l=0.13u
XNK4 PLATE_N PN VSSA VSS sg13_lv_nmos w=3u l=0.13u
* 200 fF kick on 290 fF of line, about 0.5 V at 1.2 V
XCN WLN PLATE_N cap_cmim w=11.5u l=11.5u
* clamp one PMOS threshold above VDD; it also takes the charge that 16 T2 channels couple in
* when their SLB rises in a key-0 search
XNC WLN VDD VDD WLN sg13_lv_pmos w=4u l=0.13u ng=2

* WLP_B: hold, then release and kick below ground
XP1 GP_B ON VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2 GP_B KICK_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XP3 GP_B ON GP1 VSS sg13_lv_nmos w=1u l=0.13u
XP4 GP1 KICK_B VSSA VSS sg13_lv_nmos w=1u l=0.13u
XP5 GP GP_B VDD VDD sg13_lv_pmos w=2u l=0.13u
XP6 GP GP_B VSSA VSS sg13_lv_nmos w=1u l=0.13u
* thick oxide, so the pull-down stays off with its drain below ground
XPD WLP_B GP VSSA VSS sg13_hv_nmos w=20u l=0.45u ng=4
XPU WLP_B ON VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
* plate falls three gates after KICK, after the pull-down has let go
XPK1 PQ1 KICK VDD VDD sg13_lv_pmos w=1u l=0.13u
XPK2 PQ1 KICK VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XPK3 PQ2 PQ1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XPK4 PQ2 PQ1 VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XPK5 PLATE_P PQ2 VDD VDD sg13_lv_pmos w=4u l=0.13u
XPK6 PLATE_P PQ2 VSSA VSS sg13_lv_nmos w=2u l=0.13u
* 45 fF kick on 110 fF of line, about -0.45 V
XCP PLATE_P WLP_B cap_cmim w=5.5u l=5.5u
* clamp one NMOS threshold below ground
XPC VSS VSS WLP_B VSS sg13_lv_nmos w=2u l=0.13u

* write access
XA1 WWL_B SEL VDD VDD sg13_lv_pmos w=1u l=0.13u
XA2 WWL_B CLR VDD VDD sg13_lv_pmos w=1u l=0.13u
XA3 WWL_B SEL AN1 VSS sg13_lv_nmos w=2u l=0.13u
XA4 AN1 CLR VSSA VSS sg13_lv_nmos w=2u l=0.13u
XA5 WWL WWL_B VDD VDD sg13_lv_pmos w=4u l=0.13u
XA6 WWL WWL_B VSSA VSS sg13_lv_nmos w=2u l=0.13u

* feedback enable, only in search mode
XF1 FB_B ACT VDD VDD sg13_lv_pmos w=1u l=0.13u
XF2 FB_B FBE_IN VDD VDD sg13_lv_pmos w=1u l=0.13u
XF3 FB_B ACT FN1 VSS sg13_lv_nmos w=1u l=0.13u
XF4 FN1 FBE_IN VSSA VSS sg13_lv_nmos w=1u l=0.13u
XF5 FBE FB_B VDD VDD sg13_lv_pmos w=4u l=0.13u
XF6 FBE FB_B VSSA VSS sg13_lv_nmos w=2u l=0.13u
.ends row_driver
