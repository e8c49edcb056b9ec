Design notes
============

Each entry is a failure met while building the first transistor-level cut, with its cause and
the fix now in the tree.

Reset of the first integrator
-----------------------------

The plan shorted C2 across its plates during RST. With C2 at zero volts, the first transfer after
reset makes the island follow the OTA output common mode, and charge sharing puts X near
0.59 V instead of 0.4 V, eating the input pair's tail headroom at ss_cold. RST now holds the
island-side plate of C2 at VCMX and shorts the two outputs together, so C2 starts with no
differential charge and 0.5 V of common mode, as in normal operation. The second integrator is
reset the same way. clock_gen releases RST only inside P2, so S3 never closes on a half-reset
island.

Comparator hysteresis
---------------------

The first comparator fed the StrongARM outputs straight into a NAND latch. The latch loaded the
two sides according to the last decision and gave about 5 mV of hysteresis. Inverters between the
StrongARM and a NOR latch now give both sides the same load.

Bit change inside P2
--------------------

D moved 0.5 to 1.2 ns after P2E fell, while the second integrator's reference plates (driven on
P2) were still connected. The charge was safe only because the P2E switch on the OTA side had
already opened, with under 0.5 ns to spare at ff_hot. CKC now waits for an RC delay of about
2 ns after P2E falls.

Trim DAC output resistance
--------------------------

Without decoupling, the DAC's output resistance changed how the CT switch's turn-off charge
splits, and the charge per cycle moved by up to three codes at ff_hot against an ideal source.
A 200 fF MIM capacitor on VTRIM holds the shift under half a code.

Loop probe and the CMFB
-----------------------

The switched-capacitor CMFB control node has no DC path, so a plain operating point put it at
about 0.9 V through leakage, the OTA outputs fell to 0.43 V and the loop gain read below unity.
The node is now a port of both integrators, held at its refresh level through an inductor in
the loop benches only, and the CMFB senses the feedback side so that the probe opens the
common-mode loop too.

Hold-network margin
-------------------

The first loop bench gave 28 degrees in the hold network (P2), where C2 floats and the OTA sees
only about 0.8 pF, against 60 degrees in the transfer network. Two things were at fault. The
0.5 um wide S3 and S5 formed a pole with the island near 30 MHz, inside the loop, and the light
load put the crossover at 107 MHz. S3 and S5 are now 2/0.15 and each OTA output carries a
0.6 pF MIM capacitor. The bare margin is now 50 degrees at every corner and the 20 pF margin 86
to 90 degrees.

Start of the integrator benches
-------------------------------

The first offset run gave 3 mV with no mismatch, and the charge gain with 20 pF read 6.6 % low.
Both came from the operating point, which left the CMFB control nodes near 0.9 V and the output
common mode near 0.04 V, so the first 20 cycles were still settling inside the fit window.
The benches now start the islands and CMFB nodes at their settled levels with .ic, and the
same runs give -8 uV and 0.05 %. Inductors holding those nodes through the transient were tried
first and stopped ngspice with a time step too small.

Comparator decisions under a loose time step
--------------------------------------------

A modulator run with KLU and trtol = 20 was three times faster, but a quarter of its decisions
went the wrong way: the StrongARM began to regenerate correctly and then flipped within one
large time step. The same comparator decides correctly on its own and at the default
tolerance, so every deck keeps ngspice's default truncation tolerance.

KLU in place of the default solver
----------------------------------

KLU cut a modulator run by a fifth and left its bitstream means as before. Set for every deck,
it also turned the trim DAC's DC sweep into steps from 1.2 to 2.8 mV at tt and a code 0 at
0 V at ss_cold, where the default solver gives 2.0 mV steps at every corner: the tree of off
switches leaves high-impedance nodes that KLU solved badly. KLU first stood only in the two
whole-modulator decks; the integrator benches took it later ("KLU in the integrator benches"),
and the DC sweep keeps the default solver.

Offset shift in CAL
-------------------

The first CAL bench compared three integrators, one for each pin voltage, and with mismatch
each instance drew its own offset, so the shift it printed (up to 441 uV) was the spread
between instances. The bench now holds one integrator ten cycles at each pin voltage.

Comparator decisions in the whole modulator
-------------------------------------------

The first full runs tracked DC only to within two counts, and their bitstreams looked nothing
like the ideal loop's repeating patterns. A sixth of the decisions went against the sign of
OUT2, some with 140 mV at the input. Replayed on its own with the same input and clock
waveforms, the comparator decided correctly. In the modulator, ngspice had taken 0.5 ns steps
across a regeneration with a time constant near 50 ps, and the latch settled on the wrong side.
The clock include now carries sources whose edges, 2 to 12 ns after each rising clock edge,
are breakpoints that keep the step short while the comparator decides. A 50-cycle run then
decided every cycle with the sign of OUT2, at no extra run time.

Trim DAC decoder
----------------

The first trim DAC chose its tap with a binary tree of 126 LVT transmission gates behind six
inverters. Those 264 MOSFETs never switch in a modulator run, yet they took about half of its
CPU time. Bits 1 and 0 now reach the 64 tap switches through a NAND2 predecoder, and bits 2 to 5
go through a binary tree of 30 switches. Every switch is a minimum LVT PMOS whose shared n-well
sits on TAP64, which leaves 122 MOSFETs. The taps lie between 0.836 and 0.964 V, so a PMOS with
its gate at VSS keeps at least 0.836 V of gate drive, and with the well on the top tap no
junction is forward biased and the body effect stays under 128 mV. At ss_cold the path from tap
to VTRIM is 0.33 Mohm at code 0, against 0.51 Mohm before. The trim step stayed at 100.3 uV at
tt, 108.5 uV at ss_cold and 92.6 uV at ff_hot (trim bench, schematic), and all 64 codes rise in
8 mismatch samples at each corner (trim_taps bench). A 12 us modulator transient at tt took 32
to 38 % less CPU time with the new DAC, in three pairs of plain ngspice runs made side by side.
The netlist is written by circuits/make_trim_dac.py, and a unit test checks that the two agree.

Common mode after a reset
-------------------------

The operating point leaves each switched-capacitor CMFB with whatever charge the open
capacitors happen to get, and the refresh then removes only about a quarter of the error each
cycle. In the offset bench the first integrator's output common mode read 1.56 V at cycle 0 and
was still 10 mV off at cycle 20, and under mismatch that drift reads as offset. RSTS now also
ties each CMFB control node to VBN and each output to VCM, which puts the CMFB capacitors at
their steady-state charge. At ss_cold the first integrator's output common mode still steps by
about 70 mV when the reset ends and comes back by a quarter a cycle. The benches now print the
common-mode error at the start of each window. With the windows from cycle 12 it read at most
5.0 mV on the schematic (offset at 4 samples a corner, charge_gain, calshift at 2 samples a
corner, trim) but up to 9.0 mV on the extracted core at ss_cold (offset, 2 samples), so every
integrator bench's window now starts at cycle 14.

Second OTA without boosters
---------------------------

The second OTA carried the same NMOS and PMOS cascode boosters as the first. Its errors reach
the input shaped by the first integrator's gain, so it needs no 90 dB, and the boosters cost
20 MOSFETs and four more loops to prove stable. The cascodes are now biased from two diodes of
higher current density than the cascodes, which leave 0.19 to 0.21 V across the sinks and 0.25
to 0.38 V across the sources. The loop2 bench gives 56.6 to 57.4 dB of DC gain and 90 to 101
degrees of margin at the three corners (schematic). A 12 us modulator transient at tt took 14 %
less CPU time than with the boosters, in two plain ngspice runs made side by side.

Next stages of the charge-gain bench
------------------------------------

