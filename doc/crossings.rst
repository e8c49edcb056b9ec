Crossings
=========

The sign-off corners pair slow transistors with low supply, cold and high passives (ss_cold),
and fast ones with high supply, heat and low passives (ff_hot). The specification's ranges
(1.62 to 1.98 V, -40 to 85 C) allow other pairings too. We ran the shortest bench of each block
once at six of them, outside CI. Every figure here is from the schematic, with no mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Column
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - SC
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast_hot_low_supply
     - FHL
     - ff
     - 1.62 V
     - 85 C
     - low
   * - slow_hot
     - SH
     - ss
     - 1.62 V
     - 85 C
     - high
   * - fast_cold_high_supply
     - FCH
     - ff
     - 1.98 V
     - -40 C
     - low
   * - slow_low_passives
     - SLP
     - ss
     - 1.8 V
     - 27 C
     - low
   * - fast_high_passives
     - FHP
     - ff
     - 1.8 V
     - 27 C
     - high

slow_cold is the ss_cold corner of the sign-off configuration. It is run again so that every
column comes from the same set of runs. Its comparator and bias figures equal those of the
ss_cold runs of the same benches.

Changes since this run
----------------------

The figures below come from one run of every crossing, made before these changes, and the
crossings have not been run again since.

- VCMX missed its 0.35 to 0.45 V row at four crossings, because it was 10 uA into a 40 kohm
  res_high_po. It is now a 5:4 divider of equal res_high_po units from VCM, and reads 0.3999 V
  at tt, ss_cold and ff_hot (bias bench, schematic).
- The two passive crossings, where the hold-network margin came within a degree of its row,
  stand in CI as the configuration signoff/passives.toml, with phase_margin_bare,
  booster_margin_first and bias_vcmx on the extracted first integrator.
- The comparator's input pair grew from 4/0.15 to 8/0.3 after comparator_offset read 24 mV at
  3 sigma. It reads 9.3 mV at tt over 16 samples (comparator bench, schematic).
- The first integrator is now drawn, every bench here simulates its extracted netlist, and its
  output compensation fell from 0.6 to 0.3 pF a side, since the wiring slows its loop.

How the figures were made
-------------------------

crossings/crossings.toml holds these corners, the benches of signoff/dogwatch.toml that are
run here, and the sign-off rows whose figures have a limit. CI never reads it. ``make -j2
crossings`` ran, for each bench and corner, ::

    signoff sim crossings/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH.CORNER

two runs at a time, and gathered every figure and row verdict in build/crossings/figures.txt.
The 48 runs took 1,531 s of wall time. The circuits and the existing benches were those of
commit b69c7aa, with the comparator and bias benches added.

Results
-------

Every row was met at every crossing except bias_vcmx, which missed at four.

- VCMX is 10 uA from a VBP1 mirror into a 40 kohm res_high_po, so it follows the resistor's
  corner and temperature. It read 0.459 V at slow_hot, 0.344 V at fast_cold_high_supply,
  0.337 V at slow_low_passives and 0.468 V at fast_high_passives, against 0.35 to 0.45 V. The
  mirror currents stayed within 6 % of design at every crossing.
- The first integrator's rows still hold with these VCMX levels, since the loop and offset
  benches include the bias block. The closest were phase_margin_bare at 45.9 deg (limit 45) and
  booster_margin_first at 49.8 deg, both at slow_low_passives. The first OTA's DC gain fell to
  90.3 dB at fast_hot_low_supply, at the 90 dB of the plan's gain budget, which has no row.
- BIT followed CLK by 7.96 ns at worst (slow_cold), inside the 10 ns that the calibration
  logic's bench allows, and the comparator decided 1 mV within 0.93 ns of CKC everywhere.
- The clock gaps stayed at 5.87 ns or more, the trim DAC was monotonic with 1.98 to 2.03 mV
  steps, and the trim step stayed between 92.6 and 108.5 uV.

