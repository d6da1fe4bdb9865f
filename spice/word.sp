* NVTCAM word
.subckt word SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15 SL16 SLB0
+ SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15 SLB16 WBL0
+ WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBL16 WLP_B
+ WLN WWL WWL_B FBE PRE_B MISS B1T0 B1T1 B1T2 B1T3 B1T4 B1T5 B1T6 B1T7 B1T8 B1T9 B1T10 B1T11
+ B1T12 B1T13 B1T14 B1T15 B1T16 MID0 MID1 MID2 MID3 MID4 MID5 MID6 MID7 MID8 MID9 MID10 MID11
+ MID12 MID13 MID14 MID15 MID16 B2T0 B2T1 B2T2 B2T3 B2T4 B2T5 B2T6 B2T7 B2T8 B2T9 B2T10 B2T11
+ B2T12 B2T13 B2T14 B2T15 B2T16 VBP VPWR VSSA VSS

* cells
XC0 SL0 SLB0 WBL0 WLP_B WLN WWL WWL_B FBE ML B1T0 MID0 B2T0 VBP VPWR VSSA VSS cell
XC1 SL1 SLB1 WBL1 WLP_B WLN WWL WWL_B FBE ML B1T1 MID1 B2T1 VBP VPWR VSSA VSS cell
XC2 SL2 SLB2 WBL2 WLP_B WLN WWL WWL_B FBE ML B1T2 MID2 B2T2 VBP VPWR VSSA VSS cell
XC3 SL3 SLB3 WBL3 WLP_B WLN WWL WWL_B FBE ML B1T3 MID3 B2T3 VBP VPWR VSSA VSS cell
XC4 SL4 SLB4 WBL4 WLP_B WLN WWL WWL_B FBE ML B1T4 MID4 B2T4 VBP VPWR VSSA VSS cell
XC5 SL5 SLB5 WBL5 WLP_B WLN WWL WWL_B FBE ML B1T5 MID5 B2T5 VBP VPWR VSSA VSS cell
XC6 SL6 SLB6 WBL6 WLP_B WLN WWL WWL_B FBE ML B1T6 MID6 B2T6 VBP VPWR VSSA VSS cell
XC7 SL7 SLB7 WBL7 WLP_B WLN WWL WWL_B FBE ML B1T7 MID7 B2T7 VBP VPWR VSSA VSS cell
XC8 SL8 SLB8 WBL8 WLP_B WLN WWL WWL_B FBE ML B1T8 MID8 B2T8 VBP VPWR VSSA VSS cell
XC9 SL9 SLB9 WBL9 WLP_B WLN WWL WWL_B FBE ML B1T9 MID9 B2T9 VBP VPWR VSSA VSS cell
XC10 SL10 SLB10 WBL10 WLP_B WLN WWL WWL_B FBE ML B1T10 MID10 B2T10 VBP VPWR VSSA VSS cell
XC11 SL11 SLB11 WBL11 WLP_B WLN WWL WWL_B FBE ML B1T11 MID11 B2T11 VBP VPWR VSSA VSS cell
XC12 SL12 SLB12 WBL12 WLP_B WLN WWL WWL_B FBE ML B1T12 MID12 B2T12 VBP VPWR VSSA VSS cell
XC13 SL13 SLB13 WBL13 WLP_B WLN WWL WWL_B FBE ML B1T13 MID13 B2T13 VBP VPWR VSSA VSS cell
XC14 SL14 SLB14 WBL14 WLP_B WLN WWL WWL_B FBE ML B1T14 MID14 B2T14 VBP VPWR VSSA VSS cell
XC15 SL15 SLB15 WBL15 WLP_B WLN WWL WWL_B FBE ML B1T15 MID15 B2T15 VBP VPWR VSSA VSS cell
XC16 SL16 SLB16 WBL16 WLP_B WLN WWL WWL_B FBE ML B1T16 MID16 B2T16 VBP VPWR VSSA VSS cell

