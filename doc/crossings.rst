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
     - ai=-1, nonlinearity_pct=0.0013023
     - current_gain, met on the schematic: -1.000024 A/A (at least -1.01, at most -0.99) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - ai=-1.0001, nonlinearity_pct=0.0030481
     - current_gain, met on the schematic: -1.000062 A/A (at least -1.01, at most -0.99) at ff_3v0_hot
   * - ff_cold_wcs
     - ai=-1, nonlinearity_pct=0.00070024
     - current_gain, met on the schematic: -1.000007 A/A (at least -1.01, at most -0.99) at ff_cold_wcs
   * - ss_hot_bcs
     - ai=-1.0002, nonlinearity_pct=0.0065015
     - current_gain, met on the schematic: -1.000158 A/A (at least -1.01, at most -0.99) at ss_hot_bcs
   * - ss_cold_y145
     - ai=-1, nonlinearity_pct=0.0012344
     - current_gain, met on the schematic: -1.000026 A/A (at least -1.01, at most -0.99) at ss_cold_y145
   * - ss_cold_y155
     - ai=-1, nonlinearity_pct=0.0012234
     - current_gain, met on the schematic: -1.000025 A/A (at least -1.01, at most -0.99) at ss_cold_y155
   * - ff_cold_y145
     - ai=-1, nonlinearity_pct=0.0011863
     - current_gain, met on the schematic: -1.000017 A/A (at least -1.01, at most -0.99) at ff_cold_y145
   * - ff_cold_y155
     - ai=-1, nonlinearity_pct=0.0011961
     - current_gain, met on the schematic: -1.000016 A/A (at least -1.01, at most -0.99) at ff_cold_y155

rx (fcs_gain, fcs_fast, follower_load)
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - rx_ohm=16.912..18.363
     - rx, met on the schematic: 18.3631 Ohm (at most 30) at ss_3v0_cold_typ; 2 values from 16.912 to 18.363
   * - ff_3v0_hot
     - rx_ohm=22.523..24.779
     - rx, met on the schematic: 24.77896 Ohm (at most 30) at ff_3v0_hot; 2 values from 22.523 to 24.779
   * - ff_cold_wcs
     - rx_ohm=18.535..20.197
     - rx, met on the schematic: 20.19679 Ohm (at most 30) at ff_cold_wcs; 2 values from 18.535 to 20.197
   * - ss_hot_bcs
     - rx_ohm=21.343..23.415
     - rx, met on the schematic: 23.41535 Ohm (at most 30) at ss_hot_bcs; 2 values from 21.343 to 23.415
   * - ss_cold_y145
     - rx_ohm=18.658..20.297
     - rx, met on the schematic: 20.29747 Ohm (at most 30) at ss_cold_y145; 2 values from 18.658 to 20.297
   * - ss_cold_y155
     - rx_ohm=18.739..20.251
     - rx, met on the schematic: 20.25103 Ohm (at most 30) at ss_cold_y155; 2 values from 18.739 to 20.251
   * - ff_cold_y145
     - rx_ohm=15.015..16.473
     - rx, met on the schematic: 16.4725 Ohm (at most 30) at ff_cold_y145; 2 values from 15.015 to 16.473
   * - ff_cold_y155
     - rx_ohm=15.014..16.423
     - rx, met on the schematic: 16.42311 Ohm (at most 30) at ff_cold_y155; 2 values from 15.014 to 16.423

