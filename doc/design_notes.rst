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
switches leaves high-impedance nodes that KLU solved badly. KLU now stands only in the two
whole-modulator decks.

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
place. The offset is well inside the 1.5 mV row and the trim's span, and nothing was changed
for it in this round; holding those plates at VCM in the high range, or a closer match of
their tracks, are the candidates.

Noise of the first integrator
-----------------------------

The first noise estimate of the spectrum bench, on the extracted first integrator in the high
range, read 64.0 uV rms in 1.95 kHz at tt and 76.3 uV at ff_hot, against the plan's budget of
36 uV at 85 C, and the model's SNDR came out at about 74 dB against the 78 dB row. The split at
tt:

=============================================================  =============
source                                                         uV in band
=============================================================  =============
C1 and CR plate events                                         18.0 each
CT and its dummy                                               4.0
first OTA, sampled at the end of the dump and of the transfer  51.1
S3 event (C2)                                                  20.0
S5 and S4 events (C3)                                          20.1
reference, bias and next stage                                 1.6, 0.5, 2.9
=============================================================  =============

The OTA's white noise at X is about 14 nV/rtHz differential at tt. Two thirds of its power
comes from the folding sinks (152/1, about 200 uA, gm near 3.2 mS a side), and the LVT input
pair gives only about 4.7 nV/rtHz; C_X is 855 fF against 199 fF of input capacitance, so the
OTA term reaches the input multiplied by 4.3. The switch events behave like kT times the series
capacitance of C2 or C3, the output and C_X (about 0.35 pF). The plan counted the switch events
inside 22.7 uV together with the OTA, and one CT event a cycle where there are two.

A sizing study on scratch copies of the schematic, at ff_hot in the high range, tried the
sinks' length and width, the input pair, the PMOS sources, the NMOS booster mirror and a
capacitor on the booster outputs. The best combination (input pair 140/0.35, sinks 68/3 at
about 170 uA, PMOS sources 30 uA, booster mirror 1/8, 0.2 pF on the NMOS booster outputs) read
64.8 uV against 82.8 uV for the schematic as it stands, with the DC gain held at 93.8 dB at
ff_hot and margins of 65 deg or more in the loop bench. With the specification's capacitors,
the plates alone take 30.2 uV of the 36 uV at ff_hot, which leaves 19.6 uV. The switch events
alone exceed that in the estimate, and they rise, not fall, as C_X is made smaller. A second
way of counting them, by the charge through S3 and S5, gave 10 to 15 uV each, which still
leaves the OTA only 11 uV, several times less than any sizing reached. Nothing in the circuit
was changed, and the two SNDR rows stand in signoff/pending.

The estimate counts each switch event from its noise at X times C_X measured at 1 MHz, while
above 1 GHz the plates float behind their own switches and the capacitance that X sees falls
to 170 to 290 fF. The charge count read 76.0 uV where the estimate read 82.8 uV on the
schematic at ff_hot, so the estimate leans high by about a tenth.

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
