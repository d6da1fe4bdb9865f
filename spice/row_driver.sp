* NVTCAM row driver
.subckt row_driver ACT SEL SET CLR FBE_IN WLP_B WLN WWL WWL_B FBE VPP VNN VDD VSSA VSS

* line select, ON = ACT + SEL (SET + CLR)
XS1 ON_B ACT SN1 VDD sg13_lv_pmos w=4u l=0.13u
XS2 SN1 SEL VDD VDD sg13_lv_pmos w=4u l=0.13u
XS3 SN1 SET SN2 VDD sg13_lv_pmos w=4u l=0.13u
XS4 SN2 CLR VDD VDD sg13_lv_pmos w=4u l=0.13u
XS5 ON_B ACT VSSA VSS sg13_lv_nmos w=1u l=0.13u
XS6 ON_B SEL SN3 VSS sg13_lv_nmos w=2u l=0.13u
XS7 SN3 SET VSSA VSS sg13_lv_nmos w=2u l=0.13u
XS8 SN3 CLR VSSA VSS sg13_lv_nmos w=2u l=0.13u
XS9 ON ON_B VDD VDD sg13_lv_pmos w=2u l=0.13u
XS10 ON ON_B VSSA VSS sg13_lv_nmos w=1u l=0.13u

* shift ON up to VPP
* The cross-coupled NMOS hold the low node while the input gate's edge couples into it.
XU1 UP_B ON VSSA VSS sg13_hv_nmos w=2u l=0.45u
XU2 UP ON_B VSSA VSS sg13_hv_nmos w=2u l=0.45u
XU3 UP_B UP VPP VPP sg13_hv_pmos w=0.5u l=0.4u
XU4 UP UP_B VPP VPP sg13_hv_pmos w=0.5u l=0.4u
XU5 UP_B UP VSSA VSS sg13_hv_nmos w=0.5u l=0.45u
XU6 UP UP_B VSSA VSS sg13_hv_nmos w=0.5u l=0.45u

* WLN pull-down gate, XND on once XNF is off
* Thick oxide on the small VPP nodes, because their input edges couple them past the rails.
XN1 XNF_ON WLN_UP_B VPP VPP sg13_hv_pmos w=1u l=0.4u
XN2 XNF_ON WLN_UP_B VSSA VSS sg13_hv_nmos w=1u l=0.45u
XN3 NP1 UP VPP VPP sg13_hv_pmos w=2u l=0.4u
XN4 WLN_DOWN XNF_ON NP1 VPP sg13_hv_pmos w=2u l=0.4u
XN5 WLN_DOWN ON VSSA VSS sg13_hv_nmos w=10u l=0.45u
XN6 WLN_DOWN XNF_ON VSSA VSS sg13_hv_nmos w=1u l=0.45u

* WLN pull-up gate, XNF on once XND is off, off once XPU is on
* WLN rises before WLP_B falls and falls after WLP_B has risen, so each line swings only while
* the other is driven. A line left floating in its break-before-make gap follows the other
* line's edge through the cells, down to -0.2 V. XN9 sits on top, so the falling pull-down
* gate couples into NP2 and not into UP_EN.
XN7 UP_EN UP_B NP2 VPP sg13_hv_pmos w=4u l=0.4u
XN8 UP_EN PU_ON NP2 VPP sg13_hv_pmos w=2u l=0.4u
XN9 NP2 WLN_DOWN VPP VPP sg13_hv_pmos w=8u l=0.4u
XN10 UP_EN PU_ON NN1 VSS sg13_hv_nmos w=4u l=0.45u
XN11 NN1 ON_B VSSA VSS sg13_hv_nmos w=4u l=0.45u
XN12 UP_EN WLN_DOWN VSSA VSS sg13_hv_nmos w=4u l=0.45u
* thin, because hv devices would need ten times the width for this load
XN13 WLN_UP_B UP_EN VPP VPP sg13_lv_pmos w=6u l=0.13u
XN14 WLN_UP_B UP_EN VSSA VSS sg13_lv_nmos w=12u l=0.13u

* WLN output stage
* 144u holds WLN within about 50 mV of VPP while 16 T2 channels couple in their SLB edges
XNF WLN WLN_UP_B VPP VPP sg13_lv_pmos w=144u l=0.13u ng=18
* thick, because the search edges couple WLN past VPP
XND WLN WLN_DOWN VSSA VSS sg13_hv_nmos w=10u l=0.45u

* The output gates' edges in the break-before-make gaps couple into the floating line.
* 380 fF of MIM on each line holds that kick to where no device passes 1.65 V, at a third of
* the rail charge that 1 pF would cost on every ACT edge.
XCN WLN VSS cap_cmim w=16u l=16u

