dogwatch_adc first integrator offset in CAL with the pins at VCM and at plus and minus 0.2 V
.param vdd=1.8 vpins=0.2
.csparam pins_level={vpins}
Vsupply vdd 0 {vdd}
.include benches/supplies.inc
.include benches/clock.inc
.include benches/steps.inc
.include benches/rig.inc
Vcal_src cal 0 {vdd}

* PINS
* At VCM, then plus vpins from 22.75 us and minus vpins from 32.75 us, changing in P2, so one
* integrator with one mismatch draw sees all three.
.param tc=0.75u
Vinp_src inp_s 0 pwl(0 0.9 {22u+tc} 0.9 {22u+tc+2n} {0.9+vpins/2} {32u+tc} {0.9+vpins/2}
+ {32u+tc+2n} {0.9-vpins/2})
Vinn_src inn_s 0 pwl(0 0.9 {22u+tc} 0.9 {22u+tc+2n} {0.9-vpins/2} {32u+tc} {0.9-vpins/2}
+ {32u+tc+2n} {0.9+vpins/2})
Rinp inp_s inp 100
Rinn inn_s inn 100

* FIRST INTEGRATOR IN CAL WITH THE SECOND AS LOAD
* Reference plates and the trim plate are held at VCM.
Xdut vdd 0 inp inn vcm vcmx vcm vcm vcm lowrange cal rsts rstsb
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
* The same integrator runs twice, first with the pins at VCM throughout and then with the pin
* steps, so the offset's slow drift over the run cancels in the difference. States are read
* late in P1 of cycles 14 to 21, 24 to 31 and 34 to 41.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out1p) v(out1n) v(out2p) v(out2n)
set stepped = $&pins_level
alterparam vpins = 0
reset
tran 10n 42u 0 20n
let s1 = v(out1p) - v(out1n)
let cm1 = (v(out1p) + v(out1n))/2
let cm2 = (v(out2p) + v(out2n))/2
wrdata reference.txt s1 cm1 cm2
alterparam vpins = $stepped
reset
tran 10n 42u 0 20n
let s1 = v(out1p) - v(out1n)
let cm1 = (v(out1p) + v(out1n))/2
let cm2 = (v(out2p) + v(out2n))/2
wrdata states.txt s1 cm1 cm2
.endc
.end
