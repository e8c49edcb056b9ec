.subckt ota_main VDD VSS XP XN OUTP OUTN SENSEP SENSEN CMFB VCM P1 P1B P2 P2B VBP1 VBN1 VRN1 VRP1
+ GNP GNN GPP GPN CGNP CGNN CGPP CGPN

* INPUT PAIR
* 448/2 as 28 fingers of 16/2, 280 uA
XMT TS VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=28
* 100/0.5 LVT as four 25/0.5 fingers in ABBA order, in its own well, gm about 1.4 mS at 140 uA,
* gate 0.2 pF
XMIP FP XP TS TS sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 m=4
XMIN FN XN TS TS sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 m=4
* two 25/0.5 dummies at the ends of the pair, all terminals on the tail
XMID TS TS TS TS sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 m=2

* FOLDING SINKS
* 152/1 as 8 fingers of 19/1, 190 uA, gate driven by the CMFB
XMSP FP CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=19 l=1 ad=5.51 as=5.51 pd=38.58 ps=38.58 m=8
XMSN FN CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=19 l=1 ad=5.51 as=5.51 pd=38.58 ps=38.58 m=8

* CASCODES
* Each cascode gate CG* is a port apart from its booster output G*, joined one level up, so that
* a loop bench can open every booster loop.
* 40/1 LVT as two 20/1 fingers, 50 uA
XMNCP OUTP CGNP FP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2
XMNCN OUTN CGNN FN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2
* 150/0.35 LVT as ten 15/0.35 fingers in its own well, 0.55 V gate-source at ss_cold leaves the
* booster input saturated
XMPCP OUTP CGPP TP TP sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=10
XMPCN OUTN CGPN TN TN sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=10
* 80/2 as 5 fingers of 16/2, 50 uA
XMTP TP VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=5
XMTN TN VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=5

* NMOS CASCODE BOOSTERS
* 2 units of 4/2, 5 uA tail
XMBNTP BNSP VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XMBNAP GNP FP BNSP VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBNBP BNDP VRN1 BNSP VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBNLP BNDP BNDP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNMP GNP BNDP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNTN BNSN VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XMBNAN GNN FN BNSN VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBNBN BNDN VRN1 BNSN VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBNLN BNDN BNDN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNMN GNN BNDN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS CASCODE BOOSTERS
* 2 units of 2/1, 5 uA tail
XMBPTP BPSP VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XMBPAP GPP TP BPSP VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBPBP BPDP VRP1 BPSP VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/2 LVT mirror, keeps the diode-side input out of triode
XMBPLP BPDP BPDP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBPMP GPP BPDP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBPTN BPSN VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XMBPAN GPN TN BPSN VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBPBN BPDN VRP1 BPSN VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBPLN BPDN BPDN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBPMN GPN BPDN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BOOSTER COMPENSATION
* 0.2 pF to VDD, PMOS booster loop near 27 MHz with 70 degrees
XCBPP GPP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCBPN GPN VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* SWITCHED-CAPACITOR CMFB
* 8.5x8.5 MIM, 0.15 pF per side
XCCP CMFB SENSEP sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCCN CMFB SENSEN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* 5x5 MIM, 53 fF per side, refreshed in P1 and shared in P2
XCSP CSTP CSBP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN CSTN CSBN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* minimum LVT transmission gates
XS1PN CSBP P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1PP CSBP P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2PN CSTP P1 VBN1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2PP CSTP P1B VBN1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3PN CSBP P2 SENSEP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3PP CSBP P2B SENSEP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4PN CSTP P2 CMFB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4PP CSTP P2B CMFB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1NN CSBN P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1NP CSBN P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2NN CSTN P1 VBN1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2NP CSTN P1B VBN1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3NN CSBN P2 SENSEN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3NP CSBN P2B SENSEN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4NN CSTN P2 CMFB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4NP CSTN P2B CMFB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT COMPENSATION
* 21 um square MIM, 0.9 pF per output. In the hold network C2 floats and the load falls to about
* 0.8 pF, which put the crossover at 107 MHz with 30 degrees of margin. At 0.6 pF the hold network
* kept only 45.5 degrees with slow transistors and low capacitors, and 0.9 pF keeps 48.
XCLP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCLN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends ota_main

.subckt cds_integrator VDD VSS INP INN VCM VCMX VTRIM REFP REFN LOWRANGE CAL RSTS RSTSB
+ P1 P1B P1E P1EB P2 P2B P2E P2EB S3 S4 S5 XP XN OUTP OUTN FBP FBN CMFB
+ VBP VBN VRN VRP GNP GNN GPP GPN CGNP CGNN CGPP CGPN

* OTA
* The CMFB senses the feedback side, so a probe between OUT and FB opens both loops. Its control
* node is a port only so that a loop bench can give it a DC operating point. The booster outputs
* G* and the cascode gates CG* are joined one level up like OUT and FB.
Xota VDD VSS XP XN OUTP OUTN FBP FBN CMFB VCM P1 P1B P2 P2B VBP VBN VRN VRP
+ GNP GNN GPP GPN CGNP CGNN CGPP CGPN ota_main

