.subckt bias VDD VSS IBIAS VCM VCMX VBP1 VBN1 VRN1 VRP1 VBP2 VBN2

* INPUT DIODE
* 4 units of 2/1, takes the 10 uA bias current
XMD IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* FIRST OTA
* 2 units of 2/1, 5 uA
XM1 VBP1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
* 2 units of 4/2, 2.5 uA per unit like the OTA sources
XM2 VBP1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XM3 VBN1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* 2 units of 2/1, 2.5 uA per unit like the OTA folding sinks
XM4 VBN1 VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XM5 VRN1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* 60 kohm, 0.3 V at 5 uA
XR1 VRN1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=64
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

* ESTIMATED WIRE LOADS
* estimated wire load, decoupling MIM bottom plates on VDD
CwVDD VDD VSS 0.2p
.ends bias
