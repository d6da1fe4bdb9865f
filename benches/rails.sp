NVTCAM word-line supply testbench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.param vdd=1.2
.option method=gear reltol=1e-4 klu
.include ../spice/mtj_bench.sp
.include ../spice/column_driver.sp
.include ../spice/row_driver.sp
.include ../spice/wl_reference.sp
.include ../spice/wl_comparator.sp
.include ../spice/wl_dividers.sp
.include ../spice/wl_oscillator.sp
.include ../spice/wl_vpp_pump.sp
.include ../spice/wl_vnn_pump.sp
.include ../spice/wl_control.sp
.include ../spice/wl_vnn_clamp.sp
.include ../spice/wl_reservoir.sp
.include ../spice/wordline_supply.sp

* supplies: ramp, awake at the corner's supply, then 1.08 V and a step to 1.32 V at 1970 ns
VDD VDD 0 pwl(0 0 50n {vdd} 1820n {vdd} 1870n 1.08 1970n 1.08 2070n 1.32)
* the supply's own source, so its idle current reads apart
VDDW VDDW 0 pwl(0 0 50n {vdd} 1820n {vdd} 1870n 1.08 1970n 1.08 2070n 1.32)
VSS VSS 0 0

* footer of the core, held on
XFOOT VSSA VDD VSS VSS sg13_hv_nmos w=3000u l=0.45u ng=300

* inputs through 300 Ohm with 60 ps edges
* EN follows VDD once high, as the supply monitor's output does
VEN EN_S 0 pwl(0 0 300n 0 300.06n {vdd} 1820n {vdd} 1870n 1.08 1970n 1.08 2070n 1.32)
VACT ACT_S 0 pwl(0 0 1300n 0 1300.06n {vdd} 1720n {vdd} 1720.06n 0)
VEVAL EVAL_S 0 pwl(0 0 1400n 0 1400.06n {vdd} 1401n {vdd} 1401.06n 0 1420n 0 1420.06n {vdd} 1421n {vdd} 1421.06n 0 1440n 0 1440.06n {vdd} 1441n {vdd} 1441.06n 0 1460n 0 1460.06n {vdd} 1461n {vdd} 1461.06n 0 1480n 0 1480.06n {vdd} 1481n {vdd} 1481.06n 0 1500n 0 1500.06n {vdd} 1501n {vdd} 1501.06n 0 1520n 0 1520.06n {vdd} 1521n {vdd} 1521.06n 0 1540n 0 1540.06n {vdd} 1541n {vdd} 1541.06n 0 1560n 0 1560.06n {vdd} 1561n {vdd} 1561.06n 0 1580n 0 1580.06n {vdd} 1581n {vdd} 1581.06n 0 1600n 0 1600.06n {vdd} 1601n {vdd} 1601.06n 0 1620n 0 1620.06n {vdd} 1621n {vdd} 1621.06n 0 1640n 0 1640.06n {vdd} 1641n {vdd} 1641.06n 0 1660n 0 1660.06n {vdd} 1661n {vdd} 1661.06n 0 1680n 0 1680.06n {vdd} 1681n {vdd} 1681.06n 0)
VSEL SEL_S 0 pwl(0 0 1760n 0 1760.06n {vdd} 1785n {vdd} 1785.06n 0)
VSET SET_S 0 pwl(0 0 1765n 0 1765.06n {vdd} 1775n {vdd} 1775.06n 0)
VCLR CLR_S 0 0
VFBE FBE_S 0 0
VD1E D1E_S 0 pwl(0 0 1495n 0 1495.06n {vdd} 1595n {vdd} 1595.06n 0 1615n 0 1615.06n {vdd} 1635n {vdd} 1635.06n 0 1655n 0 1655.06n {vdd} 1675n {vdd} 1675.06n 0 1750n 0 1750.06n {vdd})
VD0E D0E_S 0 pwl(0 0 1395n 0 1395.06n {vdd} 1495n {vdd} 1495.06n 0 1595n 0 1595.06n {vdd} 1615n {vdd} 1615.06n 0 1635n 0 1635.06n {vdd} 1655n {vdd} 1655.06n 0 1675n 0 1675.06n {vdd} 1750n {vdd} 1750.06n 0)
VD1O D1O_S 0 pwl(0 0 1495n 0 1495.06n {vdd} 1615n {vdd} 1615.06n 0 1635n 0 1635.06n {vdd} 1655n {vdd} 1655.06n 0 1675n 0 1675.06n {vdd})
VD0O D0O_S 0 pwl(0 0 1395n 0 1395.06n {vdd} 1495n {vdd} 1495.06n 0 1615n 0 1615.06n {vdd} 1635n {vdd} 1635.06n 0 1655n 0 1655.06n {vdd} 1675n {vdd} 1675.06n 0)
REN EN_S EN 300
RACT ACT_S ACT 300
REVAL EVAL_S EVAL 300
RSEL SEL_S SEL 300
RSET SET_S SET 300
RCLR CLR_S CLR 300
RFBE FBE_S FBE 300
RD1E D1E_S D1E 300
RD0E D0E_S D0E 300
RD1O D1O_S D1O 300
RD0O D0O_S D0O 300

* supply, READY loaded by one small gate
XS EN READY VPP VNN VDDW VSSA VSS wordline_supply
XRDP RDY_B READY VDD VDD sg13_lv_pmos w=1u l=0.13u
XRDN RDY_B READY VSSA VSS sg13_lv_nmos w=0.5u l=0.13u