Once the charge-gain window moved to cycles 12 to 27, the second integrators that load the
first ones ran into their rails under the ramps, and their common mode moved by 56 mV inside
the window. They are now held in reset. Their sampling capacitors still load each output exactly
as in operation, since the OTA side of CS2 sits at VCMX during P1 either way.

Floating plates of C1L in the layout
------------------------------------

In the high range the free plates of C1L float. In the first drawing their tracks ran beside AN
and the CMFB plate nodes with couplings that differed between the halves, so every switching
edge put charge onto X, and the extracted integrator read -851 uV of offset at trim code 32. ALP
and ALN now have VSS shield tracks and their trunks run between VSS trunks, and the same bench
reads -7 uV (trim bench, extracted, tt).

Loop gain negative at low frequency
-----------------------------------

The first extracted loop bench printed margins near 448 degrees. An XN track ran about 100 um
beside OUTP, and with 100 dB of gain that 1 fF made the loop gain negative below about 1 kHz,
which the margin routine read as a loop positive at DC. The virtual-ground, C2 and C3 plate
tracks now have VSS shields, and the capacitor arrays stand on the channel below them so the CT
stubs no longer run side by side. The outputs and feedback plates keep an empty track either
side, which cut the FBP to FBN coupling from 141 to 60 fF.

Charge gain and common mode on the extracted core
-------------------------------------------------

On the extracted core the wiring slows the first OTA. Its unity-gain frequency in the transfer
network fell from 64 to 36 MHz at tt, and the charge-gain change rose to 0.32 % at tt with the
0.9 pF output compensation chosen on the schematic. Since the wiring also adds margin (the hold
network reads 73 to 77 degrees extracted), the compensation is now 0.3 pF per output.

That still left the charge-gain change at 0.37 % at ff_hot, and each first integrator's output
common mode moving by about 3 mV a cycle with its differential ramp, so that the common-mode
error at the start of the charge-gain window was about 50 mV against 3 mV on the schematic.
One first integrator alone, ramping for 20 cycles at tt, showed a common mode that moved by 17 %
of the differential output. Dropping groups of couplings from a copy of the extracted netlist
found the cause: with every coupling of the CMFB control node dropped the slope stayed at 17 %,
with those of the switched-capacitor plates CSTP, CSTN, CSBP and CSBN dropped it fell to the 5 %
of the plain settling after the reset. Those four nets ran on adjacent channel tracks in name
order across the cell, and CSBP coupled 54 fF to CSTN. During P2 that is a second sensing
capacitor from OUTP to the control node, as large as CSP itself and with no partner on the
other side, so the CMFB regulated a weighted mean that counted OUTP twice.

The CMFB control node and the four plates now have a VSS shield track on either side and their
trunks run between VSS trunks. The largest coupling left on the plates is 4.7 fF, between the
two plates of one capacitor, and the slope in the same run is 3.7 %. The charge-gain bench then
reads a change of 0.059 % at tt, 0.032 % at ss_cold and 0.158 % at ff_hot, and a common-mode
error of 4.0, 8.5 and 3.5 mV at the start of its window (charge_gain bench, extracted, one run
at each corner). Before the fix a run with a 2 us clock at ff_hot read 0.297 % against 0.368 %,
so part of the old change was slow settling of an OTA whose output common mode sat 30 to 75 mV
above VCM.

Start-up common mode
--------------------

The first clean-clone run with the extracted first integrator gave no start-up figure at any
corner, because the second integrator's output common mode stayed 50 to 110 mV above VCM.
Runs at tt with more nodes saved showed why. Alone, with its inputs at VCM, the second
integrator settles 10 mV above VCM, which is its CMFB control voltage less VBN2. In the
modulator it sat 62 mV above, and with the comparator replaced by ideal sources that toggle D
it sat 22 mV above. In one run each decision lifted OUT2's common mode by about 20 mV
within 12 ns of the clock edge, and with 0.1 pF from each output to the control node, against
about 0.5 pF of gate on it, the CMFB pulled too little of that back before P2.

Each was one start-up run at tt with the extracted first integrator, reading the second
integrator's output common mode late in P1 after 60 us and the time after the ramp from which
both common modes stay within 50 mV of VCM.

.. list-table::
   :header-rows: 1

   * - Second integrator
     - Common mode
     - Within 50 mV after
   * - As built, CSP 25 fF, CC 0.1 pF
     - 0.961 V
     - 59.5 us
   * - CSP 53 fF
     - 0.953 V
     - 59.5 us
   * - Comparator pair halved to 4/0.3
     - 0.953 V
     - 59.5 us
   * - All 28 sink units on the CMFB
     - 0.968 V
     - 60.0 us
   * - CSP 53 fF, CC 0.3 pF
     - 0.925 V
     - 39.5 us
   * - CSP 53 fF, CC 0.4 pF
     - 0.921 V
     - 36.5 us
   * - CSP 53 fF, CC 0.3 pF, comparator pair 4/0.3
     - 0.923 V
     - 21.5 us

The second integrator now has CC of 0.3 pF and CSP of 53 fF a side, which keeps its margins
at 89.7 to 103.5 degrees and its common-mode margins at 80.8 to 84.5 degrees (loop2 bench,
schematic). The comparator keeps its 8/0.3 pair. The 4/0.3 pair gave the best start-up in
the table, but its offset row would need the comparator's mismatch runs again, which we have
not made. In the clean-clone run of d1cd71d the start-up bench then read 38.3 us at tt,
but at ss_cold and ff_hot both common modes came within 50 mV of VCM for good only 59.5 us
after the ramp, too late in the 70 us record for a figure. In one run of the chosen variant
at each of those corners, made before, the first integrator's common mode sat 35 to 70 mV
below VCM at ss_cold, and at ff_hot the second integrator's still reached 63 mV above it on
some decisions.

Part of the first integrator's offset is static. With its outputs held at VCM, its inputs at
0.4 V and the CMFB control node swept, the first OTA balances at 14.7 mV below VBN1 at tt,
19.6 mV at ss_cold and 11.2 mV at ff_hot (a DC sweep of the schematic OTA), and its output
common mode settles that far below VCM. Our guess is that its PMOS sources, with 0.25 to 0.31
V across them, deliver less than the bias diode's density predicts, which has not been
checked. VBN1 also sets the PMOS booster tails, so moving it was not tried in this round, and
the row stays in signoff/pending.

Evenly spaced time-step guide
-----------------------------

The eleven 0.1 ns guide pulses put 44 breakpoints into the first 12.4 ns of every cycle, and
with them about 240 of the 370 time points of a whole-modulator cycle. One PWL source with a
corner every 0.5 ns from 2 to 12 ns took 34 % less CPU time in a 30 us modulator run at tt
made beside the pulsed one, with the same bits and no wrong decision. In the next full run, at
ff_hot in the high range, one decision at 44 us went low with OUT2 at +8.3 mV, and the step
across the CKC edge there was 0.12 ns. A corner every 0.25 ns saved 2 %, and dropping the
pulses at 2, 11 and 12 ns, outside the CKC edges of the three corners (3.8 to 7.9 ns), saved 2
to 10 % in 46 us runs at ff_hot and ss_cold. Neither was worth a new risk to the decisions, so
the eleven pulses stay.

Systematic offset of the extracted core
---------------------------------------

At the crossings the nominal offset of the extracted first integrator read 148 to 306 uV,
against 23 uV or less on the schematic. One nominal run of the offset bench at tt read 203 uV
with the extracted netlist and 26 uV with every coupling between two signal nets dropped from
a copy of it. Dropping only the couplings of the floating plates of C1L, ALP and ALN, left
17 uV, while dropping those of C1's plates, the trim plates, the CMFB nets, the outputs or
the OTA's inner nodes left 196 to 240 uV. ALP and ALN float in the high range, so any charge
a switching edge puts on them goes through C1L to the virtual ground. Their couplings to P1,
P1B, GIN and GINB differ between the halves by 0.1 to 0.35 fF, with their VSS shields in
place. The offset is well inside the 1.5 mV row and the trim's span, and it was left in place
on the reasoning that the start-up search removes it. That holds only where CAL sees the same
offset, and it did not (next entry).

