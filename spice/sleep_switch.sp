* NVTCAM sleep switch
.subckt sleep_switch SLEEP MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6 MISS7 MATCH0 MATCH1 MATCH2
+ MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 VDD VSSA VSS

* footer
* 3000 um: 50 mV at 19 mA at ss and 60 mV at sf, 60 nA at 1.32 V across it at ff
XF VSSA GATE VSS VSS sg13_hv_nmos w=3000u l=0.45u ng=300

* footer gate driver, always on
* The pull-up is a weak thick-oxide device, so the 7 pF footer gate ramps over about
* 100 ns at tt (70 ns ff, 230 ns ss) and the in-rush current stays bounded.
XDP GATE SLEEP VDD VDD sg13_hv_pmos w=4u l=0.45u
XDN GATE SLEEP VSS VSS sg13_hv_nmos w=4u l=0.45u

* output isolation, MATCH = NOR(MISS, SLEEP), always on
* thick oxide keeps the eight gates under 1 nA at ff, 105 C
XP0 MP0 SLEEP VDD VDD sg13_hv_pmos w=2u l=0.45u
XQ0 MATCH0 MISS0 MP0 VDD sg13_hv_pmos w=1.5u l=0.45u
XN0 MATCH0 MISS0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XM0 MATCH0 SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u
XP1 MP1 SLEEP VDD VDD sg13_hv_pmos w=2u l=0.45u
XQ1 MATCH1 MISS1 MP1 VDD sg13_hv_pmos w=1.5u l=0.45u
XN1 MATCH1 MISS1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XM1 MATCH1 SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u
XP2 MP2 SLEEP VDD VDD sg13_hv_pmos w=2u l=0.45u
XQ2 MATCH2 MISS2 MP2 VDD sg13_hv_pmos w=1.5u l=0.45u
XN2 MATCH2 MISS2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XM2 MATCH2 SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u
XP3 MP3 SLEEP VDD VDD sg13_hv_pmos w=2u l=0.45u
XQ3 MATCH3 MISS3 MP3 VDD sg13_hv_pmos w=1.5u l=0.45u
XN3 MATCH3 MISS3 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XM3 MATCH3 SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u
XP4 MP4 SLEEP VDD VDD sg13_hv_pmos w=2u l=0.45u
XQ4 MATCH4 MISS4 MP4 VDD sg13_hv_pmos w=1.5u l=0.45u
XN4 MATCH4 MISS4 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XM4 MATCH4 SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u
XP5 MP5 SLEEP VDD VDD sg13_hv_pmos w=2u l=0.45u
XQ5 MATCH5 MISS5 MP5 VDD sg13_hv_pmos w=1.5u l=0.45u
XN5 MATCH5 MISS5 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XM5 MATCH5 SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u
XP6 MP6 SLEEP VDD VDD sg13_hv_pmos w=2u l=0.45u
XQ6 MATCH6 MISS6 MP6 VDD sg13_hv_pmos w=1.5u l=0.45u
XN6 MATCH6 MISS6 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XM6 MATCH6 SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u
XP7 MP7 SLEEP VDD VDD sg13_hv_pmos w=2u l=0.45u
XQ7 MATCH7 MISS7 MP7 VDD sg13_hv_pmos w=1.5u l=0.45u
XN7 MATCH7 MISS7 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XM7 MATCH7 SLEEP VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends sleep_switch