* row drivers and word lines
XR0 ACT SEL SET CLR FBE WLP_B0 WLN0 WWL0 WWL_B0 FBE0 VPP VNN VDD VSSA VSS row_driver
XL0 WLP_B0 WLN0 WWL0 WWL_B0 FBE0 VSS line_wires
XR1 ACT SEL SET CLR FBE WLP_B1 WLN1 WWL1 WWL_B1 FBE1 VPP VNN VDD VSSA VSS row_driver
XL1 WLP_B1 WLN1 WWL1 WWL_B1 FBE1 VSS line_wires
XR2 ACT SEL SET CLR FBE WLP_B2 WLN2 WWL2 WWL_B2 FBE2 VPP VNN VDD VSSA VSS row_driver
XL2 WLP_B2 WLN2 WWL2 WWL_B2 FBE2 VSS line_wires
XR3 ACT SEL SET CLR FBE WLP_B3 WLN3 WWL3 WWL_B3 FBE3 VPP VNN VDD VSSA VSS row_driver
XL3 WLP_B3 WLN3 WWL3 WWL_B3 FBE3 VSS line_wires
XR4 ACT SEL SET CLR FBE WLP_B4 WLN4 WWL4 WWL_B4 FBE4 VPP VNN VDD VSSA VSS row_driver
XL4 WLP_B4 WLN4 WWL4 WWL_B4 FBE4 VSS line_wires
XR5 ACT SEL SET CLR FBE WLP_B5 WLN5 WWL5 WWL_B5 FBE5 VPP VNN VDD VSSA VSS row_driver
XL5 WLP_B5 WLN5 WWL5 WWL_B5 FBE5 VSS line_wires
XR6 ACT SEL SET CLR FBE WLP_B6 WLN6 WWL6 WWL_B6 FBE6 VPP VNN VDD VSSA VSS row_driver
XL6 WLP_B6 WLN6 WWL6 WWL_B6 FBE6 VSS line_wires
XR7 ACT SEL SET CLR FBE WLP_B7 WLN7 WWL7 WWL_B7 FBE7 VPP VNN VDD VSSA VSS row_driver
XL7 WLP_B7 WLN7 WWL7 WWL_B7 FBE7 VSS line_wires

* column drivers and search lines
XD0 EVAL SET CLR D1E D0E SL0 SLB0 WBL0 VDD VSSA VSS column_driver
XWS0 SL0 VSS cparasitic c=10f
XWB0 SLB0 VSS cparasitic c=10f
XD1 EVAL SET CLR D1O D0O SL1 SLB1 WBL1 VDD VSSA VSS column_driver
XWS1 SL1 VSS cparasitic c=10f
XWB1 SLB1 VSS cparasitic c=10f
XD2 EVAL SET CLR D1E D0E SL2 SLB2 WBL2 VDD VSSA VSS column_driver
XWS2 SL2 VSS cparasitic c=10f
XWB2 SLB2 VSS cparasitic c=10f
XD3 EVAL SET CLR D1O D0O SL3 SLB3 WBL3 VDD VSSA VSS column_driver
XWS3 SL3 VSS cparasitic c=10f
XWB3 SLB3 VSS cparasitic c=10f
XD4 EVAL SET CLR D1E D0E SL4 SLB4 WBL4 VDD VSSA VSS column_driver
XWS4 SL4 VSS cparasitic c=10f
XWB4 SLB4 VSS cparasitic c=10f
XD5 EVAL SET CLR D1O D0O SL5 SLB5 WBL5 VDD VSSA VSS column_driver
XWS5 SL5 VSS cparasitic c=10f
XWB5 SLB5 VSS cparasitic c=10f
XD6 EVAL SET CLR D1E D0E SL6 SLB6 WBL6 VDD VSSA VSS column_driver
XWS6 SL6 VSS cparasitic c=10f
XWB6 SLB6 VSS cparasitic c=10f
XD7 EVAL SET CLR D1O D0O SL7 SLB7 WBL7 VDD VSSA VSS column_driver
XWS7 SL7 VSS cparasitic c=10f
XWB7 SLB7 VSS cparasitic c=10f
XD8 EVAL SET CLR D1E D0E SL8 SLB8 WBL8 VDD VSSA VSS column_driver
XWS8 SL8 VSS cparasitic c=10f
XWB8 SLB8 VSS cparasitic c=10f
XD9 EVAL SET CLR D1O D0O SL9 SLB9 WBL9 VDD VSSA VSS column_driver
XWS9 SL9 VSS cparasitic c=10f
XWB9 SLB9 VSS cparasitic c=10f
XD10 EVAL SET CLR D1E D0E SL10 SLB10 WBL10 VDD VSSA VSS column_driver
XWS10 SL10 VSS cparasitic c=10f
XWB10 SLB10 VSS cparasitic c=10f
XD11 EVAL SET CLR D1O D0O SL11 SLB11 WBL11 VDD VSSA VSS column_driver
XWS11 SL11 VSS cparasitic c=10f
XWB11 SLB11 VSS cparasitic c=10f
XD12 EVAL SET CLR D1E D0E SL12 SLB12 WBL12 VDD VSSA VSS column_driver
XWS12 SL12 VSS cparasitic c=10f
XWB12 SLB12 VSS cparasitic c=10f
XD13 EVAL SET CLR D1O D0O SL13 SLB13 WBL13 VDD VSSA VSS column_driver
XWS13 SL13 VSS cparasitic c=10f
XWB13 SLB13 VSS cparasitic c=10f
XD14 EVAL SET CLR D1E D0E SL14 SLB14 WBL14 VDD VSSA VSS column_driver
XWS14 SL14 VSS cparasitic c=10f
XWB14 SLB14 VSS cparasitic c=10f
XD15 EVAL SET CLR D1O D0O SL15 SLB15 WBL15 VDD VSSA VSS column_driver
XWS15 SL15 VSS cparasitic c=10f
XWB15 SLB15 VSS cparasitic c=10f
XD16 EVAL SET CLR D1E D0E SL16 SLB16 WBL16 VDD VSSA VSS column_driver
XWS16 SL16 VSS cparasitic c=10f
XWB16 SLB16 VSS cparasitic c=10f

