Crossings
=========

Written by tools/crossings.py (``make crossings``) on 2026-12-25, from
``signoff sim crossings/ccii_crossings.toml BENCH --corner CORNER --samples 0`` on the schematic,
each block's shortest bench once at each corner below. The locked rows judge every run; a row
that a corner does not cover (power and channel_typical hold at tt only) is not printed.
Failures and misses are listed as they came.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - Passives
     - Y (V)
   * - ss_3v0_cold_typ
     - ss
     - 3.0
     - -40
     - typical
     - 1.5
   * - ff_3v0_hot
     - ff
     - 3.0
     - 125
     - typical
     - 1.5
   * - ff_cold_wcs
     - ff
     - 3.6
     - -40
     - res wcs, cap wcs
     - 1.5
   * - ss_hot_bcs
     - ss
     - 3.0
     - 125
     - res bcs, cap bcs
     - 1.5
   * - ss_cold_y145
     - ss
     - 3.0
     - -40
     - res wcs, cap wcs
     - 1.45
   * - ss_cold_y155
     - ss
     - 3.0
     - -40
     - res wcs, cap wcs
     - 1.55
   * - ff_cold_y145
     - ff
     - 3.6
     - -40
     - res bcs, cap bcs
     - 1.45
   * - ff_cold_y155
     - ff
     - 3.6
     - -40
     - res bcs, cap bcs
     - 1.55

ai (fcs_convey, convey_bias)
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - ai=-1, nonlinearity_pct=0.0016655
     - current_gain, met on the schematic: -1.000029 A/A (at least -1.01, at most -0.99) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - ai=-1.0001, nonlinearity_pct=0.0045238
     - current_gain, met on the schematic: -1.000099 A/A (at least -1.01, at most -0.99) at ff_3v0_hot
   * - ff_cold_wcs
     - ai=-1, nonlinearity_pct=0.0011094
     - current_gain, met on the schematic: -1.000014 A/A (at least -1.01, at most -0.99) at ff_cold_wcs
   * - ss_hot_bcs
     - ai=-1.0002, nonlinearity_pct=0.0077535
     - current_gain, met on the schematic: -1.000186 A/A (at least -1.01, at most -0.99) at ss_hot_bcs
   * - ss_cold_y145
     - ai=-1, nonlinearity_pct=0.001848
     - current_gain, met on the schematic: -1.000042 A/A (at least -1.01, at most -0.99) at ss_cold_y145
   * - ss_cold_y155
     - ai=-1, nonlinearity_pct=0.0018818
     - current_gain, met on the schematic: -1.000042 A/A (at least -1.01, at most -0.99) at ss_cold_y155
   * - ff_cold_y145
     - ai=-1, nonlinearity_pct=0.0017804
     - current_gain, met on the schematic: -1.000028 A/A (at least -1.01, at most -0.99) at ff_cold_y145
   * - ff_cold_y155
     - ai=-1, nonlinearity_pct=0.0019119
     - current_gain, met on the schematic: -1.000031 A/A (at least -1.01, at most -0.99) at ff_cold_y155

rx (fcs_gain, fcs_fast, follower_load)
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - rx_ohm=17.046..18.555
     - rx, met on the schematic: 18.55503 Ohm (at most 30) at ss_3v0_cold_typ; 2 values from 17.046 to 18.555
   * - ff_3v0_hot
     - rx_ohm=22.248..24.394
     - rx, met on the schematic: 24.39423 Ohm (at most 30) at ff_3v0_hot; 2 values from 22.248 to 24.394
   * - ff_cold_wcs
     - rx_ohm=18.426..20.024
     - rx, met on the schematic: 20.02424 Ohm (at most 30) at ff_cold_wcs; 2 values from 18.426 to 20.024
   * - ss_hot_bcs
     - rx_ohm=21.434..23.553
     - rx, met on the schematic: 23.55281 Ohm (at most 30) at ss_hot_bcs; 2 values from 21.434 to 23.553
   * - ss_cold_y145
     - rx_ohm=18.849..20.548
     - rx, met on the schematic: 20.54772 Ohm (at most 30) at ss_cold_y145; 2 values from 18.849 to 20.548
   * - ss_cold_y155
     - rx_ohm=18.827..20.375
     - rx, met on the schematic: 20.37548 Ohm (at most 30) at ss_cold_y155; 2 values from 18.827 to 20.375
   * - ff_cold_y145
     - rx_ohm=14.97..16.411
     - rx, met on the schematic: 16.41131 Ohm (at most 30) at ff_cold_y145; 2 values from 14.97 to 16.411
   * - ff_cold_y155
     - rx_ohm=14.879..16.237
     - rx, met on the schematic: 16.23716 Ohm (at most 30) at ff_cold_y155; 2 values from 14.879 to 16.237

