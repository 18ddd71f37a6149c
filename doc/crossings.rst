Crossings
=========

Written by tools/crossings.py (``make crossings``) on 2026-12-25, from
``signoff sim crossings/ccii_crossings.toml BENCH --corner CORNER --samples 0``, which simulates
fcs_gain, fcs_fast, fcs_convey and bias from their extracted layout (capacitance only) and the other
blocks from their schematics, each block's shortest bench once at each corner below. The locked
rows judge every run; a row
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
     - ai=-0.99999, nonlinearity_pct=0.00029584
     - current_gain, met on the schematic: -0.9999893 A/A (at least -1.01, at most -0.99) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - ai=-0.99996, nonlinearity_pct=0.0011196
     - current_gain, met on the schematic: -0.9999625 A/A (at least -1.01, at most -0.99) at ff_3v0_hot
   * - ff_cold_wcs
     - ai=-0.99999, nonlinearity_pct=0.0001354
     - current_gain, met on the schematic: -0.9999946 A/A (at least -1.01, at most -0.99) at ff_cold_wcs
   * - ss_hot_bcs
     - ai=-0.99992, nonlinearity_pct=0.0024655
     - current_gain, met on the schematic: -0.9999207 A/A (at least -1.01, at most -0.99) at ss_hot_bcs
   * - ss_cold_y145
     - ai=-0.99999, nonlinearity_pct=0.00020944
     - current_gain, met on the schematic: -0.9999922 A/A (at least -1.01, at most -0.99) at ss_cold_y145
   * - ss_cold_y155
     - ai=-0.99999, nonlinearity_pct=0.00020944
     - current_gain, met on the schematic: -0.9999923 A/A (at least -1.01, at most -0.99) at ss_cold_y155
   * - ff_cold_y145
     - ai=-0.99999, nonlinearity_pct=0.00028504
     - current_gain, met on the schematic: -0.9999894 A/A (at least -1.01, at most -0.99) at ff_cold_y145
   * - ff_cold_y155
     - ai=-0.99999, nonlinearity_pct=0.00028489
     - current_gain, met on the schematic: -0.9999895 A/A (at least -1.01, at most -0.99) at ff_cold_y155

rx (fcs_gain, fcs_fast, follower_load)
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - rx_ohm=14.497..17.1
     - rx, met on the schematic: 17.10029 Ohm (at most 30) at ss_3v0_cold_typ; 2 values from 14.497 to 17.1
   * - ff_3v0_hot
     - rx_ohm=20.857..25.221
     - rx, met on the schematic: 25.22124 Ohm (at most 30) at ff_3v0_hot; 2 values from 20.857 to 25.221
   * - ff_cold_wcs
     - rx_ohm=14.328..16.266
     - rx, met on the schematic: 16.26632 Ohm (at most 30) at ff_cold_wcs; 2 values from 14.328 to 16.266
   * - ss_hot_bcs
     - rx_ohm=20.399..24.838
     - rx, met on the schematic: 24.83789 Ohm (at most 30) at ss_hot_bcs; 2 values from 20.399 to 24.838
   * - ss_cold_y145
     - rx_ohm=15.78..18.596
     - rx, met on the schematic: 18.59645 Ohm (at most 30) at ss_cold_y145; 2 values from 15.78 to 18.596
   * - ss_cold_y155
     - rx_ohm=15.966..18.769
     - rx, met on the schematic: 18.76874 Ohm (at most 30) at ss_cold_y155; 2 values from 15.966 to 18.769
   * - ff_cold_y145
     - rx_ohm=11.742..13.393
     - rx, met on the schematic: 13.39329 Ohm (at most 30) at ff_cold_y145; 2 values from 11.742 to 13.393
   * - ff_cold_y155
     - rx_ohm=11.792..13.432
     - rx, met on the schematic: 13.43244 Ohm (at most 30) at ff_cold_y155; 2 values from 11.792 to 13.432

