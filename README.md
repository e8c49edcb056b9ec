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
| cds_integrator | first OTA (gain-boosted folded cascode, LVT PMOS input, switched-capacitor CMFB), C1, C1L, CR, CT and its dummy, C2, C3, input, trim, virtual-ground and reset switches; drawn |
| integrator2 | second OTA (folded cascode without boosters, switched-capacitor CMFB), CS2, CR2, CI2, switches |
| ref_switches | reference plates of one integrator, at VREFP, VREFN or VCM |
| comparator | StrongARM latch and NOR SR latch |
| clock_gen | non-overlapping phases, early and delayed copies, separate S3, S4 and S5 drives, reset latch, comparator clock |
| trim_dac | 64-segment res_high_po string, a NAND2 predecoder and a tree of LVT PMOS switches, 2 mV a code |
| bias | mirrors of the 10 uA IBIAS input, and VCMX = 0.4 V as a ratio of VCM |

The top level, circuits/dogwatch_modulator.spice, has the ports VDD, VSS, CLK, INP, INN, VREFP,
VREFN, VCM, IBIAS, LOWRANGE, CAL, RST, TRIM0 to TRIM5 and BIT. RST also resets the CMFB
capacitors of both integrators, so their output common modes start settled.

## Layout

The first integrator is drawn by layout/cds_integrator.py, one klayout.db script, from the
kit's own KLayout device cells. `make layout` writes build/gds/cds_integrator.gds. The cell is
287.0 by 394.0 um (113,097 um2).

![cds_integrator layout](doc/cds_integrator_layout.png)

- The input pair stands in ABBA order with a dummy at each end, in its own well.
- C1, C1L and CR of both halves share one common-centroid array, and C2 and C3 of both halves
  another, each inside a ring of dummy units. CT sits beside its dummy.
- Every group of devices has its guard ring, and every port is labelled on metal 4 in the top
  cell.
- The virtual grounds, the plates that S3 and S5 join to them, the floating plates of C1L, the
  CMFB control node and the plates of the CMFB's switched capacitors have VSS shield tracks.

signoff/cds_integrator.toml checks the cell with the kit's KLayout DRC deck and Magic's full
rules, matches it in netgen and simulates its extracted netlist. `make lvs-klayout` runs the
kit's KLayout LVS deck and fails on any mismatch or missing report. CI runs both. Every bench of
signoff/dogwatch.toml simulates the extracted netlist (capacitance only), which holds 210
MOSFETs against the schematic's 130 instances. The picture is drawn from the GDS by
layout/render.py.

## Results

The first integrator is simulated as extracted from its layout (capacitance only) in every
bench, and every other block as its schematic, with ngspice 45 at the corners tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C, high passives) and ff_hot (1.98 V, 85 C, low passives). "Worst" is the
worst corner or sample. The run column names the bench, and the source column the run.

- CI: the clean-clone .ci/run of commit 100b6e5 with an empty HOME. It ended SIGNOFF FAIL on one
  item, startup, whose post stopped with an error and which was not yet in signoff/pending.
  Since then that row stands in pending and the post prints no figure in place of the error.
  A second clean-clone run, of the tree that holds these notes, passed its unit tests, the
  layout build, KLayout LVS and signoff/cds_integrator.toml, and was still in
  signoff/dogwatch.toml when these notes were written.

