.subckt ota_main VDD VSS XP XN OUTP OUTN SENSEP SENSEN CMFB VCM P1 P1B P2 P2B VBP1 VBN1 VRN1 VRP1
+ GNP GNN GPP GPN CGNP CGNN CGPP CGPN VBAL1

* INPUT PAIR
* 896/2 as 56 fingers of 16/2, 475 uA at tt, so that the pair's gm settles the transfer network
* with 20 pF on X and the 3.2 pF output loads below
XMT TS VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=56
* 150/0.35 LVT as 24 fingers of 6.25/0.35 in its own well, gm 2.5 mS at 240 uA and gate 0.17 pF.
* Fingers of 25 um gave the body network's resistors as much noise as the channel; at 6.25 um
* they give a third of it.
XMIP FP XP TS TS sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.812 as=1.812 pd=13.08 ps=13.08 m=24
XMIN FN XN TS TS sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.812 as=1.812 pd=13.08 ps=13.08 m=24
* two dummy fingers at each end of the pair, all terminals on the tail
XMID TS TS TS TS sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.35 ad=1.812 as=1.812 pd=13.08 ps=13.08 m=4

* FOLDING SINKS
* 50/2 as 10 fingers of 5/2, 280 uA, gate driven by the CMFB. Strong inversion (0.26 V of
* saturation voltage at tt, 0.31 V at ff_hot) keeps their gm at 0.7 of the pair's; the 152/1 sinks
* in weak inversion gave eight times the pair's noise power.
XMSP FP CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10
XMSN FN CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10

* CASCODES
* Each cascode gate CG* is a port apart from its booster output G*, joined one level up, so that
* a loop bench can open every booster loop.
* 40/1 LVT as two 20/1 fingers, 42 uA
XMNCP OUTP CGNP FP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2
XMNCN OUTN CGNN FN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2
* 150/0.35 LVT as ten 15/0.35 fingers in its own well, 0.55 V gate-source at ss_cold leaves the
* booster input saturated
XMPCP OUTP CGPP TP TP sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=10
XMPCN OUTN CGPN TN TN sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=10
* 80/2 as 5 fingers of 16/2, 42 uA
XMTP TP VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=5
XMTN TN VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=5

* NMOS CASCODE BOOSTERS
* 16 units of 4/2, 40 uA tail, and a 16/1 input pair, because their noise at the folding node
* reaches the output through its capacitance; the 2/2 mirror holds FP at VRN1 at every corner
XMBNTP BNSP VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
XMBNAP GNP FP BNSP VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBNBP BNDP VRN1 BNSP VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBNLP BNDP BNDP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNMP GNP BNDP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBNTN BNSN VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
XMBNAN GNN FN BNSN VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBNBN BNDN VRN1 BNSN VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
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
* 0.2 pF to VDD on the PMOS booster outputs; 0.3 pF on the NMOS booster outputs keeps their loops
* above 60 degrees with the 40 uA tails and narrows the band of their noise
XCBPP GPP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCBPN GPN VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCBNP GNP VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCBNN GNN VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* SWITCHED-CAPACITOR CMFB
* 8.5x8.5 MIM, 0.15 pF per side
XCCP CMFB SENSEP sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCCN CMFB SENSEN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* 10x10 MIM, 0.2 pF per side, refreshed in P1 to the balance replica's level VBAL1 and shared in
* P2. The wiring on each refresh plate multiplies any error of the refresh level at the outputs
* by 1 + its capacitance over CS: 3.5 with 5x5 units and shielded tracks, 1.12 with these and
* the short tracks drawn now.
XCSP CSTP CSBP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSN CSTN CSBN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* minimum LVT transmission gates
XS1PN CSBP P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1PP CSBP P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2PN CSTP P1 VBAL1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2PP CSTP P1B VBAL1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3PN CSBP P2 SENSEP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3PP CSBP P2B SENSEP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4PN CSTP P2 CMFB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4PP CSTP P2B CMFB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1NN CSBN P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1NP CSBN P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2NN CSTN P1 VBAL1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2NP CSTN P1B VBAL1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3NN CSBN P2 SENSEN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3NP CSBN P2B SENSEN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4NN CSTN P2 CMFB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4NP CSTN P2B CMFB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT COMPENSATION
* 40 um square MIM, 3.2 pF per output. The OTA's noise left on the island at each opening falls
* as the load grows, and the 475 uA tail still settles the transfer network with 20 pF on X to
* 0.17 % of charge gain at ff_hot.
XCLP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCLN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

