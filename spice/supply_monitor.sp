* NVTCAM supply monitor
.subckt supply_monitor SLEEP GOOD VDD VSS

* gate reference, 0.83 VDD
* The divider is switched off in sleep. The two MIM capacitors divide in about the resistors'
* ratio, so the reference follows a fast supply edge without a step at wake, and leads a
* falling supply slightly.
* XSD is wide because the MIM's charge must leave through it when the supply drops by 0.5 V
* in 3 ns, where a thick-oxide PMOS at 0.7 V passes little current.
XSD D SLEEP VDD VDD sg13_hv_pmos w=8u l=0.45u
XRT D G VSS rhigh w=0.5u l=60u
XCT D G cap_cmim w=33u l=33u
XRB G VSS VSS rhigh w=0.5u l=299u
XCB G VSS cap_cmim w=10u l=10u
* discharges the reference in sleep, which would otherwise decay slowly through the divider
XGD G SLEEP VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* threshold detector
* The thick-oxide device runs just below its zero-temperature-coefficient current at the trip,
* so the trip is highest when cold and slow, where the search window is longest: 0.88 to
* 0.97 V over the corners. The resistor load sets its current, 2 uA at the trip and at most
* 9 uA in all at the fast corner.
XR2 VDD T VSS rhigh w=0.5u l=4u
XR1 T X VSS rhigh w=0.5u l=80u
XMN X G VSS VSS sg13_hv_nmos w=1.6u l=1.5u

* hysteresis, 4 to 10 mV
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
