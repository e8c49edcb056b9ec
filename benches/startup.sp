dogwatch_adc modulator start-up from a supply ramp
.param vdd=1.8 trimcode=32
Vsupply vdd 0 pwl(0 0 10u {vdd})
.include benches/supplies.inc
.include benches/clock.inc
.include benches/steps.inc
.include circuits/dogwatch_modulator.spice

* INPUT AT VCM, NO RESET
Vin_src in_s 0 0.9
Rinp in_s inp 100
Rinn in_s inn 100
Vrst_src rst 0 0
Vcal_src cal 0 0
Vlow_src lowrange 0 0
Vt_low tlow 0 0
Vt_high thigh 0 {vdd}

* MODULATOR
Xdut vdd 0 clk inp inn vrefp vrefn vcm ibias lowrange cal rst tlow tlow tlow tlow tlow thigh bit
+ dogwatch_modulator
Cbit bit 0 50f

* RUN
* The ramp ends at 10 us.
* KLU cuts the run time by a fifth here. The trim DAC's DC sweep keeps the default solver,
* because KLU mis-solved its tree of off switches there.
.option klu
* bypass skips devices whose terminals have not moved, most of them in the static trim DAC and
* bias.
.option bypass=1
.control
set num_threads=1
save v(bit) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
tran 10n 70u 0 20n
let cm1 = (v(xdut.out1p) + v(xdut.out1n))/2
let cm2 = (v(xdut.out2p) + v(xdut.out2n))/2
set wr_singlescale
set wr_vecnames
wrdata startup.txt cm1 cm2 v(bit)
.endc
.end