The comparator's thresholds came out at the bin of its first search nearest zero at every
crossing, so its offset and hysteresis read 0.078 and 0.156 mV in magnitude, which is the
resolution of that bench.

Figures
-------

Each table holds every figure that its bench printed, at every crossing, with the limit of its
row where it has one. The comparator's raw measures (t_*, d_*) and the clock generator's edge
times are left out, and stand in the run logs.

Bias
~~~~

Each column was made by ``signoff sim crossings/crossings.toml bias --corner CORNER --out
build/crossings/bias.CORNER`` with CORNER its crossing.
Currents in uA, voltages in V. vrp1_drop_v and vrp2_drop_v are VDD less VRP1 and VRP2.

===========  ================  =======  =======  =======  =======  =======  =======
figure       limit             SC       FHL      SH       FCH      SLP      FHP
===========  ================  =======  =======  =======  =======  =======  =======
ibp1_ua      2.125 to 2.875    2.3531   2.4735   2.4543   2.5305   2.4867   2.5062
ibn1_ua      2.125 to 2.875    2.4089   2.5571   2.5233   2.6006   2.5492   2.5831
ibp2_ua      1.0625 to 1.4375  1.1891   1.2491   1.2396   1.2743   1.2537   1.2634
ibn2_ua      1.0625 to 1.4375  1.228    1.3034   1.2857   1.322    1.2965   1.3145
vcmx_v       0.35 to 0.45      0.4142   0.35829  0.45907  0.34406  0.33722  0.46785
vrn1_v                         0.32861  0.29439  0.36423  0.28267  0.26744  0.38448
vrp1_drop_v                    0.308    0.26368  0.32575  0.25851  0.24182  0.34461
vrn2_v                         0.2252   0.20146  0.24934  0.19303  0.18278  0.26279
vrp2_drop_v                    0.25225  0.21557  0.26652  0.2115   0.19769  0.28212
===========  ================  =======  =======  =======  =======  =======  =======

Comparator
~~~~~~~~~~

Each column was made by ``signoff sim crossings/crossings.toml comparator --corner CORNER --out
build/crossings/comparator.CORNER`` with CORNER its crossing.
Thresholds, offset and hysteresis in mV, times in ns.

================  =========  =========  =========  =========  =========  =========  ========
figure            limit      SC         FHL        SH         FCH        SLP        FHP
================  =========  =========  =========  =========  =========  =========  ========
after_low_mv                 -0.15625   -0.15625   -0.15625   -0.15625   -0.15625   0.15625
after_high_mv                0          0          0          0          0          0
offset_mv         -20 to 20  -0.078125  -0.078125  -0.078125  -0.078125  -0.078125  0.078125
hysteresis_mv     -1 to 1    -0.15625   -0.15625   -0.15625   -0.15625   -0.15625   0.15625
decision_rise_ns             0.924      0.464      0.747      0.352      0.659      0.392
decision_fall_ns             0.804      0.407      0.648      0.312      0.583      0.35
decision_ns       5 max      0.924      0.464      0.747      0.352      0.659      0.392
bit_rise_ns                  7.955      4.519      7.099      3.589      4.674      5.645
bit_fall_ns                  7.945      4.544      7.166      3.587      4.713      5.66
bit_delay_ns      10 max     7.955      4.544      7.166      3.589      4.713      5.66
================  =========  =========  =========  =========  =========  =========  ========

Clock generator
~~~~~~~~~~~~~~~

Each column was made by ``signoff sim crossings/crossings.toml clock_gen --corner CORNER --out
build/crossings/clock_gen.CORNER`` with CORNER its crossing.
All in ns.

