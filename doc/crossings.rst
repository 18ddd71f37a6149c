Crossings
=========

Written by tools/crossings.py (``make crossings``) on 2026-12-26, from
``signoff sim crossings/ccii_crossings.toml BENCH --corner CORNER --samples 0``, which simulates
fcs_gain, fcs_fast, fcs_convey and bias from their extracted layout (capacitance only) and the other
blocks from their schematics, each block's shortest bench, and the pulse bench for the clamp's
dynamics, once at each corner below. The locked rows and the clamp, pulse and headroom rows judge
every run; a row that a corner does not cover (power and channel_typical hold at tt only) is not
printed.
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
     - ai=-0.99999, nonlinearity_pct=0.00013539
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
     - ai=-0.99999, nonlinearity_pct=0.00028505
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
     - rx, met on the schematic: 17.10027 Ohm (at most 30) at ss_3v0_cold_typ; 2 values from 14.497 to 17.1
   * - ff_3v0_hot
     - rx_ohm=20.857..25.221
     - rx, met on the schematic: 25.22118 Ohm (at most 30) at ff_3v0_hot; 2 values from 20.857 to 25.221
   * - ff_cold_wcs
     - rx_ohm=14.328..16.266
     - rx, met on the schematic: 16.26629 Ohm (at most 30) at ff_cold_wcs; 2 values from 14.328 to 16.266
   * - ss_hot_bcs
     - rx_ohm=20.399..24.838
     - rx, met on the schematic: 24.83784 Ohm (at most 30) at ss_hot_bcs; 2 values from 20.399 to 24.838
   * - ss_cold_y145
     - rx_ohm=15.78..18.596
     - rx, met on the schematic: 18.59641 Ohm (at most 30) at ss_cold_y145; 2 values from 15.78 to 18.596
   * - ss_cold_y155
     - rx_ohm=15.966..18.769
     - rx, met on the schematic: 18.7687 Ohm (at most 30) at ss_cold_y155; 2 values from 15.966 to 18.769
   * - ff_cold_y145
     - rx_ohm=11.742..13.393
     - rx, met on the schematic: 13.39327 Ohm (at most 30) at ff_cold_y145; 2 values from 11.742 to 13.393
   * - ff_cold_y155
     - rx_ohm=11.792..13.432
     - rx, met on the schematic: 13.43242 Ohm (at most 30) at ff_cold_y155; 2 values from 11.792 to 13.432

