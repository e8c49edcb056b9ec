# dogwatch_adc

dogwatch_adc is a second-order, 1-bit, fully differential switched-capacitor delta-sigma
modulator for the current-sense path of a battery-management PMIC. It digitises the voltage
across a current-sense resistor for coulomb counting, so its offset matters most. It runs from
a 1 MHz clock and a 0.9 V differential reference on SKY130 1.8 V devices, with a high range of
plus or minus 0.9 V and a low range of plus or minus 0.45 V selected by a pin.

The first integrator is the correlated double sampling integrator of Kajita, Temes and Moon
("Correlated double sampling integrator insensitive to parasitic capacitance", Electronics
Letters, 2001, section "Proposed circuit"). Its input capacitor stores the OTA's error voltage
before it delivers charge, and no switch resets or sits in series with the virtual ground, so
the OTA's offset and 1/f noise cancel and 20 pF at that node barely moves the charge gain. A
6-bit trim DAC and a start-up search remove what offset is left.

## Block diagram

```
              VREFP VREFN VCM                                VREFP VREFN VCM
                    |                                              |
           ref_switches (P1R, D crossed)                  ref_switches (P2)
                    |                                              |
 INP, INN ----> cds_integrator ---- OUT1 ----> integrator2 ---- OUT2 ----> comparator ---> BIT
                 (inverting, CDS)      (crossed)   (non-inverting)               |
 TRIM[5:0] ---> trim_dac -- VTRIM --^                                            |
                                                                                 |
 CLK, RST ----> clock_gen --- P1 P1E P1R P2 P2E S3 S4 S5 RSTS CKC ---------------+
 IBIAS -------> bias -------- OTA biases, VCMX
```

| cell | contents |
|---|---|
| cds_integrator | first OTA (gain-boosted folded cascode, LVT PMOS input, switched-capacitor CMFB), C1, C1L, CR, CT and its dummy, C2, C3, a static input select (the pins outside CAL, VCM in CAL), input, trim, virtual-ground and reset switches; drawn |
| integrator2 | second OTA (folded cascode without boosters, switched-capacitor CMFB), CS2, CR2, CI2, switches |
| ref_switches | reference plates of one integrator, at VREFP, VREFN or VCM |
| comparator | StrongARM latch and NOR SR latch |
| clock_gen | non-overlapping phases, early and delayed copies, separate S3, S4 and S5 drives, reset latch, comparator clock |
| trim_dac | 64-segment res_high_po string, a NAND2 predecoder and a tree of LVT PMOS switches, 2 mV a code |
| bias | mirrors of the 10 uA IBIAS input, and VCMX = 0.4 V as a ratio of VCM |
| dogwatch_cal | start-up calibration logic in SystemVerilog, rtl/dogwatch_cal.sv |

The top level, circuits/dogwatch_modulator.spice, has the ports VDD, VSS, CLK, INP, INN, VREFP,
VREFN, VCM, IBIAS, LOWRANGE, CAL, RST, TRIM0 to TRIM5 and BIT. RST also resets the CMFB
capacitors of both integrators, so their output common modes start settled.

## Layout

The first integrator is drawn by layout/cds_integrator.py, one klayout.db script, from the
kit's own KLayout device cells. `make layout` writes build/gds/cds_integrator.gds. The cell is
347.4 by 374.2 um (129,998 um2).

![cds_integrator layout](doc/cds_integrator_layout.png)

- The input pair stands in ABBA order over 24 fingers a side, with two dummy fingers at each
  end, in its own well.
- C1, C1L and CR of both halves share one common-centroid array, and C2 and C3 of both halves
  another, each inside a ring of dummy units. CT sits beside its dummy.
- Every group of devices has its guard ring, and every port is labelled on metal 4 in the top
  cell.
