.subckt ota_second VDD VSS XP XN OUTP OUTN SENSEP SENSEN CMFB VCM P1 P1B P2 P2B VBP2 VBN2

* INPUT PAIR
* 32 units of 4/2, 40 uA
XMT TS VBP2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32
* 10/0.5 LVT in its own well, gm about 0.3 mS at 20 uA, gate 20 fF
XMIP FP XP TS TS sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIN FN XN TS TS sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FOLDING SINKS
* 2x14 units of 2/1, 35 uA, only half on the CMFB for its phase margin
XMSP FP CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14
XMSN FN CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14
XMSFP FP VBN2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14
XMSFN FN VBN2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14

* CASCODES
* 10/1 LVT, 15 uA
XMNCP OUTP CGN FP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNCN OUTN CGN FN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 40/0.35 LVT in its own well, in weak inversion, so its gate sits close to TP
XMPCP OUTP CGP TP TP sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPCN OUTN CGP TN TN sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 12 units of 4/2, 15 uA
XMTP TP VBP2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12
XMTN TN VBP2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12

* CASCODE BIAS
* This stage's errors are shaped by the first integrator's gain, so plain cascodes (about 57 dB)
* serve and need no boosters. Each gate comes from a diode of higher current density than its
* cascode, so FP and TP keep about 0.2 V across the sinks and sources at every corner.
* 4/2 source unit, 1.25 uA into a 0.42/4 LVT diode
XMGNS CGN VBP2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGND CGN CGN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 2/1 sink unit, 1.25 uA out of a 1/1 LVT diode in its own well
XMGPS CGP VBN2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGPD CGP CGP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.1 pF each, keeps the output swing off the shared gates
XCGN CGN VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCGP CGP VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* SWITCHED-CAPACITOR CMFB
* 12x12 MIM, 0.3 pF per side. The comparator's kick at each decision lifted the output common
* mode by about 20 mV for the rest of P1, and with 0.1 pF the control node followed too little
* to pull it back, so the common mode sat 60 mV above VCM at tt.
XCCP CMFB SENSEP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCCN CMFB SENSEN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* 5x5 MIM, 53 fF per side, refreshed in P1 and shared in P2
XCSP CSTP CSBP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN CSTN CSBN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* minimum LVT transmission gates
XS1PN CSBP P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1PP CSBP P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2PN CSTP P1 VBN2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2PP CSTP P1B VBN2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3PN CSBP P2 SENSEP VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3PP CSBP P2B SENSEP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4PN CSTP P2 CMFB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4PP CSTP P2B CMFB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1NN CSBN P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1NP CSBN P1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2NN CSTN P1 VBN2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2NP CSTN P1B VBN2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3NN CSBN P2 SENSEN VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS3NP CSBN P2B SENSEN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4NN CSTN P2 CMFB VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4NP CSTN P2B CMFB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ESTIMATED WIRE LOADS
* estimated wire load
CwOP OUTP VSS 20f
* estimated wire load
CwON OUTN VSS 20f
* estimated wire load, CMFB MIM bottom plates
CwCCP SENSEP VSS 15f
* estimated wire load, CMFB MIM bottom plates
CwCCN SENSEN VSS 15f
* estimated wire load, CMFB MIM bottom plates
CwCSP CSBP VSS 2.7f
* estimated wire load, CMFB MIM bottom plates
CwCSN CSBN VSS 2.7f
* estimated wire load, compensation MIM bottom plates
CwCB VDD VSS 20f
.ends ota_second

.subckt integrator2 VDD VSS OUT1P OUT1N X2P X2N OUT2P OUT2N FB2P FB2N CMFB REFP REFN VCM VCMX RSTS RSTSB
+ P1 P1B P1E P1EB P2 P2B P2E P2EB VBP VBN

* OTA
* CI2 and the CMFB sit on the feedback side FB2, joined to OUT2 one level up like the first integrator.
Xota VDD VSS X2P X2N OUT2P OUT2N FB2P FB2N CMFB VCM P1 P1B P2 P2B VBP VBN ota_second

* CAPACITORS
* CS2 0.25 pF, CR2 0.05 pF and CI2 0.625 pF give a2 = 0.4 and b2 = 0.08; top plates face the OTA input.
XCS2P DP BP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2N DN BN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCR2P DP REFP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCR2N DN REFN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCI2P X2P FB2P sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
XCI2N X2N FB2N sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53

* SAMPLING SWITCHES
* The positive half samples OUT1N: the first integrator inverts and this one does not, so the cross
* keeps the inner loop negative.
XMsp_n BP P1 OUT1N VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsp_p BP P1B OUT1N VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsn_n BN P1 OUT1P VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsn_p BN P1B OUT1P VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvp_n BP P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvp_p BP P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvn_n BN P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvn_p BN P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OTA-SIDE SWITCHES
* Driven by the early phases, so they open before the plate switches and the comparator decides on a
* frozen output.
XMbp DP P1E VCMX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbn DN P1E VCMX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtp DP P2E X2P VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMtn DN P2E X2N VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RESET
* RSTS holds the OTA inputs at VCMX and shorts the outputs, which leaves CI2 with no differential charge.
XMrxp X2P RSTS VCMX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrxn X2N RSTS VCMX VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 4/0.15 and 8/0.15, about 300 ohm against the OTA's output current
XMro_n FB2P RSTS FB2N VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMro_p FB2P RSTSB FB2N VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* CMFB RESET
* RSTS also puts the CMFB capacitors at their steady-state charge, VBN less VCM, so the output
* common mode starts settled when the reset ends. The CMFB control is a gate node, so 0.84/0.15
* is plenty, and a half-size dummy on RSTSB takes back its channel charge, which would
* otherwise shift the output common mode by some 15 mV for many cycles. 4/0.15 and 8/0.35 LVT
* gates hold the outputs within a few mV of VCM against the OTA's common-mode current.
XMrcm CMFB RSTS VBN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMrcmd CMFB RSTSB CMFB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrcp_n FB2P RSTS VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrcp_p FB2P RSTSB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrcn_n FB2N RSTS VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrcn_p FB2N RSTSB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ESTIMATED WIRE LOADS
* MIM bottom plates at about 5 % of the capacitor, routing on the plates and the OTA input
CwBP BP VSS 13f
CwBN BN VSS 13f
CwREFP REFP VSS 3f
CwREFN REFN VSS 3f
CwOUTP FB2P VSS 35f
CwOUTN FB2N VSS 35f
CwDP DP VSS 10f
CwDN DN VSS 10f
CwXP X2P VSS 10f
CwXN X2N VSS 10f
.ends integrator2
