* NVTCAM array
.subckt array SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SL16 SLB0
+ SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 SLB16 WBL0
+ WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBL16 WLP_B0
+ WLP_B1 WLP_B2 WLP_B3 WLP_B4 WLP_B5 WLP_B6 WLP_B7 WLN0 WLN1 WLN2 WLN3 WLN4 WLN5 WLN6 WLN7 WWL0
+ WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL_B0 WWL_B1 WWL_B2 WWL_B3 WWL_B4 WWL_B5 WWL_B6 WWL_B7
+ FBE0 FBE1 FBE2 FBE3 FBE4 FBE5 FBE6 FBE7 PRE_B MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6 MISS7
+ VBP VPWR VSSA VSS

* The start state of every MTJ is a global parameter mtj_W_C_B (1 = high) that the testbench sets.
* word 0
XW0 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SL16 SLB0 SLB1 SLB2
+ SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 SLB16 WBL0 WBL1 WBL2
+ WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBL16 WLP_B0 WLN0 WWL0
+ WWL_B0 FBE0 PRE_B MISS0 B1T_0_0 B1T_0_1 B1T_0_2 B1T_0_3 B1T_0_4 B1T_0_5 B1T_0_6 B1T_0_7
+ B1T_0_8 B1T_0_9 B1T_0_10 B1T_0_11 B1T_0_12 B1T_0_13 B1T_0_14 B1T_0_15 B1T_0_16 MID_0_0 MID_0_1
+ MID_0_2 MID_0_3 MID_0_4 MID_0_5 MID_0_6 MID_0_7 MID_0_8 MID_0_9 MID_0_10 MID_0_11 MID_0_12
+ MID_0_13 MID_0_14 MID_0_15 MID_0_16 B2T_0_0 B2T_0_1 B2T_0_2 B2T_0_3 B2T_0_4 B2T_0_5 B2T_0_6
+ B2T_0_7 B2T_0_8 B2T_0_9 B2T_0_10 B2T_0_11 B2T_0_12 B2T_0_13 B2T_0_14 B2T_0_15 B2T_0_16 VBP
+ VPWR VSSA VSS word
NB1_0_0 B1T_0_0 MID_0_0 mtj_bench start_high={mtj_0_0_1}
NB2_0_0 MID_0_0 B2T_0_0 mtj_bench start_high={mtj_0_0_2}
NB1_0_1 B1T_0_1 MID_0_1 mtj_bench start_high={mtj_0_1_1}
NB2_0_1 MID_0_1 B2T_0_1 mtj_bench start_high={mtj_0_1_2}
NB1_0_2 B1T_0_2 MID_0_2 mtj_bench start_high={mtj_0_2_1}
NB2_0_2 MID_0_2 B2T_0_2 mtj_bench start_high={mtj_0_2_2}
NB1_0_3 B1T_0_3 MID_0_3 mtj_bench start_high={mtj_0_3_1}
NB2_0_3 MID_0_3 B2T_0_3 mtj_bench start_high={mtj_0_3_2}
NB1_0_4 B1T_0_4 MID_0_4 mtj_bench start_high={mtj_0_4_1}
NB2_0_4 MID_0_4 B2T_0_4 mtj_bench start_high={mtj_0_4_2}
NB1_0_5 B1T_0_5 MID_0_5 mtj_bench start_high={mtj_0_5_1}
NB2_0_5 MID_0_5 B2T_0_5 mtj_bench start_high={mtj_0_5_2}
NB1_0_6 B1T_0_6 MID_0_6 mtj_bench start_high={mtj_0_6_1}
NB2_0_6 MID_0_6 B2T_0_6 mtj_bench start_high={mtj_0_6_2}
NB1_0_7 B1T_0_7 MID_0_7 mtj_bench start_high={mtj_0_7_1}
NB2_0_7 MID_0_7 B2T_0_7 mtj_bench start_high={mtj_0_7_2}
NB1_0_8 B1T_0_8 MID_0_8 mtj_bench start_high={mtj_0_8_1}
NB2_0_8 MID_0_8 B2T_0_8 mtj_bench start_high={mtj_0_8_2}
NB1_0_9 B1T_0_9 MID_0_9 mtj_bench start_high={mtj_0_9_1}
NB2_0_9 MID_0_9 B2T_0_9 mtj_bench start_high={mtj_0_9_2}
NB1_0_10 B1T_0_10 MID_0_10 mtj_bench start_high={mtj_0_10_1}
NB2_0_10 MID_0_10 B2T_0_10 mtj_bench start_high={mtj_0_10_2}
NB1_0_11 B1T_0_11 MID_0_11 mtj_bench start_high={mtj_0_11_1}
NB2_0_11 MID_0_11 B2T_0_11 mtj_bench start_high={mtj_0_11_2}
NB1_0_12 B1T_0_12 MID_0_12 mtj_bench start_high={mtj_0_12_1}
NB2_0_12 MID_0_12 B2T_0_12 mtj_bench start_high={mtj_0_12_2}
NB1_0_13 B1T_0_13 MID_0_13 mtj_bench start_high={mtj_0_13_1}
NB2_0_13 MID_0_13 B2T_0_13 mtj_bench start_high={mtj_0_13_2}
NB1_0_14 B1T_0_14 MID_0_14 mtj_bench start_high={mtj_0_14_1}
NB2_0_14 MID_0_14 B2T_0_14 mtj_bench start_high={mtj_0_14_2}
NB1_0_15 B1T_0_15 MID_0_15 mtj_bench start_high={mtj_0_15_1}
NB2_0_15 MID_0_15 B2T_0_15 mtj_bench start_high={mtj_0_15_2}
NB1_0_16 B1T_0_16 MID_0_16 mtj_bench start_high={mtj_0_16_1}
NB2_0_16 MID_0_16 B2T_0_16 mtj_bench start_high={mtj_0_16_2}

