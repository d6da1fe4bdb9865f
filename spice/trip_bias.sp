* NVTCAM trip bias
.subckt trip_bias VBP VDD VSSA VSS

* reference, 0.535 of the supply
* The divider sits on VSSA, so it draws nothing in sleep.
XRT VDD VREF VSS rhigh w=0.5u l=20u
XRB VREF VSSA VSS rhigh w=0.5u l=23u

* replica of INV1
XBN VBP VREF VSSA VSS sg13_lv_nmos w=1.5u l=0.3u
XBP VBP VBP VDD VDD sg13_lv_pmos w=3u l=0.2u

* VBP reservoir
* 3 pF holds VBP while the window's INV1 edges couple into it, so each INV1 keeps the
* pull-up current of the idle state. Its trip then follows VSSA in the window one for one,
* which is about the share that the cell levels move with it.
XCB VBP VDD cap_cmim w=45u l=45u
.ends trip_bias
