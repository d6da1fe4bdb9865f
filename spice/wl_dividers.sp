* Word-line supply dividers
.subckt wl_dividers EN TAPP TAPD TAPN VPP VNN VDD VSS

* VPP divider, 8 uA at 1.55 V
* Low impedance instead of a capacitive divider: the tap floats to VPP in sleep, and a
* capacitive divider carried that charge into the first few hundred ns after EN, where it
* read VPP high and set READY early.
XPA VPP TAPP VSS rhigh w=0.5u l=36.7u
XPB TAPP PBOT VSS rhigh w=0.5u l=31.9u
* thick oxide, so VPP at VDD in sleep leaks nothing to VSS
XPS PBOT EN VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4

* VNN divider, from VDD
* TAPD sits 45 mV of span above TAPN, so the clamp and the pump never act together
XNA VDD TAPD VSS rhigh w=0.5u l=78.3u
XNB TAPD TAPN VSS rhigh w=0.5u l=2.1u
XNC TAPN VNN VSS rhigh w=0.5u l=212.2u
XNCA VDD TAPD cap_cmim w=28.3u l=28.3u
XNCB TAPN VNN cap_cmim w=17u l=17u
.ends wl_dividers
