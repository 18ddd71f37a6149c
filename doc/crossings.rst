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
     - ai=-1, nonlinearity_pct=0.0017432
     - current_gain, met on the schematic: -1.000031 A/A (at least -1.01, at most -0.99) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - ai=-1.0002, nonlinearity_pct=0.0082583
     - current_gain, met on the schematic: -1.000189 A/A (at least -1.01, at most -0.99) at ff_3v0_hot
   * - ff_cold_wcs
     - ai=-1, nonlinearity_pct=0.0011127
     - current_gain, met on the schematic: -1.000016 A/A (at least -1.01, at most -0.99) at ff_cold_wcs
   * - ss_hot_bcs
     - ai=-1.0005, nonlinearity_pct=0.02088
     - current_gain, met on the schematic: -1.000539 A/A (at least -1.01, at most -0.99) at ss_hot_bcs
   * - ss_cold_y145
     - ai=-1, nonlinearity_pct=0.0015953
     - current_gain, met on the schematic: -1.000034 A/A (at least -1.01, at most -0.99) at ss_cold_y145
   * - ss_cold_y155
     - ai=-1, nonlinearity_pct=0.0016679
     - current_gain, met on the schematic: -1.000035 A/A (at least -1.01, at most -0.99) at ss_cold_y155
   * - ff_cold_y145
     - ai=-1, nonlinearity_pct=0.0019106
     - current_gain, met on the schematic: -1.000032 A/A (at least -1.01, at most -0.99) at ff_cold_y145
   * - ff_cold_y155
     - ai=-1, nonlinearity_pct=0.0020936
     - current_gain, met on the schematic: -1.000037 A/A (at least -1.01, at most -0.99) at ff_cold_y155

rx (fcs_gain, fcs_fast, follower_load)
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - rx_ohm=17.007..18.532
     - rx, met on the schematic: 18.53248 Ohm (at most 30) at ss_3v0_cold_typ; 2 values from 17.007 to 18.532
   * - ff_3v0_hot
     - rx_ohm=22.162..24.416
     - rx, met on the schematic: 24.41577 Ohm (at most 30) at ff_3v0_hot; 2 values from 22.162 to 24.416
   * - ff_cold_wcs
     - rx_ohm=18.392..20
     - rx, met on the schematic: 20.00025 Ohm (at most 30) at ff_cold_wcs; 2 values from 18.392 to 20
   * - ss_hot_bcs
     - rx_ohm=21.159..23.335
     - rx, met on the schematic: 23.3346 Ohm (at most 30) at ss_hot_bcs; 2 values from 21.159 to 23.335
   * - ss_cold_y145
     - rx_ohm=18.824..20.539
     - rx, met on the schematic: 20.53937 Ohm (at most 30) at ss_cold_y145; 2 values from 18.824 to 20.539
   * - ss_cold_y155
     - rx_ohm=18.805..20.372
     - rx, met on the schematic: 20.37191 Ohm (at most 30) at ss_cold_y155; 2 values from 18.805 to 20.372
   * - ff_cold_y145
     - rx_ohm=14.897..16.344
     - rx, met on the schematic: 16.34382 Ohm (at most 30) at ff_cold_y145; 2 values from 14.897 to 16.344
   * - ff_cold_y155
     - rx_ohm=14.816..16.186
     - rx, met on the schematic: 16.1859 Ohm (at most 30) at ff_cold_y155; 2 values from 14.816 to 16.186

