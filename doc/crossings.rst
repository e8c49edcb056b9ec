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

How the figures were made
-------------------------

crossings/crossings.toml holds these corners, the benches of signoff/dogwatch.toml that are
run here, and the sign-off rows whose figures have a limit. Its first integrator has the same
layout key as signoff/dogwatch.toml, so every bench here simulates the extracted core. CI
never reads it. ``make -j4 crossings`` ran, for each bench and corner, ::

    signoff sim crossings/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH.CORNER

four runs at a time, and gathered every figure and row verdict in build/crossings/figures.txt.
The 48 runs took about 32 minutes of wall time. The longest was the trim bench at
fast_cold_high_supply, whose first 6 us, run again alone, took 2.2 CPU minutes. The circuits
and benches were those of commit d1cd71d. The tables below were printed from the run logs by
``python3 crossings/tables.py``.

Results
-------

All 144 row verdicts were met: every row of every bench at every crossing.

- VCMX, now a 5:4 divider from VCM, read 0.3999 to 0.4000 V at every crossing, where the
  earlier mirror into one resistor missed at four.
- The closest rows were booster_margin_first at 68.5 deg (slow_low_passives; 68.6 deg at
  fast_hot_low_supply; limit 45) and phase_margin_bare at 73.1 deg (slow_cold). On the
  extracted core both stand well clear of the 45.9 and 49.8 deg that the schematic gave at
  slow_low_passives in the earlier crossing run. The first OTA's DC gain was lowest at
  fast_hot_low_supply, 92.0 dB.
- BIT followed CLK by 7.91 ns at worst (slow_cold), inside the 10 ns that the calibration
  logic's bench allows, and the comparator decided 1 mV within 0.87 ns of CKC everywhere.
- The clock gaps stayed at 5.88 ns or more, the trim DAC was monotonic with 1.98 to 2.03 mV
  steps, and the trim step stayed between 93.5 and 107.7 uV.
- The common-mode error at the start of the integrator windows was 8.4 mV at worst (trim,
  slow_cold), against 10 mV.
- The nominal offset of the extracted first integrator read 148 to 306 uV, and the trim bench's
  offset at code 32 read 83 to 266 uV, where the schematic read within 23 uV. That is a
  systematic offset of the drawing, well inside the 1.5 mV row and the trim's span of about
  3 mV either way, and its cause has not been looked for.

The comparator's thresholds came out at the bin of its first search nearest zero at every
crossing but fast_cold_high_supply, so its offset and hysteresis read 0.078 and 0.156 mV in
magnitude, which is the resolution of that bench.

The resized first OTA
---------------------

Once the first OTA was resized for noise, its shortest bench, the loop bench, ran again at the
six crossings on the extracted core, with ``make -j3 crossings CROSSING_BENCHES=loop``, from the
tree that became the noise commit. All 24 row verdicts were met. The closest was
booster_margin_first at 63.0 deg (fast_cold_high_supply), and the first OTA's DC gain was lowest
at fast_hot_low_supply, 90.9 dB, against 92.0 dB before. The other benches at the crossings
were not run again; the tables under Figures are those of commit d1cd71d.

Each column was made by ``signoff sim crossings/crossings.toml loop --corner CORNER --out
build/crossings/loop.CORNER`` with CORNER its crossing.
Phase margins in deg, tail_vsd in V, dc_gain_db in dB.

==============  ======  =======  =======  =======  ======  =======  ======
figure          limit   SC       FHL      SH       FCH     SLP      FHP
==============  ======  =======  =======  =======  ======  =======  ======
tail_vsd                0.57446  0.95229  0.76034  1.1263  0.86205  1.0349
pm_dm_t_deg             81.258   70.139   75.969   72.986  72.254   73.329
pm_dm_h_deg             74.379   65.45    70.133   68.066  66.685   68.496
pm_dm_c_deg             85.651   87.009   86.933   88.203  87.94    87.221
pm_cm_t_deg             89.116   87.787   89.697   88.939  88.772   88.893
pm_cm_h_deg             66.887   75.914   70.178   81.479  73.322   79.937
pm_cm_c_deg             88.048   87.337   88.973   88.21   87.928   88.47
pm_dm_tn_deg            80.759   64.209   72.25    63.664  63.892   66.723
pm_dm_hn_deg            81.299   63.188   71.903   63.01   63.216   65.746
pm_cm_tn_deg            82.414   77.828   80.342   75.139  76.155   78.438
pm_cm_hn_deg            80.394   73.523   77.537   72.653  72.156   76.311
pm_dm_tp_deg            72.495   72.341   72.169   69.82   70.757   71.109
pm_dm_hp_deg            72.487   72.323   72.157   69.812  70.741   71.1
pm_cm_tp_deg            73.186   72.085   72.779   69.327  70.552   71.42
pm_cm_hp_deg            73.127   71.962   72.708   69.291  70.49    71.373
dc_gain_db              103.4    90.898   97.224   100.33  98.115   95.536
pm_cp20_deg     55 min  85.651   87.009   86.933   88.203  87.94    87.221
pm_bare_deg     45 min  74.379   65.45    70.133   68.066  66.685   68.496
cm_pm_deg       45 min  66.887   75.914   70.178   81.479  73.322   79.937
booster_pm_deg  45 min  72.487   63.188   71.903   63.01   63.216   65.746
==============  ======  =======  =======  =======  ======  =======  ======


