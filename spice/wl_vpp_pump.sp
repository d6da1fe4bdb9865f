* VPP charge pump
.subckt wl_vpp_pump RUN EN VPP VDD VSSA VSS

XOSC RUN PH1 PH2 VDD VSSA VSS wl_oscillator

* plate drivers
* About 350 Ohm on 4 pF spreads each edge over 3 ns, so the output switch follows the plate
* and its flying node stays within a few hundred mV of the rail.
XD1P P1 PH1 VDD VDD sg13_lv_pmos w=6u l=0.13u
XD1N P1 PH1 VSSA VSS sg13_lv_nmos w=2u l=0.13u
XD2P P2 PH2 VDD VDD sg13_lv_pmos w=6u l=0.13u
XD2N P2 PH2 VSSA VSS sg13_lv_nmos w=2u l=0.13u

* flying capacitors, 4 pF each, about 20 mV of rail per cycle on the reservoir
XC1 F1 P2 cap_cmim w=51.6u l=51.6u
XC2 F2 P1 cap_cmim w=51.6u l=51.6u

* gate boost for the charge switches
* Small unloaded doubler, so the charge switches see VDD of gate drive whatever VPP is.
XCA GA P1 cap_cmim w=16u l=16u
XCB GB P2 cap_cmim w=16u l=16u
XNA GA GB VDD VDD sg13_lv_nmos w=1u l=0.13u
XNB GB GA VDD VDD sg13_lv_nmos w=1u l=0.13u

* charge switches
* Isolated, p-well on VDD, so every n+ here stays within VDD of its p-well while the flying
* nodes reach twice VDD. A p-well switched onto the lower flying node stalled the simulator
* in the isolation diode at ss, -40 C, so the well is fixed.
XNC1 F1 GA VDD VDD sg13_lv_nmos w=20u l=0.13u ng=4
XNC2 F2 GB VDD VDD sg13_lv_nmos w=20u l=0.13u ng=4
XISO VDD VDD VSS isolbox w=12u l=10u

* output switches, cross-coupled
* 0.3 um lowers the threshold, because at the level the gate drive is only VPP - VDD
* The n-well sits on VPP. A well switched onto the higher flying node floated below VPP while
* the pump idled, and VPP's drain junction then leaked into it continuously.
XPO1 F1 F2 VPP VPP sg13_lv_pmos w=80u l=0.3u ng=8
XPO2 F2 F1 VPP VPP sg13_lv_pmos w=80u l=0.3u ng=8

* return to VDD in sleep
XPS VPP EN VDD VPP sg13_hv_pmos w=40u l=0.4u ng=4
.ends wl_vpp_pump
