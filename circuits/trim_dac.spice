* Written by circuits/make_trim_dac.py. Edit the script and run it again, not this file.
.subckt trim_dac VDD VSS VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VTRIM

* COMPLEMENT INVERTERS
* 0.42/0.15 and 0.84/0.15, static complements for the predecoder and the tree gates
XINVN0 TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP0 TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN1 TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP1 TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN2 TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP2 TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN3 TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP3 TRIMB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN4 TRIMB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP4 TRIMB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN5 TRIMB5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP5 TRIMB5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PREDECODER
* Four NAND2 gates pull one of SELECTB0 to SELECTB3 low, the one named by TRIM1 and TRIM0.
XNANDNA0 SELECTB0 TRIMB0 STACK0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDNB0 STACK0 TRIMB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDPA0 SELECTB0 TRIMB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNANDPB0 SELECTB0 TRIMB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNANDNA1 SELECTB1 TRIM0 STACK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDNB1 STACK1 TRIMB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDPA1 SELECTB1 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNANDPB1 SELECTB1 TRIMB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNANDNA2 SELECTB2 TRIMB0 STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDNB2 STACK2 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDPA2 SELECTB2 TRIMB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNANDPB2 SELECTB2 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNANDNA3 SELECTB3 TRIM0 STACK3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDNB3 STACK3 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNANDPA3 SELECTB3 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNANDPB3 SELECTB3 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BOTTOM END RESISTOR
* 2 x 1.41/308.2 in series, 386 mV (193 segments) at 2.7 uA, same width as the segments.
* Each piece is two 153.5 um lengths plus the head resistance that one fewer piece saves.
XRBOTTOM1 VREFN BOTTOM1 VSS sky130_fd_pr__res_high_po w=1.41 l=308.2
XRBOTTOM2 BOTTOM1 TAP0 VSS sky130_fd_pr__res_high_po w=1.41 l=308.2

* STRING
* 1.41/2, 740 ohm gives 2 mV at 2.7 uA; head and body mismatch 1.8 % sigma a segment
XRSEGMENT0 TAP0 TAP1 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT1 TAP1 TAP2 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT2 TAP2 TAP3 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT3 TAP3 TAP4 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT4 TAP4 TAP5 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT5 TAP5 TAP6 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT6 TAP6 TAP7 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT7 TAP7 TAP8 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT8 TAP8 TAP9 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT9 TAP9 TAP10 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT10 TAP10 TAP11 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT11 TAP11 TAP12 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT12 TAP12 TAP13 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT13 TAP13 TAP14 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT14 TAP14 TAP15 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT15 TAP15 TAP16 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT16 TAP16 TAP17 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT17 TAP17 TAP18 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT18 TAP18 TAP19 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT19 TAP19 TAP20 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT20 TAP20 TAP21 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT21 TAP21 TAP22 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT22 TAP22 TAP23 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT23 TAP23 TAP24 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT24 TAP24 TAP25 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT25 TAP25 TAP26 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT26 TAP26 TAP27 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT27 TAP27 TAP28 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT28 TAP28 TAP29 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT29 TAP29 TAP30 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT30 TAP30 TAP31 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT31 TAP31 TAP32 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT32 TAP32 TAP33 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT33 TAP33 TAP34 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT34 TAP34 TAP35 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT35 TAP35 TAP36 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT36 TAP36 TAP37 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT37 TAP37 TAP38 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT38 TAP38 TAP39 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT39 TAP39 TAP40 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT40 TAP40 TAP41 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT41 TAP41 TAP42 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT42 TAP42 TAP43 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT43 TAP43 TAP44 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT44 TAP44 TAP45 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT45 TAP45 TAP46 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT46 TAP46 TAP47 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT47 TAP47 TAP48 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT48 TAP48 TAP49 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT49 TAP49 TAP50 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT50 TAP50 TAP51 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT51 TAP51 TAP52 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT52 TAP52 TAP53 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT53 TAP53 TAP54 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT54 TAP54 TAP55 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT55 TAP55 TAP56 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT56 TAP56 TAP57 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT57 TAP57 TAP58 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT58 TAP58 TAP59 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT59 TAP59 TAP60 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT60 TAP60 TAP61 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT61 TAP61 TAP62 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT62 TAP62 TAP63 VSS sky130_fd_pr__res_high_po w=1.41 l=2
XRSEGMENT63 TAP63 TAP64 VSS sky130_fd_pr__res_high_po w=1.41 l=2