* select pairs, stored 0, 1 and X in turn
XC0_0 SL0 SLB0 WLP_B0 WLN0 VDD VSS select_pair b1=0 b2=1
XC0_1 SL1 SLB1 WLP_B0 WLN0 VDD VSS select_pair b1=1 b2=0
XC0_2 SL2 SLB2 WLP_B0 WLN0 VDD VSS select_pair b1=1 b2=1
XC0_3 SL3 SLB3 WLP_B0 WLN0 VDD VSS select_pair b1=0 b2=1
XC0_4 SL4 SLB4 WLP_B0 WLN0 VDD VSS select_pair b1=1 b2=0
XC0_5 SL5 SLB5 WLP_B0 WLN0 VDD VSS select_pair b1=1 b2=1
XC0_6 SL6 SLB6 WLP_B0 WLN0 VDD VSS select_pair b1=0 b2=1
XC0_7 SL7 SLB7 WLP_B0 WLN0 VDD VSS select_pair b1=1 b2=0
XC0_8 SL8 SLB8 WLP_B0 WLN0 VDD VSS select_pair b1=1 b2=1
XC0_9 SL9 SLB9 WLP_B0 WLN0 VDD VSS select_pair b1=0 b2=1
XC0_10 SL10 SLB10 WLP_B0 WLN0 VDD VSS select_pair b1=1 b2=0
XC0_11 SL11 SLB11 WLP_B0 WLN0 VDD VSS select_pair b1=1 b2=1
XC0_12 SL12 SLB12 WLP_B0 WLN0 VDD VSS select_pair b1=0 b2=1
XC0_13 SL13 SLB13 WLP_B0 WLN0 VDD VSS select_pair b1=1 b2=0
XC0_14 SL14 SLB14 WLP_B0 WLN0 VDD VSS select_pair b1=1 b2=1
XC0_15 SL15 SLB15 WLP_B0 WLN0 VDD VSS select_pair b1=0 b2=1
XC0_16 SL16 SLB16 WLP_B0 WLN0 VDD VSS select_pair b1=1 b2=0
XC1_0 SL0 SLB0 WLP_B1 WLN1 VDD VSS select_pair b1=1 b2=0
XC1_1 SL1 SLB1 WLP_B1 WLN1 VDD VSS select_pair b1=1 b2=1
XC1_2 SL2 SLB2 WLP_B1 WLN1 VDD VSS select_pair b1=0 b2=1
XC1_3 SL3 SLB3 WLP_B1 WLN1 VDD VSS select_pair b1=1 b2=0
XC1_4 SL4 SLB4 WLP_B1 WLN1 VDD VSS select_pair b1=1 b2=1
XC1_5 SL5 SLB5 WLP_B1 WLN1 VDD VSS select_pair b1=0 b2=1
XC1_6 SL6 SLB6 WLP_B1 WLN1 VDD VSS select_pair b1=1 b2=0
XC1_7 SL7 SLB7 WLP_B1 WLN1 VDD VSS select_pair b1=1 b2=1
XC1_8 SL8 SLB8 WLP_B1 WLN1 VDD VSS select_pair b1=0 b2=1
XC1_9 SL9 SLB9 WLP_B1 WLN1 VDD VSS select_pair b1=1 b2=0
XC1_10 SL10 SLB10 WLP_B1 WLN1 VDD VSS select_pair b1=1 b2=1
XC1_11 SL11 SLB11 WLP_B1 WLN1 VDD VSS select_pair b1=0 b2=1
XC1_12 SL12 SLB12 WLP_B1 WLN1 VDD VSS select_pair b1=1 b2=0
XC1_13 SL13 SLB13 WLP_B1 WLN1 VDD VSS select_pair b1=1 b2=1
XC1_14 SL14 SLB14 WLP_B1 WLN1 VDD VSS select_pair b1=0 b2=1
XC1_15 SL15 SLB15 WLP_B1 WLN1 VDD VSS select_pair b1=1 b2=0
XC1_16 SL16 SLB16 WLP_B1 WLN1 VDD VSS select_pair b1=1 b2=1
XC2_0 SL0 SLB0 WLP_B2 WLN2 VDD VSS select_pair b1=1 b2=1
XC2_1 SL1 SLB1 WLP_B2 WLN2 VDD VSS select_pair b1=0 b2=1
XC2_2 SL2 SLB2 WLP_B2 WLN2 VDD VSS select_pair b1=1 b2=0
XC2_3 SL3 SLB3 WLP_B2 WLN2 VDD VSS select_pair b1=1 b2=1
XC2_4 SL4 SLB4 WLP_B2 WLN2 VDD VSS select_pair b1=0 b2=1
XC2_5 SL5 SLB5 WLP_B2 WLN2 VDD VSS select_pair b1=1 b2=0
XC2_6 SL6 SLB6 WLP_B2 WLN2 VDD VSS select_pair b1=1 b2=1
XC2_7 SL7 SLB7 WLP_B2 WLN2 VDD VSS select_pair b1=0 b2=1
XC2_8 SL8 SLB8 WLP_B2 WLN2 VDD VSS select_pair b1=1 b2=0
XC2_9 SL9 SLB9 WLP_B2 WLN2 VDD VSS select_pair b1=1 b2=1
XC2_10 SL10 SLB10 WLP_B2 WLN2 VDD VSS select_pair b1=0 b2=1
XC2_11 SL11 SLB11 WLP_B2 WLN2 VDD VSS select_pair b1=1 b2=0
XC2_12 SL12 SLB12 WLP_B2 WLN2 VDD VSS select_pair b1=1 b2=1
XC2_13 SL13 SLB13 WLP_B2 WLN2 VDD VSS select_pair b1=0 b2=1
XC2_14 SL14 SLB14 WLP_B2 WLN2 VDD VSS select_pair b1=1 b2=0
XC2_15 SL15 SLB15 WLP_B2 WLN2 VDD VSS select_pair b1=1 b2=1
XC2_16 SL16 SLB16 WLP_B2 WLN2 VDD VSS select_pair b1=0 b2=1
XC3_0 SL0 SLB0 WLP_B3 WLN3 VDD VSS select_pair b1=0 b2=1
XC3_1 SL1 SLB1 WLP_B3 WLN3 VDD VSS select_pair b1=1 b2=0
XC3_2 SL2 SLB2 WLP_B3 WLN3 VDD VSS select_pair b1=1 b2=1
XC3_3 SL3 SLB3 WLP_B3 WLN3 VDD VSS select_pair b1=0 b2=1
XC3_4 SL4 SLB4 WLP_B3 WLN3 VDD VSS select_pair b1=1 b2=0
XC3_5 SL5 SLB5 WLP_B3 WLN3 VDD VSS select_pair b1=1 b2=1
XC3_6 SL6 SLB6 WLP_B3 WLN3 VDD VSS select_pair b1=0 b2=1
XC3_7 SL7 SLB7 WLP_B3 WLN3 VDD VSS select_pair b1=1 b2=0
XC3_8 SL8 SLB8 WLP_B3 WLN3 VDD VSS select_pair b1=1 b2=1
XC3_9 SL9 SLB9 WLP_B3 WLN3 VDD VSS select_pair b1=0 b2=1
XC3_10 SL10 SLB10 WLP_B3 WLN3 VDD VSS select_pair b1=1 b2=0
XC3_11 SL11 SLB11 WLP_B3 WLN3 VDD VSS select_pair b1=1 b2=1
XC3_12 SL12 SLB12 WLP_B3 WLN3 VDD VSS select_pair b1=0 b2=1
XC3_13 SL13 SLB13 WLP_B3 WLN3 VDD VSS select_pair b1=1 b2=0
XC3_14 SL14 SLB14 WLP_B3 WLN3 VDD VSS select_pair b1=1 b2=1
XC3_15 SL15 SLB15 WLP_B3 WLN3 VDD VSS select_pair b1=0 b2=1
XC3_16 SL16 SLB16 WLP_B3 WLN3 VDD VSS select_pair b1=1 b2=0
XC4_0 SL0 SLB0 WLP_B4 WLN4 VDD VSS select_pair b1=1 b2=0
XC4_1 SL1 SLB1 WLP_B4 WLN4 VDD VSS select_pair b1=1 b2=1
XC4_2 SL2 SLB2 WLP_B4 WLN4 VDD VSS select_pair b1=0 b2=1
XC4_3 SL3 SLB3 WLP_B4 WLN4 VDD VSS select_pair b1=1 b2=0
XC4_4 SL4 SLB4 WLP_B4 WLN4 VDD VSS select_pair b1=1 b2=1
XC4_5 SL5 SLB5 WLP_B4 WLN4 VDD VSS select_pair b1=0 b2=1
XC4_6 SL6 SLB6 WLP_B4 WLN4 VDD VSS select_pair b1=1 b2=0
XC4_7 SL7 SLB7 WLP_B4 WLN4 VDD VSS select_pair b1=1 b2=1
XC4_8 SL8 SLB8 WLP_B4 WLN4 VDD VSS select_pair b1=0 b2=1
XC4_9 SL9 SLB9 WLP_B4 WLN4 VDD VSS select_pair b1=1 b2=0
XC4_10 SL10 SLB10 WLP_B4 WLN4 VDD VSS select_pair b1=1 b2=1
XC4_11 SL11 SLB11 WLP_B4 WLN4 VDD VSS select_pair b1=0 b2=1
XC4_12 SL12 SLB12 WLP_B4 WLN4 VDD VSS select_pair b1=1 b2=0
XC4_13 SL13 SLB13 WLP_B4 WLN4 VDD VSS select_pair b1=1 b2=1
XC4_14 SL14 SLB14 WLP_B4 WLN4 VDD VSS select_pair b1=0 b2=1
XC4_15 SL15 SLB15 WLP_B4 WLN4 VDD VSS select_pair b1=1 b2=0
XC4_16 SL16 SLB16 WLP_B4 WLN4 VDD VSS select_pair b1=1 b2=1
XC5_0 SL0 SLB0 WLP_B5 WLN5 VDD VSS select_pair b1=1 b2=1
XC5_1 SL1 SLB1 WLP_B5 WLN5 VDD VSS select_pair b1=0 b2=1
XC5_2 SL2 SLB2 WLP_B5 WLN5 VDD VSS select_pair b1=1 b2=0
XC5_3 SL3 SLB3 WLP_B5 WLN5 VDD VSS select_pair b1=1 b2=1
XC5_4 SL4 SLB4 WLP_B5 WLN5 VDD VSS select_pair b1=0 b2=1
XC5_5 SL5 SLB5 WLP_B5 WLN5 VDD VSS select_pair b1=1 b2=0
XC5_6 SL6 SLB6 WLP_B5 WLN5 VDD VSS select_pair b1=1 b2=1
XC5_7 SL7 SLB7 WLP_B5 WLN5 VDD VSS select_pair b1=0 b2=1
XC5_8 SL8 SLB8 WLP_B5 WLN5 VDD VSS select_pair b1=1 b2=0
XC5_9 SL9 SLB9 WLP_B5 WLN5 VDD VSS select_pair b1=1 b2=1
XC5_10 SL10 SLB10 WLP_B5 WLN5 VDD VSS select_pair b1=0 b2=1
XC5_11 SL11 SLB11 WLP_B5 WLN5 VDD VSS select_pair b1=1 b2=0
XC5_12 SL12 SLB12 WLP_B5 WLN5 VDD VSS select_pair b1=1 b2=1
XC5_13 SL13 SLB13 WLP_B5 WLN5 VDD VSS select_pair b1=0 b2=1
XC5_14 SL14 SLB14 WLP_B5 WLN5 VDD VSS select_pair b1=1 b2=0
XC5_15 SL15 SLB15 WLP_B5 WLN5 VDD VSS select_pair b1=1 b2=1
XC5_16 SL16 SLB16 WLP_B5 WLN5 VDD VSS select_pair b1=0 b2=1
XC6_0 SL0 SLB0 WLP_B6 WLN6 VDD VSS select_pair b1=0 b2=1
XC6_1 SL1 SLB1 WLP_B6 WLN6 VDD VSS select_pair b1=1 b2=0
XC6_2 SL2 SLB2 WLP_B6 WLN6 VDD VSS select_pair b1=1 b2=1
XC6_3 SL3 SLB3 WLP_B6 WLN6 VDD VSS select_pair b1=0 b2=1
XC6_4 SL4 SLB4 WLP_B6 WLN6 VDD VSS select_pair b1=1 b2=0
XC6_5 SL5 SLB5 WLP_B6 WLN6 VDD VSS select_pair b1=1 b2=1
XC6_6 SL6 SLB6 WLP_B6 WLN6 VDD VSS select_pair b1=0 b2=1
XC6_7 SL7 SLB7 WLP_B6 WLN6 VDD VSS select_pair b1=1 b2=0
XC6_8 SL8 SLB8 WLP_B6 WLN6 VDD VSS select_pair b1=1 b2=1
XC6_9 SL9 SLB9 WLP_B6 WLN6 VDD VSS select_pair b1=0 b2=1
XC6_10 SL10 SLB10 WLP_B6 WLN6 VDD VSS select_pair b1=1 b2=0
XC6_11 SL11 SLB11 WLP_B6 WLN6 VDD VSS select_pair b1=1 b2=1
XC6_12 SL12 SLB12 WLP_B6 WLN6 VDD VSS select_pair b1=0 b2=1
XC6_13 SL13 SLB13 WLP_B6 WLN6 VDD VSS select_pair b1=1 b2=0
XC6_14 SL14 SLB14 WLP_B6 WLN6 VDD VSS select_pair b1=1 b2=1
XC6_15 SL15 SLB15 WLP_B6 WLN6 VDD VSS select_pair b1=0 b2=1
XC6_16 SL16 SLB16 WLP_B6 WLN6 VDD VSS select_pair b1=1 b2=0
XC7_0 SL0 SLB0 WLP_B7 WLN7 VDD VSS select_pair b1=1 b2=0
XC7_1 SL1 SLB1 WLP_B7 WLN7 VDD VSS select_pair b1=1 b2=1
XC7_2 SL2 SLB2 WLP_B7 WLN7 VDD VSS select_pair b1=0 b2=1
XC7_3 SL3 SLB3 WLP_B7 WLN7 VDD VSS select_pair b1=1 b2=0
XC7_4 SL4 SLB4 WLP_B7 WLN7 VDD VSS select_pair b1=1 b2=1
XC7_5 SL5 SLB5 WLP_B7 WLN7 VDD VSS select_pair b1=0 b2=1
XC7_6 SL6 SLB6 WLP_B7 WLN7 VDD VSS select_pair b1=1 b2=0
XC7_7 SL7 SLB7 WLP_B7 WLN7 VDD VSS select_pair b1=1 b2=1
XC7_8 SL8 SLB8 WLP_B7 WLN7 VDD VSS select_pair b1=0 b2=1
XC7_9 SL9 SLB9 WLP_B7 WLN7 VDD VSS select_pair b1=1 b2=0
XC7_10 SL10 SLB10 WLP_B7 WLN7 VDD VSS select_pair b1=1 b2=1
XC7_11 SL11 SLB11 WLP_B7 WLN7 VDD VSS select_pair b1=0 b2=1
XC7_12 SL12 SLB12 WLP_B7 WLN7 VDD VSS select_pair b1=1 b2=0
XC7_13 SL13 SLB13 WLP_B7 WLN7 VDD VSS select_pair b1=1 b2=1
XC7_14 SL14 SLB14 WLP_B7 WLN7 VDD VSS select_pair b1=0 b2=1
XC7_15 SL15 SLB15 WLP_B7 WLN7 VDD VSS select_pair b1=1 b2=0
XC7_16 SL16 SLB16 WLP_B7 WLN7 VDD VSS select_pair b1=1 b2=1