- The kit's transistor cells draw NPC 0.045 um round each gate contact, the rule inside
  areaid:core. layout/cds_integrator.py widens it in each device cell to 0.1 um, bridges gaps
  under 0.27 um and keeps it 0.09 um from diffusion.
- The plates that S3 and S5 join to the virtual grounds, the floating plates of C1L and the CMFB
  control node have VSS shield tracks. The virtual grounds keep two empty tracks either side.
- The CMFB's switched capacitors stand right above their switches, at the right end of the
  switch rows, and each of their plates has one short track and no trunk.

signoff/cds_integrator.toml checks the cell with the kit's KLayout DRC deck and Magic's full
rules, matches it in netgen and simulates its extracted netlist. `make lvs-klayout` runs the
kit's KLayout LVS deck and fails on any mismatch or missing report. `make npc-rules` runs
layout/npc_rules.py, which checks the NPC rules outside areaid:core that the kit's KLayout deck
leaves out (licon.15, npc.1, npc.2, and NPC 0.09 um from diffusion for licon.4) and fails on any
violation. CI runs all three. Every bench of
signoff/dogwatch.toml simulates the extracted netlist (capacitance only). Magic's netlist holds
294 MOSFETs, one for each finger, against the schematic's 130 instances; layout/merge_fingers.py
writes each set of fingers that share nets and sizes as one instance with m and mult set to
their count and drops the four dummies, which leaves 132, and `make signoff` hands that netlist
to signoff as the cell's extraction. The picture is drawn from the GDS by layout/render.py.

## Model

model/dogwatch_modulator.sv is a real-number SystemVerilog model of the loop, one clock cycle a
step, written in charge. With u the input over full scale, y the bit, states in units of the
0.9 V reference and the steps of each cycle written out,

```
d1 = input_gain u - reference_gain y[n-1] + offset1 + trim_code_K + noise   (offset_cal1 in place of offset1 in CAL)
x1 = (1 - leak1) x1 + (1 - settling1) d1 + settling1 d1[n-1]
d2 = gain2 x1 - reference_gain2 y[n-1] + offset2
x2 = (1 - leak2) x2 + (1 - settling2) d2 + settling2 d2[n-1]
y  = sign(x2 - comparator_offset)
```

Its parameters come from block runs only, never from the transistor modulator. Each model
bench runs them itself at its corner and range through the netlists that signoff writes
(dogwatch/blocks.py, decks in benches/model/), in about two CPU minutes:

- one extracted first integrator with the trim DAC, D held and toggled, both input signs and
  codes 63 and 0, which gives input_gain, reference_gain, settling1, offset1 and the trim's
  charge at both ends;
- the trim DAC's DC transfer at all 64 codes, which shapes the trim's charge between the ends;
- integrator2 from a source standing for OUT1, which gives gain2, reference_gain2, leak2,
  settling2 and offset2;
- a five-step search of the comparator's threshold;
- in the modulator and calibration benches, one run of the calcode deck with the trim string's
  ends at VCM, CAL high and then low, at reltol 2e-4, which gives offset_cal1 and offset1 in
  place of the first run's offset1.

leak1 is 0, since C2 is never reset and finite gain enters each cycle as C_X times the
difference of the dump and transfer errors. A run with 20 pF on X leaked under 2e-5 a cycle,
where C_X/(C2 A) would predict 7e-4. The noise is an estimate (dogwatch/noise.py, decks in
benches/noise/). It comes from .noise of the charge that the first integrator's transfer and
dump networks leave on the plates that S3 and S5 open, each generator weighted for the
difference of two samples 500 ns apart and divided by C_in, and from kT/C of every capacitor
plate event, and it drives the model's seeded Gaussian generator. Both decks first search the
CMFB control level at which the OTA balances with its outputs at VCM. The estimate prints the
first OTA's share by device group and, on the extracted core, the schematic's C_X beside the
extracted one; tests/test_noise.py checks it on five networks with a known answer. ngspice has
no periodic noise analysis, so every noise figure is an estimate and says so.

