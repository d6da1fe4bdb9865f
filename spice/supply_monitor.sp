* NVTCAM supply monitor
.subckt supply_monitor SLEEP GOOD VDD VSS

* gate reference, 0.93 VDD
* The divider is switched off in sleep. The MIM capacitor across the upper resistor cancels
* the lag of the lower resistor's own capacitance, so the reference follows a 1 V/us
* collapse within 1 mV.
XSD D SLEEP VDD VDD sg13_hv_pmos w=4u l=0.45u
XRT D G VSS rhigh w=0.5u l=60u
XCT D G cap_cmim w=28u l=28u
XRB G VSS VSS rhigh w=0.5u l=800u
* discharges the reference in sleep, which would otherwise take 3 us through the divider
XGD G SLEEP VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* threshold detector
* The thick-oxide device runs near its zero-temperature-coefficient point at the trip, so
* the trip stays within 0.86 to 0.99 V over the corners. The resistor load sets its current,
* 1 uA at the trip and at most 5 uA in all at the fast corner.
XR2 VDD T VSS rhigh w=0.5u l=8u
XR1 T X VSS rhigh w=0.5u l=160u
XMN X G VSS VSS sg13_hv_nmos w=0.35u l=1.5u

* hysteresis, 5 to 16 mV
* shorts 5 percent of the load while GOOD is low
XSW T GOOD VDD VDD sg13_lv_pmos w=1u l=0.13u

* gain stages
* The first stage is a single NMOS against a current-limited thick-oxide load, cut in sleep
* where X sits at VDD. Thick-oxide devices sit wherever a device is off across the full
* supply in sleep.
XA1 XB SLEEP VDD VDD sg13_hv_pmos w=0.3u l=0.6u
XA2 XB X VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XB1 XC XB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XB2 XC XB VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XC1 GOOD XC VDD VDD sg13_hv_pmos w=1u l=0.45u
XC2 GOOD XC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* 2 fF of positive feedback speeds the last part of the swing
XCF XC X cap_cmim w=1.2u l=1.2u
.ends supply_monitor
