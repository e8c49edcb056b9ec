dogwatch_adc trim transfer of the first integrator at codes 0, 31, 32 and 63
.param vdd=1.8
Vsupply vdd 0 {vdd}
.include benches/supplies.inc
.include benches/clock.inc
.include benches/rig.inc
Vcal_src cal 0 0

* PINS AT VCM
Vin_src in_s 0 0.9
Rinp in_s inp 100
Rinn in_s inn 100

* TRIM CODES
* Codes 0, 31, 32 and 63 in turn, changing in P2 at 22.75, 32.75 and 42.75 us.
.param tc=0.75u
Vlow_bits low 0 pwl(0 0 {22u+tc} 0 {22u+tc+2n} {vdd} {32u+tc} {vdd} {32u+tc+2n} 0
+ {42u+tc} 0 {42u+tc+2n} {vdd})
Vhigh_bit high 0 pwl(0 0 {32u+tc} 0 {32u+tc+2n} {vdd})
Xtrim vdd 0 vrefp vrefn low low low low low high vtrim trim_dac

* FIRST INTEGRATOR WITH THE SECOND AS LOAD
* Reference plates are held at VCM.
Xdut vdd 0 inp inn vcm vcmx vtrim vcm vcm lowrange cal rsts rstsb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb s3 s4 s5 xp xn out1p out1n out1p out1n cmfb_dut
+ vbp1 vbn1 vrn1 vrp1
+ dut_gnp dut_gnn dut_gpp dut_gpn dut_gnp dut_gnn dut_gpp dut_gpn vbal1 cds_integrator
Xload vdd 0 out1p out1n x2load_p x2load_n out2p out2n out2p out2n cmfb_load vcm vcm vcm vcmx
+ rsts rstsb p1 p1b p1e p1eb p2 p2b p2e p2eb vbp2 vbn2 integrator2

* STARTING POINT
* The islands and the CMFB control nodes have no DC path, so the operating point starts them
* at their settled levels at typical.
.ic v(xp)=0.4 v(xn)=0.4 v(cmfb_dut)=0.67 v(x2load_p)=0.4 v(x2load_n)=0.4 v(cmfb_load)=0.63

* RUN
* States are read late in P1 of cycles 14 to 21, 24 to 31, 34 to 41 and 44 to 51, and the run
* ends with P1 of cycle 51.
* KLU takes about a third off the run. It mis-solved the trim DAC's tree of off switches in a DC
* sweep, but in this transient it gives the offsets of the default solver at every code.
.option klu
.control
set num_threads=1
save v(out1p) v(out1n) v(out2p) v(out2n)
tran 10n 51.5u 0 20n
let s1 = v(out1p) - v(out1n)
let cm1 = (v(out1p) + v(out1n))/2
let cm2 = (v(out2p) + v(out2n))/2
set wr_singlescale
set wr_vecnames
wrdata states.txt s1 cm1 cm2
.endc
.end
