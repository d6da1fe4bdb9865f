* Word-line supply control
.subckt wl_control EN STA REQP REQN OVER EN_B RUNP RUNN DIS DIS_B READY VDD VSSA VSS

* enable
XE1P EN_B EN VDD VDD sg13_lv_pmos w=1u l=0.13u
XE1N EN_B EN VSSA VSS sg13_lv_nmos w=0.5u l=0.13u

* bias good, EN high and STA low once the reference carries current
XK1P K0 STA VDD VDD sg13_lv_pmos w=1u l=0.13u
XK1Q OK EN_B K0 VDD sg13_lv_pmos w=1u l=0.13u
XK1N OK STA VSSA VSS sg13_lv_nmos w=0.3u l=0.13u
XK1M OK EN_B VSSA VSS sg13_lv_nmos w=0.3u l=0.13u

* delayed bias good for the latches
* The reference overshoots and rings as it starts, so the pumps and READY wait about
* 250 ns at tt.
* Each delay node rests discharged to VSSA and only a weak pull-up charges it, so the chain
* comes up cleared at power-up and whenever VSSA returns after a wake, and EN falling
* clears it at once. The 0.15/2 um pull-ups give the delay of the 0.15/8 um NMOS pull-downs
* of the chain before, within 10 % at every corner.
XL0P OK_B OK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XL0N OK_B OK VSSA VSS sg13_lv_nmos w=0.3u l=0.13u
XL1P K1 OK_B VDD VDD sg13_lv_pmos w=0.15u l=2u
XL1N K1 OK_B VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XL1C K1 VSSA cap_cmim w=14u l=14u
XL2P K1_B K1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XL2N K1_B K1 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u
XL3P K3 K1_B VDD VDD sg13_lv_pmos w=0.15u l=2u
XL3N K3 K1_B VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XL3C K3 VSSA cap_cmim w=14u l=14u
XL4P OKD_N K3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XL4N OKD_N K3 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u
XL5P OKD OKD_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XL5N OKD OKD_N VSSA VSS sg13_lv_nmos w=0.3u l=0.13u

* pump clocks, RUN = EN OKD REQ
* The pumps wait with the latches, because the reference overshoots as it starts.
XRPP1 RP_Y_B EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRPP2 RP_Y_B OKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRPP3 RP_Y_B REQP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRPN1 RP_Y_B EN RP_N1 VSS sg13_lv_nmos w=0.9u l=0.13u
XRPN2 RP_N1 OKD RP_N2 VSS sg13_lv_nmos w=0.9u l=0.13u
XRPN3 RP_N2 REQP VSSA VSS sg13_lv_nmos w=0.9u l=0.13u
XRPP4 RUNP RP_Y_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XRPN4 RUNP RP_Y_B VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
XRNP1 RN_Y_B EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRNP2 RN_Y_B OKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRNP3 RN_Y_B REQN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XRNN1 RN_Y_B EN RN_N1 VSS sg13_lv_nmos w=0.9u l=0.13u
XRNN2 RN_N1 OKD RN_N2 VSS sg13_lv_nmos w=0.9u l=0.13u
XRNN3 RN_N2 REQN VSSA VSS sg13_lv_nmos w=0.9u l=0.13u
XRNP4 RUNN RN_Y_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XRNN4 RUNN RN_Y_B VSSA VSS sg13_lv_nmos w=0.5u l=0.13u

* REQP seen high once the comparator is valid, latched until OKD falls
* READY waits for a comparator that first read its rail short and then reached, because at a
* fast cold start the comparators can read reached before the reference has settled.
XHP1P HP1 OKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHP1Q HP1 REQP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHP1N HP1 OKD HPN1 VSS sg13_lv_nmos w=0.6u l=0.13u
XHP1M HPN1 REQP VSSA VSS sg13_lv_nmos w=0.6u l=0.13u
XHP2P HP2 HP1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHP2N HP2 HP1 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u
XHP3P HPY1 HP2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XHP3Q SEENP_B SEENP HPY1 VDD sg13_lv_pmos w=1u l=0.13u
XHP3R SEENP_B OKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHP3N SEENP_B HP2 HPN3 VSS sg13_lv_nmos w=0.6u l=0.13u
XHP3M SEENP_B SEENP HPN3 VSS sg13_lv_nmos w=0.6u l=0.13u
XHP3L HPN3 OKD VSSA VSS sg13_lv_nmos w=0.6u l=0.13u
XHP4P SEENP SEENP_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHP4N SEENP SEENP_B VSSA VSS sg13_lv_nmos w=0.3u l=0.13u