* sense
XS ML PRE_B MISS VPWR VSSA VSS match_sense

* estimated wire loads, 17 cells of 5 um on the row and 6 um on each column
XWML ML VSS cparasitic c=17f
XWWLP_B WLP_B VSS cparasitic c=17f
XWWLN WLN VSS cparasitic c=17f
XWWWL WWL VSS cparasitic c=17f
XWWWL_B WWL_B VSS cparasitic c=17f
XWFBE FBE VSS cparasitic c=17f
XWVBP VBP VSS cparasitic c=17f
XWSL0 SL0 VSS cparasitic c=1.2f
XWSLB0 SLB0 VSS cparasitic c=1.2f
XWWBL0 WBL0 VSS cparasitic c=1.2f
XWSL1 SL1 VSS cparasitic c=1.2f
XWSLB1 SLB1 VSS cparasitic c=1.2f
XWWBL1 WBL1 VSS cparasitic c=1.2f
XWSL2 SL2 VSS cparasitic c=1.2f
XWSLB2 SLB2 VSS cparasitic c=1.2f
XWWBL2 WBL2 VSS cparasitic c=1.2f
XWSL3 SL3 VSS cparasitic c=1.2f
XWSLB3 SLB3 VSS cparasitic c=1.2f
XWWBL3 WBL3 VSS cparasitic c=1.2f
XWSL4 SL4 VSS cparasitic c=1.2f
XWSLB4 SLB4 VSS cparasitic c=1.2f
XWWBL4 WBL4 VSS cparasitic c=1.2f
XWSL5 SL5 VSS cparasitic c=1.2f
XWSLB5 SLB5 VSS cparasitic c=1.2f
XWWBL5 WBL5 VSS cparasitic c=1.2f
XWSL6 SL6 VSS cparasitic c=1.2f
XWSLB6 SLB6 VSS cparasitic c=1.2f
XWWBL6 WBL6 VSS cparasitic c=1.2f
XWSL7 SL7 VSS cparasitic c=1.2f
XWSLB7 SLB7 VSS cparasitic c=1.2f
XWWBL7 WBL7 VSS cparasitic c=1.2f
XWSL8 SL8 VSS cparasitic c=1.2f
XWSLB8 SLB8 VSS cparasitic c=1.2f
XWWBL8 WBL8 VSS cparasitic c=1.2f
XWSL9 SL9 VSS cparasitic c=1.2f
XWSLB9 SLB9 VSS cparasitic c=1.2f
XWWBL9 WBL9 VSS cparasitic c=1.2f
XWSL10 SL10 VSS cparasitic c=1.2f
XWSLB10 SLB10 VSS cparasitic c=1.2f
XWWBL10 WBL10 VSS cparasitic c=1.2f
XWSL11 SL11 VSS cparasitic c=1.2f
XWSLB11 SLB11 VSS cparasitic c=1.2f
XWWBL11 WBL11 VSS cparasitic c=1.2f
XWSL12 SL12 VSS cparasitic c=1.2f
XWSLB12 SLB12 VSS cparasitic c=1.2f
XWWBL12 WBL12 VSS cparasitic c=1.2f
XWSL13 SL13 VSS cparasitic c=1.2f
XWSLB13 SLB13 VSS cparasitic c=1.2f
XWWBL13 WBL13 VSS cparasitic c=1.2f
XWSL14 SL14 VSS cparasitic c=1.2f
XWSLB14 SLB14 VSS cparasitic c=1.2f
XWWBL14 WBL14 VSS cparasitic c=1.2f
XWSL15 SL15 VSS cparasitic c=1.2f
XWSLB15 SLB15 VSS cparasitic c=1.2f
XWWBL15 WBL15 VSS cparasitic c=1.2f
XWSL16 SL16 VSS cparasitic c=1.2f
XWSLB16 SLB16 VSS cparasitic c=1.2f
XWWBL16 WBL16 VSS cparasitic c=1.2f
.ends word