* word 1
XW1 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SL16 SLB0 SLB1 SLB2
+ SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 SLB16 WBL0 WBL1 WBL2
+ WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBL16 WLP_B1 WLN1 WWL1
+ WWL_B1 FBE1 PRE_B MISS1 B1T_1_0 B1T_1_1 B1T_1_2 B1T_1_3 B1T_1_4 B1T_1_5 B1T_1_6 B1T_1_7
+ B1T_1_8 B1T_1_9 B1T_1_10 B1T_1_11 B1T_1_12 B1T_1_13 B1T_1_14 B1T_1_15 B1T_1_16 MID_1_0 MID_1_1
+ MID_1_2 MID_1_3 MID_1_4 MID_1_5 MID_1_6 MID_1_7 MID_1_8 MID_1_9 MID_1_10 MID_1_11 MID_1_12
+ MID_1_13 MID_1_14 MID_1_15 MID_1_16 B2T_1_0 B2T_1_1 B2T_1_2 B2T_1_3 B2T_1_4 B2T_1_5 B2T_1_6
+ B2T_1_7 B2T_1_8 B2T_1_9 B2T_1_10 B2T_1_11 B2T_1_12 B2T_1_13 B2T_1_14 B2T_1_15 B2T_1_16 VBP
+ VPWR VSSA VSS word
NB1_1_0 B1T_1_0 MID_1_0 mtj_bench start_high={mtj_1_0_1}
NB2_1_0 MID_1_0 B2T_1_0 mtj_bench start_high={mtj_1_0_2}
NB1_1_1 B1T_1_1 MID_1_1 mtj_bench start_high={mtj_1_1_1}
NB2_1_1 MID_1_1 B2T_1_1 mtj_bench start_high={mtj_1_1_2}
NB1_1_2 B1T_1_2 MID_1_2 mtj_bench start_high={mtj_1_2_1}
NB2_1_2 MID_1_2 B2T_1_2 mtj_bench start_high={mtj_1_2_2}
NB1_1_3 B1T_1_3 MID_1_3 mtj_bench start_high={mtj_1_3_1}
NB2_1_3 MID_1_3 B2T_1_3 mtj_bench start_high={mtj_1_3_2}
NB1_1_4 B1T_1_4 MID_1_4 mtj_bench start_high={mtj_1_4_1}
NB2_1_4 MID_1_4 B2T_1_4 mtj_bench start_high={mtj_1_4_2}
NB1_1_5 B1T_1_5 MID_1_5 mtj_bench start_high={mtj_1_5_1}
NB2_1_5 MID_1_5 B2T_1_5 mtj_bench start_high={mtj_1_5_2}
NB1_1_6 B1T_1_6 MID_1_6 mtj_bench start_high={mtj_1_6_1}
NB2_1_6 MID_1_6 B2T_1_6 mtj_bench start_high={mtj_1_6_2}
NB1_1_7 B1T_1_7 MID_1_7 mtj_bench start_high={mtj_1_7_1}
NB2_1_7 MID_1_7 B2T_1_7 mtj_bench start_high={mtj_1_7_2}
NB1_1_8 B1T_1_8 MID_1_8 mtj_bench start_high={mtj_1_8_1}
NB2_1_8 MID_1_8 B2T_1_8 mtj_bench start_high={mtj_1_8_2}
NB1_1_9 B1T_1_9 MID_1_9 mtj_bench start_high={mtj_1_9_1}
NB2_1_9 MID_1_9 B2T_1_9 mtj_bench start_high={mtj_1_9_2}
NB1_1_10 B1T_1_10 MID_1_10 mtj_bench start_high={mtj_1_10_1}
NB2_1_10 MID_1_10 B2T_1_10 mtj_bench start_high={mtj_1_10_2}
NB1_1_11 B1T_1_11 MID_1_11 mtj_bench start_high={mtj_1_11_1}
NB2_1_11 MID_1_11 B2T_1_11 mtj_bench start_high={mtj_1_11_2}
NB1_1_12 B1T_1_12 MID_1_12 mtj_bench start_high={mtj_1_12_1}
NB2_1_12 MID_1_12 B2T_1_12 mtj_bench start_high={mtj_1_12_2}
NB1_1_13 B1T_1_13 MID_1_13 mtj_bench start_high={mtj_1_13_1}
NB2_1_13 MID_1_13 B2T_1_13 mtj_bench start_high={mtj_1_13_2}
NB1_1_14 B1T_1_14 MID_1_14 mtj_bench start_high={mtj_1_14_1}
NB2_1_14 MID_1_14 B2T_1_14 mtj_bench start_high={mtj_1_14_2}
NB1_1_15 B1T_1_15 MID_1_15 mtj_bench start_high={mtj_1_15_1}
NB2_1_15 MID_1_15 B2T_1_15 mtj_bench start_high={mtj_1_15_2}
NB1_1_16 B1T_1_16 MID_1_16 mtj_bench start_high={mtj_1_16_1}
NB2_1_16 MID_1_16 B2T_1_16 mtj_bench start_high={mtj_1_16_2}