pm (follower loop)
------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - crossover=5.077e+07..1.8548e+08, phase_at_crossover=-139.13..-124.09, pm_deg=55.538..55.913, pm_photodiode_deg=40.867..41.244
     - phase_margin, met on the schematic: 55.5382 deg (at least 50) at ss_3v0_cold_typ; 2 values from 55.538 to 55.913; phase_margin_photodiode, missed on the schematic: 40.867 deg (at least 45) at ss_3v0_cold_typ; 2 values from 40.867 to 41.244, 2 outside
   * - ff_3v0_hot
     - crossover=4.3432e+07..1.5529e+08, phase_at_crossover=-142.1..-125.33, pm_deg=54.347..54.672, pm_photodiode_deg=37.903..38.904
     - phase_margin, met on the schematic: 54.3468 deg (at least 50) at ff_3v0_hot; 2 values from 54.347 to 54.672; phase_margin_photodiode, missed on the schematic: 37.9028 deg (at least 45) at ff_3v0_hot; 2 values from 37.903 to 38.904, 2 outside
   * - ff_cold_wcs
     - crossover=4.8255e+07..1.796e+08, phase_at_crossover=-136.02..-123.16, pm_deg=56.678..56.843, pm_photodiode_deg=43.978..44.148
     - phase_margin, met on the schematic: 56.6782 deg (at least 50) at ff_cold_wcs; 2 values from 56.678 to 56.843; phase_margin_photodiode, missed on the schematic: 43.9785 deg (at least 45) at ff_cold_wcs; 2 values from 43.978 to 44.148, 2 outside
   * - ss_hot_bcs
     - crossover=4.4759e+07..1.5902e+08, phase_at_crossover=-144..-125.78, pm_deg=53.613..54.219, pm_photodiode_deg=36.003..37.474
     - phase_margin, met on the schematic: 53.6131 deg (at least 50) at ss_hot_bcs; 2 values from 53.613 to 54.219; phase_margin_photodiode, missed on the schematic: 36.0027 deg (at least 45) at ss_hot_bcs; 2 values from 36.003 to 37.474, 2 outside
   * - ss_cold_y145
     - crossover=4.7696e+07..1.7575e+08, phase_at_crossover=-137.48..-124.08, pm_deg=55.574..55.921, pm_photodiode_deg=42.524..42.533
     - phase_margin, met on the schematic: 55.5742 deg (at least 50) at ss_cold_y145; 2 values from 55.574 to 55.921; phase_margin_photodiode, missed on the schematic: 42.5241 deg (at least 45) at ss_cold_y145; 2 values from 42.524 to 42.533, 2 outside
   * - ss_cold_y155
     - crossover=4.772e+07..1.7631e+08, phase_at_crossover=-137.5..-123.79, pm_deg=55.87..56.209, pm_photodiode_deg=42.496..42.516
     - phase_margin, met on the schematic: 55.8697 deg (at least 50) at ss_cold_y155; 2 values from 55.87 to 56.209; phase_margin_photodiode, missed on the schematic: 42.4962 deg (at least 45) at ss_cold_y155; 2 values from 42.496 to 42.516, 2 outside
   * - ff_cold_y145
     - crossover=5.4818e+07..1.9927e+08, phase_at_crossover=-139.26..-123.77, pm_deg=56.095..56.228, pm_photodiode_deg=40.74..41.187
     - phase_margin, met on the schematic: 56.0947 deg (at least 50) at ff_cold_y145; 2 values from 56.095 to 56.228; phase_margin_photodiode, missed on the schematic: 40.7398 deg (at least 45) at ff_cold_y145; 2 values from 40.74 to 41.187, 2 outside
   * - ff_cold_y155
     - crossover=5.4724e+07..1.994e+08, phase_at_crossover=-139.24..-123.64, pm_deg=56.225..56.364, pm_photodiode_deg=40.757..41.244
     - phase_margin, met on the schematic: 56.2253 deg (at least 50) at ff_cold_y155; 2 values from 56.225 to 56.364; phase_margin_photodiode, missed on the schematic: 40.7572 deg (at least 45) at ff_cold_y155; 2 values from 40.757 to 41.244, 2 outside

