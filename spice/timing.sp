* NVTCAM window timing
.subckt timing SRCH PRE_B EVAL BOOST FBE_IN VDD VSSA VSS

* input buffer
XI1P SB SRCH VDD VDD sg13_lv_pmos w=2u l=0.13u
XI1N SB SRCH VSSA VSS sg13_lv_nmos w=1u l=0.13u
XI2P S SB VDD VDD sg13_lv_pmos w=6u l=0.13u
XI2N S SB VSSA VSS sg13_lv_nmos w=3u l=0.13u

* precharge release, two gates ahead of EVAL
XPBP PRE_B SB VDD VDD sg13_lv_pmos w=6u l=0.13u
XPBN PRE_B SB VSSA VSS sg13_lv_nmos w=3u l=0.13u

* window chain
* Eleven minimum-length stages, each loaded by a gate pair, give 0.75 ns at tt, 1.19 ns at
* ss and 0.55 ns at ff. They track the cell's own minimum-length devices across corners.
XC1P C1 S VDD VDD sg13_lv_pmos w=1u l=0.13u
XC1N C1 S VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XL1P VDD C1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XL1N VSSA C1 VSSA VSS sg13_lv_nmos w=1u l=0.13u
XC2P C2 C1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC2N C2 C1 VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XL2P VDD C2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XL2N VSSA C2 VSSA VSS sg13_lv_nmos w=1u l=0.13u
XC3P C3 C2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC3N C3 C2 VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XL3P VDD C3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XL3N VSSA C3 VSSA VSS sg13_lv_nmos w=1u l=0.13u
* the fourth stage is the FBE tap, 0.23 ns after S at tt
XC4P TAP C3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC4N TAP C3 VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XL4P VDD TAP VDD VDD sg13_lv_pmos w=1u l=0.13u
XL4N VSSA TAP VSSA VSS sg13_lv_nmos w=1u l=0.13u
XC5P C5 TAP VDD VDD sg13_lv_pmos w=1u l=0.13u
XC5N C5 TAP VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XL5P VDD C5 VDD VDD sg13_lv_pmos w=1u l=0.13u
XL5N VSSA C5 VSSA VSS sg13_lv_nmos w=1u l=0.13u
XC6P C6 C5 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC6N C6 C5 VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XL6P VDD C6 VDD VDD sg13_lv_pmos w=1u l=0.13u
XL6N VSSA C6 VSSA VSS sg13_lv_nmos w=1u l=0.13u
XC7P C7 C6 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC7N C7 C6 VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XL7P VDD C7 VDD VDD sg13_lv_pmos w=1u l=0.13u
XL7N VSSA C7 VSSA VSS sg13_lv_nmos w=1u l=0.13u
XC8P C8 C7 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC8N C8 C7 VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XL8P VDD C8 VDD VDD sg13_lv_pmos w=1u l=0.13u
XL8N VSSA C8 VSSA VSS sg13_lv_nmos w=1u l=0.13u
XC9P C9 C8 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC9N C9 C8 VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XL9P VDD C9 VDD VDD sg13_lv_pmos w=1u l=0.13u
XL9N VSSA C9 VSSA VSS sg13_lv_nmos w=1u l=0.13u
XC10P C10 C9 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC10N C10 C9 VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XL10P VDD C10 VDD VDD sg13_lv_pmos w=1u l=0.13u
XL10N VSSA C10 VSSA VSS sg13_lv_nmos w=1u l=0.13u
XC11P DB C10 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC11N DB C10 VSSA VSS sg13_lv_nmos w=0.5u l=0.13u

* EVAL and BOOST = S and not DB
XWP1 WB S VDD VDD sg13_lv_pmos w=4u l=0.13u
XWP2 WB DB VDD VDD sg13_lv_pmos w=4u l=0.13u
XWN1 WB S WN VSS sg13_lv_nmos w=6u l=0.13u
XWN2 WN DB VSSA VSS sg13_lv_nmos w=6u l=0.13u
* 17 column-driver inputs and the row wire, about 260 fF, with 0.15 ns edges at tt
XEP EVAL WB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4
XEN EVAL WB VSSA VSS sg13_lv_nmos w=12u l=0.13u ng=2
* eight row-driver inputs, about 180 fF
XBP BOOST WB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2
XBN BOOST WB VSSA VSS sg13_lv_nmos w=8u l=0.13u ng=2

* FBE_IN = TAP and not DB, so it falls with EVAL
XFP1 FB TAP VDD VDD sg13_lv_pmos w=2u l=0.13u
XFP2 FB DB VDD VDD sg13_lv_pmos w=2u l=0.13u
XFN1 FB TAP FN VSS sg13_lv_nmos w=3u l=0.13u
XFN2 FN DB VSSA VSS sg13_lv_nmos w=3u l=0.13u
XGP FBE_IN FB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2
XGN FBE_IN FB VSSA VSS sg13_lv_nmos w=8u l=0.13u ng=2
.ends timing