Figures
-------

Each table holds every figure that its bench printed, at every crossing, with the limit of its
row where it has one. The comparator's raw measures (t_*, d_*) and the clock generator's edge
times are left out, and stand in the run logs.

Bias
~~~~

Each column was made by ``signoff sim crossings/crossings.toml bias --corner CORNER --out
build/crossings/bias.CORNER`` with CORNER its crossing.
Currents in uA, voltages in V. vrp1_drop_v is VDD less VRP1.

===========  ================  =======  =======  =======  =======  =======  =======
figure       limit             SC       FHL      SH       FCH      SLP      FHP
===========  ================  =======  =======  =======  =======  =======  =======
ibp1_ua      2.125 to 2.875    2.3531   2.4735   2.4543   2.5305   2.4867   2.5062
ibn1_ua      2.125 to 2.875    2.4089   2.557    2.5233   2.6006   2.5492   2.5831
ibp2_ua      1.0625 to 1.4375  1.1891   1.2491   1.2396   1.2743   1.2537   1.2634
ibn2_ua      1.0625 to 1.4375  1.228    1.3034   1.2857   1.3219   1.2964   1.3144
vcmx_v       0.35 to 0.45      0.39995  0.39993  0.39995  0.39993  0.39993  0.39995
vrn1_v                         0.32861  0.29439  0.36423  0.28267  0.26744  0.38448
vrp1_drop_v                    0.308    0.26368  0.32575  0.25851  0.24182  0.34461
===========  ================  =======  =======  =======  =======  =======  =======

Comparator
~~~~~~~~~~

Each column was made by ``signoff sim crossings/crossings.toml comparator --corner CORNER --out
build/crossings/comparator.CORNER`` with CORNER its crossing.
Thresholds, offset and hysteresis in mV, times in ns.

================  =========  =========  ========  =========  =======  =========  =========
figure            limit      SC         FHL       SH         FCH      SLP        FHP
================  =========  =========  ========  =========  =======  =========  =========
after_low_mv                 -0.15625   0.15625   -0.15625   0.15625  -0.15625   -0.15625
after_high_mv                0          0         0          0.0625   0          0
offset_mv         -20 to 20  -0.078125  0.078125  -0.078125  0.10938  -0.078125  -0.078125
hysteresis_mv     -1 to 1    -0.15625   0.15625   -0.15625   0.09375  -0.15625   -0.15625
decision_rise_ns             0.869      0.515     0.786      0.448    0.705      0.473
decision_fall_ns             0.766      0.465     0.695      0.412    0.625      0.421
decision_ns       5 max      0.869      0.515     0.786      0.448    0.705      0.473
bit_rise_ns                  7.903      4.566     7.141      3.684    4.715      5.726
bit_fall_ns                  7.906      4.599     7.21       3.685    4.753      5.73
bit_delay_ns      10 max     7.906      4.599     7.21       3.685    4.753      5.73
================  =========  =========  ========  =========  =======  =========  =========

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