pm (follower loop)
------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - crossover=4.9557e+07..2.0056e+08, phase_at_crossover=-133.01..-121.76, pm_deg=55.776..58.242, pm_photodiode_deg=46.993..49.258
     - phase_margin, met on the schematic: 55.7765 deg (at least 50) at ss_3v0_cold_typ; 2 values from 55.776 to 58.242; phase_margin_photodiode, met on the schematic: 46.9926 deg (at least 45) at ss_3v0_cold_typ; 2 values from 46.993 to 49.258
   * - ff_3v0_hot
     - crossover=4.0573e+07..1.6166e+08, phase_at_crossover=-135.06..-122.43, pm_deg=54.658..57.566, pm_photodiode_deg=44.936..47.373
     - phase_margin, met on the schematic: 54.6581 deg (at least 50) at ff_3v0_hot; 2 values from 54.658 to 57.566; phase_margin_photodiode, missed on the schematic: 44.9362 deg (at least 45) at ff_3v0_hot; 2 values from 44.936 to 47.373, 1 outside
   * - ff_cold_wcs
     - crossover=4.9289e+07..1.9615e+08, phase_at_crossover=-131.37..-123.27, pm_deg=54.749..56.729, pm_photodiode_deg=48.633..50.263
     - phase_margin, met on the schematic: 54.7487 deg (at least 50) at ff_cold_wcs; 2 values from 54.749 to 56.729; phase_margin_photodiode, met on the schematic: 48.6327 deg (at least 45) at ff_cold_wcs; 2 values from 48.633 to 50.263
   * - ss_hot_bcs
     - crossover=4.0564e+07..1.6275e+08, phase_at_crossover=-135.7..-122.72, pm_deg=54.361..57.282, pm_photodiode_deg=44.298..47.066
     - phase_margin, met on the schematic: 54.3615 deg (at least 50) at ss_hot_bcs; 2 values from 54.361 to 57.282; phase_margin_photodiode, missed on the schematic: 44.2982 deg (at least 45) at ss_hot_bcs; 2 values from 44.298 to 47.066, 1 outside
   * - ss_cold_y145
     - crossover=4.6486e+07..1.8704e+08, phase_at_crossover=-131.97..-122.65, pm_deg=54.838..57.346, pm_photodiode_deg=48.035..50.188
     - phase_margin, met on the schematic: 54.8384 deg (at least 50) at ss_cold_y145; 2 values from 54.838 to 57.346; phase_margin_photodiode, met on the schematic: 48.035 deg (at least 45) at ss_cold_y145; 2 values from 48.035 to 50.188
   * - ss_cold_y155
     - crossover=4.6414e+07..1.8795e+08, phase_at_crossover=-131.61..-122.15, pm_deg=55.371..57.851, pm_photodiode_deg=48.391..50.492
     - phase_margin, met on the schematic: 55.3713 deg (at least 50) at ss_cold_y155; 2 values from 55.371 to 57.851; phase_margin_photodiode, met on the schematic: 48.3912 deg (at least 45) at ss_cold_y155; 2 values from 48.391 to 50.492
   * - ff_cold_y145
     - crossover=5.6468e+07..2.2473e+08, phase_at_crossover=-134.16..-122.39, pm_deg=55.689..57.611, pm_photodiode_deg=45.845..47.782
     - phase_margin, met on the schematic: 55.6892 deg (at least 50) at ff_cold_y145; 2 values from 55.689 to 57.611; phase_margin_photodiode, met on the schematic: 45.8452 deg (at least 45) at ff_cold_y145; 2 values from 45.845 to 47.782
   * - ff_cold_y155
     - crossover=5.642e+07..2.2486e+08, phase_at_crossover=-134.26..-122.2, pm_deg=55.886..57.798, pm_photodiode_deg=45.743..47.659
     - phase_margin, met on the schematic: 55.8861 deg (at least 50) at ff_cold_y155; 2 values from 55.886 to 57.798; phase_margin_photodiode, met on the schematic: 45.7435 deg (at least 45) at ff_cold_y155; 2 values from 45.743 to 47.659