.subckt select_pair SL SLB WLP_B WLN VDD VSS b1=0 b2=1
XT1 B1T WLP_B SL VDD sg13_lv_pmos w=16u l=0.13u
XT2 B2T WLN SLB VSS sg13_lv_nmos w=8u l=0.13u ng=4
N1 B1T MID mtj_bench start_high={b1}
N2 MID B2T mtj_bench start_high={b2}
.ends select_pair

.subckt line_wires WLP_B WLN WWL WWL_B FBE VSS
XW0 WLP_B VSS cparasitic c=17f
XW1 WLN VSS cparasitic c=17f
XW2 WWL VSS cparasitic c=17f
XW3 WWL_B VSS cparasitic c=17f
XW4 FBE VSS cparasitic c=17f
.ends line_wires

.control
set num_threads=1
save v(vdd) v(ready) v(vpp) v(vnn) i(vddw)
+ v(en) v(vddw) v(vnn) v(vpp) v(vssa) v(xs.dis) v(xs.dis_b) v(xs.en_b) v(xs.xcl.la) v(xs.xcl.lb) v(xs.xcl.sa) v(xs.xcl.sb) v(xs.xpn.f1) v(xs.xpn.f2) v(xs.xpn.na) v(xs.xpn.nb) v(xs.xpn.nwg) v(xs.xpp.f1) v(xs.xpp.f2) v(xs.xpp.ga) v(xs.xpp.gb)
* At most 0.2 ns per step. A 1 ns step across a VNN pump restart diverged into NaN at -40 C,
* and ngspice starts each shorter retry from that solution, so the run stopped there.
tran 0.1n 2200n 0 0.2n