* TOP END RESISTOR
XRTOP1 TAP64 TOP1 VSS sky130_fd_pr__res_high_po w=1.41 l=308.2
XRTOP2 TOP1 VREFP VSS sky130_fd_pr__res_high_po w=1.41 l=308.2

* DECODER TREE
* Minimum LVT PMOS, gate at VSS when on. Their common n-well sits on TAP64, the highest level
* any switch passes, so no junction is forward biased and the body effect stays under 128 mV.
* At ss_cold each is 66 kohm at 0.836 V (113 kohm with the well at VDD) and the five in series
* stay near 0.33 Mohm.
* bits 1 and 0, one-hot
XTAP0 TAP0 SELECTB0 LEVEL2_0 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP1 TAP1 SELECTB1 LEVEL2_0 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP2 TAP2 SELECTB2 LEVEL2_0 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP3 TAP3 SELECTB3 LEVEL2_0 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP4 TAP4 SELECTB0 LEVEL2_1 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP5 TAP5 SELECTB1 LEVEL2_1 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP6 TAP6 SELECTB2 LEVEL2_1 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP7 TAP7 SELECTB3 LEVEL2_1 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP8 TAP8 SELECTB0 LEVEL2_2 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP9 TAP9 SELECTB1 LEVEL2_2 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP10 TAP10 SELECTB2 LEVEL2_2 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP11 TAP11 SELECTB3 LEVEL2_2 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP12 TAP12 SELECTB0 LEVEL2_3 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP13 TAP13 SELECTB1 LEVEL2_3 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP14 TAP14 SELECTB2 LEVEL2_3 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP15 TAP15 SELECTB3 LEVEL2_3 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP16 TAP16 SELECTB0 LEVEL2_4 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP17 TAP17 SELECTB1 LEVEL2_4 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP18 TAP18 SELECTB2 LEVEL2_4 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP19 TAP19 SELECTB3 LEVEL2_4 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP20 TAP20 SELECTB0 LEVEL2_5 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP21 TAP21 SELECTB1 LEVEL2_5 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP22 TAP22 SELECTB2 LEVEL2_5 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP23 TAP23 SELECTB3 LEVEL2_5 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP24 TAP24 SELECTB0 LEVEL2_6 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP25 TAP25 SELECTB1 LEVEL2_6 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP26 TAP26 SELECTB2 LEVEL2_6 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP27 TAP27 SELECTB3 LEVEL2_6 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP28 TAP28 SELECTB0 LEVEL2_7 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP29 TAP29 SELECTB1 LEVEL2_7 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP30 TAP30 SELECTB2 LEVEL2_7 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP31 TAP31 SELECTB3 LEVEL2_7 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP32 TAP32 SELECTB0 LEVEL2_8 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP33 TAP33 SELECTB1 LEVEL2_8 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP34 TAP34 SELECTB2 LEVEL2_8 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP35 TAP35 SELECTB3 LEVEL2_8 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP36 TAP36 SELECTB0 LEVEL2_9 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP37 TAP37 SELECTB1 LEVEL2_9 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP38 TAP38 SELECTB2 LEVEL2_9 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP39 TAP39 SELECTB3 LEVEL2_9 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP40 TAP40 SELECTB0 LEVEL2_10 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP41 TAP41 SELECTB1 LEVEL2_10 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP42 TAP42 SELECTB2 LEVEL2_10 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP43 TAP43 SELECTB3 LEVEL2_10 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP44 TAP44 SELECTB0 LEVEL2_11 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP45 TAP45 SELECTB1 LEVEL2_11 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP46 TAP46 SELECTB2 LEVEL2_11 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP47 TAP47 SELECTB3 LEVEL2_11 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP48 TAP48 SELECTB0 LEVEL2_12 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP49 TAP49 SELECTB1 LEVEL2_12 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP50 TAP50 SELECTB2 LEVEL2_12 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP51 TAP51 SELECTB3 LEVEL2_12 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP52 TAP52 SELECTB0 LEVEL2_13 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP53 TAP53 SELECTB1 LEVEL2_13 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP54 TAP54 SELECTB2 LEVEL2_13 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP55 TAP55 SELECTB3 LEVEL2_13 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP56 TAP56 SELECTB0 LEVEL2_14 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP57 TAP57 SELECTB1 LEVEL2_14 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP58 TAP58 SELECTB2 LEVEL2_14 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP59 TAP59 SELECTB3 LEVEL2_14 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP60 TAP60 SELECTB0 LEVEL2_15 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP61 TAP61 SELECTB1 LEVEL2_15 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP62 TAP62 SELECTB2 LEVEL2_15 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTAP63 TAP63 SELECTB3 LEVEL2_15 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2
XS2_0 LEVEL2_0 TRIM2 LEVEL3_0 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_1 LEVEL2_1 TRIMB2 LEVEL3_0 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_2 LEVEL2_2 TRIM2 LEVEL3_1 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_3 LEVEL2_3 TRIMB2 LEVEL3_1 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_4 LEVEL2_4 TRIM2 LEVEL3_2 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_5 LEVEL2_5 TRIMB2 LEVEL3_2 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_6 LEVEL2_6 TRIM2 LEVEL3_3 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_7 LEVEL2_7 TRIMB2 LEVEL3_3 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_8 LEVEL2_8 TRIM2 LEVEL3_4 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_9 LEVEL2_9 TRIMB2 LEVEL3_4 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_10 LEVEL2_10 TRIM2 LEVEL3_5 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_11 LEVEL2_11 TRIMB2 LEVEL3_5 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_12 LEVEL2_12 TRIM2 LEVEL3_6 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_13 LEVEL2_13 TRIMB2 LEVEL3_6 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_14 LEVEL2_14 TRIM2 LEVEL3_7 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2_15 LEVEL2_15 TRIMB2 LEVEL3_7 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3
XS3_0 LEVEL3_0 TRIM3 LEVEL4_0 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3_1 LEVEL3_1 TRIMB3 LEVEL4_0 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3_2 LEVEL3_2 TRIM3 LEVEL4_1 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3_3 LEVEL3_3 TRIMB3 LEVEL4_1 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3_4 LEVEL3_4 TRIM3 LEVEL4_2 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3_5 LEVEL3_5 TRIMB3 LEVEL4_2 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3_6 LEVEL3_6 TRIM3 LEVEL4_3 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3_7 LEVEL3_7 TRIMB3 LEVEL4_3 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4
XS4_0 LEVEL4_0 TRIM4 LEVEL5_0 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4_1 LEVEL4_1 TRIMB4 LEVEL5_0 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4_2 LEVEL4_2 TRIM4 LEVEL5_1 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4_3 LEVEL4_3 TRIMB4 LEVEL5_1 TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 5
XS5_0 LEVEL5_0 TRIM5 VTRIM TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5_1 LEVEL5_1 TRIMB5 VTRIM TAP64 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT DECOUPLING
* 9.85/9.85 MIM, 200 fF keeps the CT switch edges from shifting the charge per cycle, which
* moved by 55 aC at ff_hot without it. Its time constant through the tree stays under 150 ns
* at ss_cold. The bottom plate is on VSS, so it needs no bottom-plate parasitic.
XCDECOUPLE VTRIM VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
.ends trim_dac