==============  ======  =======  =======  =======  ======  =======  =======
figure          limit   SC       FHL      SH       FCH     SLP      FHP
==============  ======  =======  =======  =======  ======  =======  =======
tail_vsd                0.49913  0.86355  0.69162  1.0261  0.78429  0.94858
pm_dm_t_deg             89.545   87.767   89.628   86.824  89.456   89.582
pm_dm_h_deg             73.066   75.078   74.124   75.694  75.698   76.182
pm_dm_c_deg             90.636   89.182   90.246   89.286  89.526   89.432
pm_cm_t_deg             98.409   84.937   94.364   83.856  87.105   87.019
pm_cm_h_deg             84.759   74.057   76.181   76.347  74.178   75.248
pm_cm_c_deg             93.528   83.489   91.338   82.861  84.893   85.584
pm_dm_tn_deg            78.248   73.655   75.463   73.427  73.916   73.365
pm_dm_hn_deg            78.697   74.401   75.965   74.146  74.54    74.11
pm_cm_tn_deg            75.002   69.686   71.872   69.506  69.735   69.63
pm_cm_hn_deg            74.06    68.573   70.459   69.063  68.54    69.054
pm_dm_tp_deg            72.675   72.18    72.37    69.581  70.626   71.201
pm_dm_hp_deg            72.66    72.147   72.349   69.562  70.601   71.18
pm_cm_tp_deg            72.968   71.456   72.572   68.799  70.005   71.245
pm_cm_hp_deg            72.903   71.355   72.536   68.734  69.906   71.225
dc_gain_db              102.28   92.017   98.447   101.69  98.139   100.41
pm_cp20_deg     55 min  90.636   89.182   90.246   89.286  89.526   89.432
pm_bare_deg     45 min  73.066   75.078   74.124   75.694  75.698   76.182
cm_pm_deg       45 min  84.759   74.057   76.181   76.347  74.178   75.248
booster_pm_deg  45 min  72.66    68.573   70.459   68.734  68.54    69.054
==============  ======  =======  =======  =======  ======  =======  =======

Second integrator loop
~~~~~~~~~~~~~~~~~~~~~~

Each column was made by ``signoff sim crossings/crossings.toml loop2 --corner CORNER --out
build/crossings/loop2.CORNER`` with CORNER its crossing.
Phase margins in deg, dc_gain_db in dB.

===========  ======  ======  ======  ======  ======  ======  ======
figure       limit   SC      FHL     SH      FCH     SLP     FHP
===========  ======  ======  ======  ======  ======  ======  ======
pm_dm_t_deg          103.51  92.651  100.38  88.757  94.268  91.728
pm_cm_t_deg          84.48   84.007  88.117  79.43   83.789  84.525
dc_gain_db           57.37   55.239  56.465  57.511  58.015  56.587
pm_deg       45 min  103.51  92.651  100.38  88.757  94.268  91.728
cm_pm_deg    45 min  84.48   84.007  88.117  79.43   83.789  84.525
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

================  =========  ========  ========  ========  ========  ========  ==========
figure            limit      SC        FHL       SH        FCH       SLP       FHP
================  =========  ========  ========  ========  ========  ========  ==========
cm_error_mv       10 max     8.3597    3.6916    5.469     3.5038    5.4744    2.8298
offset_code0_uv              -3015     -2761.5   -3091.5   -2780.2   -2720.8   -3341.7
charge_code0_fc              -0.603    -0.55231  -0.6183   -0.55605  -0.54415  -0.66834
offset_code31_uv             95.562    128.5     87.837    172.46    131.48    -21.097
charge_code31_fc             0.019112  0.0257    0.017567  0.034492  0.026296  -0.0042194
offset_code32_uv             177.19    214.63    178.83    265.88    213.47    82.901
charge_code32_fc             0.035439  0.042926  0.035766  0.053176  0.042694  0.01658
offset_code63_uv             3521.8    3158.9    3481.3    3257.8    3170.1    3441.2
charge_code63_fc             0.70436   0.63178   0.69625   0.65156   0.63402   0.68825
step_uv           85 to 115  103.76    93.975    104.33    95.841    93.506    107.67
================  =========  ========  ========  ========  ========  ========  ==========

First integrator offset
~~~~~~~~~~~~~~~~~~~~~~~

Each column was made by ``signoff sim crossings/crossings.toml offset --corner CORNER --out
build/crossings/offset.CORNER`` with CORNER its crossing.
offset_uv in uV, cm_error_mv in mV.

===========  =============  ======  ======  ======  ======  ======  ======
figure       limit          SC      FHL     SH      FCH     SLP     FHP
===========  =============  ======  ======  ======  ======  ======  ======
cm_error_mv  10 max         6.8706  2.9887  4.7468  4.0852  4.7024  2.2654
offset_uv    -1500 to 1500  253.68  251.14  208.72  305.59  220.39  148.31
===========  =============  ======  ======  ======  ======  ======  ======

What was not run
----------------

- No mismatch. offset_pretrim and comparator_offset are 3 sigma rows over 16 samples, and here
  one nominal run of each is held to the same limit, which bounds only the systematic part.
- The charge_gain, calshift, modulator, tracking and startup benches, which are not the
  shortest bench of their block.
