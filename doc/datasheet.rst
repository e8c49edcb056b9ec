dogwatch_adc datasheet
======================

dogwatch_adc is a second-order, 1-bit, fully differential switched-capacitor delta-sigma
modulator for the current-sense path of a battery-management PMIC, on SKY130 1.8 V devices. It
digitises the voltage across a current-sense resistor for coulomb counting. Its first
integrator is the correlated double sampling integrator of Kajita, Temes and Moon, so the
OTA's offset and 1/f noise cancel and 20 pF at the virtual ground barely moves the charge
gain. A 6-bit trim DAC and a start-up search in logic remove the offset that is left.

Block diagram
-------------

::

                VREFP VREFN VCM                              VREFP VREFN VCM
                      |                                            |
             ref_switches (P1R, D crossed)                ref_switches (P2)
                      |                                            |
   INP, INN ----> cds_integrator ---- OUT1 ----> integrator2 ---- OUT2 ----> comparator ---> BIT
                   (inverting, CDS)      (crossed)   (non-inverting)              |
   TRIM[5:0] ---> trim_dac -- VTRIM --^                                           |
                                                                                   |
   CLK, RST ----> clock_gen --- phases, S3 S4 S5 drives, comparator clock ---------+
   IBIAS -------> bias -------- OTA biases, VCMX

   CLK, BIT ----> dogwatch_cal ---> CAL, RST, TRIM[5:0], done   (start-up calibration)

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - CLK
     - in
     - 1 MHz, 50 % duty; CLK high is the transfer phase P1
   * - INP, INN
     - in
     - differential input about VCM, plus or minus 0.9 V (high range) or 0.45 V (low range)
   * - VREFP, VREFN, VCM
     - in
     - 1.35 V, 0.45 V and 0.9 V from the board reference
   * - IBIAS
     - in
     - 10 uA into the pin
   * - LOWRANGE
     - in
     - high selects the low range, which doubles the input capacitor
   * - CAL
     - in
     - high puts VCM in place of the pins ahead of the sampling switches, for the offset search
   * - RST
     - in
     - high holds both integrators at a zero state
   * - TRIM0 to TRIM5
     - in
     - trim code, about 100 uV a code at the input in the high range and 50 uV in the low
   * - BIT
     - out
     - the bitstream, valid 10 ns after CLK rises until the next rising edge

The calibration logic dogwatch_cal runs on CLK falling. After reset_n it asserts CAL and RST,
releases RST after 32 cycles, waits to the 64th, and then decides each trim bit from the MSB
down by counting BIT over 65,536 cycles against 32,768. It finally counts at the code found
and at the one above it and keeps whichever count lies nearer 32,768, with no count past code
63, and raises done with CAL and RST low.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 1 MHz
   * - Reference
     - 0.9 V differential (VREFP - VREFN), VCM 0.9 V
   * - Input full scale
     - plus or minus 0.9 V high range, plus or minus 0.45 V low range
   * - Sign-off corners
     - tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high resistors and capacitors), ff_hot (1.98
       V, 85 C, low resistors and capacitors)

Results
-------

The row table is from the clean-clone .ci/run of commit d535763 with an empty HOME, on the
first integrator's extracted netlist with its fingers merged. The other figures below are from
the clean-clone run of commit 5bc8673, before the input select, where each section says so. The first integrator is simulated as extracted from its layout
(capacitance only) and the other blocks as schematics, with ngspice 45 at tt, ss_cold and
ff_hot. Model figures come from the
real-number model with parameters from block runs at the same corner. RTL and flow figures
come from the calibration logic's bench and from OpenROAD-flow-scripts. "Worst" is the figure
nearest its limit over every corner, range and sample.

.. include:: rows.rst

Rows missed
~~~~~~~~~~~