pm (follower loop)
------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - crossover=4.8959e+07..1.7823e+08, phase_at_crossover=-138.76..-124.97, pm_deg=54.705..55.029, pm_photodiode_deg=41.237..41.787
     - phase_margin, met on the schematic: 54.7047 deg (at least 50) at ss_3v0_cold_typ; 2 values from 54.705 to 55.029; phase_margin_photodiode, missed on the schematic: 41.2367 deg (at least 45) at ss_3v0_cold_typ; 2 values from 41.237 to 41.787, 2 outside; signoff sim exited with 1: 
   * - ff_3v0_hot
     - crossover=4.4134e+07..1.5649e+08, phase_at_crossover=-142.85..-125.18, pm_deg=54.646..54.821, pm_photodiode_deg=37.145..37.689
     - phase_margin, met on the schematic: 54.6461 deg (at least 50) at ff_3v0_hot; 2 values from 54.646 to 54.821; phase_margin_photodiode, missed on the schematic: 37.1452 deg (at least 45) at ff_3v0_hot; 2 values from 37.145 to 37.689, 2 outside; signoff sim exited with 1: 
   * - ff_cold_wcs
     - crossover=5.0159e+07..1.8606e+08, phase_at_crossover=-137.34..-121.9, pm_deg=57.7..58.098, pm_photodiode_deg=42.659..43.176
     - phase_margin, met on the schematic: 57.7005 deg (at least 50) at ff_cold_wcs; 2 values from 57.7 to 58.098; phase_margin_photodiode, missed on the schematic: 42.6591 deg (at least 45) at ff_cold_wcs; 2 values from 42.659 to 43.176, 2 outside; signoff sim exited with 1: 
   * - ss_hot_bcs
     - crossover=4.4359e+07..1.5669e+08, phase_at_crossover=-143.62..-126.11, pm_deg=53.738..53.892, pm_photodiode_deg=36.38..37.305
     - phase_margin, met on the schematic: 53.7377 deg (at least 50) at ss_hot_bcs; 2 values from 53.738 to 53.892; phase_margin_photodiode, missed on the schematic: 36.3804 deg (at least 45) at ss_hot_bcs; 2 values from 36.38 to 37.305, 2 outside; signoff sim exited with 1: 
   * - ss_cold_y145
     - crossover=4.602e+07..1.69e+08, phase_at_crossover=-137.36..-124.88, pm_deg=54.758..55.119, pm_photodiode_deg=42.644..43.436
     - phase_margin, met on the schematic: 54.7585 deg (at least 50) at ss_cold_y145; 2 values from 54.758 to 55.119; phase_margin_photodiode, missed on the schematic: 42.6442 deg (at least 45) at ss_cold_y145; 2 values from 42.644 to 43.436, 2 outside; signoff sim exited with 1: 
   * - ss_cold_y155
     - crossover=4.642e+07..1.7069e+08, phase_at_crossover=-137.62..-124.53, pm_deg=55.173..55.469, pm_photodiode_deg=42.376..43.127
     - phase_margin, met on the schematic: 55.1733 deg (at least 50) at ss_cold_y155; 2 values from 55.173 to 55.469; phase_margin_photodiode, missed on the schematic: 42.3755 deg (at least 45) at ss_cold_y155; 2 values from 42.376 to 43.127, 2 outside; signoff sim exited with 1: 
   * - ff_cold_y145
     - crossover=5.612e+07..2.0341e+08, phase_at_crossover=-139.97..-122.95, pm_deg=56.598..57.045, pm_photodiode_deg=40.026..40.143
     - phase_margin, met on the schematic: 56.5979 deg (at least 50) at ff_cold_y145; 2 values from 56.598 to 57.045; phase_margin_photodiode, missed on the schematic: 40.0261 deg (at least 45) at ff_cold_y145; 2 values from 40.026 to 40.143, 2 outside; signoff sim exited with 1: 
   * - ff_cold_y155
     - crossover=5.6432e+07..2.0468e+08, phase_at_crossover=-140.21..-122.81, pm_deg=56.773..57.191, pm_photodiode_deg=39.792..39.853
     - phase_margin, met on the schematic: 56.7734 deg (at least 50) at ff_cold_y155; 2 values from 56.773 to 57.191; phase_margin_photodiode, missed on the schematic: 39.7916 deg (at least 45) at ff_cold_y155; 2 values from 39.792 to 39.853, 2 outside; signoff sim exited with 1: 

startup (bias)
--------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - cgm_start=3.2027e-06, cgm_start_us=3.2027, settle_us=18.749
     - startup, met on the schematic: 18.7489 us (at most 50) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - cgm_start=2.5625e-06, cgm_start_us=2.5625, settle_us=12.696
     - startup, met on the schematic: 12.6956 us (at most 50) at ff_3v0_hot
   * - ff_cold_wcs
     - cgm_start=2.3848e-06, cgm_start_us=2.3848, settle_us=17.982
     - startup, met on the schematic: 17.9817 us (at most 50) at ff_cold_wcs
   * - ss_hot_bcs
     - cgm_start=3.0027e-06, cgm_start_us=3.0027, settle_us=9.3949
     - startup, met on the schematic: 9.39493 us (at most 50) at ss_hot_bcs
   * - ss_cold_y145
     - cgm_start=3.1646e-06, cgm_start_us=3.1646, settle_us=24.804
     - startup, met on the schematic: 24.8041 us (at most 50) at ss_cold_y145
   * - ss_cold_y155
     - cgm_start=3.1646e-06, cgm_start_us=3.1646, settle_us=24.67
     - startup, met on the schematic: 24.67 us (at most 50) at ss_cold_y155
   * - ff_cold_y145
     - cgm_start=2.452e-06, cgm_start_us=2.452, settle_us=9.03
     - startup, met on the schematic: 9.03 us (at most 50) at ff_cold_y145
   * - ff_cold_y155
     - cgm_start=2.4521e-06, cgm_start_us=2.4521, settle_us=8.99
     - startup, met on the schematic: 8.99 us (at most 50) at ff_cold_y155