pm (follower loop)
------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - crossover=4.9555e+07..2.0056e+08, phase_at_crossover=-133..-121.76, pm_deg=55.776..58.242, pm_photodiode_deg=46.995..49.259
     - phase_margin, met on the schematic: 55.776 deg (at least 50) at ss_3v0_cold_typ; 2 values from 55.776 to 58.242; phase_margin_photodiode, met on the schematic: 46.9952 deg (at least 45) at ss_3v0_cold_typ; 2 values from 46.995 to 49.259
   * - ff_3v0_hot
     - crossover=4.0571e+07..1.6167e+08, phase_at_crossover=-135.06..-122.43, pm_deg=54.659..57.568, pm_photodiode_deg=44.937..47.372
     - phase_margin, met on the schematic: 54.6594 deg (at least 50) at ff_3v0_hot; 2 values from 54.659 to 57.568; phase_margin_photodiode, missed on the schematic: 44.9371 deg (at least 45) at ff_3v0_hot; 2 values from 44.937 to 47.372, 1 outside
   * - ff_cold_wcs
     - crossover=4.9285e+07..1.9616e+08, phase_at_crossover=-131.36..-123.27, pm_deg=54.748..56.728, pm_photodiode_deg=48.638..50.266
     - phase_margin, met on the schematic: 54.748 deg (at least 50) at ff_cold_wcs; 2 values from 54.748 to 56.728; phase_margin_photodiode, met on the schematic: 48.638 deg (at least 45) at ff_cold_wcs; 2 values from 48.638 to 50.266
   * - ss_hot_bcs
     - crossover=4.0563e+07..1.6275e+08, phase_at_crossover=-135.7..-122.72, pm_deg=54.362..57.283, pm_photodiode_deg=44.299..47.065
     - phase_margin, met on the schematic: 54.362 deg (at least 50) at ss_hot_bcs; 2 values from 54.362 to 57.283; phase_margin_photodiode, missed on the schematic: 44.2987 deg (at least 45) at ss_hot_bcs; 2 values from 44.299 to 47.065, 1 outside
   * - ss_cold_y145
     - crossover=4.6483e+07..1.8704e+08, phase_at_crossover=-131.96..-122.65, pm_deg=54.838..57.347, pm_photodiode_deg=48.038..50.188
     - phase_margin, met on the schematic: 54.838 deg (at least 50) at ss_cold_y145; 2 values from 54.838 to 57.347; phase_margin_photodiode, met on the schematic: 48.0384 deg (at least 45) at ss_cold_y145; 2 values from 48.038 to 50.188
   * - ss_cold_y155
     - crossover=4.6411e+07..1.8795e+08, phase_at_crossover=-131.6..-122.15, pm_deg=55.371..57.851, pm_photodiode_deg=48.395..50.493
     - phase_margin, met on the schematic: 55.3708 deg (at least 50) at ss_cold_y155; 2 values from 55.371 to 57.851; phase_margin_photodiode, met on the schematic: 48.3945 deg (at least 45) at ss_cold_y155; 2 values from 48.395 to 50.493
   * - ff_cold_y145
     - crossover=5.6464e+07..2.2474e+08, phase_at_crossover=-134.15..-122.39, pm_deg=55.689..57.612, pm_photodiode_deg=45.849..47.784
     - phase_margin, met on the schematic: 55.6886 deg (at least 50) at ff_cold_y145; 2 values from 55.689 to 57.612; phase_margin_photodiode, met on the schematic: 45.8491 deg (at least 45) at ff_cold_y145; 2 values from 45.849 to 47.784
   * - ff_cold_y155
     - crossover=5.6417e+07..2.2487e+08, phase_at_crossover=-134.25..-122.2, pm_deg=55.885..57.798, pm_photodiode_deg=45.747..47.662
     - phase_margin, met on the schematic: 55.8854 deg (at least 50) at ff_cold_y155; 2 values from 55.885 to 57.798; phase_margin_photodiode, met on the schematic: 45.7471 deg (at least 45) at ff_cold_y155; 2 values from 45.747 to 47.662

startup (bias)
--------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - cgm_start=3.8864e-06, cgm_start_us=3.8864, settle_us=4.7801
     - startup, met on the schematic: 4.78008 us (at most 50) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - cgm_start=3.4726e-06, cgm_start_us=3.4726, settle_us=0.92461
     - startup, met on the schematic: 0.924605 us (at most 50) at ff_3v0_hot
   * - ff_cold_wcs
     - cgm_start=3.0039e-06, cgm_start_us=3.0039, settle_us=0.57957
     - startup, met on the schematic: 0.579575 us (at most 50) at ff_cold_wcs
   * - ss_hot_bcs
     - cgm_start=4.0399e-06, cgm_start_us=4.0399, settle_us=3.0838
     - startup, met on the schematic: 3.08385 us (at most 50) at ss_hot_bcs
   * - ss_cold_y145
     - cgm_start=3.8677e-06, cgm_start_us=3.8677, settle_us=6.4717
     - startup, met on the schematic: 6.47166 us (at most 50) at ss_cold_y145
   * - ss_cold_y155
     - cgm_start=3.8677e-06, cgm_start_us=3.8677, settle_us=7.199
     - startup, met on the schematic: 7.19896 us (at most 50) at ss_cold_y155
   * - ff_cold_y145
     - cgm_start=3.0324e-06, cgm_start_us=3.0324, settle_us=0
     - startup, met on the schematic: 0 us (at most 50) at ff_cold_y145
   * - ff_cold_y155
     - cgm_start=3.0319e-06, cgm_start_us=3.0319, settle_us=0
     - startup, met on the schematic: 0 us (at most 50) at ff_cold_y155