startup (bias)
--------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - cgm_start=3.7825e-06, cgm_start_us=3.7825, settle_us=22.032
     - startup, met on the schematic: 22.032 us (at most 50) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - cgm_start=3.4762e-06, cgm_start_us=3.4762, settle_us=13.553
     - startup, met on the schematic: 13.5534 us (at most 50) at ff_3v0_hot
   * - ff_cold_wcs
     - cgm_start=2.797e-06, cgm_start_us=2.797, settle_us=2.4338
     - startup, met on the schematic: 2.4338 us (at most 50) at ff_cold_wcs
   * - ss_hot_bcs
     - cgm_start=4.0417e-06, cgm_start_us=4.0417, settle_us=12.097
     - startup, met on the schematic: 12.0967 us (at most 50) at ss_hot_bcs
   * - ss_cold_y145
     - cgm_start=3.7106e-06, cgm_start_us=3.7106, settle_us=28.554
     - startup, met on the schematic: 28.5543 us (at most 50) at ss_cold_y145
   * - ss_cold_y155
     - cgm_start=3.7106e-06, cgm_start_us=3.7106, settle_us=28.971
     - startup, met on the schematic: 28.9713 us (at most 50) at ss_cold_y155
   * - ff_cold_y145
     - cgm_start=2.9039e-06, cgm_start_us=2.9039, settle_us=0
     - startup, met on the schematic: 0 us (at most 50) at ff_cold_y145
   * - ff_cold_y155
     - cgm_start=2.9038e-06, cgm_start_us=2.9038, settle_us=0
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
     - temp=27 vdd=3.3 low_mv=-19.832, high_mv=19.192, max_step_mv=0.61988, min_step_mv=0.61838
     - trim_reach_low, met on the schematic: -19.8316 mV (at most -16) at ss_3v0_cold_typ temp=27 vdd=3.3; trim_reach_high, met on the schematic: 19.1918 mV (at least 15.5) at ss_3v0_cold_typ temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.619877 mV (at most 0.75) at ss_3v0_cold_typ temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.618375 mV (at least 0.25) at ss_3v0_cold_typ temp=27 vdd=3.3
   * - ff_3v0_hot
     - temp=27 vdd=3.3 low_mv=-19.492, high_mv=18.864, max_step_mv=0.60923, min_step_mv=0.60778
     - trim_reach_low, met on the schematic: -19.4918 mV (at most -16) at ff_3v0_hot temp=27 vdd=3.3; trim_reach_high, met on the schematic: 18.8645 mV (at least 15.5) at ff_3v0_hot temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.609229 mV (at most 0.75) at ff_3v0_hot temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.607782 mV (at least 0.25) at ff_3v0_hot temp=27 vdd=3.3
   * - ff_cold_wcs
     - temp=27 vdd=3.3 low_mv=-20.789, high_mv=20.122, max_step_mv=0.64977, min_step_mv=0.64842
     - trim_reach_low, met on the schematic: -20.7892 mV (at most -16) at ff_cold_wcs temp=27 vdd=3.3; trim_reach_high, met on the schematic: 20.1224 mV (at least 15.5) at ff_cold_wcs temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.649771 mV (at most 0.75) at ff_cold_wcs temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.648419 mV (at least 0.25) at ff_cold_wcs temp=27 vdd=3.3
   * - ss_hot_bcs
     - temp=27 vdd=3.3 low_mv=-18.532, high_mv=17.93, max_step_mv=0.57925, min_step_mv=0.57755
     - trim_reach_low, met on the schematic: -18.5315 mV (at most -16) at ss_hot_bcs temp=27 vdd=3.3; trim_reach_high, met on the schematic: 17.93 mV (at least 15.5) at ss_hot_bcs temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.579253 mV (at most 0.75) at ss_hot_bcs temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.577548 mV (at least 0.25) at ss_hot_bcs temp=27 vdd=3.3
   * - ss_cold_y145
     - temp=27 vdd=3.3 low_mv=-21.165, high_mv=20.483, max_step_mv=0.66157, min_step_mv=0.66005
     - trim_reach_low, met on the schematic: -21.1647 mV (at most -16) at ss_cold_y145 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 20.4832 mV (at least 15.5) at ss_cold_y145 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.661569 mV (at most 0.75) at ss_cold_y145 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.660048 mV (at least 0.25) at ss_cold_y145 temp=27 vdd=3.3
   * - ss_cold_y155
     - temp=27 vdd=3.3 low_mv=-21.109, high_mv=20.431, max_step_mv=0.65978, min_step_mv=0.65848
     - trim_reach_low, met on the schematic: -21.1087 mV (at most -16) at ss_cold_y155 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 20.4314 mV (at least 15.5) at ss_cold_y155 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.659781 mV (at most 0.75) at ss_cold_y155 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.658482 mV (at least 0.25) at ss_cold_y155 temp=27 vdd=3.3
   * - ff_cold_y145
     - temp=27 vdd=3.3 low_mv=-18.222, high_mv=17.631, max_step_mv=0.56957, min_step_mv=0.56786
     - trim_reach_low, met on the schematic: -18.2222 mV (at most -16) at ff_cold_y145 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 17.631 mV (at least 15.5) at ff_cold_y145 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.569568 mV (at most 0.75) at ff_cold_y145 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.567861 mV (at least 0.25) at ff_cold_y145 temp=27 vdd=3.3
   * - ff_cold_y155
     - temp=27 vdd=3.3 low_mv=-18.174, high_mv=17.587, max_step_mv=0.56805, min_step_mv=0.5665
     - trim_reach_low, met on the schematic: -18.174 mV (at most -16) at ff_cold_y155 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 17.5868 mV (at least 15.5) at ff_cold_y155 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.568045 mV (at most 0.75) at ff_cold_y155 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.566499 mV (at least 0.25) at ff_cold_y155 temp=27 vdd=3.3