* a run that stopped early fails every figure
let t_end = time[length(time) - 1]
let complete = t_end gt 2.19e-6

* sentinels, kept by a failed measurement so that its figure fails
let en_t = 0
let ready_t = 1
let vpp_v = 9
let vnn_span_v = 9
let vnn_v = 9
let idle_a = -1
let pp_act_vpp = 9
let pp_act_vnn = 9
let pp_zero_vpp = 9
let pp_zero_vnn = 9
let pp_one_vpp = 9
let pp_one_vnn = 9
let pp_alt_vpp = 9
let pp_alt_vnn = 9
let pp_off_vpp = 9
let pp_off_vnn = 9
let pp_write_vpp = 9
let pp_write_vnn = 9
let span_max_v = 9
let vpp_max_v = 9
let span_end_v = 9

* start-up
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran en_t when v(en)=0.6 rise=1
meas tran ready_t when v(ready)=$&half rise=1
let ready_ns = (ready_t - en_t) * 1e9

* levels and idle current before the first ACT edge
let span = v(vdd) - v(vnn)
meas tran vpp_v find v(vpp) at=1290n
meas tran vnn_span_v find span at=1290n
meas tran vnn_v find v(vnn) at=1290n
meas tran idle_a avg i(vddw) from=1100n to=1290n
let idle_ua = -idle_a * 1e6