trimdac (trimdac)
-----------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - none
     - trim_reach_low, met on the schematic: -19.8372 mV (at most -16) at ss_3v0_cold_typ temp=27 vdd=3.3; trim_reach_high, met on the schematic: 19.1972 mV (at least 15.5) at ss_3v0_cold_typ temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.620058 mV (at most 0.75) at ss_3v0_cold_typ temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.61859 mV (at least 0.25) at ss_3v0_cold_typ temp=27 vdd=3.3
   * - ff_3v0_hot
     - none
     - trim_reach_low, met on the schematic: -19.4869 mV (at most -16) at ff_3v0_hot temp=27 vdd=3.3; trim_reach_high, met on the schematic: 18.8597 mV (at least 15.5) at ff_3v0_hot temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.609076 mV (at most 0.75) at ff_3v0_hot temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.607587 mV (at least 0.25) at ff_3v0_hot temp=27 vdd=3.3
   * - ff_cold_wcs
     - none
     - trim_reach_low, met on the schematic: -20.7808 mV (at most -16) at ff_cold_wcs temp=27 vdd=3.3; trim_reach_high, met on the schematic: 20.1142 mV (at least 15.5) at ff_cold_wcs temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.649512 mV (at most 0.75) at ff_cold_wcs temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.648087 mV (at least 0.25) at ff_cold_wcs temp=27 vdd=3.3
   * - ss_hot_bcs
     - none
     - trim_reach_low, met on the schematic: -18.5393 mV (at most -16) at ss_hot_bcs temp=27 vdd=3.3; trim_reach_high, met on the schematic: 17.9375 mV (at least 15.5) at ss_hot_bcs temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.5795 mV (at most 0.75) at ss_hot_bcs temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.57786 mV (at least 0.25) at ss_hot_bcs temp=27 vdd=3.3
   * - ss_cold_y145
     - none
     - trim_reach_low, met on the schematic: -21.1689 mV (at most -16) at ss_cold_y145 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 20.4871 mV (at least 15.5) at ss_cold_y145 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.661708 mV (at most 0.75) at ss_cold_y145 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.660167 mV (at least 0.25) at ss_cold_y145 temp=27 vdd=3.3
   * - ss_cold_y155
     - none
     - trim_reach_low, met on the schematic: -21.1115 mV (at most -16) at ss_cold_y155 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 20.4339 mV (at least 15.5) at ss_cold_y155 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.65987 mV (at most 0.75) at ss_cold_y155 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.658579 mV (at least 0.25) at ss_cold_y155 temp=27 vdd=3.3
   * - ff_cold_y145
     - none
     - trim_reach_low, met on the schematic: -18.2209 mV (at most -16) at ff_cold_y145 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 17.6299 mV (at least 15.5) at ff_cold_y145 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.56953 mV (at most 0.75) at ff_cold_y145 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.567815 mV (at least 0.25) at ff_cold_y145 temp=27 vdd=3.3
   * - ff_cold_y155
     - none
     - trim_reach_low, met on the schematic: -18.1718 mV (at most -16) at ff_cold_y155 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 17.5847 mV (at least 15.5) at ff_cold_y155 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.567977 mV (at most 0.75) at ff_cold_y155 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.566415 mV (at least 0.25) at ff_cold_y155 temp=27 vdd=3.3