* VPP reached, latched until OKD falls
* The latches clear on OKD, not EN. After a wake or a fast power-up EN can rise while VSSA is
* still near VDD, and OKD stays low for the whole delay once VSSA is down.
* SETP = OKD SEENP and not REQP, QP_B = not (OKD (SETP + QP))
XSP1P1 SP1_Y1 REQP VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XSP1P2 SP1_Y2 OKD_N SP1_Y1 VDD sg13_lv_pmos w=1.5u l=0.13u
XSP1P3 SETP SEENP_B SP1_Y2 VDD sg13_lv_pmos w=1.5u l=0.13u
XSP1N1 SETP REQP VSSA VSS sg13_lv_nmos w=0.3u l=0.13u
XSP1N2 SETP OKD_N VSSA VSS sg13_lv_nmos w=0.3u l=0.13u
XSP1N3 SETP SEENP_B VSSA VSS sg13_lv_nmos w=0.3u l=0.13u
XSP2P1 SP2_Y1 SETP VDD VDD sg13_lv_pmos w=1u l=0.13u
XSP2P2 QP_B QP SP2_Y1 VDD sg13_lv_pmos w=1u l=0.13u
XSP2P3 QP_B OKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSP2N1 QP_B SETP SP2_N1 VSS sg13_lv_nmos w=0.6u l=0.13u
XSP2N2 QP_B QP SP2_N1 VSS sg13_lv_nmos w=0.6u l=0.13u
XSP2N3 SP2_N1 OKD VSSA VSS sg13_lv_nmos w=0.6u l=0.13u
XSP3P QP QP_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSP3N QP QP_B VSSA VSS sg13_lv_nmos w=0.3u l=0.13u

* REQN seen high once the comparator is valid, latched until OKD falls
* READY waits for a comparator that first read its rail short and then reached, because at a
* fast cold start the comparators can read reached before the reference has settled.
XHN1P HN1 OKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHN1Q HN1 REQN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHN1N HN1 OKD HNN1 VSS sg13_lv_nmos w=0.6u l=0.13u
XHN1M HNN1 REQN VSSA VSS sg13_lv_nmos w=0.6u l=0.13u
XHN2P HN2 HN1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHN2N HN2 HN1 VSSA VSS sg13_lv_nmos w=0.3u l=0.13u
XHN3P HNY1 HN2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XHN3Q SEENN_B SEENN HNY1 VDD sg13_lv_pmos w=1u l=0.13u
XHN3R SEENN_B OKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHN3N SEENN_B HN2 HNN3 VSS sg13_lv_nmos w=0.6u l=0.13u
XHN3M SEENN_B SEENN HNN3 VSS sg13_lv_nmos w=0.6u l=0.13u
XHN3L HNN3 OKD VSSA VSS sg13_lv_nmos w=0.6u l=0.13u
XHN4P SEENN SEENN_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XHN4N SEENN SEENN_B VSSA VSS sg13_lv_nmos w=0.3u l=0.13u

* VNN reached, latched likewise
XSN1P1 SN1_Y1 REQN VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XSN1P2 SN1_Y2 OKD_N SN1_Y1 VDD sg13_lv_pmos w=1.5u l=0.13u
XSN1P3 SETN SEENN_B SN1_Y2 VDD sg13_lv_pmos w=1.5u l=0.13u
XSN1N1 SETN REQN VSSA VSS sg13_lv_nmos w=0.3u l=0.13u
XSN1N2 SETN OKD_N VSSA VSS sg13_lv_nmos w=0.3u l=0.13u
XSN1N3 SETN SEENN_B VSSA VSS sg13_lv_nmos w=0.3u l=0.13u
XSN2P1 SN2_Y1 SETN VDD VDD sg13_lv_pmos w=1u l=0.13u
XSN2P2 QN_B QN SN2_Y1 VDD sg13_lv_pmos w=1u l=0.13u
XSN2P3 QN_B OKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSN2N1 QN_B SETN SN2_N1 VSS sg13_lv_nmos w=0.6u l=0.13u
XSN2N2 QN_B QN SN2_N1 VSS sg13_lv_nmos w=0.6u l=0.13u
XSN2N3 SN2_N1 OKD VSSA VSS sg13_lv_nmos w=0.6u l=0.13u
XSN3P QN QN_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSN3N QN QN_B VSSA VSS sg13_lv_nmos w=0.3u l=0.13u

* READY = QP QN OKD
* READY is pulled down to VSS, not VSSA, so it reads low in sleep and while VSSA comes down
* after a wake. Its pull-up is thick oxide because it is off across the full supply in sleep.
XY1P1 Y1_Y_B QP VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XY1P2 Y1_Y_B QN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XY1P3 Y1_Y_B OKD VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XY1N1 Y1_Y_B QP Y1_N1 VSS sg13_lv_nmos w=0.6u l=0.13u
XY1N2 Y1_N1 QN Y1_N2 VSS sg13_lv_nmos w=0.6u l=0.13u
XY1N3 Y1_N2 OKD VSSA VSS sg13_lv_nmos w=0.6u l=0.13u
XY2P READY Y1_Y_B VDD VDD sg13_hv_pmos w=1u l=0.45u
XY2N READY Y1_Y_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* VNN clamp request, DIS = OKD OVER
XD1P DIS_B OKD VDD VDD sg13_lv_pmos w=1u l=0.13u
XD1Q DIS_B OVER VDD VDD sg13_lv_pmos w=1u l=0.13u
XD1N DIS_B OKD DN1 VSS sg13_lv_nmos w=0.6u l=0.13u
XD1M DN1 OVER VSSA VSS sg13_lv_nmos w=0.6u l=0.13u
XD2P DIS DIS_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XD2N DIS DIS_B VSSA VSS sg13_lv_nmos w=0.5u l=0.13u
.ends wl_control
