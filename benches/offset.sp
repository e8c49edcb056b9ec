dogwatch_adc first integrator offset with the input at VCM
.param vdd=1.8
Vsupply vdd 0 {vdd}
.include benches/supplies.inc
.include benches/clock.inc
.include benches/rig.inc

* INPUT AND MODE
Vin_src in_s 0 0.9
Rinp in_s inp 100
Rinn in_s inn 100
Vcal_src cal 0 0

* BIT
* D toggles every cycle in the gap before P1, as the comparator's would, so the reference
* charge cancels over two cycles.
Vd_src d_s 0 pulse(0 {vdd} 995n 1n 1n 999n 2u)
Vdb_src db_s 0 pulse({vdd} 0 995n 1n 1n 999n 2u)
Rd d_s d 1k
Rdb db_s db 1k

* FIRST INTEGRATOR WITH THE SECOND AS LOAD
* The trim plate switches between VCM and VCM, as at mid-code; the trim bench covers the DAC.
Xdut vdd 0 inp inn vcm vcmx vcm ref1p ref1n lowrange cal rsts rstsb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb s3 s4 s5 xp xn out1p out1n out1p out1n cmfb_dut
+ vbp1 vbn1 vrn1 vrp1
+ dut_gnp dut_gnn dut_gpp dut_gpn dut_gnp dut_gnn dut_gpp dut_gpn vbal1 cds_integrator
Xref1 vdd 0 vrefp vrefn vcm db d p1r p1rb p2 p2b ref1p ref1n ref_switches
Xload vdd 0 out1p out1n x2load_p x2load_n out2p out2n out2p out2n cmfb_load ref2p ref2n vcm vcmx rsts rstsb
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vbp2 vbn2 integrator2
Xref2 vdd 0 vrefp vrefn vcm d db p2 p2b p1 p1b ref2p ref2n ref_switches

* STARTING POINT
* The islands and the CMFB control nodes have no DC path, so the operating point starts them
* at their settled levels at typical.
.ic v(xp)=0.4 v(xn)=0.4 v(cmfb_dut)=0.86 v(x2load_p)=0.4 v(x2load_n)=0.4 v(cmfb_load)=0.63

* RUN
* States are read late in P1 of cycles 14, 16, ... 28, once both output common modes have
* settled after the reset. The run ends with P1 of cycle 28.
* KLU takes about a third off the run. Most samples read as with the default solver, and the
* few that moved stayed inside what a finer step limit moves them. It mis-solved the trim DAC's
* tree of off switches in a DC sweep, and there is no DAC here.
.option klu
.control
set num_threads=1
save v(out1p) v(out1n) v(out2p) v(out2n)
tran 10n 28.5u 0 20n
let s1 = v(out1p) - v(out1n)
let cm1 = (v(out1p) + v(out1n))/2
let cm2 = (v(out2p) + v(out2n))/2
set wr_singlescale
set wr_vecnames
wrdata states.txt s1 cm1 cm2
.endc
.end