* peak-to-peak of each rail: ACT edges, search trains, all-word pulse
meas tran pp_act_vpp pp v(vpp) from=1295n to=1395n
meas tran pp_act_vnn pp v(vnn) from=1295n to=1395n
meas tran pp_zero_vpp pp v(vpp) from=1395n to=1495n
meas tran pp_zero_vnn pp v(vnn) from=1395n to=1495n
meas tran pp_one_vpp pp v(vpp) from=1495n to=1595n
meas tran pp_one_vnn pp v(vnn) from=1495n to=1595n
meas tran pp_alt_vpp pp v(vpp) from=1595n to=1715n
meas tran pp_alt_vnn pp v(vnn) from=1595n to=1715n
meas tran pp_off_vpp pp v(vpp) from=1715n to=1755n
meas tran pp_off_vnn pp v(vnn) from=1715n to=1755n
meas tran pp_write_vpp pp v(vpp) from=1755n to=1815n
meas tran pp_write_vnn pp v(vnn) from=1755n to=1815n
compose ripple_zero values $&pp_zero_vpp $&pp_zero_vnn
compose ripple_one values $&pp_one_vpp $&pp_one_vnn
compose ripple_alt values $&pp_alt_vpp $&pp_alt_vnn
compose ripple_write values $&pp_write_vpp $&pp_write_vnn
compose ripple_act values $&pp_act_vpp $&pp_act_vnn $&pp_off_vpp $&pp_off_vnn
let ripple_act_mv = 1000 * vecmax(ripple_act)
let ripple_zero_mv = 1000 * vecmax(ripple_zero)
let ripple_one_mv = 1000 * vecmax(ripple_one)
let ripple_alt_mv = 1000 * vecmax(ripple_alt)
let ripple_write_mv = 1000 * vecmax(ripple_write)
compose ripple_all values $&ripple_act_mv $&ripple_zero_mv $&ripple_one_mv $&ripple_alt_mv $&ripple_write_mv
let ripple_mv = vecmax(ripple_all)

* supply step from 1.08 to 1.32 V at 1970 ns
meas tran span_max_v max span from=1970n to=2200n
meas tran vpp_max_v max v(vpp) from=1970n to=2200n
meas tran span_end_v find span at=2195n