* word 2
XW2 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SL16 SLB0 SLB1 SLB2
+ SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 SLB16 WBL0 WBL1 WBL2
+ WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBL16 WLP_B2 WLN2 WWL2
+ WWL_B2 FBE2 PRE_B MISS2 B1T_2_0 B1T_2_1 B1T_2_2 B1T_2_3 B1T_2_4 B1T_2_5 B1T_2_6 B1T_2_7
+ B1T_2_8 B1T_2_9 B1T_2_10 B1T_2_11 B1T_2_12 B1T_2_13 B1T_2_14 B1T_2_15 B1T_2_16 MID_2_0 MID_2_1
+ MID_2_2 MID_2_3 MID_2_4 MID_2_5 MID_2_6 MID_2_7 MID_2_8 MID_2_9 MID_2_10 MID_2_11 MID_2_12
+ MID_2_13 MID_2_14 MID_2_15 MID_2_16 B2T_2_0 B2T_2_1 B2T_2_2 B2T_2_3 B2T_2_4 B2T_2_5 B2T_2_6
+ B2T_2_7 B2T_2_8 B2T_2_9 B2T_2_10 B2T_2_11 B2T_2_12 B2T_2_13 B2T_2_14 B2T_2_15 B2T_2_16 VBP
+ VPWR VSSA VSS word
NB1_2_0 B1T_2_0 MID_2_0 mtj_bench start_high={mtj_2_0_1}
NB2_2_0 MID_2_0 B2T_2_0 mtj_bench start_high={mtj_2_0_2}
NB1_2_1 B1T_2_1 MID_2_1 mtj_bench start_high={mtj_2_1_1}
NB2_2_1 MID_2_1 B2T_2_1 mtj_bench start_high={mtj_2_1_2}
NB1_2_2 B1T_2_2 MID_2_2 mtj_bench start_high={mtj_2_2_1}
NB2_2_2 MID_2_2 B2T_2_2 mtj_bench start_high={mtj_2_2_2}
NB1_2_3 B1T_2_3 MID_2_3 mtj_bench start_high={mtj_2_3_1}
NB2_2_3 MID_2_3 B2T_2_3 mtj_bench start_high={mtj_2_3_2}
NB1_2_4 B1T_2_4 MID_2_4 mtj_bench start_high={mtj_2_4_1}
NB2_2_4 MID_2_4 B2T_2_4 mtj_bench start_high={mtj_2_4_2}
NB1_2_5 B1T_2_5 MID_2_5 mtj_bench start_high={mtj_2_5_1}
NB2_2_5 MID_2_5 B2T_2_5 mtj_bench start_high={mtj_2_5_2}
NB1_2_6 B1T_2_6 MID_2_6 mtj_bench start_high={mtj_2_6_1}
NB2_2_6 MID_2_6 B2T_2_6 mtj_bench start_high={mtj_2_6_2}
NB1_2_7 B1T_2_7 MID_2_7 mtj_bench start_high={mtj_2_7_1}
NB2_2_7 MID_2_7 B2T_2_7 mtj_bench start_high={mtj_2_7_2}
NB1_2_8 B1T_2_8 MID_2_8 mtj_bench start_high={mtj_2_8_1}
NB2_2_8 MID_2_8 B2T_2_8 mtj_bench start_high={mtj_2_8_2}
NB1_2_9 B1T_2_9 MID_2_9 mtj_bench start_high={mtj_2_9_1}
NB2_2_9 MID_2_9 B2T_2_9 mtj_bench start_high={mtj_2_9_2}
NB1_2_10 B1T_2_10 MID_2_10 mtj_bench start_high={mtj_2_10_1}
NB2_2_10 MID_2_10 B2T_2_10 mtj_bench start_high={mtj_2_10_2}
NB1_2_11 B1T_2_11 MID_2_11 mtj_bench start_high={mtj_2_11_1}
NB2_2_11 MID_2_11 B2T_2_11 mtj_bench start_high={mtj_2_11_2}
NB1_2_12 B1T_2_12 MID_2_12 mtj_bench start_high={mtj_2_12_1}
NB2_2_12 MID_2_12 B2T_2_12 mtj_bench start_high={mtj_2_12_2}
NB1_2_13 B1T_2_13 MID_2_13 mtj_bench start_high={mtj_2_13_1}
NB2_2_13 MID_2_13 B2T_2_13 mtj_bench start_high={mtj_2_13_2}
NB1_2_14 B1T_2_14 MID_2_14 mtj_bench start_high={mtj_2_14_1}
NB2_2_14 MID_2_14 B2T_2_14 mtj_bench start_high={mtj_2_14_2}
NB1_2_15 B1T_2_15 MID_2_15 mtj_bench start_high={mtj_2_15_1}
NB2_2_15 MID_2_15 B2T_2_15 mtj_bench start_high={mtj_2_15_2}
NB1_2_16 B1T_2_16 MID_2_16 mtj_bench start_high={mtj_2_16_1}
NB2_2_16 MID_2_16 B2T_2_16 mtj_bench start_high={mtj_2_16_2}

