dogwatch_adc first integrator virtual-ground capacitance
.param vdd=1.8 lowrange=0 trimcode=32
Vsupply vdd 0 {vdd}
.include benches/supplies.inc
Xbias vdd 0 ibias vcm vcmx vbp1 vbn1 vrn1 vrp1 vbp2 vbn2 vbal1 bias

* STATIC PHASE
* Plates as in P1, with S3 and S5 open, so the virtual grounds hold only their own capacitance.
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Voff off 0 0
Vrst rsts 0 0
Vrstb rstsb 0 {vdd}
Vcal cal 0 0
Vlow lowrange 0 {lowrange*vdd}
Vbit d 0 {vdd}
Vbitb db 0 0

* INPUT
Vin_src in_s 0 0.9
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
Xdut vdd 0 inp inn vcm vcmx vtrim ref1p ref1n lowrange cal rsts rstsb
+ p1 p1b p1 p1b p2 p2b p2 p2b off p1 off xp xn out1p out1n out1p out1n cmfb1
+ vbp1 vbn1 vrn1 vrp1
+ gnp1 gnn1 gpp1 gpn1 gnp1 gnn1 gpp1 gpn1 vbal1 cds_integrator
Xref1 vdd 0 vrefp vrefn vcm db d p1 p1b p2 p2b ref1p ref1n ref_switches
Xtrim vdd 0 vrefp vrefn trim0 trim1 trim2 trim3 trim4 trim5 vtrim trim_dac

* DRIVE
* The virtual grounds are driven differentially from VCMX and the outputs are held at VCM, so the
* coupling to the outputs counts as island capacitance and the OTA adds no Miller gain.
Vxp xp vcmx dc 0 ac 0.5
Vxn xn vcmx dc 0 ac 0.5 180
Vbalance_p out1p vcm 0
Vbalance_n out1n vcm 0
Lcmfb1 cmfb1 cmfb1_level 1T
Vbalance_level cmfb1_level 0 0.85

.include benches/balance.inc

* RUN
* dogwatch/noise.py adds the sampled capacitors sized as in the schematic, one AC point at
* 1 MHz and the currents to print, since the sizes are read from circuits/cds_integrator.spice.