pm (follower loop)
------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - crossover=4.8878e+07..1.7768e+08, phase_at_crossover=-138.83..-125.05, pm_deg=54.649..54.947, pm_photodiode_deg=41.167..41.819
     - phase_margin, met on the schematic: 54.6493 deg (at least 50) at ss_3v0_cold_typ; 2 values from 54.649 to 54.947; phase_margin_photodiode, missed on the schematic: 41.1673 deg (at least 45) at ss_3v0_cold_typ; 2 values from 41.167 to 41.819, 2 outside
   * - ff_3v0_hot
     - crossover=4.4059e+07..1.5579e+08, phase_at_crossover=-142.73..-125.39, pm_deg=54.536..54.611, pm_photodiode_deg=37.267..37.275
     - phase_margin, met on the schematic: 54.5364 deg (at least 50) at ff_3v0_hot; 2 values from 54.536 to 54.611; phase_margin_photodiode, missed on the schematic: 37.267 deg (at least 45) at ff_3v0_hot; 2 values from 37.267 to 37.275, 2 outside
   * - ff_cold_wcs
     - crossover=5.0074e+07..1.8558e+08, phase_at_crossover=-137.36..-121.95, pm_deg=57.659..58.047, pm_photodiode_deg=42.636..43.196
     - phase_margin, met on the schematic: 57.6586 deg (at least 50) at ff_cold_wcs; 2 values from 57.659 to 58.047; phase_margin_photodiode, missed on the schematic: 42.6361 deg (at least 45) at ff_cold_wcs; 2 values from 42.636 to 43.196, 2 outside
   * - ss_hot_bcs
     - crossover=4.396e+07..1.5501e+08, phase_at_crossover=-143.18..-126.39, pm_deg=53.587..53.609, pm_photodiode_deg=36.821..36.88
     - phase_margin, met on the schematic: 53.5868 deg (at least 50) at ss_hot_bcs; 2 values from 53.587 to 53.609; phase_margin_photodiode, missed on the schematic: 36.8208 deg (at least 45) at ss_hot_bcs; 2 values from 36.821 to 36.88, 2 outside
   * - ss_cold_y145
     - crossover=4.5959e+07..1.6858e+08, phase_at_crossover=-137.41..-124.95, pm_deg=54.715..55.051, pm_photodiode_deg=42.594..43.441
     - phase_margin, met on the schematic: 54.7149 deg (at least 50) at ss_cold_y145; 2 values from 54.715 to 55.051; phase_margin_photodiode, missed on the schematic: 42.5939 deg (at least 45) at ss_cold_y145; 2 values from 42.594 to 43.441, 2 outside
   * - ss_cold_y155
     - crossover=4.6368e+07..1.703e+08, phase_at_crossover=-137.69..-124.6, pm_deg=55.132..55.4, pm_photodiode_deg=42.312..43.129
     - phase_margin, met on the schematic: 55.1321 deg (at least 50) at ss_cold_y155; 2 values from 55.132 to 55.4; phase_margin_photodiode, missed on the schematic: 42.3124 deg (at least 45) at ss_cold_y155; 2 values from 42.312 to 43.129, 2 outside
   * - ff_cold_y145
     - crossover=5.5903e+07..2.0228e+08, phase_at_crossover=-139.97..-123.04, pm_deg=56.525..56.961, pm_photodiode_deg=40.026..40.251
     - phase_margin, met on the schematic: 56.5252 deg (at least 50) at ff_cold_y145; 2 values from 56.525 to 56.961; phase_margin_photodiode, missed on the schematic: 40.0262 deg (at least 45) at ff_cold_y145; 2 values from 40.026 to 40.251, 2 outside
   * - ff_cold_y155
     - crossover=5.6245e+07..2.0365e+08, phase_at_crossover=-140.24..-122.9, pm_deg=56.706..57.103, pm_photodiode_deg=39.764..39.947
     - phase_margin, met on the schematic: 56.7056 deg (at least 50) at ff_cold_y155; 2 values from 56.706 to 57.103; phase_margin_photodiode, missed on the schematic: 39.7638 deg (at least 45) at ff_cold_y155; 2 values from 39.764 to 39.947, 2 outside