* word 3
XW3 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SL16 SLB0 SLB1 SLB2
+ SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 SLB16 WBL0 WBL1 WBL2
+ WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBL16 WLP_B3 WLN3 WWL3
+ WWL_B3 FBE3 PRE_B MISS3 B1T_3_0 B1T_3_1 B1T_3_2 B1T_3_3 B1T_3_4 B1T_3_5 B1T_3_6 B1T_3_7
+ B1T_3_8 B1T_3_9 B1T_3_10 B1T_3_11 B1T_3_12 B1T_3_13 B1T_3_14 B1T_3_15 B1T_3_16 MID_3_0 MID_3_1
+ MID_3_2 MID_3_3 MID_3_4 MID_3_5 MID_3_6 MID_3_7 MID_3_8 MID_3_9 MID_3_10 MID_3_11 MID_3_12
+ MID_3_13 MID_3_14 MID_3_15 MID_3_16 B2T_3_0 B2T_3_1 B2T_3_2 B2T_3_3 B2T_3_4 B2T_3_5 B2T_3_6
+ B2T_3_7 B2T_3_8 B2T_3_9 B2T_3_10 B2T_3_11 B2T_3_12 B2T_3_13 B2T_3_14 B2T_3_15 B2T_3_16 VBP
+ VPWR VSSA VSS word
NB1_3_0 B1T_3_0 MID_3_0 mtj_bench start_high={mtj_3_0_1}
NB2_3_0 MID_3_0 B2T_3_0 mtj_bench start_high={mtj_3_0_2}
NB1_3_1 B1T_3_1 MID_3_1 mtj_bench start_high={mtj_3_1_1}
NB2_3_1 MID_3_1 B2T_3_1 mtj_bench start_high={mtj_3_1_2}
NB1_3_2 B1T_3_2 MID_3_2 mtj_bench start_high={mtj_3_2_1}
NB2_3_2 MID_3_2 B2T_3_2 mtj_bench start_high={mtj_3_2_2}
NB1_3_3 B1T_3_3 MID_3_3 mtj_bench start_high={mtj_3_3_1}
NB2_3_3 MID_3_3 B2T_3_3 mtj_bench start_high={mtj_3_3_2}
NB1_3_4 B1T_3_4 MID_3_4 mtj_bench start_high={mtj_3_4_1}
NB2_3_4 MID_3_4 B2T_3_4 mtj_bench start_high={mtj_3_4_2}
NB1_3_5 B1T_3_5 MID_3_5 mtj_bench start_high={mtj_3_5_1}
NB2_3_5 MID_3_5 B2T_3_5 mtj_bench start_high={mtj_3_5_2}
NB1_3_6 B1T_3_6 MID_3_6 mtj_bench start_high={mtj_3_6_1}
NB2_3_6 MID_3_6 B2T_3_6 mtj_bench start_high={mtj_3_6_2}
NB1_3_7 B1T_3_7 MID_3_7 mtj_bench start_high={mtj_3_7_1}
NB2_3_7 MID_3_7 B2T_3_7 mtj_bench start_high={mtj_3_7_2}
NB1_3_8 B1T_3_8 MID_3_8 mtj_bench start_high={mtj_3_8_1}
NB2_3_8 MID_3_8 B2T_3_8 mtj_bench start_high={mtj_3_8_2}
NB1_3_9 B1T_3_9 MID_3_9 mtj_bench start_high={mtj_3_9_1}
NB2_3_9 MID_3_9 B2T_3_9 mtj_bench start_high={mtj_3_9_2}
NB1_3_10 B1T_3_10 MID_3_10 mtj_bench start_high={mtj_3_10_1}
NB2_3_10 MID_3_10 B2T_3_10 mtj_bench start_high={mtj_3_10_2}
NB1_3_11 B1T_3_11 MID_3_11 mtj_bench start_high={mtj_3_11_1}
NB2_3_11 MID_3_11 B2T_3_11 mtj_bench start_high={mtj_3_11_2}
NB1_3_12 B1T_3_12 MID_3_12 mtj_bench start_high={mtj_3_12_1}
NB2_3_12 MID_3_12 B2T_3_12 mtj_bench start_high={mtj_3_12_2}
NB1_3_13 B1T_3_13 MID_3_13 mtj_bench start_high={mtj_3_13_1}
NB2_3_13 MID_3_13 B2T_3_13 mtj_bench start_high={mtj_3_13_2}
NB1_3_14 B1T_3_14 MID_3_14 mtj_bench start_high={mtj_3_14_1}
NB2_3_14 MID_3_14 B2T_3_14 mtj_bench start_high={mtj_3_14_2}
NB1_3_15 B1T_3_15 MID_3_15 mtj_bench start_high={mtj_3_15_1}
NB2_3_15 MID_3_15 B2T_3_15 mtj_bench start_high={mtj_3_15_2}
NB1_3_16 B1T_3_16 MID_3_16 mtj_bench start_high={mtj_3_16_1}
NB2_3_16 MID_3_16 B2T_3_16 mtj_bench start_high={mtj_3_16_2}