Offset seen in CAL
------------------

The start-up search nulls the offset that the first integrator shows with CAL high, and the
pins see the one with CAL low. On the extracted core the two differed by 419 uV at tt in the
high range (offset bench, no mismatch, plain ngspice on a copy of its run: -21.4 uV with CAL
low, -440.2 uV with CAL high), where the schematic core differs by about 1 uV. CAL chose which
gate lines switched. GIN and GINB put the pins on the input plates outside CAL, GCAL and GCALB
put VCM there in CAL, each in one mode only. In the high range the floating plates of C1L
couple to those lines unequally between the halves (GCAL 0.05 fF, GIN 0.03 fF in the
extraction), and each edge's charge reaches the virtual ground through C1L. At a 1.8 V swing
into 0.2 pF every 0.01 fF of difference is about 90 uV at the input, so each mode kept a
systematic offset of its own. No bench compared the two: the CAL bench holds CAL high in both
of its runs (R15), and the model took its offset from a CAL-low run for both modes.

The mode select now stands ahead of the sampling switches. Static LVT transmission gates put
the pins (CAL low) or VCM (CAL high) on SELP and SELN, and the input switches sample those
nodes on P1 and P1B in both modes, so the same gate lines switch in both modes and only the
static CAL and CALB tell them apart. The GIN, GCAL and GCALL gates and the four CAL switches
are gone. Before the redraw, the same copy of the old extracted netlist with the select added
and the input gates made independent of CAL read -26.4 uV with CAL low and -21.1 uV with CAL
high.

Two other cures were weighed on paper and not built. Holding ALP and ALN at VCM in the high
range gives each held plate a kT/C sample in both phases, 4kT/C1 a cycle at the input, as
much as the C1 plates themselves (18.0 uV at tt in the high range), which would take the
estimate from 39.5 to about 43.4 uV and sndr_high at tt below 78 dB. Matching the couplings
would have to hold the lines of both modes within about 0.01 fF of each other on both halves
in the extraction.

Two things make the offset bench's figures coarse at ff_hot, and the new bench avoids both:

- At the default reltol the state step of each pair of cycles scattered by about 100 uV at
  ff_hot (the copy with the select added, CAL low, 23 pairs from cycle 10: mean -131 uV,
  median -97 uV, standard deviation 103 uV), since a floating island keeps whatever charge
  error each Newton solution leaves. With reltol at 3e-4, 2e-4 and 1e-4 the same deck read
  -180, -172 and -170 uV, with standard deviations of 3.4, 0.5 and 0.3 uV over 11, 11 and
  23 pairs, and 1.8, 2.3 and 3.1 times the time points a cycle.
- Its load integrator runs free. In a 100-cycle run at tt, single pairs after cycle 60 read 60
  to 160 uV away from the -28 uV of the others, and we did not find why.

The calcode bench and the model's offset run therefore use reltol 2e-4 and hold their next
stage in reset, as the model's block runs do. In the bench's first cut, with 16-cycle
segments, the pair steps of the CAL-high segment at ff_hot in the high range went from 263.7
to 259.7 uV over the first ten cycles after RST and then held within 1 uV. The offset bench
itself is unchanged.

CAL's falling edge itself couples once into ALP and ALN. It leaves a one-time step in the state
(about 1 mV at the input for one pair of cycles at ff_hot in the high range) and moves no
offset, so each segment's window starts after it.

Common mode after the input select
----------------------------------

The first clean-clone run with the input select read first_cm_vcm at 10.3 to 11.2 mV at
ss_cold in the low range and at ff_hot in both ranges, where the worst had been 9.8 mV. The
output common mode stood 1 to 7 mV above VCM on average at the ends of the phases and moved a
further 4 to 5 mV with the bit pattern. Short copies of the modulator deck at ff_hot in the high
range (60 counted cycles, plain ngspice, mean and largest value at the ends of P1) showed where
the 2.5 mV came from:

.. list-table::
   :header-rows: 1

   * - Core
     - End of P1, mean / largest, mV
     - End of P2, mean / largest, mV
   * - old core
     - 3.74 / 9.10
     - 1.82 / 4.59
   * - new core
     - 6.24 / 10.50
     - 3.95 / 6.19
   * - new core, input switches on a NAND and inverter as before
     - 6.11 / 9.39
     - 3.72 / 5.57
   * - new core, the CMFB control node's couplings to P1, P2 and P2B moved to VSS
     - 6.56 / 10.99
     - 4.07 / 5.72
   * - new core with 0.19 fF from P1 to the CMFB control node
     - 3.77 / 7.60
     - 3.10 / 5.54

On the old core the GIN and GCAL lines coupled 0.19 fF each into the CMFB control node, and
GIN rose with every P1 outside CAL. That charge lowered the common mode during P1 by about its
own value over CC, and the row had been met by that accident of routing. The common mode's
offset in operation comes from elsewhere, since removing the new core's clock couplings to the
node moved it by only 0.3 mV.

The replica's sink is now 1.9 % narrower than 3/28 of the OTA's, so VBAL1 sits a few mV above
the DC balance and the outputs come back toward VCM in operation. In the same copies a sink
1.7 % narrower moved the means to 2.60 and 0.21 mV (largest 7.49 mV), and 3.4 % narrower to
-1.71 and -3.86 mV. The modulator bench with this sink, the merged netlist of "CI time after
the input select" and the model's own offsets run, at the three corners in both ranges through
`signoff sim`, read first_cm_vcm at 5.2 to 9.0 mV (worst at ff_hot, high range).

Model agreement at one count
----------------------------

The same run read model_agreement at 1.56 % FS at ff_hot in the low range, two counts, while
model_dc_agreement, free of count steps, read 0.023 % FS there. One count of the 256 is
0.78 % FS, and replays of the model with that run's parameters moved its count by one for
some 15 uV of offset1. The first block run reads offset1 from two pairs of cycles at the default
reltol, and at ff_hot that read 91 uV above the offset run at reltol 2e-4 in the high range
and 57 uV above it in the low range. Replayed against the same transistor bits with the offset run's offset1, every corner
and range came within one count. The modulator bench now takes offset1 from the offset run,
as the calibration bench does. Its runs at the three corners in both ranges through `signoff
sim`, on the merged netlist, read model_agreement at one count or none (0.78 % FS at worst) and
model_dc_agreement at 0.022 % FS.

Noise of the first integrator
-----------------------------

The first noise estimate of the spectrum bench, on the extracted first integrator in the high
range, read 64.0 uV rms in 1.95 kHz at tt and 76.3 uV at ff_hot (clean-clone run of 134e3b6),
and the model's SNDR came out at 74.1 and 72.4 dB against the 78 dB row. Its first OTA term
alone was 51.1 uV at tt. Three things were wrong before any sizing could be judged: how the
estimate counted the switch events, the operating point of its decks, and the OTA itself. The
first two are the entries "Charge count of the noise estimate" and "Operating point of the
noise decks" below; this entry records the OTA.

