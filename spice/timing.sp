* NVTCAM window timing
.subckt timing SRCH PRE_B EVAL FBE_IN VDD VSSA VSS

* input buffer
XI1P SB SRCH VDD VDD sg13_lv_pmos w=2u l=0.13u
XI1N SB SRCH VSSA VSS sg13_lv_nmos w=1u l=0.13u
XI2P S SB VDD VDD sg13_lv_pmos w=6u l=0.13u
XI2N S SB VSSA VSS sg13_lv_nmos w=3u l=0.13u

* precharge release, two gates ahead of EVAL
XPBP PRE_B SB VDD VDD sg13_lv_pmos w=6u l=0.13u
XPBN PRE_B SB VSSA VSS sg13_lv_nmos w=3u l=0.13u

* window chain
* Six stages and one RC stage set the window. The RC node falls through an rppd resistor
* from a MIM capacitor and is read by an inverter skewed toward its NMOS, which trips near
* Vtn. That stage is longer at high supply and low thresholds (ff) and shorter at low supply
* and high thresholds (ss), the opposite of a gate, so the window covers the latency at the
* fast corner and stays under 1.5 ns at the slow one.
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
XC4P C4 C3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC4N C4 C3 VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XL4P VDD C4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XL4N VSSA C4 VSSA VSS sg13_lv_nmos w=1u l=0.13u
XC5P C5 C4 VDD VDD sg13_lv_pmos w=4u l=0.13u
XC5N C5 C4 VSSA VSS sg13_lv_nmos w=2u l=0.13u

* RC stage
* 14 um of rppd and 37 fF, about 0.3 ns at tt
XRW C5 C5R VSS rppd w=0.5u l=14u
XCW C5R VSSA cap_cmim w=5u l=5u
XC6P C6 C5R VDD VDD sg13_lv_pmos w=1u l=0.13u
XC6N C6 C5R VSSA VSS sg13_lv_nmos w=6u l=0.13u
XL6P VDD C6 VDD VDD sg13_lv_pmos w=1u l=0.13u
XL6N VSSA C6 VSSA VSS sg13_lv_nmos w=1u l=0.13u
XC7P DB C6 VDD VDD sg13_lv_pmos w=1u l=0.13u
XC7N DB C6 VSSA VSS sg13_lv_nmos w=0.5u l=0.13u

* EVAL = S and not DB
XWP1 WB S VDD VDD sg13_lv_pmos w=4u l=0.13u
XWP2 WB DB VDD VDD sg13_lv_pmos w=4u l=0.13u
XWN1 WB S WN VSS sg13_lv_nmos w=6u l=0.13u
XWN2 WN DB VSSA VSS sg13_lv_nmos w=6u l=0.13u
* 17 column-driver inputs and the row wire, about 260 fF, with 0.15 ns edges at tt
XEP EVAL WB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4
XEN EVAL WB VSSA VSS sg13_lv_nmos w=12u l=0.13u ng=2

* feedback enable, EVAL delayed
* Four long-channel stages hold FBE_IN back until INV1 has decided, about 0.3 ns after the
* search lines have settled. Enabled earlier, the NAND reads every undecided cell as a match
* and pulls a weak miss toward the match level.
XF1P F1 EVAL VDD VDD sg13_lv_pmos w=1u l=0.5u
XF1N F1 EVAL VSSA VSS sg13_lv_nmos w=0.5u l=0.5u
XF2P F2 F1 VDD VDD sg13_lv_pmos w=1u l=0.5u
XF2N F2 F1 VSSA VSS sg13_lv_nmos w=0.5u l=0.5u
XF3P F3 F2 VDD VDD sg13_lv_pmos w=1u l=0.5u
XF3N F3 F2 VSSA VSS sg13_lv_nmos w=0.5u l=0.5u
XF4P F4 F3 VDD VDD sg13_lv_pmos w=1u l=0.5u
XF4N F4 F3 VSSA VSS sg13_lv_nmos w=0.5u l=0.5u
XF5P F5 F4 VDD VDD sg13_lv_pmos w=2u l=0.13u
XF5N F5 F4 VSSA VSS sg13_lv_nmos w=1u l=0.13u
* eight row-driver inputs, about 140 fF
XGP FBE_IN F5 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2
XGN FBE_IN F5 VSSA VSS sg13_lv_nmos w=8u l=0.13u ng=2
.ends timing
