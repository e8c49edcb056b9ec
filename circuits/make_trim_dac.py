import sys

NFET = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
PFET = "sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"
SWITCH = "sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
END_PIECE = "sky130_fd_pr__res_high_po w=1.41 l=308.2"
SEGMENT = "sky130_fd_pr__res_high_po w=1.41 l=2"

lines = ["* Written by circuits/make_trim_dac.py. Edit the script and run it again, not this file.",
         ".subckt trim_dac VDD VSS VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VTRIM", ""]
add = lines.append

add("* COMPLEMENT INVERTERS")
add("* 0.42/0.15 and 0.84/0.15, static complements for the predecoder and the tree gates")
for bit in range(6):
    add(f"XINVN{bit} TRIMB{bit} TRIM{bit} VSS VSS {NFET}")
    add(f"XINVP{bit} TRIMB{bit} TRIM{bit} VDD VDD {PFET}")
add("")

add("* PREDECODER")
add("* Four NAND2 gates pull one of SELECTB0 to SELECTB3 low, the one named by TRIM1 and TRIM0.")
inputs = {0: ("TRIMB0", "TRIMB1"), 1: ("TRIM0", "TRIMB1"), 2: ("TRIMB0", "TRIM1"), 3: ("TRIM0", "TRIM1")}
for line, (a, b) in inputs.items():
    add(f"XNANDNA{line} SELECTB{line} {a} STACK{line} VSS {NFET}")
    add(f"XNANDNB{line} STACK{line} {b} VSS VSS {NFET}")
    add(f"XNANDPA{line} SELECTB{line} {a} VDD VDD {PFET}")
    add(f"XNANDPB{line} SELECTB{line} {b} VDD VDD {PFET}")
add("")

add("* BOTTOM END RESISTOR")
add("* 2 x 1.41/308.2 in series, 386 mV (193 segments) at 2.7 uA, same width as the segments.")
add("* Each piece is two 153.5 um lengths plus the head resistance that one fewer piece saves.")
add(f"XRBOTTOM1 VREFN BOTTOM1 VSS {END_PIECE}")
add(f"XRBOTTOM2 BOTTOM1 TAP0 VSS {END_PIECE}")
add("")

add("* STRING")
add("* 1.41/2, 740 ohm gives 2 mV at 2.7 uA; head and body mismatch 1.8 % sigma a segment")
for tap in range(64):
    add(f"XRSEGMENT{tap} TAP{tap} TAP{tap + 1} VSS {SEGMENT}")
add("")

add("* TOP END RESISTOR")
add(f"XRTOP1 TAP64 TOP1 VSS {END_PIECE}")
add(f"XRTOP2 TOP1 VREFP VSS {END_PIECE}")
add("")

add("* DECODER TREE")
add("* Minimum LVT PMOS, gate at VSS when on. Their common n-well sits on TAP64, the highest level")
add("* any switch passes, so no junction is forward biased and the body effect stays under 128 mV.")
add("* At ss_cold each is 66 kohm at 0.836 V (113 kohm with the well at VDD) and the five in series")
add("* stay near 0.33 Mohm.")
add("* bits 1 and 0, one-hot")
for tap in range(64):
    add(f"XTAP{tap} TAP{tap} SELECTB{tap % 4} LEVEL2_{tap // 4} TAP64 {SWITCH}")
nodes = 16
for bit in range(2, 6):
    add(f"* bit {bit}")
    for child in range(nodes):
        gate = f"TRIM{bit}" if child % 2 == 0 else f"TRIMB{bit}"
        parent = "VTRIM" if bit == 5 else f"LEVEL{bit + 1}_{child // 2}"
        add(f"XS{bit}_{child} LEVEL{bit}_{child} {gate} {parent} TAP64 {SWITCH}")
    nodes //= 2
add("")

add("* OUTPUT DECOUPLING")
add("* 9.85/9.85 MIM, 200 fF keeps the CT switch edges from shifting the charge per cycle, which")
add("* moved by 55 aC at ff_hot without it. Its time constant through the tree stays under 150 ns")
add("* at ss_cold. The bottom plate is on VSS, so it needs no bottom-plate parasitic.")
add("XCDECOUPLE VTRIM VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85")
add(".ends trim_dac")

open(sys.argv[1], "w").write("\n".join(lines) + "\n")