The folding sinks (152/1, weak inversion at gm/I near 16) gave twice the input pair's noise
power, the NMOS boosters and cascodes as much again through the folding node's capacitance, and
the 0.3 pF output loads let the loop's noise band reach far past what settling needs. Each
attempt below keeps the specification's capacitors and the plan's topology. Figures are the
estimate in uV rms in 1.95 kHz, input-referred, on the schematic core with the charge-count
estimate (plates at their kT/C bound), and the model's SNDR from the spectrum bench on the
schematic (`signoff sim ... --schematic`, one run each, in scratch trees that differed only as
listed).

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
   * - before
     - 1ac8e9a: sinks 152/1 at 190 uA, pair 100/0.5 LVT in 25 um fingers, tail 28 units of
       16/2, NMOS boosters 5 uA tails with 4/1 inputs, 0.3 pF output loads
   * - 1, n
     - sinks 40/2 in strong inversion (0.26 V of saturation voltage at tt), pair 150/0.35 in
       6.25 um fingers, NMOS boosters 40 uA tails with 16/1 inputs and 0.3 pF on their outputs,
       the folding node at 0.42 V (VRN1) so the pair stays saturated at ff_hot; load and tail as
       before
   * - 2, load
     - attempt 1 with 1.8 pF output loads (30 um MIM)
   * - 3, load with gm in step
     - attempt 1 with 3.2 pF output loads (40 um MIM), the tail at 56 units (475 uA) and the
       sinks at 50/2, so the transfer network still settles with 20 pF on X

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt high: total, OTA, S3, S5
     - tt low
     - ff_hot high
     - ff_hot low
     - SNDR high, tt / ff_hot
     - SNDR low, tt / ff_hot
   * - before
     - 60.2, 51.8, 10.8, 12.1
     - 35.7, 30.8, 5.6, 6.3
     - 76.8, 67.2, 14.4, 15.5
     - 45.1, 39.6, 7.5, 8.1
     - 74.53 at tt, extracted
     - 73.69 at tt, extracted
   * - 1
     - 43.8, 31.5, 10.5, 11.9
     - 25.9, 18.7, 5.5, 6.2
     - 57.3, 43.8, 14.2, 15.3
     - 33.7, 26.0, 7.4, 8.0
     - 77.33 / 74.87
     - 75.85 / 73.42
   * - 2
     - 37.5, 20.7, 12.0, 12.8
     - 22.3, 12.8, 6.4, 6.8
     - 48.1, 29.4, 16.1, 16.5
     - 28.5, 17.9, 8.5, 8.7
     - 78.68 / 76.34
     - 77.13 / 74.93
   * - 3
     - 36.0, 16.8, 12.9, 13.4
     - 21.3, 10.3, 6.8, 7.1
     - 46.0, 24.7, 17.0, 17.3
     - 27.0, 15.0, 9.0, 9.1
     - 78.99 / 76.77
     - 77.56 / 75.36

The plates (C1 and CR, and C1L in the low range, at kT/C) and CT give 25.8 uV at tt and 30.2 uV
at ff_hot in the high range, 15.7 and 18.4 uV in the low range, the same in every attempt. The
"before" row is the charge-count estimate of 1ac8e9a before its decks' operating point was
corrected.

.. list-table::
   :header-rows: 1

   * - Attempt
     - OTA at tt, high: pair, sinks, cascodes, sources, boosters, CMFB
     - DC gain tt / ss_cold / ff_hot, dB
     - least margins: bare, cp20, CM, boosters, deg
     - charge_gain_cp tt / ff_hot, %
     - power at tt, mW
   * - before
     - 15.4, 39.2, 16.9, 10.3, 22.7, 2.1
     - 100.3 at tt
     - 73.1, 89.0, 74.6, 68.4
     - 0.059 / 0.158
     - 0.82
   * - 1
     - 13.9, 22.3, 11.5, 9.2, 9.0, 2.1
     - 97.7 / 102.0 / 90.4
     - 56.9, 89.0, 76.1, 65.2
     - 0.068 / 0.146
     - 0.94
   * - 2
     - 9.4, 15.3, 4.6, 5.9, 6.9, 0.7
     - 97.7 / 102.0 / 90.4
     - 67.5, 89.0, 80.9, 64.2
     - 0.163 / 0.395, missed
     - 0.94
   * - 3
     - 8.2, 11.7, 3.4, 4.1, 7.0, 0.9
     - 98.4 / 103.2 / 91.3
     - 64.4, 87.8, 82.4, 61.7
     - 0.068 / 0.173
     - 1.37

Margins and DC gain are from the loop bench at tt, ss_cold and ff_hot, charge_gain_cp from the
charge-gain bench at tt and ff_hot and power from one tracking run at tt (a quarter of full
scale, low range), all on the schematic. The "before" row's loop, charge-gain and power figures
are the extracted core's in the clean-clone run of 60ad00e.

What each attempt taught:

- Attempt 1 took the sinks' share from 39 to 22 uV and the boosters' from 23 to 9 uV, but with
  0.3 pF loads the OTA still read 31 uV: n fell, yet the loop's noise band stayed wide.
- Attempt 2 met both rows at tt on the schematic, but 1.8 pF slowed the transfer network with
  20 pF on X, and charge_gain_cp read 0.395 % at ff_hot against 0.3 %.
- Attempt 3 raised the tail with the load. The OTA term fell to 16.8 uV at tt, settling held
  (0.173 % at ff_hot), and the modulator drew 1.37 mW at tt, inside the 2.0 mW that leaves 20 %
  of the 2.5 mW row.

Attempt 3 is the design. Drawn and extracted, with C_X at 784 fF against 608 fF on the
schematic at tt, it reads in the clean-clone run of 5bc8673 (model, noise estimated):

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Total, uV
     - OTA, S3, S5, uV
     - Floor, uV
     - SNDR, dB
   * - tt, high
     - 39.5
     - 18.9, 16.2, 16.5
     - 36.1
     - 78.13, met
   * - ss_cold, high
     - 30.5
     - 12.9, 12.4, 12.3
     - not computed
     - 80.55, met
   * - ff_hot, high
     - 49.9
     - 27.2, 20.5, 20.4
     - 43.6
     - 76.04, missed
   * - tt, low
     - 22.3
     - 10.7, 8.2, 8.4
     - 20.8
     - 77.12, met
   * - ss_cold, low
     - 17.3
     - 7.3, 6.2, 6.2
     - not computed
     - 79.41, met
   * - ff_hot, low
     - 28.1
     - 15.2, 10.4, 10.4
     - 25.0
     - 75.04, missed

The extracted core reads 3.5 uV more than the schematic at tt, seven tenths of it in the S3 and S5
events, which grow with the routing's capacitance to ground on X. At ff_hot both ranges stay
above their floor, and sndr_high and sndr_low stand in signoff/pending with these figures.
Findings along the way:

- Input pair in 25 um fingers: the resistors of the model's body network gave as much noise as
  the channel (7.4 against 7.5 uV a device at tt). Fingers of 6.25 um bring them to half the
  channel's; 3.75 um fingers gave a little less again but 12 fF more on X.
- Folding node at 0.5 V: the sinks had headroom, but at ff_hot the pair's tail node sits at
  0.67 V and the pair went into triode (0.15 V across it), and the DC gain fell to 77 dB. VRN1 at
  0.42 V keeps both saturated at every corner, with the sinks at 40 to 50 um wide.
- NMOS boosters: their noise reaches the output through the folding node's conductance and
  capacitance, and the short pair raises the conductance (gds 0.22 mS at tt). Tails of 40 uA,
  16/1 inputs and 0.3 pF on their outputs took the group from 23 to 9 uV in attempt 1. A 1/4
  mirror in the booster left the folding node 0.11 V above VRN1 at ff_hot and was dropped for
  the 2/2 mirror.
- Cascodes of 10/0.5: an eighth of the NMOS cascode's gate capacitance on the folding node,
  but the boosters' noise then doubled (a scratch run at tt with the earlier estimate); the
  cascode's gate had been the booster's only load. The 40/1 cascodes stay.

Charge count of the noise estimate
----------------------------------

