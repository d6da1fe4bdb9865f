* Word-line supply reference
.subckt wl_reference EN_B VREFP VREFN NBIAS STA VDDR VDD VSS

* header, opened while awake
* thick oxide, so the reference leaks only picoamperes in sleep
XHD VDDR EN_B VDD VDD sg13_hv_pmos w=40u l=0.4u

* current mirror
* long channels for matching and output resistance at 0.25 V of headroom, and one finger
* width in each mirror so that every copy sees the same narrow-width threshold
XM1 BA G VDDR VDDR sg13_lv_pmos w=4u l=2u ng=2
XM2 BB G VDDR VDDR sg13_lv_pmos w=4u l=2u ng=2
XM3 VREFP G VDDR VDDR sg13_lv_pmos w=4u l=2u ng=2
* the resistor puts M4's drain near VREFP, so M3 and M4 see the same drain voltage
XM4 M4D G VDDR VDDR sg13_lv_pmos w=4u l=2u ng=2
XR5 M4D NBIAS VSS rhigh w=0.5u l=29u

* bipolar core, 1 to 8
* large emitters keep VEB below about 0.8 V at -40 C, under the 1.08 V supply less the mirror
XQ1 VSS VSS BA pnpMPA a=10p p=13u
XQ2A VSS VSS QE pnpMPA a=10p p=13u
XQ2B VSS VSS QE pnpMPA a=10p p=13u
XQ2C VSS VSS QE pnpMPA a=10p p=13u
XQ2D VSS VSS QE pnpMPA a=10p p=13u
XQ2E VSS VSS QE pnpMPA a=10p p=13u
XQ2F VSS VSS QE pnpMPA a=10p p=13u
XQ2G VSS VSS QE pnpMPA a=10p p=13u
XQ2H VSS VSS QE pnpMPA a=10p p=13u
XR1 BB QE VSS rhigh w=0.5u l=16.4u
XR2A BA VSS VSS rhigh w=0.5u l=175u
XR2B BB VSS VSS rhigh w=0.5u l=175u

* output resistor to ground
XR3 VREFP VSS VSS rhigh w=0.5u l=100.5u

* amplifier holding BA and BB equal
* NMOS pair at 0.45 to 0.8 V of common mode, PMOS load matched to the mirror gate
XA1 AD BB AT VSS sg13_lv_nmos w=4u l=0.3u ng=2
XA2 G BA AT VSS sg13_lv_nmos w=4u l=0.3u ng=2
XA3 AD AD VDDR VDDR sg13_lv_pmos w=4u l=2u ng=2
XA4 G AD VDDR VDDR sg13_lv_pmos w=4u l=2u ng=2
XA5 AT NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XCC G VDDR cap_cmim w=5u l=5u

* bias for the comparators
* The cascodes hold both mirror drains alike, so the sink into R4 tracks the mirror.
XN0C NBIAS NCAS NB0 VSS sg13_lv_nmos w=1u l=1u
XN0 NB0 NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XM5 NCAS G VDDR VDDR sg13_lv_pmos w=4u l=2u ng=2
XN5 NCAS NCAS VSS VSS sg13_lv_nmos w=0.3u l=4u

* level below VDD for the VNN loop
* The resistor hangs from VDD itself, so VREFN moves with the supply.
XR4 VDD VREFN VSS rhigh w=0.5u l=29u
* XN4 is built from the 1 um fingers of XN0. A single 2 um finger shifted its threshold
* against XN0 and moved the span 5 % over temperature.
XN4C VREFN NCAS NB4 VSS sg13_lv_nmos w=2u l=1u ng=2
XN4 NB4 NBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=2

* start-up
* STA stays high until the mirror carries current, and pulls G down
XS1 STA VSS VDDR VDDR sg13_lv_pmos w=0.15u l=10u
XS2 STA NBIAS VSS VSS sg13_lv_nmos w=1u l=1u
XS3 G STA VSS VSS sg13_lv_nmos w=0.15u l=4u
.ends wl_reference