* largest voltage across a thin-oxide device of the supply, whole run and awake
let st0 = abs(v(xs.xpp.f1) - v(xs.xpp.f2))
let st1 = abs(v(xs.xpp.f1) - v(vpp))
let st2 = abs(v(xs.xpp.f2) - v(vpp))
let st3 = abs(v(xs.xpp.f1) - v(vpp))
let st4 = abs(v(xs.xpp.f2) - v(vpp))
let st5 = abs(v(xs.xpp.ga) - v(xs.xpp.f1))
let st6 = abs(v(xs.xpp.gb) - v(xs.xpp.f2))
let st7 = abs(v(xs.xpp.ga) - v(vddw))
let st8 = abs(v(xs.xpp.gb) - v(vddw))
let st9 = abs(v(xs.xpp.ga) - v(xs.xpp.gb))
let st10 = abs(v(xs.xpp.f1) - v(vddw))
let st11 = abs(v(xs.xpp.f2) - v(vddw))
let st12 = abs(v(xs.xpn.f1) - v(xs.xpn.f2))
let st13 = abs(v(xs.xpn.f1) - v(vssa))
let st14 = abs(v(xs.xpn.f2) - v(vssa))
let st15 = abs(v(xs.xpn.f1) - v(vnn))
let st16 = abs(v(xs.xpn.f2) - v(vnn))
let st17 = abs(v(xs.xpn.na) - v(xs.xpn.nb))
let st18 = abs(v(xs.xpn.na) - v(vssa))
let st19 = abs(v(xs.xpn.nb) - v(vssa))
let st20 = abs(v(xs.xpn.na) - v(xs.xpn.f1))
let st21 = abs(v(xs.xpn.nb) - v(xs.xpn.f2))
let st22 = abs(v(xs.xcl.la) - v(xs.xcl.lb))
let st23 = abs(v(xs.xcl.la) - v(vnn))
let st24 = abs(v(xs.xcl.lb) - v(vnn))
let st25 = abs(v(xs.xcl.la) - v(vddw))
let st26 = abs(v(xs.xcl.lb) - v(vddw))
let st27 = abs(v(xs.xcl.sa) - v(xs.xcl.sb))
let st28 = abs(v(xs.xcl.sa) - v(vnn))
let st29 = abs(v(xs.xcl.sb) - v(vnn))
let st30 = abs(v(xs.xcl.sa) - v(vddw))
let st31 = abs(v(xs.xcl.sb) - v(vddw))
let st32 = abs(v(xs.xcl.la) - v(xs.dis_b))
let st33 = abs(v(xs.xcl.lb) - v(xs.dis))
let st34 = abs(v(xs.xcl.sa) - v(en))
let st35 = abs(v(xs.xcl.sb) - v(xs.en_b))
let st36 = abs(v(xs.xcl.la) - v(vssa))
let st37 = abs(v(xs.xcl.sa) - v(vssa))
let st38 = abs(v(vssa) - v(vnn))
let sw0 = vecmax(st0)
let sw1 = vecmax(st1)
let sw2 = vecmax(st2)
let sw3 = vecmax(st3)
let sw4 = vecmax(st4)
let sw5 = vecmax(st5)
let sw6 = vecmax(st6)
let sw7 = vecmax(st7)
let sw8 = vecmax(st8)
let sw9 = vecmax(st9)
let sw10 = vecmax(st10)
let sw11 = vecmax(st11)
let sw12 = vecmax(st12)
let sw13 = vecmax(st13)
let sw14 = vecmax(st14)
let sw15 = vecmax(st15)
let sw16 = vecmax(st16)
let sw17 = vecmax(st17)
let sw18 = vecmax(st18)
let sw19 = vecmax(st19)
let sw20 = vecmax(st20)
let sw21 = vecmax(st21)
let sw22 = vecmax(st22)
let sw23 = vecmax(st23)
let sw24 = vecmax(st24)
let sw25 = vecmax(st25)
let sw26 = vecmax(st26)
let sw27 = vecmax(st27)
let sw28 = vecmax(st28)
let sw29 = vecmax(st29)
let sw30 = vecmax(st30)
let sw31 = vecmax(st31)
let sw32 = vecmax(st32)
let sw33 = vecmax(st33)
let sw34 = vecmax(st34)
let sw35 = vecmax(st35)
let sw36 = vecmax(st36)
let sw37 = vecmax(st37)
let sw38 = vecmax(st38)
compose stress values $&sw0 $&sw1 $&sw2 $&sw3 $&sw4 $&sw5 $&sw6 $&sw7 $&sw8 $&sw9 $&sw10 $&sw11 $&sw12 $&sw13 $&sw14 $&sw15 $&sw16 $&sw17 $&sw18 $&sw19 $&sw20 $&sw21 $&sw22 $&sw23 $&sw24 $&sw25 $&sw26 $&sw27 $&sw28 $&sw29 $&sw30 $&sw31 $&sw32 $&sw33 $&sw34 $&sw35 $&sw36 $&sw37 $&sw38
let stress_v = vecmax(stress)
meas tran sa0 max st0 from=400n to=2200n
meas tran sa1 max st1 from=400n to=2200n
meas tran sa2 max st2 from=400n to=2200n
meas tran sa3 max st3 from=400n to=2200n
meas tran sa4 max st4 from=400n to=2200n
meas tran sa5 max st5 from=400n to=2200n
meas tran sa6 max st6 from=400n to=2200n
meas tran sa7 max st7 from=400n to=2200n
meas tran sa8 max st8 from=400n to=2200n
meas tran sa9 max st9 from=400n to=2200n
meas tran sa10 max st10 from=400n to=2200n
meas tran sa11 max st11 from=400n to=2200n
meas tran sa12 max st12 from=400n to=2200n
meas tran sa13 max st13 from=400n to=2200n
meas tran sa14 max st14 from=400n to=2200n
meas tran sa15 max st15 from=400n to=2200n
meas tran sa16 max st16 from=400n to=2200n
meas tran sa17 max st17 from=400n to=2200n
meas tran sa18 max st18 from=400n to=2200n
meas tran sa19 max st19 from=400n to=2200n
meas tran sa20 max st20 from=400n to=2200n
meas tran sa21 max st21 from=400n to=2200n
meas tran sa22 max st22 from=400n to=2200n
meas tran sa23 max st23 from=400n to=2200n
meas tran sa24 max st24 from=400n to=2200n
meas tran sa25 max st25 from=400n to=2200n
meas tran sa26 max st26 from=400n to=2200n
meas tran sa27 max st27 from=400n to=2200n
meas tran sa28 max st28 from=400n to=2200n
meas tran sa29 max st29 from=400n to=2200n
meas tran sa30 max st30 from=400n to=2200n
meas tran sa31 max st31 from=400n to=2200n
meas tran sa32 max st32 from=400n to=2200n
meas tran sa33 max st33 from=400n to=2200n
meas tran sa34 max st34 from=400n to=2200n
meas tran sa35 max st35 from=400n to=2200n
meas tran sa36 max st36 from=400n to=2200n
meas tran sa37 max st37 from=400n to=2200n
meas tran sa38 max st38 from=400n to=2200n
compose stress_awake values $&sa0 $&sa1 $&sa2 $&sa3 $&sa4 $&sa5 $&sa6 $&sa7 $&sa8 $&sa9 $&sa10 $&sa11 $&sa12 $&sa13 $&sa14 $&sa15 $&sa16 $&sa17 $&sa18 $&sa19 $&sa20 $&sa21 $&sa22 $&sa23 $&sa24 $&sa25 $&sa26 $&sa27 $&sa28 $&sa29 $&sa30 $&sa31 $&sa32 $&sa33 $&sa34 $&sa35 $&sa36 $&sa37 $&sa38
let stress_awake_v = vecmax(stress_awake)