| bench | what it runs | rows |
|---|---|---|
| modulator | the transistor modulator from RST at half scale, then the block runs and the model from RST with the same input, its noise off, since the transient is noiseless | bitstream_mean, model_agreement, model_dc_agreement, wrong_decisions |
| calibration | block runs with the offset run, noise, then dogwatch_cal around the model from a total offset at the pins of +1.5 mV and -1.5 mV, and a count at all 64 codes in CAL; the search sees offset_cal1 and the residual is judged at the pins | residual_offset, calibration_vs_exhaustive |
| spectrum | block runs, noise, then a -6 dBFS 600 Hz sine over 500,000 cycles (300 periods, Blackman-Harris, 0 to 1.95 kHz), and a 0.9 FS sine over 50,000 | sndr_high, sndr_low, overload_swing_first, overload_swing_second |

The modulator bench also prints the DC error of both free of count steps, mean(y) + (x1[end] -
x1[start]) / (0.2 N) - u over the 256 counted cycles, and their difference is held to 0.2 % FS
(model_dc_agreement).

## Calibration logic

rtl/dogwatch_cal.sv runs on CLK falling, so it reads BIT some 490 ns after the comparator
decides. After reset_n it asserts CAL and RST, releases RST after 32 cycles, and from the 64th
decides each trim bit from the MSB down by counting BIT over COUNT_LENGTH cycles (65,536 by
default) against half of it. It then counts at the code found and at the one above it and
keeps whichever count lies nearer half, with no count past code 63.

- benches/logic_reset.sv, under Icarus, resets the logic with BIT at X, 0 and 1 and counts
  unknown outputs.
- benches/logic_bench.sv, under Verilator, runs the logic around the model with its noise off,
  in both ranges, with BIT 0, 5 and 10 ns after CLK rising. It sweeps the offset across two
  trim steps in 10 uV steps and wants the exhaustive nearest code wherever the offset lies more
  than one count from a midpoint, and codes 63 and 0 past either end of the span.
- flow/run.py takes the RTL through OpenROAD-flow-scripts on sky130_fd_sc_hd with the slow
  (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners, then times each corner alone in
  OpenSTA with a 5 % derate and BIT's input delay at the bit_delay row's 10 ns.
- cosim/cosim.toml runs the logic with 256-cycle counts, built by ngspice's vlnggen with one
  input and one output vector, against the transistor modulator in d_cosim (`make cosim`). It
  compares each window's count in the logic with the count of BIT in the waveform.

The d_cosim run at tt took 149 minutes for 2,125 cycles. The logic counted codes 32, 48, 56,
52, 50 and 51 for the six bits, then 50 and 51, and ended at 50, and in all eight windows its
count equalled the count of BIT in the waveform on the same CLK falling edges (doc/datasheet.rst
has the plot). At 256 cycles one count is about 7 mV, more than the trim's span, so the run
shows the hand-off, not a converged code. The run's own comparison first reported the last
window as a mismatch (257 against 128), because the logic adds its final two counts in one
counter; dogwatch/cosim.py now takes that window as the difference, and on the same waveform
finds none. The run was made with the logic as it stands (the RTL has changed since only in
its comments), before the deck's step guides moved to benches/steps.inc, and on the first
integrator before its OTA was resized and before its input select.

## Offset after calibration

The search nulls the offset that the first integrator shows with CAL high, and the pins see
the offset with CAL low. A static input select puts the pins (CAL low) or VCM (CAL high) on
SELP and SELN ahead of the sampling switches, so both modes switch the same gate lines and see
the same offset (design notes, "Offset seen in CAL").

benches/calcode.sp, run by dogwatch/calcode.py, checks this on the extracted first integrator
with the trim DAC in place and the next stage held in reset. A run with CAL high at codes 32
and 40 gives the code that nulls the CAL offset, and a second run holds that code, first with
CAL high and then with CAL low and the pins at VCM. Each segment is read over its last two
pairs of cycles, at reltol 2e-4. The row pin_offset_at_cal_code holds the pins' offset at that
code to the specification's 150 uV.

The clean-clone run of d535763 (extracted first integrator, merged netlist, two pairs of cycles
a segment) gave these figures; the offsets are input-referred.

| corner | range | trim step | code | CAL offset at that code | offset at the pins |
|---|---|---|---|---|---|
| tt | high | 100.6 uV | 30 | 41.5 uV | 40.7 uV |
| ss_cold | high | 107.3 uV | 30 | 7.8 uV | 5.7 uV |
| ff_hot | high | 93.7 uV | 29 | -19.8 uV | -20.0 uV |
| tt | low | 50.5 uV | 33 | 19.0 uV | 19.7 uV |
| ss_cold | low | 53.8 uV | 32 | -19.5 uV | -18.7 uV |
| ff_hot | low | 47.1 uV | 33 | 1.3 uV | 3.8 uV |

The pins' offset stays within 2.6 uV of the CAL offset at every corner and range, against 343
to 513 uV in the high range before the input select.

## Results

The first integrator is simulated as extracted from its layout (capacitance only) in every
bench, and every other block as its schematic, with ngspice 45 at the corners tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C, high passives) and ff_hot (1.98 V, 85 C, low passives). Rows marked
model come from the real-number model with parameters from block runs at the same corner,
and its noise is an estimate. "Worst" is the worst corner, range or sample, and every figure
below is from the clean-clone .ci/run of commit d535763 with an empty HOME, on the merged netlist
of the first integrator (doc/datasheet.rst has every row).

