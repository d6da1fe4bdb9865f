* NVTCAM cell
.subckt cell SL SLB WBL WLP_B WLN WWL WWL_B FBE ML B1T MID B2T VBP VDD VSSA VSS

* select pair
* T1 in its own n-well VF, the only body the feedback moves
* 16u brings the two polarities' levels together around one trip point
XT1 B1T WLP_B SL VF sg13_lv_pmos w=16u l=0.13u ng=4
* T2 sits in an isolated p-well tied to B2T. In the weak polarity it is a source follower, and
* without the substrate's body effect it passes SLB about 0.1 V higher, which widens the gap.
XT2 B2T WLN SLB B2T sg13_lv_nmos w=8u l=0.13u ng=4
XT2W B2T VDD VSS isolbox w=4u l=9u

* write access to the middle node
* clear passes 150 uA through the gate with MID near a rail
XTGN MID WWL WBL VSS sg13_lv_nmos w=1u l=0.13u
XTGP MID WWL_B WBL VDD sg13_lv_pmos w=2u l=0.13u

* buffer
* INV1's pull-up is a current source mirrored from the trip bias, so it trips where its replica
* does, at a fixed share of the supply, whatever the NMOS-to-PMOS skew of the corner.
XI1P X1 VBP VDD VDD sg13_lv_pmos w=3u l=0.2u
XI1N X1 MID VSSA VSS sg13_lv_nmos w=1.5u l=0.3u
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