* MODE INVERTERS
XMcal_n CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcal_p CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlr_n LRB LOWRANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlr_p LRB LOWRANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PLATE GATES
* Each gate is a NAND followed by an inverter, so every plate switch gets both polarities.
* input on P1 outside CAL
XMgin_na GINB P1 GIN_X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgin_nb GIN_X CALB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgin_pa GINB P1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgin_pb GINB CALB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgin_in GIN GINB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgin_ip GIN GINB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCM on P1 in CAL
XMgcal_na GCALB P1 GCAL_X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgcal_nb GCAL_X CAL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgcal_pa GCALB P1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgcal_pb GCALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgcal_in GCAL GCALB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgcal_ip GCAL GCALB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-range input on P1 outside CAL
XMginl_na GINLB GIN GINL_X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMginl_nb GINL_X LOWRANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMginl_pa GINLB GIN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMginl_pb GINLB LOWRANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMginl_in GINL GINLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMginl_ip GINL GINLB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-range VCM on P1 in CAL
XMgcall_na GCALLB GCAL GCALL_X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgcall_nb GCALL_X LOWRANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgcall_pa GCALLB GCAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgcall_pb GCALLB LOWRANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgcall_in GCALL GCALLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgcall_ip GCALL GCALLB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-range dump on P2
XMgdl_na GDLB P2 GDL_X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgdl_nb GDL_X LOWRANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgdl_pa GDLB P2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgdl_pb GDLB LOWRANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgdl_in GDL GDLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgdl_ip GDL GDLB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT CAPACITORS
* two 6.91 um square MIM units give 0.2 pF, centred in one array; top plates face the virtual
* ground.
XC1P XP AP sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 m=2
XC1N XN AN sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 m=2
XC1LP XP ALP sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 m=2
XC1LN XN ALN sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 m=2
XCRP XP REFP sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 m=2
XCRN XN REFN sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 m=2
* 10 fF trim capacitor and its dummy
XCTP XP TP sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
XCTN XN TN sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

* INTEGRATING AND HOLDING CAPACITORS
* two 15.65 um square units give 1 pF; the top plate sits on the switched side, the bottom plate on the OTA output.
XC2P PP FBP sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=2
XC2N PN FBN sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=2
XC3P RP FBP sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=2
XC3N RN FBN sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=2

* DUMMY UNITS
* the rings of dummy units round the three capacitor arrays, plates shorted to VSS
XCDI VSS VSS sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91 m=20
XCDF VSS VSS sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 m=16
XCDT VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=10

* INPUT SWITCHES
* LVT transmission gates, 1/0.15 and 2/0.35, conduct at mid-supply at ss_cold; about 5 kohm against 0.4 pF.
XMinp_n AP GIN INP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinp_p AP GINB INP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinn_n AN GIN INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn_p AN GINB INN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCM in place of the pins during CAL, same size as the input switches
XMcalp_n AP GCAL VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcalp_p AP GCALB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcaln_n AN GCAL VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcaln_p AN GCALB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dump to VCM on P2
XMdmpp_n AP P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdmpp_p AP P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdmpn_n AN P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdmpn_p AN P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOW-RANGE SWITCHES
* All three stay off in the high range, so the free plate of C1L floats and adds no kT/C noise.
XMinlp_n ALP GINL INP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinlp_p ALP GINLB INP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinln_n ALN GINL INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinln_p ALN GINLB INN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcallp_n ALP GCALL VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcallp_p ALP GCALLB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcalln_n ALN GCALL VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcalln_p ALN GCALLB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdmplp_n ALP GDL VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdmplp_p ALP GDLB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdmpln_n ALN GDL VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdmpln_p ALN GDLB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRIM SWITCHES
* The dummy half switches VCM to VCM through equal gates, so both halves see the same injection.
XMtrp1_n TP P1 VTRIM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtrp1_p TP P1B VTRIM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMtrp2_n TP P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtrp2_p TP P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMtrn1_n TN P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtrn1_p TN P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMtrn2_n TN P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMtrn2_p TN P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

* VIRTUAL-GROUND SWITCHES
* S3 and S5 are the only switches at X. X sits near VCMX = 0.4 V, so an NMOS alone conducts and
* its channel charge is the same every cycle. 2/0.15 keeps the switch pole with the island above
* 200 MHz; at 0.5 wide it cost 15 degrees of margin in the hold network.
XMs3p PP S3 XP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs3n PN S3 XN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs5p RP S5 XP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMs5n RN S5 XN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* S4 resets the holding plate to VCMX in P1
XMs4p RP S4 VCMX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs4n RN S4 VCMX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RESET
* RSTS holds the integrating plate at VCMX and shorts the two outputs, so C2 starts with no
* differential charge and with the island common mode at VCMX. S3 is held open meanwhile.
XMrstp PP RSTS VCMX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrstn PN RSTS VCMX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 4/0.15 and 8/0.15, about 300 ohm, so the OTA, open in P1 during reset, leaves under 20 mV across it
XMrsto_n FBP RSTS FBN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrsto_p FBP RSTSB FBN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* CMFB RESET
* RSTS also puts the CMFB capacitors at their steady-state charge, VBN less VCM, so the output
* common mode starts settled when the reset ends. The CMFB control is a gate node, so 0.84/0.15
* is plenty, and a half-size dummy on RSTSB takes back its channel charge, which would
* otherwise shift the output common mode by some 15 mV for many cycles. 4/0.15 and 8/0.35 LVT
* gates hold the outputs within a few mV of VCM against the OTA's common-mode current.
XMrcm CMFB RSTS VBN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMrcmd CMFB RSTSB CMFB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrcp_n FBP RSTS VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrcp_p FBP RSTSB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrcn_n FBN RSTS VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrcn_p FBN RSTSB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends cds_integrator