startup (bias)
--------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - cgm_start=3.2026e-06, cgm_start_us=3.2026, settle_us=18.728
     - startup, met on the schematic: 18.7281 us (at most 50) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - cgm_start=2.5625e-06, cgm_start_us=2.5625, settle_us=12.616
     - startup, met on the schematic: 12.6155 us (at most 50) at ff_3v0_hot
   * - ff_cold_wcs
     - cgm_start=2.3847e-06, cgm_start_us=2.3847, settle_us=17.985
     - startup, met on the schematic: 17.9846 us (at most 50) at ff_cold_wcs
   * - ss_hot_bcs
     - cgm_start=3.0027e-06, cgm_start_us=3.0027, settle_us=9.1951
     - startup, met on the schematic: 9.19513 us (at most 50) at ss_hot_bcs
   * - ss_cold_y145
     - cgm_start=3.1646e-06, cgm_start_us=3.1646, settle_us=24.797
     - startup, met on the schematic: 24.7969 us (at most 50) at ss_cold_y145
   * - ss_cold_y155
     - cgm_start=3.1646e-06, cgm_start_us=3.1646, settle_us=24.651
     - startup, met on the schematic: 24.6512 us (at most 50) at ss_cold_y155
   * - ff_cold_y145
     - cgm_start=2.4519e-06, cgm_start_us=2.4519, settle_us=9.0433
     - startup, met on the schematic: 9.04328 us (at most 50) at ff_cold_y145
   * - ff_cold_y155
     - cgm_start=2.4519e-06, cgm_start_us=2.4519, settle_us=9.01
     - startup, met on the schematic: 9.01 us (at most 50) at ff_cold_y155