trimdac (trimdac)
-----------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - temp=27 vdd=3.3 low_mv=-20.006, high_mv=19.362, max_step_mv=0.62546, min_step_mv=0.62314
     - trim_reach_low, met on the schematic: -20.006 mV (at most -16) at ss_3v0_cold_typ temp=27 vdd=3.3; trim_reach_high, met on the schematic: 19.3616 mV (at least 15.5) at ss_3v0_cold_typ temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.625457 mV (at most 0.75) at ss_3v0_cold_typ temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.623142 mV (at least 0.25) at ss_3v0_cold_typ temp=27 vdd=3.3
   * - ff_3v0_hot
     - temp=27 vdd=3.3 low_mv=-19.672, high_mv=19.04, max_step_mv=0.61499, min_step_mv=0.61285
     - trim_reach_low, met on the schematic: -19.6717 mV (at most -16) at ff_3v0_hot temp=27 vdd=3.3; trim_reach_high, met on the schematic: 19.0397 mV (at least 15.5) at ff_3v0_hot temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.614989 mV (at most 0.75) at ff_3v0_hot temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.612847 mV (at least 0.25) at ff_3v0_hot temp=27 vdd=3.3
   * - ff_cold_wcs
     - temp=27 vdd=3.3 low_mv=-20.99, high_mv=20.318, max_step_mv=0.65668, min_step_mv=0.65413
     - trim_reach_low, met on the schematic: -20.9896 mV (at most -16) at ff_cold_wcs temp=27 vdd=3.3; trim_reach_high, met on the schematic: 20.3182 mV (at least 15.5) at ff_cold_wcs temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.656678 mV (at most 0.75) at ff_cold_wcs temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.654133 mV (at least 0.25) at ff_cold_wcs temp=27 vdd=3.3
   * - ss_hot_bcs
     - temp=27 vdd=3.3 low_mv=-18.688, high_mv=18.082, max_step_mv=0.58428, min_step_mv=0.58179
     - trim_reach_low, met on the schematic: -18.6884 mV (at most -16) at ss_hot_bcs temp=27 vdd=3.3; trim_reach_high, met on the schematic: 18.0823 mV (at least 15.5) at ss_hot_bcs temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.584277 mV (at most 0.75) at ss_hot_bcs temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.581787 mV (at least 0.25) at ss_hot_bcs temp=27 vdd=3.3
   * - ss_cold_y145
     - temp=27 vdd=3.3 low_mv=-21.362, high_mv=20.676, max_step_mv=0.66785, min_step_mv=0.66559
     - trim_reach_low, met on the schematic: -21.3623 mV (at most -16) at ss_cold_y145 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 20.6758 mV (at least 15.5) at ss_cold_y145 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.667846 mV (at most 0.75) at ss_cold_y145 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.665588 mV (at least 0.25) at ss_cold_y145 temp=27 vdd=3.3
   * - ss_cold_y155
     - temp=27 vdd=3.3 low_mv=-21.299, high_mv=20.617, max_step_mv=0.66587, min_step_mv=0.66375
     - trim_reach_low, met on the schematic: -21.2995 mV (at most -16) at ss_cold_y155 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 20.6174 mV (at least 15.5) at ss_cold_y155 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.665872 mV (at most 0.75) at ss_cold_y155 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.663751 mV (at least 0.25) at ss_cold_y155 temp=27 vdd=3.3
   * - ff_cold_y145
     - temp=27 vdd=3.3 low_mv=-18.386, high_mv=17.79, max_step_mv=0.57481, min_step_mv=0.57242
     - trim_reach_low, met on the schematic: -18.386 mV (at most -16) at ff_cold_y145 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 17.7901 mV (at least 15.5) at ff_cold_y145 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.57481 mV (at most 0.75) at ff_cold_y145 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.572417 mV (at least 0.25) at ff_cold_y145 temp=27 vdd=3.3
   * - ff_cold_y155
     - temp=27 vdd=3.3 low_mv=-18.334, high_mv=17.742, max_step_mv=0.57316, min_step_mv=0.57107
     - trim_reach_low, met on the schematic: -18.3343 mV (at most -16) at ff_cold_y155 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 17.7424 mV (at least 15.5) at ff_cold_y155 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.573159 mV (at most 0.75) at ff_cold_y155 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.571066 mV (at least 0.25) at ff_cold_y155 temp=27 vdd=3.3

