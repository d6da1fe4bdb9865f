* VNN charge pump
.subckt wl_vnn_pump RUN VNN VDD VSSA VSS

XOSC RUN PH1 PH2 VDD VSSA VSS wl_oscillator

* plate drivers
* About 350 Ohm on 4 pF spreads each edge over 3 ns, so the output switch follows the plate
* and its flying node stays within a few hundred mV of the rail.
XD1P P1 PH1 VDD VDD sg13_lv_pmos w=6u l=0.13u
XD1N P1 PH1 VSSA VSS sg13_lv_nmos w=2u l=0.13u
XD2P P2 PH2 VDD VDD sg13_lv_pmos w=6u l=0.13u
XD2N P2 PH2 VSSA VSS sg13_lv_nmos w=2u l=0.13u

* flying capacitors, 4 pF each, about 20 mV of rail per cycle on the reservoir
XC1 F1 P1 cap_cmim w=51.6u l=51.6u
XC2 F2 P2 cap_cmim w=51.6u l=51.6u

* gate boost for the ground switches, swinging from VSSA to VSSA - VDD
XCA NA P2 cap_cmim w=16u l=16u
XCB NB P1 cap_cmim w=16u l=16u
XPA NA NB VSSA NWG sg13_lv_pmos w=2u l=0.13u
XPB NB NA VSSA NWG sg13_lv_pmos w=2u l=0.13u

* ground switches
XPG1 F1 NA VSSA NWG sg13_lv_pmos w=40u l=0.13u ng=4
XPG2 F2 NB VSSA NWG sg13_lv_pmos w=40u l=0.13u ng=4

* n-well of the ground switches on the higher flying node
* A rising plate lifts its flying node above VSSA before the ground switch clamps it.
XBG1 F1 F2 NWG NWG sg13_lv_pmos w=1u l=0.13u
XBG2 F2 F1 NWG NWG sg13_lv_pmos w=1u l=0.13u

* output switches, cross-coupled
* Isolated NMOS, so no n+ sits in the substrate below ground.
* 0.5 um lowers the threshold, because at the level the gate drive is only VSSA - VNN.
* The p-well stays on VNN. A switched p-well on the lower flying node lagged the fast
* cross-over and forward-biased the VNN junction by more than the fixed well does.
XNO1 F1 F2 VNN VNN sg13_lv_nmos w=30u l=0.5u ng=4
XNO2 F2 F1 VNN VNN sg13_lv_nmos w=30u l=0.5u ng=4
XISO VNN VDD VSS isolbox w=16u l=12u
.ends wl_vnn_pump
