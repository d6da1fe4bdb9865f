* Word-line supply
.subckt wordline_supply EN READY VPP VNN VDD VSSA VSS

XREF EN_B VREFP VREFN NBIAS STA VDDR VDD VSS wl_reference
XDIV EN TAPP TAPD TAPN VPP VNN VDD VSS wl_dividers

* comparators
XCP VREFP TAPP REQP NBIAS VDDR VSS wl_comparator
XCN TAPN VREFN REQN NBIAS VDDR VSS wl_comparator
XCD VREFN TAPD OVER NBIAS VDDR VSS wl_comparator

XCTL EN STA REQP REQN OVER EN_B RUNP RUNN DIS DIS_B READY VDD VSSA VSS wl_control
XPP RUNP EN VPP VDD VSSA VSS wl_vpp_pump
XPN RUNN VNN VDD VSSA VSS wl_vnn_pump
XCL EN EN_B DIS DIS_B VNN VDD VSSA VSS wl_vnn_clamp

* reservoirs
XRES VPP VNN VDD VSS wl_reservoir
.ends wordline_supply
