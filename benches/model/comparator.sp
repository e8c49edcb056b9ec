dogwatch_adc comparator threshold for the model
* At the default reltol the thresholds moved by up to 1 mV between runs with 0.1 ns and 1 ns
* steps; at 1e-4 they stay within 0.16 mV.
.option reltol=1e-4
* KLU and a 50 ns step limit between the edges took 7 % off the run and left every trial's
* decision as it was at tt, ss_cold and ff_hot.
.options klu
.csparam thr={vdd/2}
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
* Each trial holds the prior level through the decision at 0 and the trial level through the
* one at 1 us, stepping at the start of P2. 10 kohm stands for the second OTA's closed-loop
* output, 50 fF for its output wiring and drains. The control block sets both levels.
Vinp_src inp_s 0 pwl(0 0.85 0.5u 0.85 0.502u 0.9)
Vinn_src inn_s 0 pwl(0 0.95 0.5u 0.95 0.502u 0.9)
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
XMbit_n bit db 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbit_p bit db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cbit bit 0 50f

* SEARCH
* Three trials after a low decision bisect -2 to 2 mV, and two after a high decision bisect
* 1 mV either side of the first result, so both thresholds end in 0.5 mV bins. A bracket end
* that no decision confirmed fails the run. Each measure starts from -1, which no D level
* reads, so a failed measure stops the run. Every tran opens a new plot, so the search keeps
* its state in the constant plot and destroys each trial's plot once it is read.
.control
set num_threads=1
save v(d)

* THRESHOLD AFTER A LOW DECISION
let low = -2
let high = 2
let low_seen = 0
let high_seen = 0
let prior = -100
repeat 3
  let trial = (low + high)/2
  let pp = 0.9 + prior/2000
  let pn = 0.9 - prior/2000
  let tp = 0.9 + trial/2000
  let tn = 0.9 - trial/2000
  alter @vinp_src[pwl] = [ 0 $&pp 0.5u $&pp 0.502u $&tp ]
  alter @vinn_src[pwl] = [ 0 $&pn 0.5u $&pn 0.502u $&tn ]
  let d_prior = -1
  let d_trial = -1
  tran 10n 1.05u 0 50n
  meas tran d_prior find v(d) at=0.9u
  meas tran d_trial find v(d) at=1.04u
  let measured = (d_prior gt -0.5) * (d_trial gt -0.5)
  let prior_one = d_prior gt $&thr
  let trial_one = d_trial gt $&thr
  set measured = $&measured
  set prior_one = $&prior_one
  set trial_one = $&trial_one
  destroy all
  if $measured eq 0
    echo "a decision was not measured"
    quit 1
  end
  if $prior_one
    echo "the prior decision did not follow the prior level"
    quit 1
  end
  echo "trial = $&trial $trial_one"
  if $trial_one
    let high = trial
    let high_seen = 1
  else
    let low = trial
    let low_seen = 1
  end
end
if low_seen*high_seen lt 1
  echo "a threshold lies outside its search bracket"
  quit 1
end
let after_low_mv = (low + high)/2

* THRESHOLD AFTER A HIGH DECISION
let low = after_low_mv - 1
let high = after_low_mv + 1
let low_seen = 0
let high_seen = 0
let prior = 100
repeat 2
  let trial = (low + high)/2
  let pp = 0.9 + prior/2000
  let pn = 0.9 - prior/2000
  let tp = 0.9 + trial/2000
  let tn = 0.9 - trial/2000
  alter @vinp_src[pwl] = [ 0 $&pp 0.5u $&pp 0.502u $&tp ]
  alter @vinn_src[pwl] = [ 0 $&pn 0.5u $&pn 0.502u $&tn ]
  let d_prior = -1
  let d_trial = -1
  tran 10n 1.05u 0 50n
  meas tran d_prior find v(d) at=0.9u
  meas tran d_trial find v(d) at=1.04u
  let measured = (d_prior gt -0.5) * (d_trial gt -0.5)
  let prior_one = d_prior gt $&thr
  let trial_one = d_trial gt $&thr
  set measured = $&measured
  set prior_one = $&prior_one
  set trial_one = $&trial_one
  destroy all
  if $measured eq 0
    echo "a decision was not measured"
    quit 1
  end
  if $prior_one eq 0
    echo "the prior decision did not follow the prior level"
    quit 1
  end
  echo "trial = $&trial $trial_one"
  if $trial_one
    let high = trial
    let high_seen = 1
  else
    let low = trial
    let low_seen = 1
  end
end
if low_seen*high_seen lt 1
  echo "a threshold lies outside its search bracket"
  quit 1
end
let after_high_mv = (low + high)/2

echo "after_low_mv = $&after_low_mv"
echo "after_high_mv = $&after_high_mv"
quit 0
.endc
.end