* word 4
XW4 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SL16 SLB0 SLB1 SLB2
+ SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 SLB16 WBL0 WBL1 WBL2
+ WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBL16 WLP_B4 WLN4 WWL4
+ WWL_B4 FBE4 PRE_B MISS4 B1T_4_0 B1T_4_1 B1T_4_2 B1T_4_3 B1T_4_4 B1T_4_5 B1T_4_6 B1T_4_7
+ B1T_4_8 B1T_4_9 B1T_4_10 B1T_4_11 B1T_4_12 B1T_4_13 B1T_4_14 B1T_4_15 B1T_4_16 MID_4_0 MID_4_1
+ MID_4_2 MID_4_3 MID_4_4 MID_4_5 MID_4_6 MID_4_7 MID_4_8 MID_4_9 MID_4_10 MID_4_11 MID_4_12
+ MID_4_13 MID_4_14 MID_4_15 MID_4_16 B2T_4_0 B2T_4_1 B2T_4_2 B2T_4_3 B2T_4_4 B2T_4_5 B2T_4_6
+ B2T_4_7 B2T_4_8 B2T_4_9 B2T_4_10 B2T_4_11 B2T_4_12 B2T_4_13 B2T_4_14 B2T_4_15 B2T_4_16 VBP
+ VPWR VSSA VSS word
NB1_4_0 B1T_4_0 MID_4_0 mtj_bench start_high={mtj_4_0_1}
NB2_4_0 MID_4_0 B2T_4_0 mtj_bench start_high={mtj_4_0_2}
NB1_4_1 B1T_4_1 MID_4_1 mtj_bench start_high={mtj_4_1_1}
NB2_4_1 MID_4_1 B2T_4_1 mtj_bench start_high={mtj_4_1_2}
NB1_4_2 B1T_4_2 MID_4_2 mtj_bench start_high={mtj_4_2_1}
NB2_4_2 MID_4_2 B2T_4_2 mtj_bench start_high={mtj_4_2_2}
NB1_4_3 B1T_4_3 MID_4_3 mtj_bench start_high={mtj_4_3_1}
NB2_4_3 MID_4_3 B2T_4_3 mtj_bench start_high={mtj_4_3_2}
NB1_4_4 B1T_4_4 MID_4_4 mtj_bench start_high={mtj_4_4_1}
NB2_4_4 MID_4_4 B2T_4_4 mtj_bench start_high={mtj_4_4_2}
NB1_4_5 B1T_4_5 MID_4_5 mtj_bench start_high={mtj_4_5_1}
NB2_4_5 MID_4_5 B2T_4_5 mtj_bench start_high={mtj_4_5_2}
NB1_4_6 B1T_4_6 MID_4_6 mtj_bench start_high={mtj_4_6_1}
NB2_4_6 MID_4_6 B2T_4_6 mtj_bench start_high={mtj_4_6_2}
NB1_4_7 B1T_4_7 MID_4_7 mtj_bench start_high={mtj_4_7_1}
NB2_4_7 MID_4_7 B2T_4_7 mtj_bench start_high={mtj_4_7_2}
NB1_4_8 B1T_4_8 MID_4_8 mtj_bench start_high={mtj_4_8_1}
NB2_4_8 MID_4_8 B2T_4_8 mtj_bench start_high={mtj_4_8_2}
NB1_4_9 B1T_4_9 MID_4_9 mtj_bench start_high={mtj_4_9_1}
NB2_4_9 MID_4_9 B2T_4_9 mtj_bench start_high={mtj_4_9_2}
NB1_4_10 B1T_4_10 MID_4_10 mtj_bench start_high={mtj_4_10_1}
NB2_4_10 MID_4_10 B2T_4_10 mtj_bench start_high={mtj_4_10_2}
NB1_4_11 B1T_4_11 MID_4_11 mtj_bench start_high={mtj_4_11_1}
NB2_4_11 MID_4_11 B2T_4_11 mtj_bench start_high={mtj_4_11_2}
NB1_4_12 B1T_4_12 MID_4_12 mtj_bench start_high={mtj_4_12_1}
NB2_4_12 MID_4_12 B2T_4_12 mtj_bench start_high={mtj_4_12_2}
NB1_4_13 B1T_4_13 MID_4_13 mtj_bench start_high={mtj_4_13_1}
NB2_4_13 MID_4_13 B2T_4_13 mtj_bench start_high={mtj_4_13_2}
NB1_4_14 B1T_4_14 MID_4_14 mtj_bench start_high={mtj_4_14_1}
NB2_4_14 MID_4_14 B2T_4_14 mtj_bench start_high={mtj_4_14_2}
NB1_4_15 B1T_4_15 MID_4_15 mtj_bench start_high={mtj_4_15_1}
NB2_4_15 MID_4_15 B2T_4_15 mtj_bench start_high={mtj_4_15_2}
NB1_4_16 B1T_4_16 MID_4_16 mtj_bench start_high={mtj_4_16_1}
NB2_4_16 MID_4_16 B2T_4_16 mtj_bench start_high={mtj_4_16_2}