channel (integrator)
--------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - zbefore=1.2483, zafter=1.743, rbefore=0, rafter=0.50767, swing_4pf_v=0.49459
     - channel_typical, met on the schematic: 0.4945874 V (at least 0.485, at most 0.515) at ss_3v0_cold_typ; integrator, met on the schematic: 0.4945874 V (at least 0.485, at most 0.515) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - zbefore=1.2497, zafter=1.1606, rbefore=0, rafter=0.50737, swing_4pf_v=-0.08921
     - channel_typical, missed on the schematic: -0.08921023 V (at least 0.485, at most 0.515) at ff_3v0_hot; integrator, missed on the schematic: -0.08921023 V (at least 0.485, at most 0.515) at ff_3v0_hot; signoff sim exited with 1: 
   * - ff_cold_wcs
     - zbefore=1.2473, zafter=1.6978, rbefore=0, rafter=0.46161, swing_4pf_v=0.49537
     - channel_typical, met on the schematic: 0.4953745 V (at least 0.485, at most 0.515) at ff_cold_wcs; integrator, met on the schematic: 0.4953745 V (at least 0.485, at most 0.515) at ff_cold_wcs
   * - ss_hot_bcs
     - zbefore=1.2513, zafter=1.663, rbefore=0, rafter=0.56361, swing_4pf_v=0.3708
     - channel_typical, missed on the schematic: 0.3707989 V (at least 0.485, at most 0.515) at ss_hot_bcs; integrator, missed on the schematic: 0.3707989 V (at least 0.485, at most 0.515) at ss_hot_bcs; signoff sim exited with 1: 
   * - ss_cold_y145
     - zbefore=1.2487, zafter=1.7006, rbefore=0, rafter=0.46161, swing_4pf_v=0.49683
     - channel_typical, met on the schematic: 0.4968347 V (at least 0.485, at most 0.515) at ss_cold_y145; integrator, met on the schematic: 0.4968347 V (at least 0.485, at most 0.515) at ss_cold_y145
   * - ss_cold_y155
     - zbefore=1.2478, zafter=1.6966, rbefore=0, rafter=0.46161, swing_4pf_v=0.49351
     - channel_typical, met on the schematic: 0.4935053 V (at least 0.485, at most 0.515) at ss_cold_y155; integrator, met on the schematic: 0.4935053 V (at least 0.485, at most 0.515) at ss_cold_y155
   * - ff_cold_y145
     - zbefore=1.2477, zafter=1.7975, rbefore=0, rafter=0.56395, swing_4pf_v=0.49488
     - channel_typical, met on the schematic: 0.4948751 V (at least 0.485, at most 0.515) at ff_cold_y145; integrator, met on the schematic: 0.4948751 V (at least 0.485, at most 0.515) at ff_cold_y145
   * - ff_cold_y155
     - zbefore=1.2467, zafter=1.7932, rbefore=0, rafter=0.56395, swing_4pf_v=0.4919
     - channel_typical, met on the schematic: 0.4918997 V (at least 0.485, at most 0.515) at ff_cold_y155; integrator, met on the schematic: 0.4918997 V (at least 0.485, at most 0.515) at ff_cold_y155

clamp (zclamp)
--------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - leak=1.8369e-09, onset=1.861, clamp_leak_na=1.8369, clamp_onset_v=1.861
     - clamp_leakage, met on the schematic: 1.836935 nA (at most 10) at ss_3v0_cold_typ; clamp_onset, met on the schematic: 1.860955 V (at most 2) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - leak=0.0030591, onset=1.5021, clamp_leak_na=3.0591e+06, clamp_onset_v=1.5021
     - clamp_leakage, missed on the schematic: 3059142 nA (at most 10) at ff_3v0_hot; clamp_onset, met on the schematic: 1.502081 V (at most 2) at ff_3v0_hot; signoff sim exited with 1: 
   * - ff_cold_wcs
     - leak=2.1545e-08, onset=1.8011, clamp_leak_na=21.545, clamp_onset_v=1.8011
     - clamp_leakage, missed on the schematic: 21.54515 nA (at most 10) at ff_cold_wcs; clamp_onset, met on the schematic: 1.801141 V (at most 2) at ff_cold_wcs; signoff sim exited with 1: 
   * - ss_hot_bcs
     - leak=6.5692e-05, onset=1.7482, clamp_leak_na=65692, clamp_onset_v=1.7482
     - clamp_leakage, missed on the schematic: 65691.95 nA (at most 10) at ss_hot_bcs; clamp_onset, met on the schematic: 1.748151 V (at most 2) at ss_hot_bcs; signoff sim exited with 1: 
   * - ss_cold_y145
     - leak=3.6188e-09, onset=1.8419, clamp_leak_na=3.6188, clamp_onset_v=1.8419
     - clamp_leakage, met on the schematic: 3.618808 nA (at most 10) at ss_cold_y145; clamp_onset, met on the schematic: 1.841923 V (at most 2) at ss_cold_y145
   * - ss_cold_y155
     - leak=4.0938e-09, onset=1.8399, clamp_leak_na=4.0938, clamp_onset_v=1.8399
     - clamp_leakage, met on the schematic: 4.093812 nA (at most 10) at ss_cold_y155; clamp_onset, met on the schematic: 1.8399 V (at most 2) at ss_cold_y155
   * - ff_cold_y145
     - leak=6.8003e-09, onset=1.8369, clamp_leak_na=6.8003, clamp_onset_v=1.8369
     - clamp_leakage, met on the schematic: 6.800312 nA (at most 10) at ff_cold_y145; clamp_onset, met on the schematic: 1.836885 V (at most 2) at ff_cold_y145
   * - ff_cold_y155
     - leak=7.7213e-09, onset=1.8348, clamp_leak_na=7.7213, clamp_onset_v=1.8348
     - clamp_leakage, met on the schematic: 7.721338 nA (at most 10) at ff_cold_y155; clamp_onset, met on the schematic: 1.834763 V (at most 2) at ff_cold_y155
