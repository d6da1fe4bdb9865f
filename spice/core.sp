* NVTCAM core search path, everything but the word-line supply and the supply monitor

* The supply net is VPWR, never VDD: ngspice loses the connection of a node named like a
* parameter (the testbench defines vdd) on an instance line of 100 or more nodes.
.subckt core_path VPWR VSS SLEEP ACT SRCH SET CLR RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D1_7 D1_8 D1_9 D1_10 D1_11 D1_12 D1_13 D1_14 D1_15 D1_16
+ D0_0 D0_1 D0_2 D0_3 D0_4 D0_5 D0_6 D0_7 D0_8 D0_9 D0_10 D0_11 D0_12 D0_13 D0_14 D0_15 D0_16
+ MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 GOOD SUPPLY_OK READY VPP VNN VSSA

* input gating and window timing
XG ACT SRCH SET CLR SUPPLY_OK READY RST ACT_G SRCH_G SET_G CLR_G GOOD VPWR VSSA VSS core_gate
XT SRCH_G PRE_B EVAL FBE_IN VPWR VSSA VSS timing
XB VBP VPWR VSSA VSS trip_bias

* row drivers
XR0 ACT_G SEL0 SET_G CLR_G FBE_IN WLP_B0 WLN0 WWL0 WWL_B0 FBE0 VPP VNN VPWR VSSA VSS row_driver
XR1 ACT_G SEL1 SET_G CLR_G FBE_IN WLP_B1 WLN1 WWL1 WWL_B1 FBE1 VPP VNN VPWR VSSA VSS row_driver
XR2 ACT_G SEL2 SET_G CLR_G FBE_IN WLP_B2 WLN2 WWL2 WWL_B2 FBE2 VPP VNN VPWR VSSA VSS row_driver
XR3 ACT_G SEL3 SET_G CLR_G FBE_IN WLP_B3 WLN3 WWL3 WWL_B3 FBE3 VPP VNN VPWR VSSA VSS row_driver
XR4 ACT_G SEL4 SET_G CLR_G FBE_IN WLP_B4 WLN4 WWL4 WWL_B4 FBE4 VPP VNN VPWR VSSA VSS row_driver
XR5 ACT_G SEL5 SET_G CLR_G FBE_IN WLP_B5 WLN5 WWL5 WWL_B5 FBE5 VPP VNN VPWR VSSA VSS row_driver
XR6 ACT_G SEL6 SET_G CLR_G FBE_IN WLP_B6 WLN6 WWL6 WWL_B6 FBE6 VPP VNN VPWR VSSA VSS row_driver
XR7 ACT_G SEL7 SET_G CLR_G FBE_IN WLP_B7 WLN7 WWL7 WWL_B7 FBE7 VPP VNN VPWR VSSA VSS row_driver

* column drivers, the valid column last
XD0 EVAL SET_G CLR_G D1_0 D0_0 SL0 SLB0 WBL0 VPWR VSSA VSS column_driver
XD1 EVAL SET_G CLR_G D1_1 D0_1 SL1 SLB1 WBL1 VPWR VSSA VSS column_driver
XD2 EVAL SET_G CLR_G D1_2 D0_2 SL2 SLB2 WBL2 VPWR VSSA VSS column_driver
XD3 EVAL SET_G CLR_G D1_3 D0_3 SL3 SLB3 WBL3 VPWR VSSA VSS column_driver
XD4 EVAL SET_G CLR_G D1_4 D0_4 SL4 SLB4 WBL4 VPWR VSSA VSS column_driver
XD5 EVAL SET_G CLR_G D1_5 D0_5 SL5 SLB5 WBL5 VPWR VSSA VSS column_driver
XD6 EVAL SET_G CLR_G D1_6 D0_6 SL6 SLB6 WBL6 VPWR VSSA VSS column_driver
XD7 EVAL SET_G CLR_G D1_7 D0_7 SL7 SLB7 WBL7 VPWR VSSA VSS column_driver
XD8 EVAL SET_G CLR_G D1_8 D0_8 SL8 SLB8 WBL8 VPWR VSSA VSS column_driver
XD9 EVAL SET_G CLR_G D1_9 D0_9 SL9 SLB9 WBL9 VPWR VSSA VSS column_driver
XD10 EVAL SET_G CLR_G D1_10 D0_10 SL10 SLB10 WBL10 VPWR VSSA VSS column_driver
XD11 EVAL SET_G CLR_G D1_11 D0_11 SL11 SLB11 WBL11 VPWR VSSA VSS column_driver
XD12 EVAL SET_G CLR_G D1_12 D0_12 SL12 SLB12 WBL12 VPWR VSSA VSS column_driver
XD13 EVAL SET_G CLR_G D1_13 D0_13 SL13 SLB13 WBL13 VPWR VSSA VSS column_driver
XD14 EVAL SET_G CLR_G D1_14 D0_14 SL14 SLB14 WBL14 VPWR VSSA VSS column_driver
XD15 EVAL SET_G CLR_G D1_15 D0_15 SL15 SLB15 WBL15 VPWR VSSA VSS column_driver
XD16 EVAL SET_G CLR_G D1_16 D0_16 SL16 SLB16 WBL16 VPWR VSSA VSS column_driver

* array
XA SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SL16 SLB0 SLB1 SLB2
+ SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 SLB16 WBL0 WBL1 WBL2
+ WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBL16 WLP_B0 WLP_B1
+ WLP_B2 WLP_B3 WLP_B4 WLP_B5 WLP_B6 WLP_B7 WLN0 WLN1 WLN2 WLN3 WLN4 WLN5 WLN6 WLN7 WWL0 WWL1
+ WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL_B0 WWL_B1 WWL_B2 WWL_B3 WWL_B4 WWL_B5 WWL_B6 WWL_B7 FBE0
+ FBE1 FBE2 FBE3 FBE4 FBE5 FBE6 FBE7 PRE_B MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6 MISS7 VBP
+ VPWR VSSA VSS array

* sleep footer and output isolation
XP SLEEP MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6 MISS7 MATCH0 MATCH1 MATCH2 MATCH3 MATCH4
+ MATCH5 MATCH6 MATCH7 VPWR VSSA VSS sleep_switch
.ends core_path

* NVTCAM core
.subckt core VPWR VSS SLEEP ACT SRCH SET CLR RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 D1_0
+ D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D1_7 D1_8 D1_9 D1_10 D1_11 D1_12 D1_13 D1_14 D1_15 D1_16 D0_0
+ D0_1 D0_2 D0_3 D0_4 D0_5 D0_6 D0_7 D0_8 D0_9 D0_10 D0_11 D0_12 D0_13 D0_14 D0_15 D0_16 MATCH0
+ MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 GOOD

XC VPWR VSS SLEEP ACT SRCH SET CLR RST SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 D1_0 D1_1 D1_2
+ D1_3 D1_4 D1_5 D1_6 D1_7 D1_8 D1_9 D1_10 D1_11 D1_12 D1_13 D1_14 D1_15 D1_16 D0_0 D0_1 D0_2
+ D0_3 D0_4 D0_5 D0_6 D0_7 D0_8 D0_9 D0_10 D0_11 D0_12 D0_13 D0_14 D0_15 D0_16 MATCH0 MATCH1
+ MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 GOOD SUPPLY_OK READY VPP VNN VSSA core_path

* word-line supply and supply monitor
XWL SUPPLY_OK READY VPP VNN VPWR VSSA VSS wordline_supply
XM SLEEP SUPPLY_OK VPWR VSS supply_monitor
.ends core