channel (integrator)
--------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - zbefore=1.2483, zafter=1.7392, rbefore=0, rafter=0.50767, swing_4pf_v=0.49085
     - channel_typical, met on the schematic: 0.4908543 V (at least 0.485, at most 0.515) at ss_3v0_cold_typ; integrator, met on the schematic: 0.4908543 V (at least 0.485, at most 0.515) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - zbefore=1.2481, zafter=1.7392, rbefore=0, rafter=0.50737, swing_4pf_v=0.49134
     - channel_typical, met on the schematic: 0.491338 V (at least 0.485, at most 0.515) at ff_3v0_hot; integrator, met on the schematic: 0.491338 V (at least 0.485, at most 0.515) at ff_3v0_hot
   * - ff_cold_wcs
     - zbefore=1.2473, zafter=1.6958, rbefore=0, rafter=0.46161, swing_4pf_v=0.49308
     - channel_typical, met on the schematic: 0.4930831 V (at least 0.485, at most 0.515) at ff_cold_wcs; integrator, met on the schematic: 0.4930831 V (at least 0.485, at most 0.515) at ff_cold_wcs
   * - ss_hot_bcs
     - zbefore=1.2484, zafter=1.7914, rbefore=0, rafter=0.56361, swing_4pf_v=0.48905
     - channel_typical, met on the schematic: 0.4890478 V (at least 0.485, at most 0.515) at ss_hot_bcs; integrator, met on the schematic: 0.4890478 V (at least 0.485, at most 0.515) at ss_hot_bcs
   * - ss_cold_y145
     - zbefore=1.249, zafter=1.6985, rbefore=0, rafter=0.46161, swing_4pf_v=0.49429
     - channel_typical, met on the schematic: 0.4942882 V (at least 0.485, at most 0.515) at ss_cold_y145; integrator, met on the schematic: 0.4942882 V (at least 0.485, at most 0.515) at ss_cold_y145
   * - ss_cold_y155
     - zbefore=1.2479, zafter=1.694, rbefore=0, rafter=0.46161, swing_4pf_v=0.49048
     - channel_typical, met on the schematic: 0.4904849 V (at least 0.485, at most 0.515) at ss_cold_y155; integrator, met on the schematic: 0.4904849 V (at least 0.485, at most 0.515) at ss_cold_y155
   * - ff_cold_y145
     - zbefore=1.2473, zafter=1.7935, rbefore=0, rafter=0.56395, swing_4pf_v=0.49161
     - channel_typical, met on the schematic: 0.4916126 V (at least 0.485, at most 0.515) at ff_cold_y145; integrator, met on the schematic: 0.4916126 V (at least 0.485, at most 0.515) at ff_cold_y145
   * - ff_cold_y155
     - zbefore=1.2461, zafter=1.7881, rbefore=0, rafter=0.56395, swing_4pf_v=0.48783
     - channel_typical, met on the schematic: 0.4878317 V (at least 0.485, at most 0.515) at ff_cold_y155; integrator, met on the schematic: 0.4878317 V (at least 0.485, at most 0.515) at ff_cold_y155

