* Word-line pump oscillator
.subckt wl_oscillator RUN PH1 PH2 VDD VSSA VSS

* gated ring, parked with PH2 high while RUN is low
* 1.5 um channels set about 13 ns per period, so the plate edges can be slow
XR1P N1 RUN VDD VDD sg13_lv_pmos w=0.5u l=1.5u
XR1Q N1 N5 VDD VDD sg13_lv_pmos w=0.5u l=1.5u
XR1N N1 RUN R1 VSS sg13_lv_nmos w=0.5u l=1.5u
XR1M R1 N5 VSSA VSS sg13_lv_nmos w=0.5u l=1.5u
XR2P N2 N1 VDD VDD sg13_lv_pmos w=0.5u l=1.5u
XR2N N2 N1 VSSA VSS sg13_lv_nmos w=0.25u l=1.5u
XR3P N3 N2 VDD VDD sg13_lv_pmos w=0.5u l=1.5u
XR3N N3 N2 VSSA VSS sg13_lv_nmos w=0.25u l=1.5u
XR4P N4 N3 VDD VDD sg13_lv_pmos w=0.5u l=1.5u
XR4N N4 N3 VSSA VSS sg13_lv_nmos w=0.25u l=1.5u
XR5P N5 N4 VDD VDD sg13_lv_pmos w=0.5u l=1.5u
XR5N N5 N4 VSSA VSS sg13_lv_nmos w=0.25u l=1.5u

* phase buffers
XB1P B1 N1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XB1N B1 N1 VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XB2P PH2 B1 VDD VDD sg13_lv_pmos w=4u l=0.13u
XB2N PH2 B1 VSSA VSS sg13_lv_nmos w=2u l=0.13u
XB3P B3 B1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XB3N B3 B1 VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XB4P PH1 B3 VDD VDD sg13_lv_pmos w=4u l=0.13u
XB4N PH1 B3 VSSA VSS sg13_lv_nmos w=2u l=0.13u
.ends wl_oscillator