- sndr_high and sndr_low at ff_hot. The model reads 76.06 dB in the high range and 75.08 dB in
  the low range there in the d535763 run, with 49.7 and 28.0 uV of estimated noise against
  floors of 43.6 and 25.0 uV (see Noise). Both rows are met at tt (78.21 and 77.21 dB) and
  ss_cold (80.59 and 79.49 dB). Three attempts are recorded in the design notes ("Noise of the
  first integrator").
- startup. 24.3 us at ss_cold in the d535763 run, and no figure at tt and ff_hot. In the runs
  at tt recorded in the design notes the second integrator's common mode sits 24 mV above VCM
  and each comparator decision kicks it about 35 mV further, past the row's 50 mV.

Model parameters
----------------

Each model bench derives these from block runs at its own corner and range (high range shown;
the low range's input_gain and reference_gain lie within 0.2 % of these, and its trim step is
half). Gains and offsets are state steps a cycle in units of the 0.9 V reference.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - input_gain
     - 0.19919
     - 0.20197
     - 0.19628
   * - reference_gain
     - 0.19878
     - 0.20172
     - 0.19588
   * - offset1 (input-referred)
     - 4.88e-5 (221 uV)
     - 5.36e-5 (239 uV)
     - 1.07e-4 (490 uV)
   * - trim step, input-referred
     - 101.6 uV
     - 103.4 uV
     - 96.6 uV
   * - gain2
     - 0.39893
     - 0.40148
     - 0.39638
   * - reference_gain2
     - 0.07978
     - 0.08200
     - 0.07760
   * - leak2
     - 6.9e-4
     - 7.9e-4
     - 7.6e-4
   * - comparator_offset
     - 0.125 mV
     - -0.125 mV
     - 0.125 mV
   * - noise1 (per cycle)
     - 2.28e-4
     - 1.92e-4
     - 2.71e-4

leak1 is 0, because C2 is never reset; finite gain only delays part of each step. settling1
and settling2 read 2e-5 to 9e-4 of either sign, at the resolution of the runs.

Noise
-----

The noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the model's noise comes from .noise of the charge that the first integrator's
transfer and dump networks leave on the plates S3 and S5 open, at the operating point where its
CMFB balances, and from kT/C of each plate event. Input-referred, in 1.95 kHz, in uV rms, on the
extracted first integrator, from the spectrum runs of the clean-clone run of 5bc8673:

.. list-table::
   :header-rows: 1

   * - Source
     - tt high
     - ss_cold high
     - ff_hot high
     - tt low
     - ss_cold low
     - ff_hot low
   * - C1 plate events
     - 18.0
     - 14.8
     - 21.1
     - 9.0
     - 7.4
     - 10.6
   * - C1L plate events
     - 
     - 
     - 
     - 9.0
     - 7.4
     - 10.6
   * - CR plate events
     - 18.0
     - 14.8
     - 21.1
     - 9.0
     - 7.4
     - 10.6
   * - CT and its dummy
     - 4.0
     - 3.4
     - 4.6
     - 2.0
     - 1.7
     - 2.3
   * - first OTA
     - 18.9
     - 12.9
     - 27.2
     - 10.7
     - 7.3
     - 15.2
   * - S3 event (C2)
     - 16.2
     - 12.4
     - 20.5
     - 8.2
     - 6.2
     - 10.4
   * - S5 and S4 events (C3)
     - 16.5
     - 12.3
     - 20.4
     - 8.4
     - 6.2
     - 10.4
   * - reference, bias and next stage, root-sum-square
     - 1.4
     - 1.0
     - 1.8
     - 0.7
     - 0.5
     - 0.9
   * - total
     - 39.5
     - 30.5
     - 49.9
     - 22.3
     - 17.3
     - 28.1
   * - total with the plates counted by charge
     - 31.7
     - 24.4
     - 41.1
     - 17.1
     - 13.2
     - 22.1
   * - C_X extracted / schematic (fF)
     - 784 / 608
     - 811 / 632
     - 755 / 582
     - 926 / 803
     - 979 / 856
     - 874 / 751
   * - SNDR of the model (dB)
     - 78.13
     - 80.55
     - 76.04
     - 77.12
     - 79.41
     - 75.04
   * - floor of the specification's capacitors, C_X at 0.65 pF
     - 36.1 (78.9 dB)
     - not given
     - 43.6 (77.3 dB)
     - 20.8 (77.6 dB)
     - not given
     - 25.0 (76.1 dB)

The floor is the plan's ("Noise of the first integrator" of the architecture): each opening of
S3 or S5 at kT C_X C2 / (C_X + C2) and the plates at their kT/C. The total keeps the plates at
kT/C, the bound of an ideal virtual ground; counted by the charge they leave, as the S3 and S5
events are, they give less, and the total so counted is printed beside it. The extracted C_X is
120 to 180 fF over the schematic's, most of it the MIM units' coupling to their own bottom
plates, the pair's gate wiring and the floating plates of C1L (design notes, "Virtual-ground
routing of the drawn first integrator").

The first OTA's share by device group at tt in the high range: input pair 9.1, sinks 13.1,
cascodes 4.1, PMOS sources 4.5, boosters 8.0 and CMFB 1.0 uV; at ff_hot 11.4, 16.1, 6.3, 6.1,
16.4 and 1.3 uV, where the boosters' noise reaches the output through the folding node.

sndr_high is met at tt and ss_cold and sndr_low at tt and ss_cold. At ff_hot both stay above
their floor (49.9 against 43.6 uV, and 28.1 against 25.0 uV) and stand in signoff/pending with
the three attempts of the design notes.

Curves
------

.. image:: spectrum.png

The model's spectrum at ff_hot, -6 dBFS 600 Hz, 500,000 cycles, both ranges.

.. image:: dc_transfer.png

DC error free of count steps at tt: the model swept over the input (4,096 cycles a point,
noise off) and the transistor tracking runs at -3/4, 0 and +1/4 of full scale.

.. image:: trim_transfer.png

The trim's input-referred offset for each code in the high range, from the charge per cycle of
the block runs at each corner.

.. image:: calibration_sequence.png

The calibration logic with 256-cycle counts stepping the trim code of the transistor modulator
in d_cosim at tt: 32, 48, 56, 52, 50 and 51 for the six bits, then 50 and 51 for the final
pair, ending at 50. In every window the logic's count equalled the count of BIT in the
waveform on the same CLK falling edges. At 256 cycles one count is about 7 mV, more than the
trim's span, so the run shows the hand-off, not a converged code.

.. image:: cds_integrator_layout.png

The first integrator, 347.4 by 374.2 um, drawn by layout/cds_integrator.py.

Calibration logic
-----------------

dogwatch_cal went through the flow with no routing, DRC or antenna violation. Timed alone at
each Liberty corner with a 5 % derate, its worst setup slack was 20.19 ns (slow) and 20.04 ns
(fast), and its worst hold slack 0.301 ns (slow) and 0.127 ns (fast). A run of flow/run.py on
the same RTL outside CI placed 3,336 um2 of sky130_fd_sc_hd cells (373 instances with taps, 48
% utilisation). Around the model it found the
exhaustive nearest code in every case of its bench, and from plus and minus 1.5 mV it left at
most 35.7 uV (ss_cold, high range) at every corner and range.
