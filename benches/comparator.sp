dogwatch_adc comparator decision time, BIT delay, offset and hysteresis
.param vdd=1.8 prior_mv=-100 trial_mv=0 next_mv=0
.csparam thr={vdd/2}
* At the default reltol the thresholds moved by up to 1 mV between runs with 0.1 ns and 1 ns
* steps. At 1e-4 they stay within 0.16 mV of the 0.1 ns run.
.option reltol=1e-4
Vsupply vdd 0 {vdd}
.include benches/clock.inc
.include benches/steps.inc

* REFERENCES
Vrefp_src vrefp_s 0 1.35
Vrefn_src vrefn_s 0 0.45
Vcm_src vcm_s 0 0.9
Rrefp vrefp_s vrefp 50
Rrefn vrefn_s vrefn 50
Rcm vcm_s vcm 50

* PHASES
Vrst_src rst_s 0 0
Rrst rst_s rst 1k
Xclock vdd 0 clk rst p1 p1b p1e p1eb p1r p1rb p2 p2b p2e p2eb s3 s4 s5 rsts rstsb ckc clock_gen
* switch gates of both integrators, as in the clock_gen bench
Cp1 p1 0 150f
Cp1b p1b 0 150f
Cp1e p1e 0 150f
Cp1eb p1eb 0 150f
Cp1r p1r 0 150f
Cp1rb p1rb 0 150f
Cp2 p2 0 150f
Cp2b p2b 0 150f
Cp2e p2e 0 150f
Cp2eb p2eb 0 150f
Cs3 s3 0 150f
Cs4 s4 0 150f
Cs5 s5 0 150f
Crsts rsts 0 150f
Crstsb rstsb 0 150f
* estimated wire from clock_gen to the comparator
Cwckc ckc 0 10f

* SECOND INTEGRATOR OUTPUT
* The input holds prior_mv through the decision at 0, trial_mv through the one at 1 us and
* next_mv through the one at 2 us, each step at the start of P2 as in the modulator. 10 kohm
* stands for the second OTA's closed-loop output, 50 fF for its output wiring and drains.
Vinp_src inp_s 0 pwl(0 {0.9 + prior_mv/2000} 0.5u {0.9 + prior_mv/2000} 0.502u {0.9 + trial_mv/2000}
+ 1.5u {0.9 + trial_mv/2000} 1.502u {0.9 + next_mv/2000})
Vinn_src inn_s 0 pwl(0 {0.9 - prior_mv/2000} 0.5u {0.9 - prior_mv/2000} 0.502u {0.9 - trial_mv/2000}
+ 1.5u {0.9 - trial_mv/2000} 1.502u {0.9 - next_mv/2000})
Rinp inp_s out2p 10k
Rinn inn_s out2n 10k
Cwout2p out2p 0 50f
Cwout2n out2n 0 50f

* COMPARATOR
Xdut vdd 0 out2p out2n ckc d db comparator

* LOADS OF D AND DB
* Both reference switch sets, crossed as in the modulator, with CR and CR2 on their plates.
Xref1 vdd 0 vrefp vrefn vcm db d p1r p1rb p2 p2b ref1p ref1n ref_switches
Xref2 vdd 0 vrefp vrefn vcm d db p2 p2b p1 p1b ref2p ref2n ref_switches
Cref1p ref1p 0 0.2p
Cref1n ref1n 0 0.2p
Cref2p ref2p 0 0.05p
Cref2n ref2n 0 0.05p
* BIT inverter of the modulator, into the calibration logic as in the modulator bench
XMbit_n bit db 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbit_p bit db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cbit bit 0 50f

* RUN
* Each trial decides prior_mv at 0 and trial_mv at 1 us, and reads D 20 ns after the second
* clock edge. One binary search finds the threshold after a low decision, a second the
* threshold after a high one within 2 mV of the first. A bracket end that no decision
* confirmed fails the run. The searches end in bins of 0.31 and 0.25 mV, so the offset reads
* to 0.16 mV, about the numerical floor at this reltol, and the hysteresis to 0.3 mV. The last
* run decides 1 mV past each threshold, D rising at 1 us and falling at 2 us. With a 10 ns
* step limit its timings lie within 0.011 ns of a run limited to 0.1 ns, as they did with 1 ns.
* Every tran opens a new plot, so the searches keep their state in the constant plot and
* destroy each trial's plot once it is read. Each trial sets the input by altering the two PWL
* sources; alterparam would need a reset, which reads the kit's models again and took a
* quarter of the run's CPU time.
.control
set num_threads=1
save v(clk) v(ckc) v(d) v(bit)

* THRESHOLD AFTER A LOW DECISION
let low = -40
let high = 40
let low_seen = 0
let high_seen = 0
let prior = -100
repeat 8
  let trial = (low + high)/2
  let next = trial
  let pp = 0.9 + prior/2000
  let pn = 0.9 - prior/2000
  let tp = 0.9 + trial/2000
  let tn = 0.9 - trial/2000
  let np = 0.9 + next/2000
  let nn = 0.9 - next/2000
  alter @vinp_src[pwl] = [ 0 $&pp 0.5u $&pp 0.502u $&tp 1.5u $&tp 1.502u $&np ]
  alter @vinn_src[pwl] = [ 0 $&pn 0.5u $&pn 0.502u $&tn 1.5u $&tn 1.502u $&nn ]
  tran 10n 1.025u
  meas tran d_prior find v(d) at=0.9u
  meas tran d_trial find v(d) at=1.02u
  let prior_one = d_prior gt $&thr
  let trial_one = d_trial gt $&thr
  set prior_one = $&prior_one
  set trial_one = $&trial_one
  destroy all
  if $prior_one
    echo "prior decision at -100 mV read high"
    quit 1
  end
  if $trial_one
    let high = trial
    let high_seen = 1
  else
    let low = trial
    let low_seen = 1
  end