| row | limit | worst figure | bench |
|---|---|---|---|
| bitstream_mean at half scale, both ranges | 1 % FS | 0.78 % FS (one count) | modulator |
| model_agreement, same 256 cycles (model) | 1 % FS | 0.78 % FS (one count) | modulator |
| model_dc_agreement, free of count steps (model) | 0.2 % FS | 0.022 % FS | modulator, ss_cold, low range |
| wrong_decisions, half-scale and tracking runs | 0 | 0 in all 12 runs | modulator, tracking |
| dc_tracking at -3/4, 0 and +1/4 FS, both ranges | 1 % FS | 0.78 % FS (one count) | tracking, tt |
| power at 1.8 V, 27 C | 2.5 mW | 1.43 mW | tracking, tt |
| startup | 50 us | 24.3 us at ss_cold; no figure at tt and ff_hot, missed | startup |
| offset_pretrim, 3 sigma over 16 mismatch samples | 1.5 mV | 0.69 mV | offset, ff_hot |
| offset_cm_settled | 10 mV | 4.6 mV | offset, ss_cold |
| charge_gain_cp, change from 0 to 20 pF at X | 0.3 % | 0.211 % | charge_gain, ff_hot |
| charge_gain_cm_settled | 10 mV | 0.14 mV | charge_gain, tt |
| phase_margin_cp20 | 55 deg | 86.1 deg | loop, ss_cold |
| phase_margin_bare, transfer and hold networks | 45 deg | 65.3 deg | loop, ff_hot |
| cm_phase_margin | 45 deg | 67.5 deg | loop, ss_cold |
| booster_margin_first, every booster loop | 45 deg | 60.1 deg | loop, ff_hot |
| phase_margin_second | 45 deg | 89.7 deg | loop2, ff_hot |
| cm_phase_margin_second | 45 deg | 80.8 deg | loop2, ff_hot |
| clock_gap_p1_p2, s3_s5, s4_s5, p1r_p2 (R2, R5) | 3 ns | 5.62 ns | clock_gen, ff_hot |
| first_cm_vcm, first integrator's output common mode | 10 mV | 9.0 mV | modulator, ff_hot, high range |
| trim_monotonic, 8 mismatch samples a corner | rising | rising in all 24 | trim_taps |
| trim_step, input-referred | 85 to 115 uV | 94.3 uV (ff_hot) to 107.2 uV (ss_cold) | trim |
| cal_input_shift, change in the CAL offset between the pins at VCM and at plus or minus 0.2 V, CAL high in both, 4 samples a corner (R15) | 15 uV | 0.053 uV | calshift, tt |
| pin_offset_at_cal_code, offset at the pins at the code that nulls the CAL offset | 150 uV | 40.7 uV | calcode, tt, high range |
| calshift_cm_settled and trim_cm_settled | 10 mV | 2.9 and 2.3 mV | calshift at ss_cold, trim at ff_hot |
| comparator_offset, 3 sigma over 16 samples | 20 mV | 9.4 mV | comparator, ss_cold |
| comparator_decision, 1 mV | 5 ns | 0.88 ns | comparator, ss_cold |
| bit_delay after CLK rising (R21) | 10 ns | 7.9 ns | comparator, ss_cold |
| bias currents | design value within 15 % | 9 % off (ibn2, ff_hot) | bias |
| bias_vcmx | 0.35 to 0.45 V | 0.3999 V | bias |
| residual_offset from plus and minus 1.5 mV, search on the CAL offset, judged at the pins (model) | 150 uV | 50.6 uV | calibration, ff_hot, high range |
| calibration_vs_exhaustive, stretch (model) | 2 LSB | 0 LSB | calibration |
| sndr_high, -6 dBFS 600 Hz (model, noise estimated) | 78 dB | 78.21 dB at tt, 80.59 at ss_cold met; 76.06 dB at ff_hot, missed | spectrum |
| sndr_low (model, noise estimated) | 76 dB | 77.21 dB at tt, 79.49 at ss_cold met; 75.08 dB at ff_hot, missed | spectrum |
| overload_swing_first and second, 0.9 FS sine (model) | 0.25 and 0.45 V | 0.219 and 0.361 V | spectrum |
| logic_bench and logic_reset | 0 | 0 and 0 | logic |
| flow_violations | 0 | 0 | flow |
| setup and hold slack, slow and fast, 5 % derate | 0 ns | 0.127 ns (hold, fast) | flow |