* word 5
XW5 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SL16 SLB0 SLB1 SLB2
+ SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 SLB16 WBL0 WBL1 WBL2
+ WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBL16 WLP_B5 WLN5 WWL5
+ WWL_B5 FBE5 PRE_B MISS5 B1T_5_0 B1T_5_1 B1T_5_2 B1T_5_3 B1T_5_4 B1T_5_5 B1T_5_6 B1T_5_7
+ B1T_5_8 B1T_5_9 B1T_5_10 B1T_5_11 B1T_5_12 B1T_5_13 B1T_5_14 B1T_5_15 B1T_5_16 MID_5_0 MID_5_1
+ MID_5_2 MID_5_3 MID_5_4 MID_5_5 MID_5_6 MID_5_7 MID_5_8 MID_5_9 MID_5_10 MID_5_11 MID_5_12
+ MID_5_13 MID_5_14 MID_5_15 MID_5_16 B2T_5_0 B2T_5_1 B2T_5_2 B2T_5_3 B2T_5_4 B2T_5_5 B2T_5_6
+ B2T_5_7 B2T_5_8 B2T_5_9 B2T_5_10 B2T_5_11 B2T_5_12 B2T_5_13 B2T_5_14 B2T_5_15 B2T_5_16 VBP
+ VPWR VSSA VSS word
NB1_5_0 B1T_5_0 MID_5_0 mtj_bench start_high={mtj_5_0_1}
NB2_5_0 MID_5_0 B2T_5_0 mtj_bench start_high={mtj_5_0_2}
NB1_5_1 B1T_5_1 MID_5_1 mtj_bench start_high={mtj_5_1_1}
NB2_5_1 MID_5_1 B2T_5_1 mtj_bench start_high={mtj_5_1_2}
NB1_5_2 B1T_5_2 MID_5_2 mtj_bench start_high={mtj_5_2_1}
NB2_5_2 MID_5_2 B2T_5_2 mtj_bench start_high={mtj_5_2_2}
NB1_5_3 B1T_5_3 MID_5_3 mtj_bench start_high={mtj_5_3_1}
NB2_5_3 MID_5_3 B2T_5_3 mtj_bench start_high={mtj_5_3_2}
NB1_5_4 B1T_5_4 MID_5_4 mtj_bench start_high={mtj_5_4_1}
NB2_5_4 MID_5_4 B2T_5_4 mtj_bench start_high={mtj_5_4_2}
NB1_5_5 B1T_5_5 MID_5_5 mtj_bench start_high={mtj_5_5_1}
NB2_5_5 MID_5_5 B2T_5_5 mtj_bench start_high={mtj_5_5_2}
NB1_5_6 B1T_5_6 MID_5_6 mtj_bench start_high={mtj_5_6_1}
NB2_5_6 MID_5_6 B2T_5_6 mtj_bench start_high={mtj_5_6_2}
NB1_5_7 B1T_5_7 MID_5_7 mtj_bench start_high={mtj_5_7_1}
NB2_5_7 MID_5_7 B2T_5_7 mtj_bench start_high={mtj_5_7_2}
NB1_5_8 B1T_5_8 MID_5_8 mtj_bench start_high={mtj_5_8_1}
NB2_5_8 MID_5_8 B2T_5_8 mtj_bench start_high={mtj_5_8_2}
NB1_5_9 B1T_5_9 MID_5_9 mtj_bench start_high={mtj_5_9_1}
NB2_5_9 MID_5_9 B2T_5_9 mtj_bench start_high={mtj_5_9_2}
NB1_5_10 B1T_5_10 MID_5_10 mtj_bench start_high={mtj_5_10_1}
NB2_5_10 MID_5_10 B2T_5_10 mtj_bench start_high={mtj_5_10_2}
NB1_5_11 B1T_5_11 MID_5_11 mtj_bench start_high={mtj_5_11_1}
NB2_5_11 MID_5_11 B2T_5_11 mtj_bench start_high={mtj_5_11_2}
NB1_5_12 B1T_5_12 MID_5_12 mtj_bench start_high={mtj_5_12_1}
NB2_5_12 MID_5_12 B2T_5_12 mtj_bench start_high={mtj_5_12_2}
NB1_5_13 B1T_5_13 MID_5_13 mtj_bench start_high={mtj_5_13_1}
NB2_5_13 MID_5_13 B2T_5_13 mtj_bench start_high={mtj_5_13_2}
NB1_5_14 B1T_5_14 MID_5_14 mtj_bench start_high={mtj_5_14_1}
NB2_5_14 MID_5_14 B2T_5_14 mtj_bench start_high={mtj_5_14_2}
NB1_5_15 B1T_5_15 MID_5_15 mtj_bench start_high={mtj_5_15_1}
NB2_5_15 MID_5_15 B2T_5_15 mtj_bench start_high={mtj_5_15_2}
NB1_5_16 B1T_5_16 MID_5_16 mtj_bench start_high={mtj_5_16_1}
NB2_5_16 MID_5_16 B2T_5_16 mtj_bench start_high={mtj_5_16_2}