end
if low_seen*high_seen lt 1
  echo "threshold after a low decision outside -40 to 40 mV"
  quit 1
end
let after_low_mv = (low + high)/2

* THRESHOLD AFTER A HIGH DECISION
let low = after_low_mv - 2
let high = after_low_mv + 2
let low_seen = 0
let high_seen = 0
let prior = 100
repeat 4
  let trial = (low + high)/2
  let next = trial
  let pp = 0.9 + prior/2000
  let pn = 0.9 - prior/2000
  let tp = 0.9 + trial/2000
  let tn = 0.9 - trial/2000
  let np = 0.9 + next/2000
  let nn = 0.9 - next/2000
  alter @vinp_src[pwl] = [ 0 $&pp 0.5u $&pp 0.502u $&tp 1.5u $&tp 1.502u $&np ]
  alter @vinn_src[pwl] = [ 0 $&pn 0.5u $&pn 0.502u $&tn 1.5u $&tn 1.502u $&nn ]
  tran 10n 1.025u
  meas tran d_prior find v(d) at=0.9u
  meas tran d_trial find v(d) at=1.02u
  let prior_one = d_prior gt $&thr
  let trial_one = d_trial gt $&thr
  set prior_one = $&prior_one
  set trial_one = $&trial_one
  destroy all
  if $prior_one eq 0
    echo "prior decision at +100 mV read low"
    quit 1
  end
  if $trial_one
    let high = trial
    let high_seen = 1
  else
    let low = trial
    let low_seen = 1
  end
end
if low_seen*high_seen lt 1
  echo "threshold after a high decision more than 2 mV from the one after a low decision"
  quit 1
end
let after_high_mv = (low + high)/2

* 1 MV PAST EACH THRESHOLD
let rising_mv = after_low_mv + 1
let falling_mv = after_high_mv - 1
let prior = -100
let trial = rising_mv
let next = falling_mv
let pp = 0.9 + prior/2000
let pn = 0.9 - prior/2000
let tp = 0.9 + trial/2000
let tn = 0.9 - trial/2000
let np = 0.9 + next/2000
let nn = 0.9 - next/2000
alter @vinp_src[pwl] = [ 0 $&pp 0.5u $&pp 0.502u $&tp 1.5u $&tp 1.502u $&np ]
alter @vinn_src[pwl] = [ 0 $&pn 0.5u $&pn 0.502u $&tn 1.5u $&tn 1.502u $&nn ]
tran 10n 2.05u
meas tran d_prior find v(d) at=0.9u
meas tran d_rising find v(d) at=1.9u
meas tran d_falling find v(d) at=2.04u
if d_prior gt $&thr
  echo "prior decision at -100 mV read high"
  quit 1
end
if d_rising lt $&thr
  echo "decision 1 mV above the threshold read low"
  quit 1
end
if d_falling gt $&thr
  echo "decision 1 mV below the threshold read high"
  quit 1
end
meas tran t_clk1 when v(clk)=$&thr rise=1 td=0.9u
meas tran t_ckc1 when v(ckc)=$&thr rise=1 td=0.9u
meas tran t_d1 when v(d)=$&thr rise=1 td=0.9u
meas tran t_bit1 when v(bit)=$&thr rise=1 td=0.9u
meas tran t_clk2 when v(clk)=$&thr rise=1 td=1.9u
meas tran t_ckc2 when v(ckc)=$&thr rise=1 td=1.9u
meas tran t_d2 when v(d)=$&thr fall=1 td=1.9u
meas tran t_bit2 when v(bit)=$&thr fall=1 td=1.9u

* FIGURES
let decision_rise_ns = 1e9*(t_d1 - t_ckc1)
let decision_fall_ns = 1e9*(t_d2 - t_ckc2)
let decision_ns = decision_rise_ns
if decision_fall_ns gt decision_ns
  let decision_ns = decision_fall_ns
end
let bit_rise_ns = 1e9*(t_bit1 - t_clk1)
let bit_fall_ns = 1e9*(t_bit2 - t_clk2)
let bit_delay_ns = bit_rise_ns
if bit_fall_ns gt bit_delay_ns
  let bit_delay_ns = bit_fall_ns
end
let offset_mv = (after_low_mv + after_high_mv)/2
let hysteresis_mv = after_low_mv - after_high_mv
echo "after_low_mv = $&after_low_mv"
echo "after_high_mv = $&after_high_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "decision_rise_ns = $&decision_rise_ns"
echo "decision_fall_ns = $&decision_fall_ns"
echo "decision_ns = $&decision_ns"
echo "bit_rise_ns = $&bit_rise_ns"
echo "bit_fall_ns = $&bit_fall_ns"
echo "bit_delay_ns = $&bit_delay_ns"
quit 0
.endc
.end