In the same run the drawn first integrator passed KLayout LVS and the NPC rules (no
violation), and signoff/cds_integrator.toml passed KLayout and Magic DRC, netgen LVS, the planted
layout fault and phase_margin_cp20 on the drawn core alone. signoff/passives.toml passed its
three rows at the crossings of transistor and passive corners (hold margin, booster margin, VCMX).
signoff/dogwatch.toml ended SIGNOFF OPEN with 47 of 50 spec items passed: startup, sndr_high and
sndr_low failed under their rows in signoff/pending, and nothing failed outside it. It caught its
three planted faults (S4 driven from S5, the trim string's ends exchanged, the last count at the
lower neighbour).

`make crossings`, outside CI, runs the shortest bench of each block once at six crossings of
process, supply, temperature and passives that the specification's ranges allow. Its run of
commit d1cd71d, on the extracted first integrator before its resizing, met all 144 row
verdicts. On the resized OTA only the loop bench was run at the six crossings, and it met all
24 of its verdicts with a DC gain of 90.9 dB or more; doc/crossings.rst holds every figure.

## Use

The project needs ngspice 45, the SKY130 kit under PDK_ROOT, Python 3, Verilator 5, Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, and `signoff`, the
project's sign-off tool. `signoff` judges every row of the specification from the benches in
benches/ and the configuration in signoff/dogwatch.toml. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

Two commands do all the set-up.

```
make modulator    # the transistor modulator at typical, bitstream mean against each DC input
make check        # unit tests, then signoff run on each configuration; CI runs this
```

Outside CI:

```
make crossings    # the shortest bench of each block at six corner crossings
make cosim        # the calibration logic in d_cosim against the transistor modulator, 2 to 3 hours
make noise-seeds  # the high-range spectrum at ff_hot at eight seeds of the model's noise
make plots        # the datasheet's curves from the last signoff run and d_cosim run
```

`make check` builds a Python environment in build/venv from requirements.txt. The measurement
code is in dogwatch/ and its tests are in tests/.

## Simulation time

CI runs `make check`. A clean-clone .ci/run of commit d535763 with an empty HOME took 3,585 s
(60 minutes) on this 8-core machine and exited 0. Its spec group took 2,946 s, the planted
faults 376 s, and the rest (setup, tests, layout, KLayout LVS, NPC rules, extraction, the
cds_integrator and passives configurations) about 260 s. A second clean-clone run, of ec9b147,
which changed only documents and the NPC check's output, took 3,706 s (62 minutes) and exited
0, with a spec group of 3,005 s, planted faults of 432 s and the same row table.

This machine's speed drifts, and it ran fast in that hour. The comparator bench, the same deck
in both runs, took 42.2 run-minutes there against 79.1 in the clean-clone run of a4e07a0. At
the a4e07a0 run's speed the d535763 run would take about 1.9 times as long, near 112 minutes,
inside the 120-minute limit by a small margin. The landing machine ran 9e2a16a, whose decks and
extracted netlist are those of d535763, in 6,076 s.

### Where the time goes

Wall time of each bench's runs, summed over its runs, from the run folders of the two
clean-clone runs on this machine, with all 8 cores busy. Since a4e07a0 every bench simulates
the first integrator with its fingers merged into one instance for each device, the model
benches run their block runs and noise estimate side by side, and the calcode bench reads two
pairs of cycles a segment over 18 cycles.

| bench | runs | run-minutes, d535763 | run-minutes, a4e07a0 |
|---|---|---|---|
| modulator (transistors, then block runs and the model) | 6 | 75.0 | 186.1 |
| tracking | 6 | 62.0 | 168.1 |
| comparator | 51 | 42.2 | 79.1 |
| calibration | 6 | 40.8 | 90.9 |
| calshift | 12 | 36.7 | 96.9 |
| offset | 48 | 34.9 | 114.4 |
| spectrum | 6 | 28.4 | 60.8 |
| calcode | 6 | 24.3 | 66.4 |
| charge_gain | 3 | 18.9 | 19.1 |
| startup | 3 | 9.0 | 26.3 |
| loop, trim, flow, logic, clock_gen, trim_taps, loop2, bias | 41 | 17.0 | 32.0 |
| all spec runs | 188 | 389.1 | 939.9 |
| spec group, wall | | 2,946 s | 7,081 s |
| planted faults, wall | 3 | 376 s | 2,338 s |
| whole .ci/run, wall | | 60 minutes | 165 minutes |

The planted faults run after the spec group. In the d535763 run the trim string's fault reran
residual_offset in 6.1 minutes, against 39 in the a4e07a0 run. The modulator and tracking decks
still take over a third of the run-minutes.

The tables below are of the earlier clean-clone runs of 134e3b6 and 60ad00e, on a faster
machine.

### Cost of one run

CPU seconds of one run at tt through `signoff sim`, the two trees side by side with nothing
else running, and wall minutes of the same run in the clean-clone runs beside seven others.
Accepted time points a cycle come from the runs' records. Rejected points, from ngspice's own
count in 30 us modulator runs at tt, were 46 a cycle with the eleven guides and 51 with four
(the two-cycle run included), and about 48 a cycle in the offset bench, where an itl4 of 30
changed nothing, so they are rejected for truncation error.