* word 6
XW6 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SL16 SLB0 SLB1 SLB2
+ SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 SLB16 WBL0 WBL1 WBL2
+ WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBL16 WLP_B6 WLN6 WWL6
+ WWL_B6 FBE6 PRE_B MISS6 B1T_6_0 B1T_6_1 B1T_6_2 B1T_6_3 B1T_6_4 B1T_6_5 B1T_6_6 B1T_6_7
+ B1T_6_8 B1T_6_9 B1T_6_10 B1T_6_11 B1T_6_12 B1T_6_13 B1T_6_14 B1T_6_15 B1T_6_16 MID_6_0 MID_6_1
+ MID_6_2 MID_6_3 MID_6_4 MID_6_5 MID_6_6 MID_6_7 MID_6_8 MID_6_9 MID_6_10 MID_6_11 MID_6_12
+ MID_6_13 MID_6_14 MID_6_15 MID_6_16 B2T_6_0 B2T_6_1 B2T_6_2 B2T_6_3 B2T_6_4 B2T_6_5 B2T_6_6
+ B2T_6_7 B2T_6_8 B2T_6_9 B2T_6_10 B2T_6_11 B2T_6_12 B2T_6_13 B2T_6_14 B2T_6_15 B2T_6_16 VBP
+ VPWR VSSA VSS word
NB1_6_0 B1T_6_0 MID_6_0 mtj_bench start_high={mtj_6_0_1}
NB2_6_0 MID_6_0 B2T_6_0 mtj_bench start_high={mtj_6_0_2}
NB1_6_1 B1T_6_1 MID_6_1 mtj_bench start_high={mtj_6_1_1}
NB2_6_1 MID_6_1 B2T_6_1 mtj_bench start_high={mtj_6_1_2}
NB1_6_2 B1T_6_2 MID_6_2 mtj_bench start_high={mtj_6_2_1}
NB2_6_2 MID_6_2 B2T_6_2 mtj_bench start_high={mtj_6_2_2}
NB1_6_3 B1T_6_3 MID_6_3 mtj_bench start_high={mtj_6_3_1}
NB2_6_3 MID_6_3 B2T_6_3 mtj_bench start_high={mtj_6_3_2}
NB1_6_4 B1T_6_4 MID_6_4 mtj_bench start_high={mtj_6_4_1}
NB2_6_4 MID_6_4 B2T_6_4 mtj_bench start_high={mtj_6_4_2}
NB1_6_5 B1T_6_5 MID_6_5 mtj_bench start_high={mtj_6_5_1}
NB2_6_5 MID_6_5 B2T_6_5 mtj_bench start_high={mtj_6_5_2}
NB1_6_6 B1T_6_6 MID_6_6 mtj_bench start_high={mtj_6_6_1}
NB2_6_6 MID_6_6 B2T_6_6 mtj_bench start_high={mtj_6_6_2}
NB1_6_7 B1T_6_7 MID_6_7 mtj_bench start_high={mtj_6_7_1}
NB2_6_7 MID_6_7 B2T_6_7 mtj_bench start_high={mtj_6_7_2}
NB1_6_8 B1T_6_8 MID_6_8 mtj_bench start_high={mtj_6_8_1}
NB2_6_8 MID_6_8 B2T_6_8 mtj_bench start_high={mtj_6_8_2}
NB1_6_9 B1T_6_9 MID_6_9 mtj_bench start_high={mtj_6_9_1}
NB2_6_9 MID_6_9 B2T_6_9 mtj_bench start_high={mtj_6_9_2}
NB1_6_10 B1T_6_10 MID_6_10 mtj_bench start_high={mtj_6_10_1}
NB2_6_10 MID_6_10 B2T_6_10 mtj_bench start_high={mtj_6_10_2}
NB1_6_11 B1T_6_11 MID_6_11 mtj_bench start_high={mtj_6_11_1}
NB2_6_11 MID_6_11 B2T_6_11 mtj_bench start_high={mtj_6_11_2}
NB1_6_12 B1T_6_12 MID_6_12 mtj_bench start_high={mtj_6_12_1}
NB2_6_12 MID_6_12 B2T_6_12 mtj_bench start_high={mtj_6_12_2}
NB1_6_13 B1T_6_13 MID_6_13 mtj_bench start_high={mtj_6_13_1}
NB2_6_13 MID_6_13 B2T_6_13 mtj_bench start_high={mtj_6_13_2}
NB1_6_14 B1T_6_14 MID_6_14 mtj_bench start_high={mtj_6_14_1}
NB2_6_14 MID_6_14 B2T_6_14 mtj_bench start_high={mtj_6_14_2}
NB1_6_15 B1T_6_15 MID_6_15 mtj_bench start_high={mtj_6_15_1}
NB2_6_15 MID_6_15 B2T_6_15 mtj_bench start_high={mtj_6_15_2}
NB1_6_16 B1T_6_16 MID_6_16 mtj_bench start_high={mtj_6_16_1}
NB2_6_16 MID_6_16 B2T_6_16 mtj_bench start_high={mtj_6_16_2}

