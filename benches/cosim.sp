dogwatch_adc start-up calibration in d_cosim against the transistor modulator
.param vdd=1.8 stop=2125u
.csparam stop_time={stop}
Vsupply vdd 0 {vdd}
.include benches/supplies.inc
.include benches/clock.inc
.include benches/steps.inc
.include circuits/dogwatch_modulator.spice

* INPUT
* The pins sit at VCM; in CAL the input switches sample VCM in any case.
Vin_src in_s 0 0.9
Rinp in_s inp 100
Rinn in_s inn 100
Vlow_src lowrange 0 0

* CALIBRATION LOGIC
* dogwatch_cal with a 256-cycle count, built by vlnggen into dogwatch_cal_cosim.so. reset_n is
* released at 2.75 us, in P2. The bridges' levels are for a 1.8 V supply, so this deck runs at
* tt only.
Vreset_src reset_n 0 pwl(0 0 2.75u 0 2.752u {vdd})
Ainputs [reset_n clk bit] [dreset dclk dbit] logic_in
Acalibration [dreset dclk dbit] [dcal drst ddone dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ dtoggle dcount8 dcount7 dcount6 dcount5 dcount4 dcount3 dcount2 dcount1 dcount0] calibration
Aoutputs [dcal drst ddone dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dtoggle dcount8 dcount7
+ dcount6 dcount5 dcount4 dcount3 dcount2 dcount1 dcount0] [cal_s rst_s done trim5_s trim4_s
+ trim3_s trim2_s trim1_s trim0_s toggle count8 count7 count6 count5 count4 count3 count2
+ count1 count0] logic_out
.model logic_in adc_bridge(in_low=0.72 in_high=1.08)
.model calibration d_cosim(simulation="./dogwatch_cal_cosim.so")
.model logic_out dac_bridge(out_low=0 out_high=1.8 t_rise=1n t_fall=1n)
Rcal cal_s cal 1k
Rrst rst_s rst 1k
Rtrim0 trim0_s trim0 1k
Rtrim1 trim1_s trim1 1k
Rtrim2 trim2_s trim2 1k
Rtrim3 trim3_s trim3 1k
Rtrim4 trim4_s trim4 1k
Rtrim5 trim5_s trim5 1k

* MODULATOR
Xdut vdd 0 clk inp inn vrefp vrefn vcm ibias lowrange cal rst trim0 trim1 trim2 trim3 trim4 trim5 bit
+ dogwatch_modulator
Cbit bit 0 50f
.ic v(xdut.xp)=0.4 v(xdut.xn)=0.4 v(xdut.x2p)=0.4 v(xdut.x2n)=0.4 v(xdut.cmfb1)=0.67 v(xdut.cmfb2)=0.63

* RUN
* 64 waiting cycles and eight 256-cycle windows end near 2.12 ms. interp keeps only the 50 ns
* grid, because every time point of two milliseconds would not fit in memory.
.option klu
.option bypass=1
.option interp
* The logic's bridges would cut trtol to 1 and add time steps (half as many again in a small
* test). The decisions are guided by the step sources as in the modulator runs, so trtol
* stays at its default.
.option xtrtol=7
.control
set num_threads=1
save v(bit) v(clk) v(cal) v(rst) v(done) v(toggle)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
save v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8)
tran 50n $&stop_time 0 20n
set wr_singlescale
set wr_vecnames
wrdata cosim.txt v(bit) v(clk) v(cal) v(rst) v(done) v(toggle) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8)
.endc
.end