The estimate used to multiply each source's noise at X by C_X measured at 1 MHz. Above about
100 MHz the plates float behind their own switches and the island holds less: for S3's noise
the ratio of charge to X voltage was 278 fF at 1 GHz against 598 fF at 1 MHz (schematic, tt).
The switch events therefore read 24 uV against 10.8 uV, and R26's observation that they stood
40 % above kT times the series capacitance of C_X and C2 and fell as C_X grew came from this
count, not from the loop. Since S3 and S5 open before any plate switch moves, the state changes
by the charge they leave on P and R. The estimate now runs .noise of that charge, a noiseless
source summing every capacitor on the node (the extracted node P carries 153 fF besides C2),
with the same two-sample weighting, and divides by C_in. Known networks, run through the same
functions as pytest cases, agree within 0.3 %: a switch between two capacitors gives kT Cs, a
plate behind its own switch splits kT Cs between the two resistors, a plate switch into an
ideal virtual ground gives kT C1, a one-pole transconductor in a capacitive loop gives its
closed form, and a plate switch into a one-pole integrator matches an independent numpy
solution.

Counted by the same charge, the plate switches give 10 to 14 uV against 25.8 uV of kT/C at tt in
the high range, since the loop is slower than a plate's RC and C2 takes only part of the
plate's noise. The total keeps the kT/C of the plates, the ideal virtual ground's upper bound,
and prints the total by charge beside it. Neither has been checked against a transient noise
run, which ngspice cannot make of device noise. The two-sample variance is now integrated with
linear amplitudes throughout and cannot cancel below zero; a 1/f^2 closed form agrees to 0.4 %
where the old integration read 2.6 times high.

A probe of C2's MIM alone was tried first. On the extracted core it read the OTA 9 % high and
S3 20 % low, because of the node's other 153 fF, and was dropped.

The estimate also prints the OTA's share by device group (input pair, sinks, cascodes, PMOS
sources, tail, boosters, CMFB), each device placed by its nets so that the flat extracted core
splits as the schematic does, and on the extracted core it prints the schematic's C_X beside
the extracted one.

Operating point of the noise decks
----------------------------------

The noise decks held both outputs at VCM and the CMFB control at VBN1 through inductors. VBN1
sat 15 mV of gate above the OTA's balance at tt, so the sinks carried 203 uA where the OTA gives
them 160 uA, the NMOS cascodes 85 uA instead of 42 uA, and the inductors on the outputs carried
the difference. Held that way, the first OTA read 56.3 uV at tt where its balanced operating
point reads 52.6 uV (schematic, earlier estimate), and any sink resized away from VBN1's unit
was left far from its current. Both decks now search the control level by bisection, 24
operating points between 0.3 and 1.5 V, until the outputs' inductors carry less than 0.1 uA,
and the estimate fails if they carry more. The drawn core's loop bench, which has no bias
block, finds its control level the same way.

Logic bridges in the d_cosim run
--------------------------------

The first d_cosim run took about 6.8 CPU seconds a modulator cycle. ngspice cuts trtol to 1
as soon as XSPICE devices are in a deck, which in a small test gave half as many time points
again. The deck sets xtrtol=7, which keeps the default trtol, since the step guides keep the
comparator's decisions as in the modulator runs.

Time-step guides in the integrator benches
------------------------------------------

The eleven guide pulses were in benches/clock.inc, so the offset, charge-gain, trim and CAL
benches carried them too, though no comparator decides there. A first-integrator cycle cost
about three times the CPU time with them. They now sit in benches/steps.inc, which the
modulator, start-up, comparator and d_cosim decks include. At ss_cold the trim bench read a
step of 103.75 uV and a common-mode error of 8.37 mV without them, against 103.76 uV and 8.4
mV in the clean-clone run of d1cd71d with them. The CAL bench lost them too in the clean-clone
run of 19178f9, and its shift, the difference of two runs with different step sequences, read
up to 92.9 uV (ff_hot, sample 2) against 0.30 uV with them, so it includes them again.

Model agreement on the 256-cycle mean
-------------------------------------

In the clean-clone run of 19178f9 the model and the transistors agreed on the half-scale
bitstream mean within one count at five corners and ranges, and missed by two counts (1.56 %
FS) at ss_cold in the low range, the case of review finding R9. Their DC errors free of count
steps agreed within 0.04 % FS in all six. The bitstreams themselves part early, so the count
each lands on is left to chance. With both started from RST, the first differing bit came at
cycle 0 to 47 of the 288. The comparator decides on OUT2 within 0.06 mV of zero while RST
holds the second integrator, so the first bit after RST is set by the comparator's own
threshold, which the block run resolves only to 0.25 mV. Three variants were run on that
run's records, each with the model's parameters from its block runs:

====================================================================  ===================  ==================
model variant                                                         first differing bit  ss_cold, low range
====================================================================  ===================  ==================
as built                                                              0 to 47              1.56 % FS
first bit after RST set as the transistors made it                    4 to 79              1.56 % FS
as above, with OUT1's static offset at the second integrator's input  4 to 167             0.78 % FS
====================================================================  ===================  ==================

The last two take something from the transistor run and only show the cause; neither is in
the bench, where the model's parameters come from block runs alone. A two-count difference
needs no fault in either; two loops whose DC errors differ by 0.03 % FS can land one count
either side of the input. The row stands in signoff/pending.

KLU in the integrator benches
-----------------------------

An offset run spends about 95 % of its CPU time in the transient, 2 to 3 % in the operating
point and under 2 s loading the kit. A first-integrator cycle takes 160 to 180 accepted time
points and about 48 rejected ones. Of the accepted points, about 60 fall in the 50 ns after P1
starts, 54 in the 50 ns after P2 starts and 18 around the bit change before P1 (offset bench
only). The other 39 sit at the 20 ns step limit. Device loading takes 60 % of the transient,
and the default solver's factor and solve take 35 %.

The offset, charge-gain and trim benches now use KLU. They keep their time points within 2 %
and print the same figures as with the default solver. In the offset bench the largest shift
was 0.11 uV of offset and 0.008 mV of common-mode error (4 samples at tt, 2 at ss_cold and
ff_hot). That is well under the 2 to 6 uV and 0.3 to 0.4 mV that the same runs move between
20 ns and 10 ns step limits. The charge-gain and trim figures agreed to six digits at every
corner run. The trim DAC's tree of off switches, which KLU mis-solved in a DC sweep, gives the
same offset at every code in this transient at all three corners.

===========  =======  ======================  ===========  ======
bench        corner   CPU s, default solver   CPU s, KLU   change
===========  =======  ======================  ===========  ======
offset       tt       47.8, 52.7              33.3, 35.8   -31 %
offset       ss_cold  44.4, 47.3              32.7, 31.0   -30 %
charge gain  tt       240                     141          -41 %
charge gain  ss_cold  190                     104          -45 %
trim         tt       115                     73           -36 %
trim         ss_cold  99                      72           -27 %
trim         ff_hot   96                      63           -34 %
===========  =======  ======================  ===========  ======

Each pair ran side by side under the same load. The offset rows are two samples each.

The windows stay where they are. At ss_cold a window from cycle 13 would have read 11.1 mV of
common-mode error in the offset bench, against 8.1 mV from cycle 14.

In the clean-clone runs of 134e3b6 and of the tree with KLU, 43 of the 48 offset samples read
within 3 uV of each other (the median moved 0.001 uV), but five moved by 8 to 37 uV, the most
at ff_hot sample 5 (198.2 against 234.8 uV), where the common-mode error moved from 3.31 to
2.08 mV. Rerunning that sample's deck by hand with signoff's own settings and a 10 ns step
limit read 113.8 uV with the default solver and 150.0 uV with KLU, and sample 10 read 402.1 and
432.5 uV with KLU at 20 and 10 ns. At ff_hot, then, a single sample's offset resolves only to
tens of uV and its common-mode error to about 1.5 mV, and the solver's moves lie inside that.
offset_pretrim, the 3-sigma figure over 16 samples, read 850.5 and 843.2 uV in the two runs.

