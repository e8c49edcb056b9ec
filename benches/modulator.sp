dogwatch_adc modulator from reset with a DC input
.param vdd=1.8 lowrange=0 level=0.5 trimcode=32
.param fullscale={lowrange > 0.5 ? 0.45 : 0.9}
.param vin={level*fullscale}
.csparam input_level={level}
.csparam threshold={vdd/2}
Vsupply vdd 0 {vdd}
.include benches/supplies.inc
.include benches/clock.inc
.include benches/steps.inc
.include circuits/dogwatch_modulator.spice

* INPUT
* Differential DC around VCM from 100 ohm each side, the sense filter's output resistance.
Vinp_src inp_s 0 {0.9 + vin/2}
Vinn_src inn_s 0 {0.9 - vin/2}
Rinp inp_s inp 100
Rinn inn_s inn 100

* CONTROL PINS
* RST is released at 3.75 us, in P2, and CAL stays low.
Vrst_src rst_s 0 pwl(0 {vdd} 3.75u {vdd} 3.752u 0)
Rrst rst_s rst 1k
Vcal_src cal 0 0
Vlow_src lowrange 0 {lowrange*vdd}
Vt0 trim0 0 {vdd*(trimcode - 2*floor(trimcode/2))}
Vt1 trim1 0 {vdd*(floor(trimcode/2) - 2*floor(trimcode/4))}
Vt2 trim2 0 {vdd*(floor(trimcode/4) - 2*floor(trimcode/8))}
Vt3 trim3 0 {vdd*(floor(trimcode/8) - 2*floor(trimcode/16))}
Vt4 trim4 0 {vdd*(floor(trimcode/16) - 2*floor(trimcode/32))}
Vt5 trim5 0 {vdd*(floor(trimcode/32) - 2*floor(trimcode/64))}

* MODULATOR
Xdut vdd 0 clk inp inn vrefp vrefn vcm ibias lowrange cal rst trim0 trim1 trim2 trim3 trim4 trim5 bit
+ dogwatch_modulator
Cbit bit 0 50f

* STARTING POINT
* The islands and the CMFB control nodes have no DC path, so the operating point starts them
* at their settled levels at typical.
.ic v(xdut.xp)=0.4 v(xdut.xn)=0.4 v(xdut.x2p)=0.4 v(xdut.x2n)=0.4 v(xdut.cmfb1)=0.67 v(xdut.cmfb2)=0.63

* RUN
* Cycle n starts at 4 us + n us; its bit is read 250 ns into the next cycle. Every decision
* after the reset is checked against the sign of OUT2 at the comparator's firing edge.
* 32 settling cycles and 256 counted cycles end at 293 us.
* KLU cuts the run time by a fifth here. The trim DAC's DC sweep keeps the default solver,
* because KLU mis-solved its tree of off switches there.
.option klu
* bypass skips devices whose terminals have not moved, most of them in the static trim DAC and
* bias. The wrong_decisions figure checks every decision against OUT2 in these runs.
.option bypass=1
.control
set num_threads=1
save v(bit) v(vdd) i(vsupply) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(xdut.ckc) v(vcm)

* GUIDES ONTO THE CKC EDGE
* The eleven guides keep every step short from 2 to 12.4 ns, where CKC rises at any corner, so
* the two cycles of the first run place its edge to a few ps. The record keeps four of them, at
* 2.1 and 1.1 ns before that edge, where the clock generator's RC delay times it, 0.2 ns before
* it and 0.8 ns after it, while the latch settles. The other seven are moved past the record.
tran 10n 2.2u 0 20n
meas tran ckc_rise when v(xdut.ckc)=$&threshold rise=2
let ckc_ns = 1e9*ckc_rise - 1000
if ckc_ns lt 3
  echo "CKC rose $&ckc_ns ns after CLK, before the guides"
  quit 1
end
if ckc_ns gt 11
  echo "CKC rose $&ckc_ns ns after CLK, past the guides"
  quit 1
end
echo "ckc_ns = $&ckc_ns"
let lead_delay = (ckc_ns - 2.1)*1e-9
let near_delay = (ckc_ns - 1.1)*1e-9
let edge_delay = (ckc_ns - 0.2)*1e-9
let latch_delay = (ckc_ns + 0.8)*1e-9
alter @vstep2[pulse] = [ 0 1 $&lead_delay 0.1n 0.1n 0.3n 1u ]
alter @vstep3[pulse] = [ 0 1 $&near_delay 0.1n 0.1n 0.3n 1u ]
alter @vstep4[pulse] = [ 0 1 $&edge_delay 0.1n 0.1n 0.3n 1u ]
alter @vstep5[pulse] = [ 0 1 $&latch_delay 0.1n 0.1n 0.3n 1u ]
alter @vstep6[pulse] = [ 0 1 1 0.1n 0.1n 0.3n 1u ]
alter @vstep7[pulse] = [ 0 1 1 0.1n 0.1n 0.3n 1u ]
alter @vstep8[pulse] = [ 0 1 1 0.1n 0.1n 0.3n 1u ]
alter @vstep9[pulse] = [ 0 1 1 0.1n 0.1n 0.3n 1u ]
alter @vstep10[pulse] = [ 0 1 1 0.1n 0.1n 0.3n 1u ]
alter @vstep11[pulse] = [ 0 1 1 0.1n 0.1n 0.3n 1u ]
alter @vstep12[pulse] = [ 0 1 1 0.1n 0.1n 0.3n 1u ]
destroy all

tran 10n 293.5u 0 20n
set wr_singlescale
set wr_vecnames
wrdata bit.txt v(bit)
wrdata level.txt input_level
let out2 = v(xdut.out2p) - v(xdut.out2n)
let ckc = v(xdut.ckc)
wrdata decisions.txt out2 ckc v(bit)
let s1 = v(xdut.out1p) - v(xdut.out1n)
wrdata states.txt s1
let cm1 = (v(xdut.out1p) + v(xdut.out1n))/2 - v(vcm)
wrdata common_mode.txt cm1
let supply_power = -v(vdd)*i(vsupply)
meas tran average_power avg supply_power from=36u to=292u
let power_mw = average_power*1000
echo "power_mw = $&power_mw"
.endc
.end