channel (integrator)
--------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - zbefore=1.2484, zafter=1.7438, rbefore=0, rafter=0.50767, swing_4pf_v=0.49536
     - channel_typical, met on the schematic: 0.4953553 V (at least 0.485, at most 0.515) at ss_3v0_cold_typ; integrator, met on the schematic: 0.4953553 V (at least 0.485, at most 0.515) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - zbefore=1.2483, zafter=1.736, rbefore=0, rafter=0.50737, swing_4pf_v=0.48786
     - channel_typical, met on the schematic: 0.4878607 V (at least 0.485, at most 0.515) at ff_3v0_hot; integrator, met on the schematic: 0.4878607 V (at least 0.485, at most 0.515) at ff_3v0_hot
   * - ff_cold_wcs
     - zbefore=1.2473, zafter=1.6982, rbefore=0, rafter=0.46161, swing_4pf_v=0.49577
     - channel_typical, met on the schematic: 0.4957725 V (at least 0.485, at most 0.515) at ff_cold_wcs; integrator, met on the schematic: 0.4957725 V (at least 0.485, at most 0.515) at ff_cold_wcs
   * - ss_hot_bcs
     - zbefore=1.249, zafter=1.7992, rbefore=0, rafter=0.56361, swing_4pf_v=0.49553
     - channel_typical, met on the schematic: 0.4955299 V (at least 0.485, at most 0.515) at ss_hot_bcs; integrator, met on the schematic: 0.4955299 V (at least 0.485, at most 0.515) at ss_hot_bcs
   * - ss_cold_y145
     - zbefore=1.2489, zafter=1.7017, rbefore=0, rafter=0.46161, swing_4pf_v=0.49789
     - channel_typical, met on the schematic: 0.4978858 V (at least 0.485, at most 0.515) at ss_cold_y145; integrator, met on the schematic: 0.4978858 V (at least 0.485, at most 0.515) at ss_cold_y145
   * - ss_cold_y155
     - zbefore=1.2479, zafter=1.6973, rbefore=0, rafter=0.46161, swing_4pf_v=0.49418
     - channel_typical, met on the schematic: 0.4941815 V (at least 0.485, at most 0.515) at ss_cold_y155; integrator, met on the schematic: 0.4941815 V (at least 0.485, at most 0.515) at ss_cold_y155
   * - ff_cold_y145
     - zbefore=1.2476, zafter=1.7986, rbefore=0, rafter=0.56395, swing_4pf_v=0.49588
     - channel_typical, met on the schematic: 0.4958849 V (at least 0.485, at most 0.515) at ff_cold_y145; integrator, met on the schematic: 0.4958849 V (at least 0.485, at most 0.515) at ff_cold_y145
   * - ff_cold_y155
     - zbefore=1.2464, zafter=1.7933, rbefore=0, rafter=0.56395, swing_4pf_v=0.4922
     - channel_typical, met on the schematic: 0.4922048 V (at least 0.485, at most 0.515) at ff_cold_y155; integrator, met on the schematic: 0.4922048 V (at least 0.485, at most 0.515) at ff_cold_y155

clamp (zclamp)
--------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - leak=1.1304e-12, onset=1.99, clamp_leak_na=0.0011304, clamp_onset_v=1.99
     - clamp_leakage, met on the schematic: 0.001130359 nA (at most 10) at ss_3v0_cold_typ; clamp_onset, met on the schematic: 1.99 V (at most 2) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - leak=0.0028857, onset=1.6724, clamp_leak_na=2.8857e+06, clamp_onset_v=1.6724
     - clamp_leakage, missed on the schematic: 2885705 nA (at most 10) at ff_3v0_hot; clamp_onset, met on the schematic: 1.672395 V (at most 2) at ff_3v0_hot
   * - ff_cold_wcs
     - leak=1.3518e-11, onset=1.93, clamp_leak_na=0.013518, clamp_onset_v=1.93
     - clamp_leakage, met on the schematic: 0.01351769 nA (at most 10) at ff_cold_wcs; clamp_onset, met on the schematic: 1.929984 V (at most 2) at ff_cold_wcs
   * - ss_hot_bcs
     - leak=1.8737e-09, onset=1.9211, clamp_leak_na=1.8737, clamp_onset_v=1.9211
     - clamp_leakage, met on the schematic: 1.873712 nA (at most 10) at ss_hot_bcs; clamp_onset, met on the schematic: 1.921104 V (at most 2) at ss_hot_bcs
   * - ss_cold_y145
     - leak=2.1552e-12, onset=1.9711, clamp_leak_na=0.0021552, clamp_onset_v=1.9711
     - clamp_leakage, met on the schematic: 0.002155249 nA (at most 10) at ss_cold_y145; clamp_onset, met on the schematic: 1.97114 V (at most 2) at ss_cold_y145
   * - ss_cold_y155
     - leak=2.29e-12, onset=1.9702, clamp_leak_na=0.00229, clamp_onset_v=1.9702
     - clamp_leakage, met on the schematic: 0.002289971 nA (at most 10) at ss_cold_y155; clamp_onset, met on the schematic: 1.970184 V (at most 2) at ss_cold_y155
   * - ff_cold_y145
     - leak=4.659e-12, onset=1.9641, clamp_leak_na=0.004659, clamp_onset_v=1.9641
     - clamp_leakage, met on the schematic: 0.004659008 nA (at most 10) at ff_cold_y145; clamp_onset, met on the schematic: 1.964063 V (at most 2) at ff_cold_y145
   * - ff_cold_y155
     - leak=4.8995e-12, onset=1.9627, clamp_leak_na=0.0048995, clamp_onset_v=1.9627
     - clamp_leakage, met on the schematic: 0.004899452 nA (at most 10) at ff_cold_y155; clamp_onset, met on the schematic: 1.962745 V (at most 2) at ff_cold_y155