* WLP_B pull-up gate, XPU off once XNF is on, on once XPF is off
* XPU's gate swings from ground to VDD, so its logic stays in the VDD domain. The devices
* that read the VPP and VNN gate nodes are thick.
XV1 XNF_ON_V WLN_UP_B VDD VDD sg13_hv_pmos w=4u l=0.4u
XV2 XNF_ON_V WLN_UP_B VSSA VSS sg13_hv_nmos w=2u l=0.45u
XV3 VP1 ON VDD VDD sg13_lv_pmos w=2u l=0.13u
XV4 VP1 XNF_ON_V VDD VDD sg13_lv_pmos w=2u l=0.13u
XV5 UP_OFF_B WLP_DOWN VP1 VDD sg13_hv_pmos w=4u l=0.4u
XV6 UP_OFF_B ON VN1 VSS sg13_lv_nmos w=2u l=0.13u
XV7 VN1 XNF_ON_V VSSA VSS sg13_lv_nmos w=2u l=0.13u
XV8 UP_OFF_B WLP_DOWN VSSA VSS sg13_hv_nmos w=2u l=0.45u
XV9 WLP_UP_B UP_OFF_B VDD VDD sg13_lv_pmos w=8u l=0.13u
XV10 WLP_UP_B UP_OFF_B VSSA VSS sg13_lv_nmos w=4u l=0.13u
XV11 PU_ON WLP_UP_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XV12 PU_ON WLP_UP_B VSSA VSS sg13_lv_nmos w=0.5u l=0.13u

* WLP_B pull-down gate, XPF on once XPU is off
* Every NMOS on VNN is isolated, its p-well on VNN. The shifter sets once ON is high and XPU
* is off and resets once either falls.
XD1 DP1 ON_B VDD VDD sg13_lv_pmos w=4u l=0.13u
XD2 DN PU_ON DP1 VDD sg13_lv_pmos w=4u l=0.13u
XD3 DN_B ON VDD VDD sg13_lv_pmos w=4u l=0.13u
XD4 DN_B WLP_UP_B VDD VDD sg13_lv_pmos w=2u l=0.13u
XD5 DN DN_B VNN VNN sg13_lv_nmos w=0.5u l=0.5u
XD6 DN_B DN VNN VNN sg13_lv_nmos w=0.5u l=0.5u
XD7 DN DN_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XD8 DN_B DN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XD9 WLP_DOWN DN_B VDD VDD sg13_lv_pmos w=8u l=0.13u
XD10 WLP_DOWN DN_B VNN VNN sg13_lv_nmos w=2u l=0.13u

* WLP_B output stage
* 96u holds WLP_B within about 50 mV of VNN while 17 T1 channels couple in their SL edges
XPF WLP_B WLP_DOWN VNN VNN sg13_lv_nmos w=96u l=0.13u ng=12
* thick, because the search edges couple WLP_B past VNN
XPU WLP_B WLP_UP_B VDD VDD sg13_hv_pmos w=64u l=0.4u ng=8

XCP WLP_B VSS cap_cmim w=16u l=16u

* isolation of the VNN p-well
XISO VNN VDD VSS isolbox w=16u l=16u

* write access, WWL = SEL CLR
XA1 WWL_B SEL VDD VDD sg13_lv_pmos w=1u l=0.13u
XA2 WWL_B CLR VDD VDD sg13_lv_pmos w=1u l=0.13u
XA3 WWL_B SEL AN1 VSS sg13_lv_nmos w=2u l=0.13u
XA4 AN1 CLR VSSA VSS sg13_lv_nmos w=2u l=0.13u
XA5 WWL WWL_B VDD VDD sg13_lv_pmos w=4u l=0.13u
XA6 WWL WWL_B VSSA VSS sg13_lv_nmos w=2u l=0.13u

* feedback enable, FBE = ACT FBE_IN
XE1 FBE_B ACT VDD VDD sg13_lv_pmos w=1u l=0.13u
XE2 FBE_B FBE_IN VDD VDD sg13_lv_pmos w=1u l=0.13u
XE3 FBE_B ACT EN1 VSS sg13_lv_nmos w=1u l=0.13u
XE4 EN1 FBE_IN VSSA VSS sg13_lv_nmos w=1u l=0.13u
XE5 FBE FBE_B VDD VDD sg13_lv_pmos w=4u l=0.13u
XE6 FBE FBE_B VSSA VSS sg13_lv_nmos w=2u l=0.13u
.ends row_driver