| run at tt | CPU s alone, 134e3b6 | CPU s alone, 60ad00e | minutes beside seven others, 134e3b6 | same, 60ad00e | accepted points a cycle, 134e3b6 | same, 60ad00e |
|---|---|---|---|---|---|---|
| tracking, level 0.5 | 617 | 529 | 10.74 | 7.78 | 368 | 243 |
| modulator (transistors, block runs, model) | 848 | 729 | 13.32 | 9.54 | 368 | 243 |
| offset, one sample | 55 | 37 | 1.11 | 0.58 | 181 | 181 |
| comparator, one sample or nominal | 46 | 36 | 0.78 | 0.66 | - | - |
| calshift, one sample | 161 | 162 | 2.71 | 2.93 | 356 | 356 |
| charge_gain | 311 | 200 | 4.73 | 2.57 | 158 | 158 |
| trim | 114 | 70 | 2.31 | 1.38 | 161 | 161 |
| calibration, high range | 100 | 119 | 1.53 | 1.45 | - | - |
| spectrum, high range | 107 | 107 | 1.45 | 1.62 | - | - |

The tracking run made alone was at half scale, the one in CI at level 0. Each alone figure is
the CPU time of one `signoff sim` call, which also extracts the drawn cell, divided by its runs
(two samples of offset and calshift, two samples and the nominal run of the comparator). The
pair of calibration runs shows how far one pair can spread: its first-integrator block run,
the same deck in both trees, took 43 CPU seconds in one and 66 in the other.

### What changed in 60ad00e

- The modulator deck, shared by the modulator and tracking benches, keeps four of the eleven
  time-step guides, on its own corner's CKC edge, which a two-cycle run finds first (design
  notes, "Time-step guides on the CKC edge"). A cycle takes 243 accepted time points in
  place of 368. wrong_decisions stayed 0 in all twelve runs; bitstream_mean and dc_tracking
  moved by a count at most (their resolution) and model_dc_agreement from 0.039 to 0.054 % FS,
  inside the 0.05 % FS that the transistor DC error moves with the bit pattern.
- The offset, charge-gain and trim benches use KLU, and the offset and trim runs end with the
  P1 of their last state (design notes, "KLU in the integrator benches"). charge_gain and trim
  figures came out identical; 43 of 48 offset samples read within 3 uV, five moved by 8 to
  37 uV, inside what a 10 ns step limit moves them at ff_hot, and offset_pretrim read 843.2
  against 850.5 uV.
- The comparator's search after a high decision makes 4 trials in place of 6, each trial ends
  25 ns earlier, and the last run limits its step to 10 ns (design notes, "Search trials and
  step limits of the comparator bench"). The thresholds moved by 0.094 mV at most and the
  times by 0.008 ns; the hysteresis now reads to 0.3 mV against its row's 1 mV.
- The comparator's block run for the model uses KLU with a 50 ns step limit, and Verilator
  builds the model's own code at -O2. Every model parameter and output came out the same.

Trials that moved a figure were dropped: a 40 or 100 ns step limit or gear integration in the
integrator benches, cheaper guides in the CAL bench, step limits, trtol or bypass in the
integrator block runs, no guides in the comparator bench, and a first placement of the
modulator's guides that made two wrong decisions (design notes). Earlier rounds dropped an
evenly spaced guide in the modulator deck, which made one wrong decision at ff_hot, and
ngspice's bypass option in the integrator benches, which moved one offset sample from 129 to
464 uV (plain ngspice runs of two tt samples, side by side). Before this
round, a trim decoder of 122 in place of 264 MOSFETs, plain cascodes in the second OTA and
ngspice's bypass option in the whole-modulator decks had taken the first landing's 5.3 CPU
seconds a modulator cycle to about 2.5, and the integrator benches had lost the guides, which
made each of their cycles cost three times the CPU time.

`make cycle-time` runs the tracking deck at tt at half scale on one core and prints its CPU
seconds a cycle over the 295.7 cycles simulated. The same command, made by hand beside the
134e3b6 tree's run with nothing else running, took 529 CPU seconds (1.79 s a cycle) against
617 (2.10 s a cycle over 293.5 cycles). `make cycle-time` itself, run alone on commit 60ad00e's
decks twenty minutes later, printed 2.27 s a cycle, so single timings on this machine drift by a
quarter within the hour; compare trees only side by side.

## Open items

Everything not yet met or not yet built stands in signoff/pending with its reason, and CI prints
that list.

- startup is met at ss_cold (24.3 us in the d535763 run) and gives no figure at tt and ff_hot.
  In the runs at tt recorded in the design notes the first integrator's common mode settles
  within 2 mV of VCM, but the second integrator's sits 24 mV above VCM and each comparator
  decision kicks it about 35 mV further, past the row's 50 mV, to the end of the record (design
  notes, "Start-up common mode", seven variants).