Ends of the integrator runs
---------------------------

The offset and trim runs went on to 29 and 52 us, half a cycle past the last state they read,
late in P1 of cycles 28 and 51. They now end with that P1, at 28.5 and 51.5 us. This saves
about 90 of 5,240 accepted points in an offset run and leaves every figure as it was. The
charge-gain run keeps its 30 us, since it reads the virtual-ground error 20 ns before P2 of
cycle 29 ends.

Step limit and solver settings in the integrator benches
--------------------------------------------------------

About a fifth of the accepted points sit at the 20 ns step limit, so we tried larger limits
and two other settings in the offset bench at tt, 2 samples. We measured the resolution by
running 10 ns against 20 ns. That moved the offset by 6.3 and 2.4 uV and the common-mode error
by 0.39 and 0.31 mV.

============  ===============  =============  =============  ===========  =======
setting       accepted points  offset, uV     cm error, mV   CPU s        solver
============  ===============  =============  =============  ===========  =======
20 ns, kept   5,150 / 5,200    205.5 / 178.1  4.70 / 2.15    32.3 / 34.9  KLU
10 ns         6,446 / 6,521    199.3 / 175.8  4.32 / 2.45    51.6 / 60.7  default
40 ns         4,613 / 4,660    186.3 / 176.7  4.65 / 2.89    32.1 / 33.3  KLU
100 ns        4,432 / 4,489    197.2 / 159.6  4.14 / 4.17    44.2 / 46.0  default
method=gear   7,683 / 7,966    162.1 / 150.2  4.22 / 3.06    53.8 / 59.8  KLU
itl4=30       5,150 / 5,200    205.5 / 178.1  4.70 / 2.15    34.6 / 33.9  KLU
============  ===============  =============  =============  ===========  =======

The solver moves neither figure, so the rows compare across it. The 10 and 100 ns runs went
on to 29 us, half a cycle longer. Rows with different solvers did not run side by side, so
their CPU seconds do not compare.

The 40 and 100 ns limits moved the offset by up to 19 uV and the common-mode error by up to
2.0 mV, beyond the resolution, and 40 ns saved no CPU time, so the limit stays at 20 ns. Gear
integration took half as many points again and moved the offsets by about 40 uV. itl4=30 gave
the same points and iterations, so the rejected points are rejected for truncation error, not
for Newton failures. Neither setting was kept.

Cost of the model benches
-------------------------

One calibration run at tt in the high range took 87 CPU seconds and one spectrum run 82, each
run through signoff sim beside other simulations. The block runs take three
quarters of it. The split of one calibration run, from the cpu figures of blocks.log and
noise.log and Verilator's own count:

======================================  ===========  ===============================
part                                    CPU seconds  time points
======================================  ===========  ===============================
first integrator block run, 26.5 us     38           4,699, 177 a cycle
second integrator block run, 23 us      11           3,847, 167 a cycle
comparator block run, five trials       13           about 1,240 a 1.05 us trial
trim DAC DC sweep                       0.8          64 codes
noise estimate, three runs              3.8          200 frequencies a network
Verilator build                         8
calibration model, 2 x 4.2 M cycles     7.5
spectrum model, 550,000 cycles          0.9
signoff and Python                      about 5
======================================  ===========  ===============================

In the first integrator's run two thirds of the time points fall within 50 ns after a clock
edge, and the 20 ns step limit sets most of the rest. Each ngspice run also spends 1 to 4 s
reading and expanding the kit's models and the cells. The first and second block runs end
50 ns after their last state is read, and save only the two outputs they read.

Step limits and tolerances of the integrator block runs
-------------------------------------------------------

We took each block figure's resolution as its largest move when the run was made tighter, with
reltol at 5e-4 or the step limit at 10 ns, at tt in the high range. Cheaper settings were then
judged against it:

======================  =================  ===============  ======================================
run                     CPU                figure           move against its resolution
======================  =================  ===============  ======================================
first, 50 ns limit      12 % fewer points  reference_gain   9.8e-5 against 3.9e-5
first, trtol 14         27 % less          input_gain       1.1e-4 against 3.7e-6
first, bypass           28 % less          trim_step_uv     1.32 against 0.06 uV
first, gear             43 % more          offset1_uv       -37 against 34 uV, and dearer
first, no KLU           45 % more          all              none, but dearer
second, 50 ns limit     21 % less          leak2            6.3e-5 against 4.6e-5
second, trtol 14        38 % less          settling2        1.1e-3 against 4.4e-4
======================  =================  ===============  ======================================

Every cheaper setting moved a figure past its resolution, so the decks keep their settings.
The resolutions themselves are coarse. offset1_uv read 221 uV at the default reltol, 187 uV at
5e-4 and 184 uV with gear, and the second integrator's fit residual fell from 5.6e-5 to 1.2e-6
at 5e-4, so at the default tolerances the late shares and offsets are partly numerical. Run
through the calibration model, the parameters of the tighter first runs moved residual_uv from
28.2 to 31.1 and 26.2 uV, and code_distance stayed 0.

Comparator block run with KLU
-----------------------------

The comparator's block run now uses KLU and a 50 ns step limit, where the default solver and
the 10 ns limit that the tran step implied ran before. Three pairs of runs side by side at tt
took 12.2 CPU seconds in place of 13.1, with 28,790 in place of 29,469 Newton iterations. Every
trial decided as before at tt, ss_cold and ff_hot. With the search taken to 1/32 mV, both
decks found the same thresholds at tt (0.016 mV after a low decision, 0 after a high one). The
model's parameter files came out the same at all three corners.

Model code at -O2
-----------------

Verilator builds its C++ at -Os. With OPT_FAST=-O2 the model's own code took 2.7 CPU seconds
for each calibration sign in place of 3.7, and the build 8.3 s in place of 8.0, in three
builds and runs of each side by side. Every model output, the calibration counts and the
spectrum bench's records, came out byte for byte the same. The run-time library at -O2 made
the build 1.3 s longer for another 0.5 s off each sign, so it stays at -Os. At -O0 the
library built 2 s faster and ran five times slower. The build stays on one job and the model
on one thread.

Time-step guides on the CKC edge
--------------------------------

The eleven guide pulses cover 2 to 12.4 ns after every rising clock edge, so that CKC rises
among them at any corner. At one corner, though, CKC rises at one point of the cycle: 5.50 ns
at tt, 7.84 ns at ss_cold and 4.29 ns at ff_hot. In 30 us modulator runs at tt the pulses made
370 accepted time points and 1,677 Newton iterations a cycle, against 170 and 1,105 with no
guides at all, where five of 25 decisions went the wrong way and the step across the CKC edge
was 0.5 ns.

The modulator deck now runs two cycles with all eleven pulses, finds where CKC crosses half the
supply in the second, and keeps four pulses for the record: 2.1 and 1.1 ns before that point,
while the clock generator's last RC delay times the edge, 0.2 ns before it and 0.8 ns after it,
while the latch settles. `alter` moves the other seven past the end of the record. The tracking
and modulator benches share the deck.

=======  ===============================  ==========================  ========================
corner   Newton iterations, 30 us run     step across CKC, 30 us run  same, 293.5 us runs
=======  ===============================  ==========================  ========================
tt       50,302 (eleven), 43,346 (four)   0.007 (eleven), 0.045       median 0.046, max 0.127
ss_cold  48,634 (eleven), 42,677 (four)   0.12 (eleven), 0.067        median 0.067, max 0.152
ff_hot   42,543 (four)                    0.043                       median 0.043, max 0.071
=======  ===============================  ==========================  ========================

