* Word-line supply comparator
.subckt wl_comparator INP INN OUT NBIAS VDDR VSS

* input pair
* 4u by 2u for a 3-sigma offset of a few mV, which the VNN divider multiplies by four
XI1 D1 INP TAIL VSS sg13_lv_nmos w=4u l=2u
XI2 D2 INN TAIL VSS sg13_lv_nmos w=4u l=2u
XL1 D1 D1 VDDR VDDR sg13_lv_pmos w=4u l=2u
XL2 D2 D1 VDDR VDDR sg13_lv_pmos w=4u l=2u
XT TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u

* gain stage, low while INP is above INN
XG1 OUT_B D2 VDDR VDDR sg13_lv_pmos w=2u l=0.5u
XG2 OUT_B NBIAS VSS VSS sg13_lv_nmos w=1u l=2u

* output
XO1 OUT OUT_B VDDR VDDR sg13_lv_pmos w=0.6u l=0.13u
XO2 OUT OUT_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends wl_comparator