trimdac (trimdac)
-----------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - temp=27 vdd=3.3 low_mv=-19.837, high_mv=19.197, max_step_mv=0.62006, min_step_mv=0.61858
     - trim_reach_low, met on the schematic: -19.8373 mV (at most -16) at ss_3v0_cold_typ temp=27 vdd=3.3; trim_reach_high, met on the schematic: 19.1971 mV (at least 15.5) at ss_3v0_cold_typ temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.620062 mV (at most 0.75) at ss_3v0_cold_typ temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.618583 mV (at least 0.25) at ss_3v0_cold_typ temp=27 vdd=3.3
   * - ff_3v0_hot
     - temp=27 vdd=3.3 low_mv=-19.487, high_mv=18.86, max_step_mv=0.60908, min_step_mv=0.60758
     - trim_reach_low, met on the schematic: -19.487 mV (at most -16) at ff_3v0_hot temp=27 vdd=3.3; trim_reach_high, met on the schematic: 18.8596 mV (at least 15.5) at ff_3v0_hot temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.609079 mV (at most 0.75) at ff_3v0_hot temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.607579 mV (at least 0.25) at ff_3v0_hot temp=27 vdd=3.3
   * - ff_cold_wcs
     - temp=27 vdd=3.3 low_mv=-20.781, high_mv=20.114, max_step_mv=0.64951, min_step_mv=0.64808
     - trim_reach_low, met on the schematic: -20.7809 mV (at most -16) at ff_cold_wcs temp=27 vdd=3.3; trim_reach_high, met on the schematic: 20.1141 mV (at least 15.5) at ff_cold_wcs temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.649515 mV (at most 0.75) at ff_cold_wcs temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.64808 mV (at least 0.25) at ff_cold_wcs temp=27 vdd=3.3
   * - ss_hot_bcs
     - temp=27 vdd=3.3 low_mv=-18.539, high_mv=17.937, max_step_mv=0.5795, min_step_mv=0.57785
     - trim_reach_low, met on the schematic: -18.5394 mV (at most -16) at ss_hot_bcs temp=27 vdd=3.3; trim_reach_high, met on the schematic: 17.9374 mV (at least 15.5) at ss_hot_bcs temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.579504 mV (at most 0.75) at ss_hot_bcs temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.57785 mV (at least 0.25) at ss_hot_bcs temp=27 vdd=3.3
   * - ss_cold_y145
     - temp=27 vdd=3.3 low_mv=-21.169, high_mv=20.487, max_step_mv=0.66171, min_step_mv=0.66017
     - trim_reach_low, met on the schematic: -21.169 mV (at most -16) at ss_cold_y145 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 20.487 mV (at least 15.5) at ss_cold_y145 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.661712 mV (at most 0.75) at ss_cold_y145 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.660167 mV (at least 0.25) at ss_cold_y145 temp=27 vdd=3.3
   * - ss_cold_y155
     - temp=27 vdd=3.3 low_mv=-21.111, high_mv=20.434, max_step_mv=0.65987, min_step_mv=0.65857
     - trim_reach_low, met on the schematic: -21.1115 mV (at most -16) at ss_cold_y155 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 20.4338 mV (at least 15.5) at ss_cold_y155 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.659873 mV (at most 0.75) at ss_cold_y155 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.658573 mV (at least 0.25) at ss_cold_y155 temp=27 vdd=3.3
   * - ff_cold_y145
     - temp=27 vdd=3.3 low_mv=-18.221, high_mv=17.63, max_step_mv=0.56953, min_step_mv=0.5678
     - trim_reach_low, met on the schematic: -18.2211 mV (at most -16) at ff_cold_y145 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 17.6297 mV (at least 15.5) at ff_cold_y145 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.569533 mV (at most 0.75) at ff_cold_y145 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.567804 mV (at least 0.25) at ff_cold_y145 temp=27 vdd=3.3
   * - ff_cold_y155
     - temp=27 vdd=3.3 low_mv=-18.172, high_mv=17.585, max_step_mv=0.56798, min_step_mv=0.56641
     - trim_reach_low, met on the schematic: -18.1719 mV (at most -16) at ff_cold_y155 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 17.5846 mV (at least 15.5) at ff_cold_y155 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.56798 mV (at most 0.75) at ff_cold_y155 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.566405 mV (at least 0.25) at ff_cold_y155 temp=27 vdd=3.3

channel (integrator)
--------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - zbefore=1.2483, zafter=1.7433, rbefore=0, rafter=0.50767, swing_4pf_v=0.49496
     - channel_typical, met on the schematic: 0.4949594 V (at least 0.485, at most 0.515) at ss_3v0_cold_typ; integrator, met on the schematic: 0.4949594 V (at least 0.485, at most 0.515) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - zbefore=1.2488, zafter=1.7369, rbefore=0, rafter=0.50737, swing_4pf_v=0.4883
     - channel_typical, met on the schematic: 0.4882989 V (at least 0.485, at most 0.515) at ff_3v0_hot; integrator, met on the schematic: 0.4882989 V (at least 0.485, at most 0.515) at ff_3v0_hot
   * - ff_cold_wcs
     - zbefore=1.2473, zafter=1.6984, rbefore=0, rafter=0.46161, swing_4pf_v=0.49593
     - channel_typical, met on the schematic: 0.4959342 V (at least 0.485, at most 0.515) at ff_cold_wcs; integrator, met on the schematic: 0.4959342 V (at least 0.485, at most 0.515) at ff_cold_wcs
   * - ss_hot_bcs
     - zbefore=1.2489, zafter=1.7989, rbefore=0, rafter=0.56361, swing_4pf_v=0.49531
     - channel_typical, met on the schematic: 0.4953111 V (at least 0.485, at most 0.515) at ss_hot_bcs; integrator, met on the schematic: 0.4953111 V (at least 0.485, at most 0.515) at ss_hot_bcs
   * - ss_cold_y145
     - zbefore=1.2487, zafter=1.7008, rbefore=0, rafter=0.46161, swing_4pf_v=0.49715
     - channel_typical, met on the schematic: 0.4971535 V (at least 0.485, at most 0.515) at ss_cold_y145; integrator, met on the schematic: 0.4971535 V (at least 0.485, at most 0.515) at ss_cold_y145
   * - ss_cold_y155
     - zbefore=1.2478, zafter=1.6968, rbefore=0, rafter=0.46161, swing_4pf_v=0.49378
     - channel_typical, met on the schematic: 0.4937791 V (at least 0.485, at most 0.515) at ss_cold_y155; integrator, met on the schematic: 0.4937791 V (at least 0.485, at most 0.515) at ss_cold_y155
   * - ff_cold_y145
     - zbefore=1.2478, zafter=1.7993, rbefore=0, rafter=0.56395, swing_4pf_v=0.49639
     - channel_typical, met on the schematic: 0.4963898 V (at least 0.485, at most 0.515) at ff_cold_y145; integrator, met on the schematic: 0.4963898 V (at least 0.485, at most 0.515) at ff_cold_y145
   * - ff_cold_y155
     - zbefore=1.2467, zafter=1.7947, rbefore=0, rafter=0.56395, swing_4pf_v=0.49319
     - channel_typical, met on the schematic: 0.4931948 V (at least 0.485, at most 0.515) at ff_cold_y155; integrator, met on the schematic: 0.4931948 V (at least 0.485, at most 0.515) at ff_cold_y155

