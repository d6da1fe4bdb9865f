* NVTCAM core input gate
.subckt core_gate ACT SRCH SET CLR SUPPLY_OK READY RST ACT_G SRCH_G SET_G CLR_G GOOD VDD VSSA VSS

* GOOD = SUPPLY_OK READY
* Always on, so GOOD stays low in sleep. The devices that are off across the full supply in
* sleep are thick oxide. The two that pull GOOD down are thin oxide, because a thick-oxide
* device barely conducts at 0.7 V, and in sleep they are on with no drain voltage, so only
* their gate current flows.
XGA1 GOOD_B SUPPLY_OK VDD VDD sg13_lv_pmos w=2u l=0.13u
XGA2 GOOD_B READY VDD VDD sg13_hv_pmos w=1u l=0.45u
XGA3 GOOD_B SUPPLY_OK GA1 VSS sg13_hv_nmos w=1u l=0.45u
XGA4 GA1 READY VSS VSS sg13_hv_nmos w=1u l=0.45u
XGB1 GOOD GOOD_B VDD VDD sg13_hv_pmos w=2u l=0.45u
XGB2 GOOD GOOD_B VSS VSS sg13_lv_nmos w=1u l=0.13u

* enable = GOOD and not RST
XEN1 EN1 GOOD_B VDD VDD sg13_lv_pmos w=4u l=0.13u
XEN2 EN RST EN1 VDD sg13_lv_pmos w=4u l=0.13u
XEN3 EN GOOD_B VSSA VSS sg13_lv_nmos w=1u l=0.13u
XEN4 EN RST VSSA VSS sg13_lv_nmos w=1u l=0.13u

* ACT_G
XAA1 ACT_N ACT VDD VDD sg13_lv_pmos w=2u l=0.13u
XAA2 ACT_N EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XAA3 ACT_N ACT AA1 VSS sg13_lv_nmos w=2u l=0.13u
XAA4 AA1 EN VSSA VSS sg13_lv_nmos w=2u l=0.13u
* eight row-driver inputs and the column wire, about 180 fF
XAB1 ACT_G ACT_N VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XAB2 ACT_G ACT_N VSSA VSS sg13_lv_nmos w=4u l=0.13u

* SRCH_G
XSA1 SRCH_N SRCH VDD VDD sg13_lv_pmos w=2u l=0.13u
XSA2 SRCH_N EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XSA3 SRCH_N SRCH SA1 VSS sg13_lv_nmos w=2u l=0.13u
XSA4 SA1 EN VSSA VSS sg13_lv_nmos w=2u l=0.13u
* the timing block's input, about 10 fF with its wire
XSB1 SRCH_G SRCH_N VDD VDD sg13_lv_pmos w=2u l=0.13u
XSB2 SRCH_G SRCH_N VSSA VSS sg13_lv_nmos w=1u l=0.13u

* SET_G
XTA1 SET_N SET VDD VDD sg13_lv_pmos w=2u l=0.13u
XTA2 SET_N EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XTA3 SET_N SET TA1 VSS sg13_lv_nmos w=2u l=0.13u
XTA4 TA1 EN VSSA VSS sg13_lv_nmos w=2u l=0.13u
XTB1 SET_G SET_N VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XTB2 SET_G SET_N VSSA VSS sg13_lv_nmos w=4u l=0.13u

* CLR_G
XCA1 CLR_N CLR VDD VDD sg13_lv_pmos w=2u l=0.13u
XCA2 CLR_N EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XCA3 CLR_N CLR CA1 VSS sg13_lv_nmos w=2u l=0.13u
XCA4 CA1 EN VSSA VSS sg13_lv_nmos w=2u l=0.13u
XCB1 CLR_G CLR_N VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XCB2 CLR_G CLR_N VSSA VSS sg13_lv_nmos w=4u l=0.13u
.ends core_gate
