Design review
=============

The plan was reviewed before design work began, from the specification and the plan
alone. Each finding below came with a failing case, and the plan was corrected for every
one. No limit was eased. The last column says which run covers the case and
whether that run exists in this tree.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - OTA white noise is sampled at the end of both phases and reaches the input
       multiplied by C_X/C1. With 20 pF on X this gives about 120 uV in band, so
       67 to 72 dB.
     - serious
     - SNDR is judged at the design's own C_X. The input pair is kept small, so C_X
       stays near 1 pF. The model takes the term from .noise of both networks.
     - spectrum bench (sndr_high, sndr_low), with the OTA term from .noise of both networks.
       Built; in the clean-clone run of 22af9f6 the rows are missed (72.4 to 75.6 dB high
       range), because the estimate is about twice the budget (design notes, "Noise of the
       first integrator").
   * - R2
     - S4 driven as the complement of S5 overlaps it for a gate delay, which ties X to
       VCMX and leaves about 0.4 mV of offset that moves with corner.
     - serious
     - S3, S4 and S5 have their own non-overlapping drives from clock_gen, and S4 is
       on in P1 only.
     - clock_gen bench (clock_gap_s3_s5, clock_gap_s4_s5) at every corner, and a planted
       fault that drives S4 as the complement of S5; offset and charge_gain benches. Built.
   * - R3
     - The CDS stage inverts and the second integrator does not. Wired alike, the
       inner loop is positive and the states run away.
     - serious
     - The signs are set on the schematic. The second integrator samples the first
       one's outputs crossed, and the two reference plates take opposite polarities
       for one bit.
     - modulator (bitstream_mean) and tracking (dc_tracking) in both ranges. Built.
   * - R4
     - A low range written as a1 = 0.4 with the input in units of its own full scale
       gives STF = 2, and a model coded that way saturates at half scale.
     - moderate
     - The loop is written in charge, so x1 gains 0.2 (u - y) in both ranges.
     - modulator (model_agreement, model_dc_agreement) at lowrange = 1, every corner. Built;
       the DC errors agree within 0.06 % FS.
   * - R5
     - P1R made as a delayed copy of P1 stays on into P2 and shorts VREFP or VREFN to
       VCM through every reference plate.
     - minor
     - P1R = P1 AND (P1 delayed).
     - clock_gen bench (clock_gap_p1r_p2) at every corner. Built.
   * - R6
     - With CI2 = 0.5 pF a 0.9 FS sine drives x2 past the second OTA's range.
     - minor
     - CI2 = 0.625 pF (a2 = 0.4, b2 = 0.08).
     - spectrum bench's 0.9 FS run (overload_swing_first, overload_swing_second). Built; at
       most 0.227 V and 0.376 V per side.
   * - R7
     - A held free plate of C1L adds 2kT times 0.2 pF each cycle in the high range,
       which takes the plate noise to 34 uV of the 40 uV budget at 85 C.
     - serious
     - C1L's free plate floats in the high range. Its three switches are gated by
       LOWRANGE.
     - spectrum at ff_hot, where the noise estimate counts C1L only in the low range. Built.
   * - R8
     - Finite gain at 86 dB plus unsettled charge in both phases reaches 0.285 %
       against the 0.3 % charge-gain row before extraction.
     - moderate
     - First OTA 90 dB or more over its swing and 0.02 % settling per phase.
     - charge_gain (charge_gain_cp); the loop bench prints the OTA's DC gain. Built on the
       schematic; the extracted core waits for the layout.
   * - R9
     - Two runs that differ by 0.01 % FS can fall one count either side, so model and
       transistors disagree by 1.56 % FS.
     - moderate
     - Model and transistors start from RST with the same input and corner
       parameters.
     - modulator (model_agreement, model_dc_agreement). Built; the DC errors free of count
       steps agree within 0.06 % FS, but the 256-cycle means still missed by two counts at
       ss_cold in the low range (design notes, "Model agreement on the 256-cycle mean").
   * - R10
     - At about 1.25 CPU seconds a cycle the transistor runs approach the 30 minute
       CI target once extraction and fault reruns are added.
     - moderate
     - The tracking points are separate runs that also give power, faults aim at short
       benches, and the CPU time per cycle is recorded.
     - README records CPU seconds per cycle and CI wall time. Built.
   * - R11
     - A sign-only search from the MSB leaves up to one LSB, not half.
     - moderate
     - A seventh count keeps whichever of codes c and c+1 lands nearer 32,768.
     - calibration (residual_offset, calibration_vs_exhaustive) and the logic bench. Built;
       at most 35.7 uV left, and the exhaustive code found at every corner and range.
   * - R12
     - The MIM edge term moves CT/C1 by 5 to 7 % between corners, so the low range's
       short side reaches only about 1.46 mV at ff_hot.
     - moderate
     - The model uses the trim charge per cycle measured at each corner and a total
       injected offset of plus and minus 1.5 mV.
     - trim bench (charge per code) at every corner, and calibration at lowrange = 1 with
       the charge per code from block runs at each corner. Built; at most 16.3 uV left in
       the low range, reaching codes 0 and 63 at ff_hot.
   * - R13
     - A regular pfet_01v8 pair with X at 0.5 V leaves the tail 0 to 70 mV at 1.62 V.
     - serious
     - LVT PMOS input pair and an island common mode VCMX = 0.4 V.
     - loop bench prints the DC gain and the tail's source-drain voltage at every
       corner. Built.
   * - R14
     - Regular switches passing 0.9 V are weak at ss_cold, so a trim tree of them loses
       40 % of the trim range against CT.
     - serious
     - LVT switches sized at ss_cold and a tree resistance of 3 Mohm or less; the DAC
       transfer is measured as charge per cycle.
     - trim bench (charge at codes 0, 31, 32, 63) and trim_taps bench
       (trim_monotonic) at every corner. Built.
   * - R15
     - CAL with both halves sampling the pins learns C1 mismatch times the pin voltage,
       about 200 uV with 0.2 V on the pins.
     - serious
     - In CAL the input switches sample VCM with the same sequence.
     - calshift bench (cal_input_shift) at every corner. Built.

Second review
-------------

A later reading of the plan added the case below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A gain-boosting amplifier closes a local loop that the main loop probe does not
       see. One with 15 degrees of margin at ff_hot can ring while every main-loop row
       passes.
     - moderate
     - Every booster loop gets its own probe, differential and common mode, in the P1
       and P2 networks at every corner, held to 45 degrees.
     - loop bench (booster_margin_first) at every corner. The first OTA's booster outputs and
       cascode gates are separate ports of cds_integrator, joined one level up, and the bench
       opens each loop between them. The second OTA no longer has boosters. Built.

Review of the first landing
---------------------------

A clean clone of the first landing was run with .ci/run, and its netlists, benches and a
30-cycle modulator waveform were read. These cases came out of that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The clean-clone CI took 94 minutes on 8 cores, 26 short of the hard limit, before any
       layout, model or flow. Twelve whole-modulator runs cost about 8 CPU seconds a cycle under
       load, half of it in the static trim DAC.
     - serious
     - A leaner trim decoder, plain cascodes in the second OTA, and bypass in the
       whole-modulator decks, judged by a count of decisions that disagree with OUT2. The
       clean-clone CI still takes 67.5 minutes here, over its 60 minute target.
     - wrong_decisions and wrong_decisions_tracking in every whole-modulator run; the README
       records the CPU seconds a cycle and the CI time. Built.
   * - L2
     - The output common modes were still settling inside the offset and charge-gain windows
       (the first integrator's read 1.56 V at cycle 0 and 0.91 V at cycle 20), and under
       mismatch that drift reads as offset.
     - serious
     - RST now also resets the CMFB capacitors of both integrators to their steady-state
       charge, and the windows start at cycle 14.
     - offset_cm_settled, charge_gain_cm_settled, calshift_cm_settled and trim_cm_settled at
       every corner, each the common-mode error at the start of its bench's window. Built.
   * - L3
     - The hold-network margin is 50 degrees on the schematic, 5 degrees above its row, and
       extraction adds capacitance to the loop.
     - moderate
     - The margin must hold at every corner on the extracted core.
     - loop (phase_margin_bare) on the extracted core at every corner. Built.
   * - L4
     - The charge-gain change is set by settling, not by the OTA's gain (0.056 % at tt,
       0.129 % at ff_hot), and it climbs steeply with the capacitance on X, so extraction
       takes straight from its margin.
     - moderate
     - The bench prints the OTA's virtual-ground error at the end of each phase and how far
       it still moves in the last 40 ns.
     - charge_gain (charge_gain_cp) at every corner on the extracted core. Built.

Review of the remaining work
----------------------------

Once the modulator worked on the schematic, the plan for the corners, the drawn core, the
model, the calibration logic and the datasheet was read again, and one more case came from a
measurement.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - A 2^17-cycle record of a 600 Hz tone holds 78.6 periods. With a Blackman-Harris window
       the leakage alone caps SNDR near 87.5 dB, so the ideal loop reads 87.2 dB in place of
       about 98 dB.
     - serious
     - The record holds a whole number of periods (500,000 cycles hold 300).
     - spectrum bench and the SNDR routine's tests (a coherent pure sine reads 303 dB, the
       ideal loop 98.3 dB, a 2^17-cycle record of it 87.2 dB). Built.
   * - R17
     - A model fitted to the transistor modulator agrees with it by construction and leaves
       the residual and SNDR rows on a model that nothing compares with transistors.
     - serious
     - One model with parameters from block runs only, and a count-free DC error of both
       compared as a row.
     - modulator bench with the model (model_dc_agreement). Built; the model's parameters
       come from dogwatch/blocks.py's runs.
   * - R18
     - A planted fault of C3 one unit short moves no figure of the model and lies in the drawn
       cell, where a schematic patch reaches no simulation.
     - serious
     - The model-moving fault goes into a schematic block that the model benches simulate,
       such as the trim string's ends exchanged.
     - the planted fault tests/faults/trim_string_ends_exchanged.patch on residual_offset.
       Built; run by hand at tt it left 4,803 uV.
   * - R19
     - The C1 and CR plate events give 27.8 uV at 85 C, and the rest of the budget brings the
       high range to 77.97 dB before the CT events and the record's scatter.
     - serious
     - The high-range noise at 85 C is budgeted at 36 uV. The spectrum bench prints the noise
       by source and a make target reruns it at 8 seeds.
     - spectrum at ff_hot (noise split by source, 76.3 uV estimated) and `make
       noise-seeds`. Built; the seeds target was not run in this round.
   * - R20
     - Without a working seventh count the residual stays under 150 uV, so neither the
       residual row nor a wrong-neighbour fault can fail, and at the top of the range c + 1
       wraps to 0.
     - moderate
     - The logic bench sweeps the offset across two trim steps without noise and requires
       the exhaustive nearest code, and codes 63 and 0 past the ends with no wrapped count.
     - logic bench (logic.failures) and the planted fault
       tests/faults/cal_lower_neighbour.patch. Built; 0 failures, and 15 with the fault in a
       run of the bench on a patched copy.
   * - R21
     - The comparator fires close to CLK rising and BIT moves up to about 6 ns after the
       edge, so logic counting on that edge captures some decisions a cycle late.
     - moderate
     - The logic counts BIT on CLK falling, and STA gets BIT's measured delay.
     - comparator bench (BIT delay after CLK rising) at every corner, the logic bench with
       BIT moved 0, 5 and 10 ns, the flow with BIT's input delay at 10 ns, and the d_cosim
       run, whose eight windows all counted as the waveform did. Built.