startup (bias)
--------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - cgm_start=3.8863e-06, cgm_start_us=3.8863, settle_us=4.7755
     - startup, met on the schematic: 4.77554 us (at most 50) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - cgm_start=3.4726e-06, cgm_start_us=3.4726, settle_us=0.93628
     - startup, met on the schematic: 0.936283 us (at most 50) at ff_3v0_hot
   * - ff_cold_wcs
     - cgm_start=3.004e-06, cgm_start_us=3.004, settle_us=0.57956
     - startup, met on the schematic: 0.579564 us (at most 50) at ff_cold_wcs
   * - ss_hot_bcs
     - cgm_start=4.0399e-06, cgm_start_us=4.0399, settle_us=3.0717
     - startup, met on the schematic: 3.07174 us (at most 50) at ss_hot_bcs
   * - ss_cold_y145
     - cgm_start=3.8678e-06, cgm_start_us=3.8678, settle_us=6.4773
     - startup, met on the schematic: 6.47729 us (at most 50) at ss_cold_y145
   * - ss_cold_y155
     - cgm_start=3.8676e-06, cgm_start_us=3.8676, settle_us=7.1986
     - startup, met on the schematic: 7.19865 us (at most 50) at ss_cold_y155
   * - ff_cold_y145
     - cgm_start=3.0325e-06, cgm_start_us=3.0325, settle_us=0
     - startup, met on the schematic: 0 us (at most 50) at ff_cold_y145
   * - ff_cold_y155
     - cgm_start=3.0321e-06, cgm_start_us=3.0321, settle_us=0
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
     - temp=27 vdd=3.3 low_mv=-19.672, high_mv=19.04, max_step_mv=0.615, min_step_mv=0.61285
     - trim_reach_low, met on the schematic: -19.6717 mV (at most -16) at ff_3v0_hot temp=27 vdd=3.3; trim_reach_high, met on the schematic: 19.0397 mV (at least 15.5) at ff_3v0_hot temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.615001 mV (at most 0.75) at ff_3v0_hot temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.612847 mV (at least 0.25) at ff_3v0_hot temp=27 vdd=3.3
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
     - zbefore=1.2483, zafter=1.7386, rbefore=0, rafter=0.50767, swing_4pf_v=0.49022
     - channel_typical, met on the schematic: 0.4902245 V (at least 0.485, at most 0.515) at ss_3v0_cold_typ; integrator, met on the schematic: 0.4902245 V (at least 0.485, at most 0.515) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - zbefore=1.2481, zafter=1.7386, rbefore=0, rafter=0.50737, swing_4pf_v=0.4907
     - channel_typical, met on the schematic: 0.4907028 V (at least 0.485, at most 0.515) at ff_3v0_hot; integrator, met on the schematic: 0.4907028 V (at least 0.485, at most 0.515) at ff_3v0_hot
   * - ff_cold_wcs
     - zbefore=1.2473, zafter=1.6953, rbefore=0, rafter=0.46161, swing_4pf_v=0.49252
     - channel_typical, met on the schematic: 0.4925245 V (at least 0.485, at most 0.515) at ff_cold_wcs; integrator, met on the schematic: 0.4925245 V (at least 0.485, at most 0.515) at ff_cold_wcs
   * - ss_hot_bcs
     - zbefore=1.2484, zafter=1.7908, rbefore=0, rafter=0.56361, swing_4pf_v=0.48851
     - channel_typical, met on the schematic: 0.4885101 V (at least 0.485, at most 0.515) at ss_hot_bcs; integrator, met on the schematic: 0.4885101 V (at least 0.485, at most 0.515) at ss_hot_bcs
   * - ss_cold_y145
     - zbefore=1.249, zafter=1.698, rbefore=0, rafter=0.46161, swing_4pf_v=0.49371
     - channel_typical, met on the schematic: 0.4937131 V (at least 0.485, at most 0.515) at ss_cold_y145; integrator, met on the schematic: 0.4937131 V (at least 0.485, at most 0.515) at ss_cold_y145
   * - ss_cold_y155
     - zbefore=1.2479, zafter=1.6935, rbefore=0, rafter=0.46161, swing_4pf_v=0.48991
     - channel_typical, met on the schematic: 0.4899142 V (at least 0.485, at most 0.515) at ss_cold_y155; integrator, met on the schematic: 0.4899142 V (at least 0.485, at most 0.515) at ss_cold_y155
   * - ff_cold_y145
     - zbefore=1.2473, zafter=1.7928, rbefore=0, rafter=0.56395, swing_4pf_v=0.49096
     - channel_typical, met on the schematic: 0.4909601 V (at least 0.485, at most 0.515) at ff_cold_y145; integrator, met on the schematic: 0.4909601 V (at least 0.485, at most 0.515) at ff_cold_y145
   * - ff_cold_y155
     - zbefore=1.2461, zafter=1.7874, rbefore=0, rafter=0.56395, swing_4pf_v=0.48718
     - channel_typical, met on the schematic: 0.4871765 V (at least 0.485, at most 0.515) at ff_cold_y155; integrator, met on the schematic: 0.4871765 V (at least 0.485, at most 0.515) at ff_cold_y155

