* NVTCAM cell
.subckt cell SL SLB WBL WLP_B WLN WWL WWL_B FBE ML B1T MID B2T VDD VSSA VSS

* select pair
* T1 in its own n-well VF, the only body the feedback can move
* 2u lowers the strong-polarity levels onto the weak ones around one INV1 trip point
XT1 B1T WLP_B SL VF sg13_lv_pmos w=2u l=0.13u
* 8u lifts the weak-polarity levels, where T2 is a source follower
XT2 B2T WLN SLB VSS sg13_lv_nmos w=8u l=0.13u ng=4

* write access to the middle node
* clear passes 150 uA through the gate with MID near a rail
XTGN MID WWL WBL VSS sg13_lv_nmos w=1u l=0.13u
XTGP MID WWL_B WBL VDD sg13_lv_pmos w=2u l=0.13u

* buffer
* INV1 trip near 0.54 VDD, between the don't-care and miss levels of both polarities
XI1P X1 MID VDD VDD sg13_lv_pmos w=2u l=0.13u
XI1N X1 MID VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XI2P Y X1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI2N Y X1 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u

* match-line pull-down
* one device discharges 60 fF of match line in the latency budget
XTM ML Y VSSA VSS sg13_lv_nmos w=1u l=0.13u

* feedback NAND3
* The pull-down stack ends on SL, so VF never falls below SL and never
* forward-biases T1 while SL is high in a write or an unselected word.
XFP1 VF X1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XFP2 VF SLB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XFP3 VF FBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XFN1 VF X1 FN1 VSS sg13_lv_nmos w=0.5u l=0.13u
XFN2 FN1 SLB FN2 VSS sg13_lv_nmos w=0.5u l=0.13u
XFN3 FN2 FBE SL VSS sg13_lv_nmos w=0.5u l=0.13u
.ends cell
