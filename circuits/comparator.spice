* LOGIC CELLS
.subckt comparator_inv A Y VDD VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends comparator_inv

.subckt comparator_nor2 A B Y VDD VSS wn=0.42 wp=1.68
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA SP A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB Y B SP VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends comparator_nor2

.subckt comparator VDD VSS INP INN CKC D DB

* STRONGARM LATCH
* CKC low resets every inner node to VDD; CKC high fires. INP above INN pulls ON low.
* 4/0.15 tail, on hard at ss_cold
XMT TAIL CKC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8/0.3 pair, four times the area of a 4/0.15 pair, whose 7.7 mV sigma of offset gave 24 mV at
* 3 sigma; 1 mV still decides in a few ns at ss_cold
XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1.5/0.15 latch pair, regeneration time constant under 50 ps
XM3 ON OP DP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XM4 OP ON DN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* 1.5/0.15, equal to the latch NMOS
XM5 ON OP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XM6 OP ON VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* 1/0.15 resets, inner nodes back at VDD within 5 ns at ss_cold
XM7 ON CKC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 OP CKC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 DP CKC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 DN CKC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* inverters give ON and OP the same load whatever the last decision was; NAND inputs here
* loaded them by the latch state and made 5 mV of hysteresis
XSN ON SET VDD VSS comparator_inv wn=0.42 wp=0.84
XRN OP RESET VDD VSS comparator_inv wn=0.42 wp=0.84
* both inputs low in reset, so the NOR pair holds the last decision
XSRQ RESET QB Q VDD VSS comparator_nor2
XSRQB SET Q QB VDD VSS comparator_nor2

* OUTPUT BUFFERS
* 1.5/3 into 50 fF, edge under 0.5 ns at ss_cold
XBD1 Q DI VDD VSS comparator_inv wn=0.42 wp=0.84
XBD2 DI D VDD VSS comparator_inv wn=1.5 wp=3
XBDB1 QB DBI VDD VSS comparator_inv wn=0.42 wp=0.84
XBDB2 DBI DB VDD VSS comparator_inv wn=1.5 wp=3
.ends comparator