clamp (zclamp)
--------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - leak=2.2352e-16, onset=1.8759, clamp_leak_na=2.2352e-07, clamp_onset_v=1.8759
     - clamp_leakage, met on the schematic: 2.235234e-07 nA (at most 10) at ss_3v0_cold_typ; clamp_onset, met on the schematic: 1.87585 V (at most 2) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - leak=2.2301e-09, onset=1.8983, clamp_leak_na=2.2301, clamp_onset_v=1.8983
     - clamp_leakage, met on the schematic: 2.230134 nA (at most 10) at ff_3v0_hot; clamp_onset, met on the schematic: 1.89829 V (at most 2) at ff_3v0_hot
   * - ff_cold_wcs
     - leak=2.7955e-14, onset=1.8742, clamp_leak_na=2.7955e-05, clamp_onset_v=1.8742
     - clamp_leakage, met on the schematic: 2.795489e-05 nA (at most 10) at ff_cold_wcs; clamp_onset, met on the schematic: 1.87423 V (at most 2) at ff_cold_wcs
   * - ss_hot_bcs
     - leak=1.3707e-10, onset=1.8983, clamp_leak_na=0.13707, clamp_onset_v=1.8983
     - clamp_leakage, met on the schematic: 0.1370722 nA (at most 10) at ss_hot_bcs; clamp_onset, met on the schematic: 1.898261 V (at most 2) at ss_hot_bcs
   * - ss_cold_y145
     - leak=2.2333e-16, onset=1.8759, clamp_leak_na=2.2333e-07, clamp_onset_v=1.8759
     - clamp_leakage, met on the schematic: 2.233293e-07 nA (at most 10) at ss_cold_y145; clamp_onset, met on the schematic: 1.875934 V (at most 2) at ss_cold_y145
   * - ss_cold_y155
     - leak=2.2333e-16, onset=1.8759, clamp_leak_na=2.2333e-07, clamp_onset_v=1.8759
     - clamp_leakage, met on the schematic: 2.233293e-07 nA (at most 10) at ss_cold_y155; clamp_onset, met on the schematic: 1.875934 V (at most 2) at ss_cold_y155
   * - ff_cold_y145
     - leak=2.8003e-14, onset=1.8741, clamp_leak_na=2.8003e-05, clamp_onset_v=1.8741
     - clamp_leakage, met on the schematic: 2.800334e-05 nA (at most 10) at ff_cold_y145; clamp_onset, met on the schematic: 1.874074 V (at most 2) at ff_cold_y145
   * - ff_cold_y155
     - leak=2.8003e-14, onset=1.8741, clamp_leak_na=2.8003e-05, clamp_onset_v=1.8741
     - clamp_leakage, met on the schematic: 2.800334e-05 nA (at most 10) at ff_cold_y155; clamp_onset, met on the schematic: 1.874074 V (at most 2) at ff_cold_y155

pulse (zclamp, integrator)
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - z20a=1.2485, z20b=1.7389, z30a=1.2485, z30b=1.8212, z40a=1.2485, z40b=1.8212, z50a=1.2486, z50b=1.8188, zlow=0.12837, zhigh=1.9538, pulse_order_mv=79.857, hold_low_mv=128.37
     - pulse_order, met on the schematic: 79.857 mV (at least 0) at ss_3v0_cold_typ; clamp_release, met on the schematic: 128.3679 mV (at least 0) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - z20a=1.2487, z20b=1.7393, z30a=1.2487, z30b=1.817, z40a=1.2488, z40b=1.8174, z50a=1.2488, z50b=1.8148, zlow=0.11546, zhigh=1.951, pulse_order_mv=75.413, hold_low_mv=115.46
     - pulse_order, met on the schematic: 75.413 mV (at least 0) at ff_3v0_hot; clamp_release, met on the schematic: 115.4647 mV (at least 0) at ff_3v0_hot
   * - ff_cold_wcs
     - z20a=1.2469, z20b=1.6946, z30a=1.2469, z30b=1.8219, z40a=1.2469, z40b=1.8231, z50a=1.247, z50b=1.8211, zlow=0.11594, zhigh=1.9315, pulse_order_mv=126.42, hold_low_mv=115.94
     - pulse_order, met on the schematic: 126.424 mV (at least 0) at ff_cold_wcs; clamp_release, met on the schematic: 115.94 mV (at least 0) at ff_cold_wcs
   * - ss_hot_bcs
     - z20a=1.2506, z20b=1.7937, z30a=1.2507, z30b=1.8183, z40a=1.2508, z40b=1.8144, z50a=1.2509, z50b=1.8114, zlow=0.12924, zhigh=1.9747, pulse_order_mv=17.446, hold_low_mv=129.24
     - pulse_order, met on the schematic: 17.446 mV (at least 0) at ss_hot_bcs; clamp_release, met on the schematic: 129.2353 mV (at least 0) at ss_hot_bcs
   * - ss_cold_y145
     - z20a=1.2538, z20b=1.7045, z30a=1.2538, z30b=1.821, z40a=1.2538, z40b=1.8236, z50a=1.2539, z50b=1.8215, zlow=0.10773, zhigh=1.9481, pulse_order_mv=116.52, hold_low_mv=107.73
     - pulse_order, met on the schematic: 116.517 mV (at least 0) at ss_cold_y145; clamp_release, met on the schematic: 107.7323 mV (at least 0) at ss_cold_y145
   * - ss_cold_y155
     - z20a=1.2437, z20b=1.6878, z30a=1.2437, z30b=1.8188, z40a=1.2438, z40b=1.8205, z50a=1.2438, z50b=1.8184, zlow=0.105, zhigh=1.9483, pulse_order_mv=130.48, hold_low_mv=105
     - pulse_order, met on the schematic: 130.482 mV (at least 0) at ss_cold_y155; clamp_release, met on the schematic: 105.0031 mV (at least 0) at ss_cold_y155
   * - ff_cold_y145
     - z20a=1.2515, z20b=1.7983, z30a=1.2515, z30b=1.8238, z40a=1.2515, z40b=1.821, z50a=1.2516, z50b=1.8184, zlow=0.14217, zhigh=1.9408, pulse_order_mv=19.987, hold_low_mv=142.17
     - pulse_order, met on the schematic: 19.987 mV (at least 0) at ff_cold_y145; clamp_release, met on the schematic: 142.1714 mV (at least 0) at ff_cold_y145
   * - ff_cold_y155
     - z20a=1.2393, z20b=1.778, z30a=1.2393, z30b=1.8205, z40a=1.2394, z40b=1.8171, z50a=1.2394, z50b=1.8148, zlow=0.13094, zhigh=1.9403, pulse_order_mv=36.58, hold_low_mv=130.94
     - pulse_order, met on the schematic: 36.58 mV (at least 0) at ff_cold_y155; clamp_release, met on the schematic: 130.9418 mV (at least 0) at ff_cold_y155