* word 7
XW7 SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SL16 SLB0 SLB1 SLB2
+ SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 SLB16 WBL0 WBL1 WBL2
+ WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBL16 WLP_B7 WLN7 WWL7
+ WWL_B7 FBE7 PRE_B MISS7 B1T_7_0 B1T_7_1 B1T_7_2 B1T_7_3 B1T_7_4 B1T_7_5 B1T_7_6 B1T_7_7
+ B1T_7_8 B1T_7_9 B1T_7_10 B1T_7_11 B1T_7_12 B1T_7_13 B1T_7_14 B1T_7_15 B1T_7_16 MID_7_0 MID_7_1
+ MID_7_2 MID_7_3 MID_7_4 MID_7_5 MID_7_6 MID_7_7 MID_7_8 MID_7_9 MID_7_10 MID_7_11 MID_7_12
+ MID_7_13 MID_7_14 MID_7_15 MID_7_16 B2T_7_0 B2T_7_1 B2T_7_2 B2T_7_3 B2T_7_4 B2T_7_5 B2T_7_6
+ B2T_7_7 B2T_7_8 B2T_7_9 B2T_7_10 B2T_7_11 B2T_7_12 B2T_7_13 B2T_7_14 B2T_7_15 B2T_7_16 VBP
+ VPWR VSSA VSS word
NB1_7_0 B1T_7_0 MID_7_0 mtj_bench start_high={mtj_7_0_1}
NB2_7_0 MID_7_0 B2T_7_0 mtj_bench start_high={mtj_7_0_2}
NB1_7_1 B1T_7_1 MID_7_1 mtj_bench start_high={mtj_7_1_1}
NB2_7_1 MID_7_1 B2T_7_1 mtj_bench start_high={mtj_7_1_2}
NB1_7_2 B1T_7_2 MID_7_2 mtj_bench start_high={mtj_7_2_1}
NB2_7_2 MID_7_2 B2T_7_2 mtj_bench start_high={mtj_7_2_2}
NB1_7_3 B1T_7_3 MID_7_3 mtj_bench start_high={mtj_7_3_1}
NB2_7_3 MID_7_3 B2T_7_3 mtj_bench start_high={mtj_7_3_2}
NB1_7_4 B1T_7_4 MID_7_4 mtj_bench start_high={mtj_7_4_1}
NB2_7_4 MID_7_4 B2T_7_4 mtj_bench start_high={mtj_7_4_2}
NB1_7_5 B1T_7_5 MID_7_5 mtj_bench start_high={mtj_7_5_1}
NB2_7_5 MID_7_5 B2T_7_5 mtj_bench start_high={mtj_7_5_2}
NB1_7_6 B1T_7_6 MID_7_6 mtj_bench start_high={mtj_7_6_1}
NB2_7_6 MID_7_6 B2T_7_6 mtj_bench start_high={mtj_7_6_2}
NB1_7_7 B1T_7_7 MID_7_7 mtj_bench start_high={mtj_7_7_1}
NB2_7_7 MID_7_7 B2T_7_7 mtj_bench start_high={mtj_7_7_2}
NB1_7_8 B1T_7_8 MID_7_8 mtj_bench start_high={mtj_7_8_1}
NB2_7_8 MID_7_8 B2T_7_8 mtj_bench start_high={mtj_7_8_2}
NB1_7_9 B1T_7_9 MID_7_9 mtj_bench start_high={mtj_7_9_1}
NB2_7_9 MID_7_9 B2T_7_9 mtj_bench start_high={mtj_7_9_2}
NB1_7_10 B1T_7_10 MID_7_10 mtj_bench start_high={mtj_7_10_1}
NB2_7_10 MID_7_10 B2T_7_10 mtj_bench start_high={mtj_7_10_2}
NB1_7_11 B1T_7_11 MID_7_11 mtj_bench start_high={mtj_7_11_1}
NB2_7_11 MID_7_11 B2T_7_11 mtj_bench start_high={mtj_7_11_2}
NB1_7_12 B1T_7_12 MID_7_12 mtj_bench start_high={mtj_7_12_1}
NB2_7_12 MID_7_12 B2T_7_12 mtj_bench start_high={mtj_7_12_2}
NB1_7_13 B1T_7_13 MID_7_13 mtj_bench start_high={mtj_7_13_1}
NB2_7_13 MID_7_13 B2T_7_13 mtj_bench start_high={mtj_7_13_2}
NB1_7_14 B1T_7_14 MID_7_14 mtj_bench start_high={mtj_7_14_1}
NB2_7_14 MID_7_14 B2T_7_14 mtj_bench start_high={mtj_7_14_2}
NB1_7_15 B1T_7_15 MID_7_15 mtj_bench start_high={mtj_7_15_1}
NB2_7_15 MID_7_15 B2T_7_15 mtj_bench start_high={mtj_7_15_2}
NB1_7_16 B1T_7_16 MID_7_16 mtj_bench start_high={mtj_7_16_1}
NB2_7_16 MID_7_16 B2T_7_16 mtj_bench start_high={mtj_7_16_2}

.ends array