- CI time. The d535763 run took 60 minutes here in a fast hour; at the a4e07a0 run's speed it
  would take near 112 minutes, close to the 120-minute limit. The whole-modulator decks, over a
  third of the run-minutes, are the next cost to cut.
- Two plain reruns of the a4e07a0 run's offset deck at tt, sample 1, read 348.3 uV, where the
  run itself read 393.6 uV from the same deck; the deck without mismatch read 271.0 uV in two
  runs made apart. We did not trace whether the mismatch draw depends on more than the seed.
- sndr_high and sndr_low are met at tt and ss_cold and missed at ff_hot (76.06 and 75.08 dB in
  the d535763 run), above the floors of 43.6 and 25.0 uV that the specification's capacitors
  leave there; three attempts are recorded (design notes, "Noise of the first integrator").
- In the first cycles after RST's release the first integrator's common mode still steps by a
  few mV (cm1_release_mv, printed by the modulator bench and not judged by first_cm_vcm, which
  judges the level RST leaves and the counted cycles as the plan states them). The start from
  reset is the next piece of work.
- The noise total keeps the plates at their kT/C bound; counted by the charge they leave, as
  S3 and S5 are, they give about half, and the estimate prints that total beside it. Neither
  has been checked against a transient noise run, which ngspice cannot make of device noise.
- Magic's extraction puts about 0.19 fF/um of MIM perimeter between each unit's top plate and
  its own bottom plate, on top of the kit model's own perimeter term, about 10 fF a unit and
  30 fF on each virtual ground. This may be counted twice; it was not checked against a field
  solver.
- The initial conditions of the first integrator's CMFB control in the trim, calshift,
  charge-gain, modulator and block-run decks still name 0.67 V, the level before the OTA's
  resizing, where the balance now sits near 0.86 V; RST brings the node to VBAL1 before any
  window, and their rows hold. In the offset bench the stale level left one ff_hot sample 11 mV
  off at its window and is now 0.86 V.
- `make noise-seeds` and `make cosim` were not run in this round, and `make crossings` ran only
  the loop bench, on the resized OTA (doc/crossings.rst).
- Numerical resolution, found while making the benches cheaper and not changed: at ff_hot one
  offset sample read 198 uV with a 20 ns step limit and 114 uV with 10 ns, so single samples
  there resolve only to tens of uV; the CAL bench's offset at VCM moved by up to 140 uV with the
  step pattern between 2 and 13 ns, though its shift, a difference of two runs on one pattern,
  holds to about 0.2 uV; in the modulator runs CKC rises up to 0.5 ns early in about a tenth of
  the cycles at ss_cold once the steps before it grow (design notes, "Time-step guides on the
  CKC edge"); and the first-integrator block run's offset1 read 221 uV at the default reltol
  and 187 uV at 5e-4 (design notes, "Step limits and tolerances of the integrator block
  runs").
- benches/logic_bench.py builds its Verilator model with two jobs, where every other build and
  run holds to one.
- Found while building the model's block runs and not changed: the offset bench's load
  integrator sees its reference step with D moving at 995 ns, inside its transfer, and the
  charge-gain bench's error and motion figures are at the resolution of the default reltol.