Steps are in ns, and the four-pulse runs include their two-cycle run, about 3,700 iterations,
which a full run spends once. In a tenth of the cycles at ss_cold, and in fewer at tt, CKC rose
up to 0.5 ns earlier than in the others, which the eleven pulses never showed, so the edge's
timing is partly numerical once the steps before it grow. The step across those early edges
was 0.12 to 0.15 ns, the same as across every edge at ss_cold with the eleven pulses. Four or
five pulses at the whole nanoseconds around the edge, or a first pulse 3.1 ns before it, gave
the same early edges at ss_cold.

The first placement failed. Its two-cycle run had only three 50 ps pulses and a latch pulse,
placed for tt, and found the edge at 5.46 ns where it lies at 5.50. The record kept those four
pulses from 0.25 ns before that point, and in a full run at tt CKC rose as early as 4.93 ns in a
few cycles, outside the pulses, with steps of up to 0.59 ns across it, and two decisions went
the wrong way. The two-cycle run now has all eleven pulses, and the record keeps pulses over the
RC delay before the edge.

The six modulator runs (three corners, both ranges) and the six tracking runs at tt made no
wrong decision. The bitstreams part from those of the eleven pulses within the first cycles
after RST, as any change of step does, so the 256-cycle means land a count either way and the
transistor DC error free of count steps moves with the pattern. At tt in the high range it read
0.104 % FS with the eleven pulses, 0.132 with the failed placement and 0.159 with the four
pulses, so it resolves to about 0.05 % FS. The model's is 0.134 % FS there, and
model_dc_agreement read 0.030, 0.002 and 0.025 % FS in those runs. One count of the mean and
0.05 % FS of the DC error are the resolutions we judge these figures by.

Search trials and step limits of the comparator bench
-----------------------------------------------------

One comparator run at tt spent 97 % of its 40 CPU seconds in its 15 transients. Reading the
models took 1.0 s and the operating points 0.3 s. The search after a high decision ended in a
0.06 mV bin, finer than the 0.16 mV floor at reltol 1e-4, so it now makes 4 trials in place of
6 and ends in a 0.25 mV bin. Each trial now ends 25 ns after the second clock edge in place of
50 ns, which left every figure unchanged at tt. The last run limits its step to 10 ns in place
of 1 ns. Its timings stay within 0.011 ns of a run limited to 0.1 ns at all three corners, as
they did before.

A run now takes 32 CPU seconds in place of 40 (tt sample 1, both run at the same time). Over
the nominal run and two samples at each corner, the thresholds moved by 0.094 mV at most and
the times by 0.008 ns. Against searches of 12 and 10 trials the threshold after a high
decision reads within 0.078 mV, where it read within 0.016 mV, and the hysteresis, which lies
near zero, now reads 0.125 mV at least in place of 0.031 mV, against its row's 1 mV.

Comparator bench without the step guides
----------------------------------------

Without the guides a comparator run cost about a tenth less. Searches with 0.02 mV bins showed
the thresholds moved by 0.02 mV at most at tt and ss_cold sample 1. At ff_hot sample 1 both
thresholds moved by 0.12 mV in opposite directions, and the hysteresis went from -0.04 to
-0.28 mV. The bench keeps the guides.

Cheaper guides in the CAL bench
-------------------------------

The CAL bench's two runs take the same steps only where breakpoints set them. One run at tt
took 143 CPU seconds with the eleven pulses and 92 without, so here they cost about half as
much again. Its offset at VCM read 308, 447, 415 and 275 uV with the eleven pulses, no guide,
and a corner every 1 ns or every 0.5 ns (tt sample 2), and the shift read 0.19, 6.4, 4.4 and
6.4 uV. Dropping the pulses from 10 to 12 ns left P1 unguided at ff_hot and moved cm_error from
2.42 to 1.71 mV. Dropping the 4 ns pulse moved cm_error at tt sample 1 from 4.02 to 4.22 mV.
Dropping only the 10 ns pulse moved the shift at ss_cold sample 2 from 0.10 to 0.44 uV and saved
1 % of the CPU time. At ff_hot sample 2 a tighter Newton tolerance alone moved the shift from
0.30 to 0.07 uV, so the figure there resolves to about 0.2 uV. The eleven pulses stay.

The CAL offset itself moved by up to 140 uV with the step pattern inside 2 to 13 ns. The
offset bench runs without guides, so its figures may carry a numerical part of that order;
that bench's own resolution test (a 10 ns against a 20 ns step limit) moved them by 2 to 6 uV,
and it was not run with the guides.


First integrator's common mode and the balance replica
------------------------------------------------------

At ss_cold the first integrator's output common mode sat 62 to 66 mV below VCM in the
modulator, although the OTA balances only 19.7 mV below VBN1 there. One run of a 36 us copy of
the modulator deck at ss_cold (extracted core, high range, half scale) logged both common modes,
the control node and the plates of the CMFB capacitors at the end of each phase. The island
common mode came within 1 to 2 mV of VCMX by cycle 20, the folding and source nodes stood at
their booster references in both phases, and the control node sat 19.7 mV below VBN1 in both
phases. What was left was the charge on the control node's network.

Each top plate of the switched capacitors (xota_CSTP, xota_CSTN) carries about 142 fF to fixed
nets on the extracted core, 119 to 125 fF of it to VSS from its shield tracks, against 53 fF of
CS. P1 charges that parasitic to the refresh level and P2 shares it with the control node, so
besides refreshing CS it pulls the control node towards the refresh level itself. In steady
state the output then settles at VCM less the balance error times (1 + C_pt/CS), about 3.5 here,
which predicts 69 mV against the 64 mV seen. On the schematic the same run read 27 mV, a factor
of 1.4. The switches' injection and the island add only a few mV.

The CMFB now refreshes to VBAL1, the output of a replica of one half of the first OTA in the
bias block, and RST holds the control node at VBAL1 too. The replica is the OTA half scaled
down: three whole fingers of the tail, an input device at VCMX, the sink, both cascodes and the
PMOS source at 3/28 of the half's width, with copies of the two boosters holding its folding
node at VRN1 and its source drain at VRP1, since the PMOS sources sit only 0.25 to 0.31 V from
VDD. Its output is tied to the sink gate. Against the balance that the noise deck's operating
point finds (schematic), it reads 0.5 and 0.9 mV low at tt and ss_cold and 0.05 mV high at ff_hot; with the
tail share drawn as one 44.8 um finger it read 2 mV low at all three, the narrow-width effect of
the wider finger. The first cut of the replica, on the OTA before its resizing, read within 0.3
to 0.4 mV in a DC sweep of the schematic OTA.

CS is now 10 um square, 0.2 pF a side, so the refresh plates' wiring multiplies any error of
the refresh level by 1.6 in place of 3.5, and 1.12 once the plates were redrawn on short
tracks ("Virtual-ground routing of the drawn first integrator").

At ss_cold VBAL sits near 0.87 V, where the regular 0.84/0.15 NMOS that holds the control node
during RST barely conducts: in the first modulator runs with the resized OTA the common mode was
still settling through RST (89 mV at 1 us, 15 mV just before RST fell) and stood 30 mV off in
the first cycle after it. That switch and its dummy are now LVT, and the common mode leaves RST
3.6 mV off at ss_cold.

One run of the modulator bench at each corner (extracted core with the resized OTA, high range,
half scale) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Late in the last P2 of RST, mV
     - Counted cycles, worst, mV
     - Four cycles after the release, worst, mV
   * - ss_cold
     - 3.6
     - 5.1
     - 2.6
   * - tt
     - 1.5
     - 9.1
     - 12.7
   * - ff_hot
     - 0.8
     - 9.6
     - 16.0