| row | limit | worst figure | run | source |
|---|---|---|---|---|
| bitstream_mean at half scale, both ranges | 1 % FS | 0 % FS | modulator, every corner | CI |
| wrong_decisions, half-scale and tracking runs | 0 | 0 | modulator, tracking | CI |
| dc_tracking at -3/4, 0 and +1/4 FS, both ranges | 1 % FS | 0.78 % FS (one count) | tracking, tt | CI |
| power at 1.8 V, 27 C | 2.5 mW | 0.82 mW | tracking, tt | CI |
| startup | 50 us | no figure, missed | startup, every corner | CI |
| offset_pretrim, 3 sigma over 16 mismatch samples | 1.5 mV | 0.79 mV | offset, ff_hot | CI |
| offset_cm_settled | 10 mV | 4.4 mV | offset | CI |
| charge_gain_cp, change from 0 to 20 pF at X | 0.3 % | 0.37 %, missed | charge_gain, ff_hot | CI |
| charge_gain_cm_settled | 10 mV | 51 mV, missed | charge_gain, ff_hot | CI |
| phase_margin_cp20 | 55 deg | 89.0 deg | loop, ff_hot | CI |
| phase_margin_bare, transfer and hold networks | 45 deg | 73.1 deg | loop, ss_cold | CI |
| cm_phase_margin | 45 deg | 72.7 deg | loop | CI |
| booster_margin_first, every booster loop | 45 deg | 67.6 deg | loop, ff_hot | CI |
| phase_margin_second | 45 deg | 90.3 deg | loop2 | CI |
| cm_phase_margin_second | 45 deg | 85.0 deg | loop2 | CI |
| clock_gap_p1_p2, s3_s5, s4_s5, p1r_p2 (R2, R5) | 3 ns | 5.62 ns | clock_gen, ff_hot | CI |
| trim_monotonic, 8 mismatch samples a corner | rising | rising | trim_taps | CI |
| trim_step, input-referred | 85 to 115 uV | 94.2 uV (ff_hot) to 104.2 uV (ss_cold) | trim | CI |
| cal_input_shift, 4 samples a corner (R15) | 15 uV | 0.98 uV | calshift, tt | CI |
| comparator_offset, 3 sigma over 16 samples | 20 mV | 9.4 mV | comparator, ss_cold | CI |
| comparator_decision, 1 mV | 5 ns | 0.87 ns | comparator, ss_cold | CI |
| bit_delay after CLK rising (R21) | 10 ns | 7.9 ns | comparator, ss_cold | CI |
| bias currents and VCMX | design value within 15 %, 0.35 to 0.45 V | 9 % off (ibn2, ff_hot), 0.3999 V | bias | CI |

The loop bench also prints the first OTA's DC gain, 93.5 dB at ff_hot to 102.3 dB at ss_cold.
The drawn cell's own configuration, signoff/cds_integrator.toml, passed DRC, LVS, its planted
layout fault and phase_margin_cp20 in CI, and signoff/passives.toml passed its three rows at
the crossings of transistor and passive corners (hold margin, booster margin, VCMX). The model rows, the calibration rows and the logic
rows wait for their parts and stand in signoff/pending.

## Use

The project needs ngspice 45, the SKY130 kit under PDK_ROOT, Python 3 and `signoff`, the
project's sign-off tool. `signoff` judges every row of the specification from the benches in
benches/ and the configuration in signoff/dogwatch.toml. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

Two commands do all the set-up.

```
make modulator    # the transistor modulator at typical, bitstream mean against each DC input
make check        # unit tests, then signoff run on each configuration; CI runs this
```

`make check` builds a Python environment in build/venv from requirements.txt. The measurement
code is in dogwatch/ and its tests are in tests/.

## Simulation time

`make cycle-time` runs one whole-modulator run at tt (293.5 cycles from RST, high range) with
`signoff sim` on one core and prints its CPU seconds a cycle. With the extracted first
integrator such a run took 921 CPU seconds, 3.1 s a cycle, with at most three other
simulations on the 8-core machine beside it. The same run on the schematic took 2.7 s a cycle
with about five beside it, against 5.3 s a cycle for the first landing's tree and about 8 s under
CI's full load. The saving came from the design: a trim decoder of 122 in place of 264 MOSFETs
(about a third of the CPU time), plain cascodes in the second OTA (a seventh), and ngspice's
bypass option in the whole-modulator decks, judged by the wrong_decisions rows, which held at 0
in every run.

The clean-clone .ci/run took 80 minutes on 8 cores, over the 60 minute target. The twelve whole-modulator runs cost most of it, about 28 minutes each under full load
with the extracted core, in two waves of eight cores. The offset row's 48 mismatch runs come
next, then the comparator offset's 48 and the CAL row's 12 runs of two transients each.

## Open items

Everything not yet met or not yet built stands in signoff/pending with its reason, and CI prints
that list.

- On the extracted core the charge-gain change reads 0.37 % at ff_hot, over the 0.3 % row, and
  the charge-gain bench's output common modes move with the differential output by some 3 mV a
  cycle. The charge-gain change does not come from settling, and what in the drawing causes
  either is not found yet (design notes, section "Charge gain and common mode on the extracted
  core").
- The startup row gives no figure with the extracted first integrator. After the supply ramp
  the second integrator's output common mode swings between 0.88 and 1.01 V with the states and
  never stays within 50 mV of VCM in the 70 us run (design notes, section "Start-up common
  mode").
- The real-number model, the calibration logic with its flow, the d_cosim run, the second
  circuit fault and the logic fault are not built yet.
- The crossings in doc/crossings.rst were run before the last changes to the bias block, the
  comparator and the first integrator, and have not been run again.
