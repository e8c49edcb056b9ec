.subckt bias VDD VSS IBIAS VCM VCMX VBP1 VBN1 VRN1 VRP1 VBP2 VBN2 VBAL1

* INPUT DIODE
* 4 units of 2/1, takes the 10 uA bias current
XMD IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* FIRST OTA
* 2 units of 2/1, 5 uA
XM1 VBP1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* 2 units of 4/2, 2.5 uA per unit like the OTA sources
XM2 VBP1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XM3 VBN1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* 2 units of 2/1, 2.5 uA per unit, the PMOS booster tails
XM4 VBN1 VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2

* BOOSTER REFERENCES
XM5 VRN1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* 78 kohm, 0.42 V at 5 uA: the sinks' 0.31 V of saturation at ff_hot below, the pair's 0.17 V
* under its 0.65 V tail node at ff_hot above
XR1 VRN1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=83
XM6 VRP1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* 50 kohm, 0.25 V below VDD at 5 uA
XR2 VDD VRP1 VSS sky130_fd_pr__res_high_po w=0.35 l=53

* SECOND OTA
XM7 VBP2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* 4 units of 4/2, 1.25 uA per unit like the OTA sources
XM8 VBP2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XM9 VBN2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* 4 units of 2/1, 1.25 uA per unit like the OTA folding sinks
XM10 VBN2 VBN2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* FIRST OTA BALANCE REPLICA
* One half of ota_main scaled by 3/28, so that the tail share is three whole fingers of the
* tail's 16/2 and every other device is the half's total width times 3/28, 30 uA in all. Its
* output is tied to the sink gate, so VBAL1 settles where the OTA's CMFB control node balances
* one half's currents. At 3/28 throughout it read within 1 mV of the balance that the noise
* deck's operating point finds at tt, ss_cold and ff_hot, and the outputs' common mode still
* sat 1 to 7 mV above VCM at the ends of the phases in operation, so the sink is drawn 1.9 %
* narrower. A tail share of 44.8/2 in one finger read 2 mV low, the narrow-width effect of the
* wider finger. The CMFB refreshes to VBAL1 and RST holds the control node there. Scale again
* whenever the OTA's sinks, sources, tail, input pair or cascodes change.
* tail share, 3 of the half's 28 fingers of 16/2
XMRT BTS VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=3
* input device with its gate at the island common mode, 150/0.35 LVT times 3/28, own well
XMRI BF VCMX BTS BTS sky130_fd_pr__pfet_01v8_lvt w=8.04 l=0.35 ad=2.332 as=2.332 pd=16.66 ps=16.66 m=2
* sink, 50/2 times 3/28 less 1.9 %; 1.7 % lowered the common mode by 3.6 mV at ff_hot
XMRS BF VBAL1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.26 l=2 ad=1.525 as=1.525 pd=11.1 ps=11.1
* NMOS cascode, 40/1 LVT times 3/28
XMRNC VBAL1 BGN BF VSS sky130_fd_pr__nfet_01v8_lvt w=4.29 l=1 ad=1.244 as=1.244 pd=9.16 ps=9.16
* PMOS cascode, 150/0.35 LVT times 3/28, own well
XMRPC VBAL1 BGP BT BT sky130_fd_pr__pfet_01v8_lvt w=16.07 l=0.35 ad=4.66 as=4.66 pd=32.72 ps=32.72
* PMOS source, 80/2 times 3/28
XMRP BT VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=8.57 l=2 ad=2.485 as=2.485 pd=17.72 ps=17.72
* The PMOS sources sit only 0.25 V from VDD, where their current follows the drain, so copies of
* the OTA's boosters hold BF at VRN1 and BT at VRP1 as in the OTA.
XMRBNT BNS VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XMRBNA BGN BF BNS VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRBNB BND VRN1 BNS VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRBNL BND BND VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRBNM BGN BND VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRBPT BPS VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XMRBPA BGP BT BPS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRBPB BPD VRP1 BPS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRBPL BPD BPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRBPM BGP BPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.2 pF on the PMOS booster output as in the OTA
XCRBP BGP VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ISLAND COMMON MODE
* 5:4 divider of equal 40 kohm res_high_po units from VCM, 2.5 uA, so VCMX is a ratio of VCM
* and holds 0.4 V over the resistor corners and temperature
XR5 VCM VCMXA VSS sky130_fd_pr__res_high_po w=0.69 l=84
XR6 VCMXA VCMXB VSS sky130_fd_pr__res_high_po w=0.69 l=84
XR7 VCMXB VCMXC VSS sky130_fd_pr__res_high_po w=0.69 l=84
XR8 VCMXC VCMXD VSS sky130_fd_pr__res_high_po w=0.69 l=84
XR9 VCMXD VCMX VSS sky130_fd_pr__res_high_po w=0.69 l=84
XR10 VCMX VCMXE VSS sky130_fd_pr__res_high_po w=0.69 l=84
XR11 VCMXE VCMXF VSS sky130_fd_pr__res_high_po w=0.69 l=84
XR12 VCMXF VCMXG VSS sky130_fd_pr__res_high_po w=0.69 l=84
XR13 VCMXG VSS VSS sky130_fd_pr__res_high_po w=0.69 l=84

* DECOUPLING
* 20 pF, 8 kohm at 1 MHz
XC1 VCMX VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* 1 pF each
XC2 VBP1 VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC3 VBN1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC4 VRN1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC5 VRP1 VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC6 VBP2 VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC7 VBN2 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC8 VBAL1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ESTIMATED WIRE LOADS
* estimated wire load, decoupling MIM bottom plates on VDD
CwVDD VDD VSS 0.2p
.ends bias
