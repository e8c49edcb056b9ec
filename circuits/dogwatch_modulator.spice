.subckt dogwatch_modulator VDD VSS CLK INP INN VREFP VREFN VCM IBIAS LOWRANGE CAL RST
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 BIT

* BIAS AND PHASES
Xbias VDD VSS IBIAS VCM VCMX VBP1 VBN1 VRN1 VRP1 VBP2 VBN2 VBAL1 bias
Xclock VDD VSS CLK RST P1 P1B P1E P1EB P1R P1RB P2 P2B P2E P2EB S3 S4 S5 RSTS RSTSB CKC clock_gen

* FIRST INTEGRATOR
* Its outputs and feedback plates are joined here; a loop bench opens them instead.
Xint1 VDD VSS INP INN VCM VCMX VTRIM REF1P REF1N LOWRANGE CAL RSTS RSTSB
+ P1 P1B P1E P1EB P2 P2B P2E P2EB S3 S4 S5 XP XN OUT1P OUT1N OUT1P OUT1N CMFB1
+ VBP1 VBN1 VRN1 VRP1
+ GNP1 GNN1 GPP1 GPN1 GNP1 GNN1 GPP1 GPN1 VBAL1 cds_integrator
* D and DB are crossed: a one puts VREFN on the positive plate in P1, because this stage inverts.
Xref1 VDD VSS VREFP VREFN VCM DB D P1R P1RB P2 P2B REF1P REF1N ref_switches
Xtrim VDD VSS VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VTRIM trim_dac

* SECOND INTEGRATOR
Xint2 VDD VSS OUT1P OUT1N X2P X2N OUT2P OUT2N OUT2P OUT2N CMFB2 REF2P REF2N VCM VCMX RSTS RSTSB
+ P1 P1B P1E P1EB P2 P2B P2E P2EB VBP2 VBN2 integrator2
Xref2 VDD VSS VREFP VREFN VCM D DB P2 P2B P1 P1B REF2P REF2N ref_switches

* QUANTISER
Xcomp VDD VSS OUT2P OUT2N CKC D DB comparator
XMbit_n BIT DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbit_p BIT DB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dogwatch_modulator