.ends ota_main

.subckt cds_integrator VDD VSS INP INN VCM VCMX VTRIM REFP REFN LOWRANGE CAL RSTS RSTSB
+ P1 P1B P1E P1EB P2 P2B P2E P2EB S3 S4 S5 XP XN OUTP OUTN FBP FBN CMFB
+ VBP VBN VRN VRP GNP GNN GPP GPN CGNP CGNN CGPP CGPN VBAL

* OTA
* The CMFB senses the feedback side, so a probe between OUT and FB opens both loops. Its control
* node is a port only so that a loop bench can give it a DC operating point. The booster outputs
* G* and the cascode gates CG* are joined one level up like OUT and FB.
Xota VDD VSS XP XN OUTP OUTN FBP FBN CMFB VCM P1 P1B P2 P2B VBP VBN VRN VRP
+ GNP GNN GPP GPN CGNP CGNN CGPP CGPN VBAL ota_main

* MODE INVERTERS
XMcal_n CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcal_p CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlr_n LRB LOWRANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMlr_p LRB LOWRANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PLATE GATES
* Each gate is a NAND followed by an inverter, so every plate switch gets both polarities. The
* input switches take P1 and P1B straight from clock_gen, as the dump switches take P2 and P2B.
* low-range input on P1
XMginl_na GINLB P1 GINL_X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMginl_nb GINL_X LOWRANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMginl_pa GINLB P1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMginl_pb GINLB LOWRANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMginl_in GINL GINLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMginl_ip GINL GINLB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* INPUT SELECT
* Static LVT transmission gates put the pins on SELP and SELN outside CAL and VCM in CAL, ahead
* of the sampling switches, so the same gate lines switch in both modes and the search sees the
* offset that the pins see. Each has the size of the sampling switch behind it, and the two in
* series settle the low range's 0.4 pF in about 4 ns at ss_cold.
XMpinp_n SELP CALB INP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpinp_p SELP CAL INP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpinn_n SELN CALB INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpinn_p SELN CAL INN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvcmp_n SELP CAL VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvcmp_p SELP CALB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvcmn_n SELN CAL VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvcmn_p SELN CALB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT SWITCHES
* LVT transmission gates, 1/0.15 and 2/0.35, conduct at mid-supply at ss_cold; about 5 kohm against 0.4 pF.
XMinp_n AP P1 SELP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinp_p AP P1B SELP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinn_n AN P1 SELN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn_p AN P1B SELN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dump to VCM on P2
XMdmpp_n AP P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdmpp_p AP P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdmpn_n AN P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdmpn_p AN P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOW-RANGE SWITCHES
* Both stay off in the high range, so the free plate of C1L floats and adds no kT/C noise.
XMinlp_n ALP GINL SELP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinlp_p ALP GINLB SELP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinln_n ALN GINL SELN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinln_p ALN GINLB SELN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
* RSTS also holds the CMFB control node at the balance replica's level VBAL, which with the
* outputs at VCM is the capacitors' steady-state charge, so the output common mode starts
* settled when the reset ends. The CMFB control is a gate node, so 0.84/0.15 is plenty; LVT,
* because VBAL sits near 0.87 V at ss_cold, where a regular NMOS barely conducts and the
* outputs left RST 15 to 30 mV off. A half-size dummy on RSTSB takes back its channel charge, which would
* otherwise shift the output common mode by some 15 mV for many cycles. 4/0.15 and 8/0.35 LVT
* gates hold the outputs within a few mV of VCM against the OTA's common-mode current.
XMrcm CMFB RSTS VBAL VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMrcmd CMFB RSTSB CMFB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrcp_n FBP RSTS VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrcp_p FBP RSTSB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrcn_n FBN RSTS VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrcn_p FBN RSTSB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends cds_integrator
