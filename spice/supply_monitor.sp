* NVTCAM supply monitor
.subckt supply_monitor SLEEP GOOD VDD VSS

* gate reference, 0.93 VDD
* The divider is switched off in sleep. The MIM capacitor across the upper resistor is about
* three times what cancels the lower resistor's own capacitance, so on a 1 V/us collapse the
* reference runs a few mV ahead of the divided supply and the detector trips earlier.
* XSD is wide because the MIM's charge must leave through it when the supply drops by 0.5 V
* in 3 ns, where a thick-oxide PMOS at 0.7 V passes little current.
XSD D SLEEP VDD VDD sg13_hv_pmos w=8u l=0.45u
XRT D G VSS rhigh w=0.5u l=60u
XCT D G cap_cmim w=33u l=33u
XRB G VSS VSS rhigh w=0.5u l=800u
* discharges the reference in sleep, which would otherwise take 3 us through the divider
XGD G SLEEP VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* At wake the MIM lifts the reference above its divided level, and the error decays over a
* few hundred ns. SLEEP falling pulls it back down by the same amount, so a collapse soon after
* a wake is not seen late.
XCS G SLEEP cap_cmim w=2.8u l=2.8u

* threshold detector
* The thick-oxide device runs near its zero-temperature-coefficient point at the trip, so
* the trip stays within 0.86 to 0.99 V over the corners. The resistor load sets its current,
* 1 uA at the trip and at most 5 uA in all at the fast corner.
XR2 VDD T VSS rhigh w=0.5u l=8u
XR1 T X VSS rhigh w=0.5u l=160u
XMN X G VSS VSS sg13_hv_nmos w=0.35u l=1.5u

* hysteresis, 4 to 16 mV
* shorts 5 percent of the load while GOOD is low
XSW T GOOD VDD VDD sg13_lv_pmos w=1u l=0.13u

* gain stages
* The first stage is a single NMOS against a current-limited thick-oxide load, cut in sleep
* where X sits at VDD. Thick-oxide devices sit wherever a device is off across the full
* supply in sleep. X carries the load resistor's own capacitance and sets the delay, so
* nothing else is hung on it.
XA1 XB SLEEP VDD VDD sg13_hv_pmos w=0.3u l=0.6u
XA2 XB X VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* a narrow pull-down lets XC rise before XB has fallen all the way
XB1 XC XB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XB2 XC XB VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* GOOD falls through the thin-oxide NMOS, which is on in sleep and sees no drain voltage
XC1 GOOD XC VDD VDD sg13_hv_pmos w=0.5u l=0.45u
XC2 GOOD XC VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends supply_monitor
