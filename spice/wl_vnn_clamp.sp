* VNN clamp
.subckt wl_vnn_clamp EN EN_B DIS DIS_B VNN VDD VSSA VSS

* level shifters from VDD and VSSA to VDD and VNN
* weak long pull-downs, so the PMOS side overturns each latch at 1.08 V and slow corners
* The pull-ups are 0.5 um long, so the rising node does not kick the other one above VDD
* before it has turned over.
XSP1 SA EN VDD VDD sg13_lv_pmos w=1u l=0.5u
XSP2 SB EN_B VDD VDD sg13_lv_pmos w=1u l=0.5u
XSN1 SA SB VNN VNN sg13_lv_nmos w=0.3u l=1u
XSN2 SB SA VNN VNN sg13_lv_nmos w=0.3u l=1u
XLP1 LA DIS_B VDD VDD sg13_lv_pmos w=1u l=0.5u
XLP2 LB DIS VDD VDD sg13_lv_pmos w=1u l=0.5u
XLN1 LA LB VNN VNN sg13_lv_nmos w=0.3u l=1u
XLN2 LB LA VNN VNN sg13_lv_nmos w=0.3u l=1u

* keepers, holding the high node of each latch at VDD
XSK1 SA SB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSK2 SB SA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XLK1 LA LB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XLK2 LB LA VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* return to VSSA in sleep
* The reservoir lifts VNN with VDD at power-up, so this path must empty it before EN rises.
XNS VSSA SA VNN VNN sg13_lv_nmos w=8u l=0.13u

* path from VNN to VSSA while the span is above its level
* Weak on purpose: the reservoir on VDD carries fast supply steps, and a strong path would
* overshoot within the comparator delay.
XND VSSA LA VNN VNN sg13_lv_nmos w=0.5u l=2u
XISO VNN VDD VSS isolbox w=8u l=6u
.ends wl_vnn_clamp