* largest forward bias of a junction of the supply, whole run and awake
let fb0 = v(xs.xpp.f1) - v(vpp)
let fb1 = v(xs.xpp.f2) - v(vpp)
let fb2 = v(xs.xpp.f1) - v(vpp)
let fb3 = v(vddw) - v(xs.xpp.f1)
let fb4 = v(vddw) - v(xs.xpp.f2)
let fb5 = v(vddw) - v(xs.xpp.ga)
let fb6 = v(vddw) - v(xs.xpp.gb)
let fb7 = v(xs.xpn.f1) - v(xs.xpn.nwg)
let fb8 = v(xs.xpn.f2) - v(xs.xpn.nwg)
let fb9 = v(xs.xpn.na) - v(xs.xpn.nwg)
let fb10 = v(xs.xpn.nb) - v(xs.xpn.nwg)
let fb11 = v(vssa) - v(xs.xpn.nwg)
let fb12 = v(vnn) - v(xs.xpn.f1)
let fb13 = v(vnn) - v(xs.xpn.f2)
let fb14 = v(vnn) - v(vssa)
let fb15 = v(xs.xcl.la) - v(vddw)
let fb16 = v(xs.xcl.lb) - v(vddw)
let fb17 = v(xs.xcl.sa) - v(vddw)
let fb18 = v(xs.xcl.sb) - v(vddw)
let fb19 = v(vnn) - v(xs.xcl.la)
let fb20 = v(vnn) - v(xs.xcl.lb)
let fb21 = v(vnn) - v(xs.xcl.sa)
let fb22 = v(vnn) - v(xs.xcl.sb)
let fw0 = vecmax(fb0)
let fw1 = vecmax(fb1)
let fw2 = vecmax(fb2)
let fw3 = vecmax(fb3)
let fw4 = vecmax(fb4)
let fw5 = vecmax(fb5)
let fw6 = vecmax(fb6)
let fw7 = vecmax(fb7)
let fw8 = vecmax(fb8)
let fw9 = vecmax(fb9)
let fw10 = vecmax(fb10)
let fw11 = vecmax(fb11)
let fw12 = vecmax(fb12)
let fw13 = vecmax(fb13)
let fw14 = vecmax(fb14)
let fw15 = vecmax(fb15)
let fw16 = vecmax(fb16)
let fw17 = vecmax(fb17)
let fw18 = vecmax(fb18)
let fw19 = vecmax(fb19)
let fw20 = vecmax(fb20)
let fw21 = vecmax(fb21)
let fw22 = vecmax(fb22)
compose forward values $&fw0 $&fw1 $&fw2 $&fw3 $&fw4 $&fw5 $&fw6 $&fw7 $&fw8 $&fw9 $&fw10 $&fw11 $&fw12 $&fw13 $&fw14 $&fw15 $&fw16 $&fw17 $&fw18 $&fw19 $&fw20 $&fw21 $&fw22
let forward_v = vecmax(forward)
meas tran fa0 max fb0 from=400n to=2200n
meas tran fa1 max fb1 from=400n to=2200n
meas tran fa2 max fb2 from=400n to=2200n
meas tran fa3 max fb3 from=400n to=2200n
meas tran fa4 max fb4 from=400n to=2200n
meas tran fa5 max fb5 from=400n to=2200n
meas tran fa6 max fb6 from=400n to=2200n
meas tran fa7 max fb7 from=400n to=2200n
meas tran fa8 max fb8 from=400n to=2200n
meas tran fa9 max fb9 from=400n to=2200n
meas tran fa10 max fb10 from=400n to=2200n
meas tran fa11 max fb11 from=400n to=2200n
meas tran fa12 max fb12 from=400n to=2200n
meas tran fa13 max fb13 from=400n to=2200n
meas tran fa14 max fb14 from=400n to=2200n
meas tran fa15 max fb15 from=400n to=2200n
meas tran fa16 max fb16 from=400n to=2200n
meas tran fa17 max fb17 from=400n to=2200n
meas tran fa18 max fb18 from=400n to=2200n
meas tran fa19 max fb19 from=400n to=2200n
meas tran fa20 max fb20 from=400n to=2200n
meas tran fa21 max fb21 from=400n to=2200n
meas tran fa22 max fb22 from=400n to=2200n
compose forward_awake values $&fa0 $&fa1 $&fa2 $&fa3 $&fa4 $&fa5 $&fa6 $&fa7 $&fa8 $&fa9 $&fa10 $&fa11 $&fa12 $&fa13 $&fa14 $&fa15 $&fa16 $&fa17 $&fa18 $&fa19 $&fa20 $&fa21 $&fa22
let forward_awake_v = vecmax(forward_awake)

let fail = 1 - complete
let ready_ns = ready_ns * complete + 1e6 * fail
let ripple_mv = ripple_mv * complete + 1e6 * fail
let stress_v = stress_v * complete + 99 * fail
let forward_v = forward_v * complete + 99 * fail
let span_max_v = span_max_v * complete + 99 * fail
let vpp_max_v = vpp_max_v * complete + 99 * fail
print ready_ns vpp_v vnn_span_v vnn_v idle_ua
print ripple_mv ripple_act_mv ripple_zero_mv ripple_one_mv ripple_alt_mv ripple_write_mv
print span_max_v span_end_v vpp_max_v stress_v stress_awake_v forward_v forward_awake_v complete
.endc

.end