clamp (zclamp)
--------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - leak=1.0267e-12, onset=1.9916, clamp_leak_na=0.0010267, clamp_onset_v=1.9916
     - clamp_leakage, met on the schematic: 0.001026677 nA (at most 10) at ss_3v0_cold_typ; clamp_onset, met on the schematic: 1.991554 V (at most 2) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - leak=0.0029038, onset=1.6687, clamp_leak_na=2.9038e+06, clamp_onset_v=1.6687
     - clamp_leakage, missed on the schematic: 2903791 nA (at most 10) at ff_3v0_hot; clamp_onset, met on the schematic: 1.66868 V (at most 2) at ff_3v0_hot
   * - ff_cold_wcs
     - leak=1.4308e-11, onset=1.9288, clamp_leak_na=0.014308, clamp_onset_v=1.9288
     - clamp_leakage, met on the schematic: 0.01430835 nA (at most 10) at ff_cold_wcs; clamp_onset, met on the schematic: 1.928785 V (at most 2) at ff_cold_wcs
   * - ss_hot_bcs
     - leak=1.7608e-09, onset=1.9234, clamp_leak_na=1.7608, clamp_onset_v=1.9234
     - clamp_leakage, met on the schematic: 1.760781 nA (at most 10) at ss_hot_bcs; clamp_onset, met on the schematic: 1.923414 V (at most 2) at ss_hot_bcs
   * - ss_cold_y145
     - leak=1.9306e-12, onset=1.9735, clamp_leak_na=0.0019306, clamp_onset_v=1.9735
     - clamp_leakage, met on the schematic: 0.00193064 nA (at most 10) at ss_cold_y145; clamp_onset, met on the schematic: 1.973499 V (at most 2) at ss_cold_y145
   * - ss_cold_y155
     - leak=2.1901e-12, onset=1.9709, clamp_leak_na=0.0021901, clamp_onset_v=1.9709
     - clamp_leakage, met on the schematic: 0.002190087 nA (at most 10) at ss_cold_y155; clamp_onset, met on the schematic: 1.970874 V (at most 2) at ss_cold_y155
   * - ff_cold_y145
     - leak=4.6541e-12, onset=1.9641, clamp_leak_na=0.0046541, clamp_onset_v=1.9641
     - clamp_leakage, met on the schematic: 0.004654146 nA (at most 10) at ff_cold_y145; clamp_onset, met on the schematic: 1.964094 V (at most 2) at ff_cold_y145
   * - ff_cold_y155
     - leak=5.3009e-12, onset=1.9612, clamp_leak_na=0.0053009, clamp_onset_v=1.9612
     - clamp_leakage, met on the schematic: 0.005300903 nA (at most 10) at ff_cold_y155; clamp_onset, met on the schematic: 1.961166 V (at most 2) at ff_cold_y155