clamp (zclamp)
--------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - leak=3.08e-10, onset=1.8775, clamp_leak_na=0.308, clamp_onset_v=1.8775
     - clamp_leakage, met on the schematic: 0.307997 nA (at most 10) at ss_3v0_cold_typ; clamp_onset, met on the schematic: 1.877542 V (at most 2) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - leak=6.6073e-09, onset=1.8677, clamp_leak_na=6.6073, clamp_onset_v=1.8677
     - clamp_leakage, met on the schematic: 6.60732 nA (at most 10) at ff_3v0_hot; clamp_onset, met on the schematic: 1.867745 V (at most 2) at ff_3v0_hot
   * - ff_cold_wcs
     - leak=3.7411e-10, onset=1.8635, clamp_leak_na=0.37411, clamp_onset_v=1.8635
     - clamp_leakage, met on the schematic: 0.3741082 nA (at most 10) at ff_cold_wcs; clamp_onset, met on the schematic: 1.863522 V (at most 2) at ff_cold_wcs
   * - ss_hot_bcs
     - leak=4.0344e-09, onset=1.8941, clamp_leak_na=4.0344, clamp_onset_v=1.8941
     - clamp_leakage, met on the schematic: 4.034401 nA (at most 10) at ss_hot_bcs; clamp_onset, met on the schematic: 1.894078 V (at most 2) at ss_hot_bcs
   * - ss_cold_y145
     - leak=3.0447e-10, onset=1.8721, clamp_leak_na=0.30447, clamp_onset_v=1.8721
     - clamp_leakage, met on the schematic: 0.304467 nA (at most 10) at ss_cold_y145; clamp_onset, met on the schematic: 1.872083 V (at most 2) at ss_cold_y145
   * - ss_cold_y155
     - leak=3.0447e-10, onset=1.8721, clamp_leak_na=0.30447, clamp_onset_v=1.8721
     - clamp_leakage, met on the schematic: 0.3044671 nA (at most 10) at ss_cold_y155; clamp_onset, met on the schematic: 1.872083 V (at most 2) at ss_cold_y155
   * - ff_cold_y145
     - leak=3.8371e-10, onset=1.8757, clamp_leak_na=0.38371, clamp_onset_v=1.8757
     - clamp_leakage, met on the schematic: 0.3837145 nA (at most 10) at ff_cold_y145; clamp_onset, met on the schematic: 1.875722 V (at most 2) at ff_cold_y145
   * - ff_cold_y155
     - leak=3.8372e-10, onset=1.8757, clamp_leak_na=0.38372, clamp_onset_v=1.8757
     - clamp_leakage, met on the schematic: 0.3837154 nA (at most 10) at ff_cold_y155; clamp_onset, met on the schematic: 1.875722 V (at most 2) at ff_cold_y155

headroom (conveyor stack)
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - headroom_v=0.12247, cascode_clamped_v=0.1787, z_pair_v=0.16713, tn_rn_mv=-3.332, tp_rp_mv=5.752
     - headroom, met on the schematic: 0.122469 V (at least 0.1) at ss_3v0_cold_typ; headroom_clamped, met on the schematic: 0.178696 V (at least 0) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - headroom_v=0.042091, cascode_clamped_v=0.12682, z_pair_v=0.08434, tn_rn_mv=2.783, tp_rp_mv=6.597
     - headroom, missed on the schematic: 0.0420914 V (at least 0.1) at ff_3v0_hot; headroom_clamped, met on the schematic: 0.126815 V (at least 0) at ff_3v0_hot
   * - ff_cold_wcs
     - headroom_v=0.14175, cascode_clamped_v=0.65569, z_pair_v=0.23805, tn_rn_mv=1.661, tp_rp_mv=4.128
     - headroom, met on the schematic: 0.141745 V (at least 0.1) at ff_cold_wcs; headroom_clamped, met on the schematic: 0.655694 V (at least 0) at ff_cold_wcs
   * - ss_hot_bcs
     - headroom_v=0.041901, cascode_clamped_v=0.17459, z_pair_v=0.041901, tn_rn_mv=-1.577, tp_rp_mv=9.354
     - headroom, missed on the schematic: 0.0419013 V (at least 0.1) at ss_hot_bcs; headroom_clamped, met on the schematic: 0.174588 V (at least 0) at ss_hot_bcs
   * - ss_cold_y145
     - headroom_v=0.12363, cascode_clamped_v=0.11668, z_pair_v=0.19862, tn_rn_mv=-2.296, tp_rp_mv=5.51
     - headroom, met on the schematic: 0.12363 V (at least 0.1) at ss_cold_y145; headroom_clamped, met on the schematic: 0.116676 V (at least 0) at ss_cold_y145
   * - ss_cold_y155
     - headroom_v=0.13888, cascode_clamped_v=0.11666, z_pair_v=0.19865, tn_rn_mv=-2.562, tp_rp_mv=5.435
     - headroom, met on the schematic: 0.138881 V (at least 0.1) at ss_cold_y155; headroom_clamped, met on the schematic: 0.116664 V (at least 0) at ss_cold_y155
   * - ff_cold_y145
     - headroom_v=0.1133, cascode_clamped_v=0.79171, z_pair_v=0.16734, tn_rn_mv=-0.4461, tp_rp_mv=4.735
     - headroom, met on the schematic: 0.113295 V (at least 0.1) at ff_cold_y145; headroom_clamped, met on the schematic: 0.791714 V (at least 0) at ff_cold_y145
   * - ff_cold_y155
     - headroom_v=0.073347, cascode_clamped_v=0.7917, z_pair_v=0.16739, tn_rn_mv=-0.6475, tp_rp_mv=4.675
     - headroom, missed on the schematic: 0.0733475 V (at least 0.1) at ff_cold_y155; headroom_clamped, met on the schematic: 0.791704 V (at least 0) at ff_cold_y155