=============  =====  ======  ======  ======  ======  ======  ======
figure         limit  SC      FHL     SH      FCH     SLP     FHP
=============  =====  ======  ======  ======  ======  ======  ======
gap_p1_p2_ns   3 min  12.742  6.76    10.555  5.908   6.385   9.802
gap_s3_s5_ns   3 min  18.43   10.016  16.117  8.602   9.602   14.469
gap_s4_s5_ns   3 min  12.826  6.696   10.657  5.875   6.481   9.88
gap_p1r_p2_ns  3 min  12.89   6.76    10.68   5.909   6.513   9.913
p1r_delay_ns          26.744  14.127  21.891  13.406  13.088  22.592
early_lead_ns         5.662   3.279   5.585   2.701   3.161   4.678
=============  =====  ======  ======  ======  ======  ======  ======

First integrator loop
~~~~~~~~~~~~~~~~~~~~~

Each column was made by ``signoff sim crossings/crossings.toml loop --corner CORNER --out
build/crossings/loop.CORNER`` with CORNER its crossing.
Phase margins in deg, tail_vsd in V, dc_gain_db in dB.

==============  ======  =======  =======  ======  ======  =======  =======
figure          limit   SC       FHL      SH      FCH     SLP      FHP
==============  ======  =======  =======  ======  ======  =======  =======
tail_vsd                0.46449  0.88253  0.6163  1.0579  0.82448  0.86262
pm_dm_t_deg             69.061   73.281   67.543  70.269  68.414   79.166
pm_dm_h_deg             51.585   51.757   50.315  49.168  45.884   55.039
pm_dm_c_deg             90.205   88.97    90.388  88.843  89.093   89.409
pm_cm_t_deg             87.153   78.208   86.947  76.65   78.853   82.475
pm_cm_h_deg             60.863   60.638   60.556  61.044  58.758   62.636
pm_cm_c_deg             85.335   78.842   87.275  77.896  79.096   82.876
pm_dm_tn_deg            62.608   55.751   56.571  53.462  53.043   56.105
pm_dm_hn_deg            61.2     52.149   53.4    51.053  49.845   52.399
pm_cm_tn_deg            64.511   61.542   61.479  60.558  60.091   61.18
pm_cm_hn_deg            57.859   54.049   54.753  53.362  51.875   54.667
pm_dm_tp_deg            73.589   69.839   72.891  67.157  68.49    71.313
pm_dm_hp_deg            73.578   69.792   72.876  67.134  68.454   71.297
pm_cm_tp_deg            74.093   70.781   73.376  67.982  69.457   71.827
pm_cm_hp_deg            74.033   70.55    73.315  67.853  69.245   71.777
dc_gain_db              101.55   90.313   98.184  100.57  96.801   100.11
pm_cp20_deg     55 min  90.205   88.97    90.388  88.843  89.093   89.409
pm_bare_deg     45 min  51.585   51.757   50.315  49.168  45.884   55.039
cm_pm_deg       45 min  60.863   60.638   60.556  61.044  58.758   62.636
booster_pm_deg  45 min  57.859   52.149   53.4    51.053  49.845   52.399
==============  ======  =======  =======  ======  ======  =======  =======

Second integrator loop
~~~~~~~~~~~~~~~~~~~~~~

Each column was made by ``signoff sim crossings/crossings.toml loop2 --corner CORNER --out
build/crossings/loop2.CORNER`` with CORNER its crossing.
Phase margins in deg, dc_gain_db in dB.

===========  ======  ======  ======  ======  ======  ======  ======
figure       limit   SC      FHL     SH      FCH     SLP     FHP
===========  ======  ======  ======  ======  ======  ======  ======
pm_dm_t_deg          100.64  94.657  106.16  88.657  96.758  94.486
pm_cm_t_deg          93.203  87.827  96.057  83.752  88.263  88.381
dc_gain_db           57.38   55.153  56.513  57.459  57.962  56.649
pm_deg       45 min  100.64  94.657  106.16  88.657  96.758  94.486
cm_pm_deg    45 min  93.203  87.827  96.057  83.752  88.263  88.381
===========  ======  ======  ======  ======  ======  ======  ======

