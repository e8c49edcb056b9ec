dogwatch_adc first integrator noise in the transfer and dump networks
.param vdd=1.8 lowrange=0 phase=1 trimcode=32
.param p1level={phase < 1.5 ? vdd : 0}
.param p2level={phase < 1.5 ? 0 : vdd}
Vsupply vdd 0 {vdd}
.include benches/supplies.inc
Xbias vdd 0 ibias vcm vcmx vbp1 vbn1 vrn1 vrp1 vbp2 vbn2 vbal1 bias

* STATIC PHASES
* Phase 1 is the transfer network (S3 joins C2, S4 holds C3 at VCMX, plates on the input, the
* reference and VTRIM); phase 2 is the dump network (S5 joins C3, plates at VCM).
Vp1 p1 0 {p1level}
Vp1b p1b 0 {vdd - p1level}
Vp2 p2 0 {p2level}
Vp2b p2b 0 {vdd - p2level}
Vrst rsts 0 0
Vrstb rstsb 0 {vdd}
Vcal cal 0 0
Vlow lowrange 0 {lowrange*vdd}
Vbit d 0 {vdd}
Vbitb db 0 0

* INPUT
Vin_src in_s 0 dc 0.9 ac 1
Rinp in_s inp 100
Rinn in_s inn 100

* TRIM CODE
Vt0 trim0 0 {vdd*(trimcode - 2*floor(trimcode/2))}
Vt1 trim1 0 {vdd*(floor(trimcode/2) - 2*floor(trimcode/4))}
Vt2 trim2 0 {vdd*(floor(trimcode/4) - 2*floor(trimcode/8))}
Vt3 trim3 0 {vdd*(floor(trimcode/8) - 2*floor(trimcode/16))}
Vt4 trim4 0 {vdd*(floor(trimcode/16) - 2*floor(trimcode/32))}
Vt5 trim5 0 {vdd*(floor(trimcode/32) - 2*floor(trimcode/64))}

* FIRST INTEGRATOR
* Wired as in the modulator, with its own reference switches and trim DAC, and no added
* capacitance at the virtual grounds.
Xdut vdd 0 inp inn vcm vcmx vtrim ref1p ref1n lowrange cal rsts rstsb
+ p1 p1b p1 p1b p2 p2b p2 p2b p1 p1 p2 xp xn out1p out1n out1p out1n cmfb1
+ vbp1 vbn1 vrn1 vrp1
+ gnp1 gnn1 gpp1 gpn1 gnp1 gnn1 gpp1 gpn1 vbal1 cds_integrator
Xref1 vdd 0 vrefp vrefn vcm db d p1 p1b p2 p2b ref1p ref1n ref_switches
Xtrim vdd 0 vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 vtrim trim_dac

* NEXT STAGE
* The second integrator in the same phase loads OUT1 as in the modulator.
Xint2 vdd 0 out1p out1n x2p x2n out2p out2n out2p out2n cmfb2 vcm vcm vcm vcmx rsts rstsb
+ p1 p1b p1 p1b p2 p2b p2 p2b vbp2 vbn2 integrator2

* OPERATING POINT
* The islands and the switched-capacitor CMFB controls have no DC path. Inductors far above any
* impedance in the sweep hold them at their settled levels for the operating point only; they
* make no noise.
Lxp xp vcmx 1T
Lxn xn vcmx 1T
Lout1p out1p mout1p 1T
Lout1n out1n mout1n 1T
Vbalance_p mout1p vcm 0
Vbalance_n mout1n vcm 0
Lcmfb1 cmfb1 cmfb1_level 1T
Vbalance_level cmfb1_level 0 0.85
Lx2p x2p vcmx 1T
Lx2n x2n vcmx 1T
Lout2p out2p vcm 1T
Lout2n out2n vcm 1T
Lcmfb2 cmfb2 vbn2 1T

.include benches/balance.inc

* RUN
* dogwatch/noise.py adds a noiseless probe of the charge on P in the transfer network and on R in
* the dump network, and the .noise run of that probe, since the probe's weights are the
* capacitors on those nodes in the netlist under test.
.end
