* NVTCAM column driver
.subckt column_driver EVAL SET CLR D1 D0 SL SLB WBL VDD VSSA VSS

* SL = (EVAL + SET + CLR) D1
* OAI31 input stage, 3 um of gate on EVAL
* A clear of b2 raises SL, so b1, which must keep its state, carries current in its set
* direction whatever level MID reaches.
XSA1 SLN1 EVAL SA1 VDD sg13_lv_pmos w=2u l=0.13u
XSA2 SA1 SET SA0 VDD sg13_lv_pmos w=4u l=0.13u
XSA7 SA0 CLR VDD VDD sg13_lv_pmos w=4u l=0.13u
XSA3 SLN1 D1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XSA4 SLN1 EVAL SA2 VSS sg13_lv_nmos w=1u l=0.13u
XSA5 SLN1 SET SA2 VSS sg13_lv_nmos w=1u l=0.13u
XSA8 SLN1 CLR SA2 VSS sg13_lv_nmos w=1u l=0.13u
XSA6 SA2 D1 VSSA VSS sg13_lv_nmos w=1u l=0.13u

* taper toward the SL stage, about five per stage
XSB1 SLN2 SLN1 VDD VDD sg13_lv_pmos w=5u l=0.13u
XSB2 SLN2 SLN1 VSSA VSS sg13_lv_nmos w=2u l=0.13u
XSC1 SLN3 SLN2 VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
XSC2 SLN3 SLN2 VSSA VSS sg13_lv_nmos w=8u l=0.13u ng=2

* SL stage
* 20 Ohm at ss: 30 mV at the 1.45 mA that eight cells draw in key 1
XSD1 SL SLN3 VDD VDD sg13_lv_pmos w=128u l=0.13u ng=16
* 25 Ohm at ss when sinking in key 0
XSD2 SL SLN3 VSSA VSS sg13_lv_nmos w=32u l=0.13u ng=8

* SLB = EVAL D0 + CLR D1
* AOI22 input stage, 6 um of gate on EVAL
* A clear of b1 keeps SLB low, so b2 carries current in its set direction.
XBA1 BA1 EVAL VDD VDD sg13_lv_pmos w=4u l=0.13u
XBA2 BA1 D0 VDD VDD sg13_lv_pmos w=4u l=0.13u
XBA3 SBN1 CLR BA1 VDD sg13_lv_pmos w=4u l=0.13u
XBA4 SBN1 D1 BA1 VDD sg13_lv_pmos w=4u l=0.13u
XBA6 SBN1 EVAL BA3 VSS sg13_lv_nmos w=2u l=0.13u
XBA7 BA3 D0 VSSA VSS sg13_lv_nmos w=2u l=0.13u
XBA8 SBN1 CLR BA4 VSS sg13_lv_nmos w=2u l=0.13u
XBA9 BA4 D1 VSSA VSS sg13_lv_nmos w=2u l=0.13u

* taper toward the SLB stage
XBB1 SBN2 SBN1 VDD VDD sg13_lv_pmos w=14u l=0.13u ng=2
XBB2 SBN2 SBN1 VSSA VSS sg13_lv_nmos w=6u l=0.13u
XBC1 SBN3 SBN2 VDD VDD sg13_lv_pmos w=50u l=0.13u ng=8
XBC2 SBN3 SBN2 VSSA VSS sg13_lv_nmos w=20u l=0.13u ng=4

* SLB stage
* 20 Ohm at ss: key 0 sources at most 0.8 mA, and T2 follows WLN, not SLB
XBD1 SLB SBN3 VDD VDD sg13_lv_pmos w=112u l=0.13u ng=16
* 7 Ohm at ss: 10 mV at the 1.45 mA sunk in key 1
XBD2 SLB SBN3 VSSA VSS sg13_lv_nmos w=104u l=0.13u ng=20

* WBL = CLR D0
XWA1 WBN1 CLR VDD VDD sg13_lv_pmos w=1u l=0.13u
XWA2 WBN1 D0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XWA3 WBN1 CLR WA1 VSS sg13_lv_nmos w=1u l=0.13u
XWA4 WA1 D0 VSSA VSS sg13_lv_nmos w=1u l=0.13u

* taper toward the WBL stage
XWC1 WBN2 WBN1 VDD VDD sg13_lv_pmos w=4u l=0.13u
XWC2 WBN2 WBN1 VSSA VSS sg13_lv_nmos w=2u l=0.13u
XWC3 WBN WBN2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2
XWC4 WBN WBN2 VSSA VSS sg13_lv_nmos w=8u l=0.13u

* WBL stage
* The load's all-word clear draws eight cells' clear current, and their partners' set
* current, from one WBL.
XWB1 WBL WBN VDD VDD sg13_lv_pmos w=96u l=0.13u ng=16
* sinks one cell's clear and set current when a word's data clear stores a 1
XWB2 WBL WBN VSSA VSS sg13_lv_nmos w=4u l=0.13u
.ends column_driver