Review of the noise plan
------------------------

Once the model read 72.4 to 75.6 dB in the high range, the plan for the first integrator's
noise and common mode was read again with the specification, the plan, the circuit and the
noise estimate's code. R26 came from four scratch spectrum runs made after that reading.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - Each opening of S3 or S5 leaves kT Cs (1 + gamma (1 + n) C_X / C_L) a half, which falls
       only towards kT C_X C2 / (C_X + C2) as C_L grows, so a 36 uV budget at ff_hot is below
       the floor of the specification's capacitors (43.6 uV high, 25.0 uV low at ff_hot).
     - serious
     - The budget is set at tt (38.5 uV high, 24 uV low); ss_cold must meet both rows; ff_hot
       is recorded against its floor. The design aims at n, C_L with gm in step, and C_X.
     - spectrum at every corner and range, and the three attempts with their noise split
       (design notes, "Noise of the first integrator"). Built; the figures of the
       clean-clone run are in the README. With the charge count the S3 and S5 events read
       below kT C_X C2 / (C_X + C2), so this floor is the plan's bound, not a hard one.
   * - R23
     - A switch slower than the loop leaves the same kT Cs on the island and adds a pole in
       the loop.
     - serious
     - S3 and S5 stay fast.
     - loop bench (phase_margin_cp20, phase_margin_bare) at every corner. Built; S3 and S5
       are the 2/0.15 switches of before.
   * - R24
     - Degeneration or arbitrary overdrive in the sinks overstates the lever on n; the
       folding node must stay under about 0.5 V.
     - moderate
     - Sinks in strong inversion within the folding node's headroom, n budgeted near 1.
     - loop bench (DC gain at tt, ss_cold and ff_hot) and the noise split of each attempt.
       Built: the sinks are 50/2 at 0.26 V of saturation voltage at tt with the folding
       node at 0.42 V; at 0.5 V the pair went into triode at ff_hot (design notes).
   * - R25
     - A replica refresh level removes only the balance-point error of the 35 to 70 mV seen
       at ss_cold, and RST still held the control node at VBN1.
     - moderate
     - A run that logs the common modes in both phases finds the rest first; RST holds the
       control node at the replica's level.
     - the probe run at ss_cold and the row first_cm_vcm of the modulator bench (design
       notes, "First integrator's common mode and the balance replica"). Built; the rest was
       the refresh plates' wiring to VSS, which multiplied the balance error by 3.5.
   * - R26
     - The S3 and S5 events stood 40 % over kT times the series capacitance of C_X and C2 on
       the schematic and fell as C_X grew.
     - moderate
     - The estimate is checked on networks with a known answer and reconciled with the
       charge count before the attempts are judged.
     - tests/test_noise.py (five known networks through the estimate's own functions) and
       the charge-count estimate. Built: the excess came from multiplying noise at GHz by
       the 1 MHz C_X (design notes, "Charge count of the noise estimate").
   * - R27
     - C1L's floating plates coupled unequally to GIN and GCAL, each switching in one mode,
       so the search nulled an offset 0.42 mV from the pins'.
     - serious
     - Static input select before the sampling switches.
     - calcode (pin_offset_at_cal_code); calibration (residual_offset).