Those runs had a replica tail of three 14.93 um fingers, 1 to 1.5 mV above the balance, and
the layout before the coupling fixes; the
clean-clone run's figures are in the README. The common mode now sits below VCM, 5 to 8 mV at
the end of P1 and 1 to 3 mV at the end of P2 in steady operation. At the release it steps by
about 3.6 mV at every corner, the charge that the control node's reset switch and its dummy do
not cancel divided by the 0.3 pF of CC, and in the first P1 after it the common mode reaches
13 to 16 mV at tt and ff_hot before it recovers over five cycles. The row judges the level RST
leaves and the counted cycles, as the plan states it; the first cycles after the release are
printed as cm1_release_mv and belong to the start from reset.

The loop, noise and block benches now hold the control node at VBAL1 for their operating point,
where it held VBN1, which put the sinks 11 to 20 mV of gate above their balance. The noise decks
and the drawn core's own loop bench, which has no bias block, search the balance instead
("Operating point of the noise decks").

With the common mode settled, the charge-gain bench printed 0.27 mV of common-mode error at tt,
which signoff took for a figure in other units; the bench now names cm_error_mv as printed.

Virtual-ground routing of the drawn first integrator
----------------------------------------------------

The extracted core had 855 fF on each virtual ground against 598 fF on the schematic. We cut X
at every via in a copy of the drawing, labelled the pieces and extracted them with Magic as
signoff does. XP's own wiring was 178 fF, 120 fF of it to the VSS shields of its tracks and
trunk, and about 77 fF came through C1L from the wiring of its floating plates ALP and ALN
(138 and 151 fF, most of it to their shields).

The virtual grounds now run unshielded with two empty tracks either side. Their trunks stand
beside the rows, so every track with a trunk crosses both halves alike; they share one track in
channel 3, and CT sits beside the input array. On the OTA before its resizing this took C_X to
763 fF and the estimate (old count) from 64.0 to 60.7 uV at tt; couplings of X to clocked nets
stayed at 0.07 to 0.16 fF, equal on both halves. What remains over the schematic is mostly not
routing: the MIM units' coupling to their own bottom plates (about 10 fF a unit, which may
count the model's perimeter term a second time), the pair's gate wiring, stubs under the
arrays' dummy row, and the path through C1L.

Three couplings then needed fixing on the resized OTA (signoff extraction at tt):

- The ALP trunk ran 3.5 um beside the XP trunk for 100 um, so XP saw 12.95 fF of ALP against
  10.2 fF of AP and REFP. In the low range ALP is driven, so the model's DC gain sat 0.69 %
  above the ideal loop's and the block runs stopped at their 0.5 % check. The C1L trunks now
  stand 9.1 um left of the X trunks: 10.32 and 10.40 fF against 10.18 to 10.49 fF, and the
  model's DC-gain error reads 0.068 % in the low range.
- The pair's dummies sent their gates and drains to a TS track 2.1 um under XP's, 13.0 fF
  against 10.4 fF on XN. The dummies now tie gate and drain to source inside the device, the
  pair's drains leave downwards, and a VSS track lies under XP as far as the first track above
  lies from XN: 10.52 and 10.35 fF, and X to its folding node 4.8 fF in place of 11.1 fF.
- Each CMFB refresh plate carried about 150 fF to VSS from its shields and trunk. The
  switched capacitors now stand right above their switches, each plate on one short unshielded
  track: 10 fF to VSS, and the factor on the refresh level's error falls from 1.9 to 1.12. The
  54 fF that once put the shields in is now below 0.01 fF, since the halves' tracks stand apart.

C_X now reads 784 fF against 608 fF on the schematic at tt in the high range.

Trials dropped:

- Local trunks at the middle of the X pins gave the smallest C_X (752 fF on the OTA before its
  resizing), but they ran over the switch rows' gate stubs and coupled each half differently to
  the clocks (XP and XN to GINB 0.38 and 0.08 fF), and the nominal offset read -4.0 to -4.2 mV.
- Without their shields ALP and ALN lowered C_X by only 3 fF; the shields stay.
- The input pair under the arrays raised C_X to 769 fF and added 37 fF to the folding nodes.
- VSS trunks between the island trunks raised C_X by 13 fF.
- C1L trunks right of the X trunks matched the couplings but raised C_X by 5 fF; the mirror
  order of the four trunks lengthened the X tracks.
- Refresh switches in mirror order in one well left the two plates 1.2 fF apart to P2B.

CI time after the input select
------------------------------

The clean-clone .ci/run of a4e07a0, which added the calcode bench and the CAL-high offsets run
to the calibration bench, took 165 minutes on this 8-core machine (spec group 7,081 s, planted
faults 2,338 s), and the landing machine stopped it at its 7,200 s limit, after a spec group of
6,795 s. Most of the time was not new work. The comparator bench, which did not change, took
77 CPU seconds a run alone here against 36 when the earlier records were made, so these
machines now run at under half that speed. Two faults in how the runs spent it stood out.

- Magic's netlist of the first integrator carries every finger as its own instance: 294 MOSFETs
  for 132 distinct devices, four of them dummies. Each finger is a BSIM4 instance with its own
  internal nodes and its own parameter expansion, in every bench.
- The trim string's planted fault reruns residual_offset at six corner-ranges, two at a time,
  and each calibration run made its nine ngspice runs one after the other (15.6 minutes at tt),
  so the faults took 39 minutes with six of the eight cores idle most of that time.

Fixes:

- layout/merge_fingers.py writes Magic's netlist with each set of fingers that share nets and
  sizes as one instance with m and mult set to their count, and drops the dummies; `make
  signoff` builds it from `signoff extract` and signoff/dogwatch.toml names it as the cell's
  extracted netlist. m multiplies the device's currents, charges and noise, and mult scales the
  kit's mismatch term to the whole device, so a sample draws one deviation for the device in
  place of one for each finger, with the same spread. Every capacitor stays as extracted.
- The block runs of each model bench run side by side, four at a time, and the noise estimate
  runs beside them with its two networks side by side; each ngspice run keeps one thread and
  its own folder.
- The calcode bench reads two pairs of cycles a segment over 18 cycles in place of three over 22.

Checks made here, not a clean-clone run:

.. list-table::
   :header-rows: 1

   * - Check
     - Magic's netlist
     - Merged fingers
   * - offset deck, tt, no mismatch (plain ngspice)
     - 270.97 uV, cm_error 0.65 mV
     - 270.81 uV, cm_error 0.76 mV
   * - offset deck, tt sample 1, two runs side by side
     - 139 s
     - 88 s
   * - offset_pretrim at tt, 16 samples (signoff sim)
     - 601.6 uV (a4e07a0 run)
     - 609.4 uV
   * - calibration, tt, high range (signoff sim)
     - 15.6 min, residual 18.0 uV (a4e07a0 run)
     - 5.4 min, residual 18.4 uV
   * - tracking deck, tt, level 0, high range, beside seven other runs
     - 28.3 min, 0.78 % FS (a4e07a0 run)
     - 23.8 min, 0 % FS
   * - modulator bench, six runs together, to the end of the transistor record
     - 27.4 min (a4e07a0 run)
     - 28.4 min

The first row is the same circuit to within the solver's scatter. A mismatch sample differs,
since the draws now fall per device and not per finger. The whole-modulator decks gain least,
since the rest of the modulator is unchanged: the tracking run took a sixth less, made no wrong
decision and moved by one count, its resolution, while the six modulator runs showed no gain
beyond this machine's drift, which has reached a quarter within an hour.

NPC round the gate contacts
---------------------------

The kit's KLayout transistor cells draw NPC 0.045 um round each gate contact, which is the rule
inside areaid:core. Outside it licon.15 asks for 0.1 um, and the first integrator had 1,800
edges short of it. Neither the kit's KLayout DRC deck nor Magic's rules flag it, since Magic
ignores NPC when it reads GDS. layout/cds_integrator.py now widens NPC in each device cell,
bridges gaps under 0.27 um and keeps it 0.09 um from diffusion, and `make npc-rules` checks
the drawn cell for the four NPC rules.
