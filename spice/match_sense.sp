* NVTCAM match-line sense
.subckt match_sense ML PRE_B MISS VDD VSSA VSS

* precharge
* restores 60 fF of match line in 0.6 ns at ss, and its leakage offsets part of the
* 17 pull-downs' leakage while a match holds the line by charge
XPRE ML PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u

* sense inverter
* trip at 0.53 to 0.59 VDD, so a single pull-down flips MISS early in the discharge;
* a wider PMOS only adds match-line load
XSP MISS ML VDD VDD sg13_lv_pmos w=3u l=0.13u
XSN MISS ML VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
.ends match_sense