headroom (conveyor stack)
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - headroom_v=0.12247, cascode_clamped_v=0.18092, z_pair_v=0.16713, tn_rn_mv=-3.332, tp_rp_mv=5.752
     - headroom, met on the schematic: 0.122469 V (at least 0.1) at ss_3v0_cold_typ; headroom_clamped, met on the schematic: 0.18092 V (at least 0) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - headroom_v=0.042091, cascode_clamped_v=0.096914, z_pair_v=0.08434, tn_rn_mv=2.783, tp_rp_mv=6.597
     - headroom, missed on the schematic: 0.0420914 V (at least 0.1) at ff_3v0_hot; headroom_clamped, met on the schematic: 0.0969143 V (at least 0) at ff_3v0_hot
   * - ff_cold_wcs
     - headroom_v=0.14175, cascode_clamped_v=0.64537, z_pair_v=0.23805, tn_rn_mv=1.661, tp_rp_mv=4.128
     - headroom, met on the schematic: 0.141745 V (at least 0.1) at ff_cold_wcs; headroom_clamped, met on the schematic: 0.645374 V (at least 0) at ff_cold_wcs
   * - ss_hot_bcs
     - headroom_v=0.041901, cascode_clamped_v=0.17053, z_pair_v=0.041901, tn_rn_mv=-1.577, tp_rp_mv=9.354
     - headroom, missed on the schematic: 0.0419013 V (at least 0.1) at ss_hot_bcs; headroom_clamped, met on the schematic: 0.170529 V (at least 0) at ss_hot_bcs
   * - ss_cold_y145
     - headroom_v=0.12363, cascode_clamped_v=0.11342, z_pair_v=0.19862, tn_rn_mv=-2.296, tp_rp_mv=5.51
     - headroom, met on the schematic: 0.12363 V (at least 0.1) at ss_cold_y145; headroom_clamped, met on the schematic: 0.113416 V (at least 0) at ss_cold_y145
   * - ss_cold_y155
     - headroom_v=0.13888, cascode_clamped_v=0.11348, z_pair_v=0.19865, tn_rn_mv=-2.562, tp_rp_mv=5.435
     - headroom, met on the schematic: 0.138881 V (at least 0.1) at ss_cold_y155; headroom_clamped, met on the schematic: 0.113476 V (at least 0) at ss_cold_y155
   * - ff_cold_y145
     - headroom_v=0.1133, cascode_clamped_v=0.7937, z_pair_v=0.16734, tn_rn_mv=-0.4461, tp_rp_mv=4.735
     - headroom, met on the schematic: 0.113295 V (at least 0.1) at ff_cold_y145; headroom_clamped, met on the schematic: 0.793698 V (at least 0) at ff_cold_y145
   * - ff_cold_y155
     - headroom_v=0.073347, cascode_clamped_v=0.79375, z_pair_v=0.16739, tn_rn_mv=-0.6475, tp_rp_mv=4.675
     - headroom, missed on the schematic: 0.0733475 V (at least 0.1) at ff_cold_y155; headroom_clamped, met on the schematic: 0.793753 V (at least 0) at ff_cold_y155