Trim DAC taps
~~~~~~~~~~~~~

Each column was made by ``signoff sim crossings/crossings.toml trim_taps --corner CORNER --out
build/crossings/trim_taps.CORNER`` with CORNER its crossing.
In mV; monotonic is 1 when all 64 codes rise.

===========  =====  =======  =======  =======  =======  =======  =======
figure       limit  SC       FHL      SH       FCH      SLP      FHP
===========  =====  =======  =======  =======  =======  =======  =======
min_step_mv         2.0087   1.9957   1.9777   2.0278   2.0134   1.993
max_step_mv         2.0088   1.9957   1.9777   2.0278   2.0134   1.9935
monotonic    1 min  1        1        1        1        1        1
code0_mv            -64.279  -63.862  -63.286  -64.889  -64.428  -63.784
code63_mv           62.271   61.867   61.308   62.861   62.414   61.791
===========  =====  =======  =======  =======  =======  =======  =======

Trim step
~~~~~~~~~

Each column was made by ``signoff sim crossings/crossings.toml trim --corner CORNER --out
build/crossings/trim.CORNER`` with CORNER its crossing.
Offsets and the step in uV, charges in fC, cm_error_mv in mV.

================  =========  ==========  ===========  ===========  ==========  ===========  =========
figure            limit      SC          FHL          SH           FCH         SLP          FHP
================  =========  ==========  ===========  ===========  ==========  ===========  =========
cm_error_mv       10 max     2.8662      1.7705       1.5094       3.5734      2.2906       1.505
offset_code0_uv              -3472.4     -2963.2      -3420.5      -3008.2     -2989.5      -3446.5
charge_code0_fc              -0.69448    -0.59265     -0.6841      -0.60165    -0.59789     -0.68931
offset_code31_uv             -108.36     -92.906      -107.07      -91.22      -93.455      -107.49
charge_code31_fc             -0.021673   -0.018581    -0.021414    -0.018244   -0.018691    -0.021498
offset_code32_uv             0.18927     -0.28033     -0.16196     2.9026      -0.032084    0.2224
charge_code32_fc             3.7855e-05  -5.6066e-05  -3.2392e-05  0.00058052  -6.4168e-06  4.448e-05
offset_code63_uv             3365.8      2870.7       3314         2920        2896         3339.3
charge_code63_fc             0.67316     0.57414      0.6628       0.584       0.5792       0.66787
step_uv           85 to 115  108.54      92.602       106.9        94.099      93.42        107.71
================  =========  ==========  ===========  ===========  ==========  ===========  =========

First integrator offset
~~~~~~~~~~~~~~~~~~~~~~~

Each column was made by ``signoff sim crossings/crossings.toml offset --corner CORNER --out
build/crossings/offset.CORNER`` with CORNER its crossing.
offset_uv in uV, cm_error_mv in mV.

===========  =============  =========  ======  ======  ======  =======  =======
figure       limit          SC         FHL     SH      FCH     SLP      FHP
===========  =============  =========  ======  ======  ======  =======  =======
cm_error_mv  10 max         3.5444     1.7235  1.7336  2.8184  3.9648   0.85853
offset_uv    -1500 to 1500  -0.083689  3.2264  2.8751  2.0038  -22.777  -14.028
===========  =============  =========  ======  ======  ======  =======  =======

What was not run
----------------

- No mismatch. offset_pretrim and comparator_offset are 3 sigma rows over 16 samples, and here
  one nominal run of each is held to the same limit, which bounds only the systematic part.
- The charge_gain, calshift, modulator, tracking and startup benches, which are not the
  shortest bench of their block.
- The extracted first integrator. Every run here is the schematic, and the schematic of that
  time still had its estimated wire loads.
- The rows booster_margin_first, offset_cm_settled and trim_cm_settled were added to
  crossings/crossings.toml after this run. Their figures above were compared with the limits by
  hand, and all are met.
