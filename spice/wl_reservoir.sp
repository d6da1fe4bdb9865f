* Word-line rail reservoirs
.subckt wl_reservoir VPP VNN VDD VSS

* 200 pF each
* An ACT edge draws about 12 pC from each rail through the eight row drivers.
* VNN's reservoir returns to VDD, so a supply step carries VNN with it and the span holds.
XRP1 VPP VSS cap_cmim w=182u l=182u
XRP2 VPP VSS cap_cmim w=182u l=182u
XRP3 VPP VSS cap_cmim w=182u l=182u
XRP4 VPP VSS cap_cmim w=182u l=182u
XRN1 VNN VDD cap_cmim w=182u l=182u
XRN2 VNN VDD cap_cmim w=182u l=182u
XRN3 VNN VDD cap_cmim w=182u l=182u
XRN4 VNN VDD cap_cmim w=182u l=182u
.ends wl_reservoir
