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
     - ai=-1, nonlinearity_pct=0.0013009
     - current_gain, met on the schematic: -1.000024 A/A (at least -1.01, at most -0.99) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - ai=-1.0001, nonlinearity_pct=0.0030462
     - current_gain, met on the schematic: -1.000062 A/A (at least -1.01, at most -0.99) at ff_3v0_hot
   * - ff_cold_wcs
     - ai=-1, nonlinearity_pct=0.00069897
     - current_gain, met on the schematic: -1.000007 A/A (at least -1.01, at most -0.99) at ff_cold_wcs
   * - ss_hot_bcs
     - ai=-1.0002, nonlinearity_pct=0.0065002
     - current_gain, met on the schematic: -1.000158 A/A (at least -1.01, at most -0.99) at ss_hot_bcs
   * - ss_cold_y145
     - ai=-1, nonlinearity_pct=0.0012337
     - current_gain, met on the schematic: -1.000026 A/A (at least -1.01, at most -0.99) at ss_cold_y145
   * - ss_cold_y155
     - ai=-1, nonlinearity_pct=0.0012227
     - current_gain, met on the schematic: -1.000025 A/A (at least -1.01, at most -0.99) at ss_cold_y155
   * - ff_cold_y145
     - ai=-1, nonlinearity_pct=0.0011846
     - current_gain, met on the schematic: -1.000017 A/A (at least -1.01, at most -0.99) at ff_cold_y145
   * - ff_cold_y155
     - ai=-1, nonlinearity_pct=0.0011944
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
     - rx_ohm=17.525..19.055
     - rx, met on the schematic: 19.05508 Ohm (at most 30) at ss_3v0_cold_typ; 2 values from 17.525 to 19.055
   * - ff_3v0_hot
     - rx_ohm=23.186..25.545
     - rx, met on the schematic: 25.54461 Ohm (at most 30) at ff_3v0_hot; 2 values from 23.186 to 25.545
   * - ff_cold_wcs
     - rx_ohm=19.036..20.794
     - rx, met on the schematic: 20.79421 Ohm (at most 30) at ff_cold_wcs; 2 values from 19.036 to 20.794
   * - ss_hot_bcs
     - rx_ohm=22.144..24.326
     - rx, met on the schematic: 24.3263 Ohm (at most 30) at ss_hot_bcs; 2 values from 22.144 to 24.326
   * - ss_cold_y145
     - rx_ohm=19.349..21.056
     - rx, met on the schematic: 21.05608 Ohm (at most 30) at ss_cold_y145; 2 values from 19.349 to 21.056
   * - ss_cold_y155
     - rx_ohm=19.431..21.031
     - rx, met on the schematic: 21.03098 Ohm (at most 30) at ss_cold_y155; 2 values from 19.431 to 21.031
   * - ff_cold_y145
     - rx_ohm=15.402..16.929
     - rx, met on the schematic: 16.92898 Ohm (at most 30) at ff_cold_y145; 2 values from 15.402 to 16.929
   * - ff_cold_y155
     - rx_ohm=15.402..16.879
     - rx, met on the schematic: 16.87881 Ohm (at most 30) at ff_cold_y155; 2 values from 15.402 to 16.879

pm (follower loop)
------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - crossover=5.0898e+07..1.8856e+08, phase_at_crossover=-140..-123.11, pm_deg=56.219..56.895, pm_photodiode_deg=40.003..41.63
     - phase_margin, met on the schematic: 56.2191 deg (at least 50) at ss_3v0_cold_typ; 2 values from 56.219 to 56.895; phase_margin_photodiode, missed on the schematic: 40.0032 deg (at least 45) at ss_3v0_cold_typ; 2 values from 40.003 to 41.63, 2 outside
   * - ff_3v0_hot
     - crossover=4.3605e+07..1.5816e+08, phase_at_crossover=-142.96..-124.38, pm_deg=54.939..55.616, pm_photodiode_deg=37.042..39.295
     - phase_margin, met on the schematic: 54.9394 deg (at least 50) at ff_3v0_hot; 2 values from 54.939 to 55.616; phase_margin_photodiode, missed on the schematic: 37.0419 deg (at least 45) at ff_3v0_hot; 2 values from 37.042 to 39.295, 2 outside
   * - ff_cold_wcs
     - crossover=4.8513e+07..1.8365e+08, phase_at_crossover=-135.93..-122.24, pm_deg=57.746..57.762, pm_photodiode_deg=44.075..44.659
     - phase_margin, met on the schematic: 57.7461 deg (at least 50) at ff_cold_wcs; 2 values from 57.746 to 57.762; phase_margin_photodiode, missed on the schematic: 44.0749 deg (at least 45) at ff_cold_wcs; 2 values from 44.075 to 44.659, 2 outside
   * - ss_hot_bcs
     - crossover=4.4783e+07..1.6102e+08, phase_at_crossover=-145.68..-125.02, pm_deg=53.91..54.982, pm_photodiode_deg=34.319..37.214
     - phase_margin, met on the schematic: 53.9104 deg (at least 50) at ss_hot_bcs; 2 values from 53.91 to 54.982; phase_margin_photodiode, missed on the schematic: 34.3186 deg (at least 45) at ss_hot_bcs; 2 values from 34.319 to 37.214, 2 outside
   * - ss_cold_y145
     - crossover=4.7887e+07..1.7872e+08, phase_at_crossover=-138.33..-123.05, pm_deg=56.354..56.95, pm_photodiode_deg=41.673..42.691
     - phase_margin, met on the schematic: 56.3542 deg (at least 50) at ss_cold_y145; 2 values from 56.354 to 56.95; phase_margin_photodiode, missed on the schematic: 41.6734 deg (at least 45) at ss_cold_y145; 2 values from 41.673 to 42.691, 2 outside
   * - ss_cold_y155
     - crossover=4.7862e+07..1.7932e+08, phase_at_crossover=-138.39..-122.79, pm_deg=56.586..57.214, pm_photodiode_deg=41.612..42.739
     - phase_margin, met on the schematic: 56.5862 deg (at least 50) at ss_cold_y155; 2 values from 56.586 to 57.214; phase_margin_photodiode, missed on the schematic: 41.6124 deg (at least 45) at ss_cold_y155; 2 values from 41.612 to 42.739, 2 outside
   * - ff_cold_y145
     - crossover=5.5106e+07..2.0386e+08, phase_at_crossover=-139.26..-122.83, pm_deg=57.081..57.171, pm_photodiode_deg=40.739..42.257
     - phase_margin, met on the schematic: 57.0814 deg (at least 50) at ff_cold_y145; 2 values from 57.081 to 57.171; phase_margin_photodiode, missed on the schematic: 40.7387 deg (at least 45) at ff_cold_y145; 2 values from 40.739 to 42.257, 2 outside
   * - ff_cold_y155
     - crossover=5.501e+07..2.0401e+08, phase_at_crossover=-139.25..-122.7, pm_deg=57.193..57.295, pm_photodiode_deg=40.751..42.341
     - phase_margin, met on the schematic: 57.1925 deg (at least 50) at ff_cold_y155; 2 values from 57.193 to 57.295; phase_margin_photodiode, missed on the schematic: 40.7514 deg (at least 45) at ff_cold_y155; 2 values from 40.751 to 42.341, 2 outside

startup (bias)
--------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - cgm_start=3.8899e-06, cgm_start_us=3.8899, settle_us=12.085
     - startup, met on the schematic: 12.0848 us (at most 50) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - cgm_start=3.4749e-06, cgm_start_us=3.4749, settle_us=0
     - startup, met on the schematic: 0 us (at most 50) at ff_3v0_hot
   * - ff_cold_wcs
     - cgm_start=3.0105e-06, cgm_start_us=3.0105, settle_us=3.1581
     - startup, met on the schematic: 3.15812 us (at most 50) at ff_cold_wcs
   * - ss_hot_bcs
     - cgm_start=4.0406e-06, cgm_start_us=4.0406, settle_us=4.3037
     - startup, met on the schematic: 4.30374 us (at most 50) at ss_hot_bcs
   * - ss_cold_y145
     - cgm_start=3.8714e-06, cgm_start_us=3.8714, settle_us=16.049
     - startup, met on the schematic: 16.0485 us (at most 50) at ss_cold_y145
   * - ss_cold_y155
     - cgm_start=3.8711e-06, cgm_start_us=3.8711, settle_us=16.419
     - startup, met on the schematic: 16.4186 us (at most 50) at ss_cold_y155
   * - ff_cold_y145
     - cgm_start=3.0381e-06, cgm_start_us=3.0381, settle_us=0
     - startup, met on the schematic: 0 us (at most 50) at ff_cold_y145
   * - ff_cold_y155
     - cgm_start=3.0376e-06, cgm_start_us=3.0376, settle_us=0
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
     - temp=27 vdd=3.3 low_mv=-19.925, high_mv=19.282, max_step_mv=0.62281, min_step_mv=0.62128
     - trim_reach_low, met on the schematic: -19.9253 mV (at most -16) at ss_3v0_cold_typ temp=27 vdd=3.3; trim_reach_high, met on the schematic: 19.2825 mV (at least 15.5) at ss_3v0_cold_typ temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.622805 mV (at most 0.75) at ss_3v0_cold_typ temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.621284 mV (at least 0.25) at ss_3v0_cold_typ temp=27 vdd=3.3
   * - ff_3v0_hot
     - temp=27 vdd=3.3 low_mv=-19.585, high_mv=18.955, max_step_mv=0.61214, min_step_mv=0.61067
     - trim_reach_low, met on the schematic: -19.585 mV (at most -16) at ff_3v0_hot temp=27 vdd=3.3; trim_reach_high, met on the schematic: 18.9546 mV (at least 15.5) at ff_3v0_hot temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.61214 mV (at most 0.75) at ff_3v0_hot temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.610674 mV (at least 0.25) at ff_3v0_hot temp=27 vdd=3.3
   * - ff_cold_wcs
     - temp=27 vdd=3.3 low_mv=-20.891, high_mv=20.221, max_step_mv=0.65297, min_step_mv=0.6516
     - trim_reach_low, met on the schematic: -20.8914 mV (at most -16) at ff_cold_wcs temp=27 vdd=3.3; trim_reach_high, met on the schematic: 20.2213 mV (at least 15.5) at ff_cold_wcs temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.652967 mV (at most 0.75) at ff_cold_wcs temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.651595 mV (at least 0.25) at ff_cold_wcs temp=27 vdd=3.3
   * - ss_hot_bcs
     - temp=27 vdd=3.3 low_mv=-18.616, high_mv=18.012, max_step_mv=0.58189, min_step_mv=0.58017
     - trim_reach_low, met on the schematic: -18.616 mV (at most -16) at ss_hot_bcs temp=27 vdd=3.3; trim_reach_high, met on the schematic: 18.0118 mV (at least 15.5) at ss_hot_bcs temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.581893 mV (at most 0.75) at ss_hot_bcs temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.580168 mV (at least 0.25) at ss_hot_bcs temp=27 vdd=3.3
   * - ss_cold_y145
     - temp=27 vdd=3.3 low_mv=-21.268, high_mv=20.583, max_step_mv=0.66478, min_step_mv=0.66326
     - trim_reach_low, met on the schematic: -21.2676 mV (at most -16) at ss_cold_y145 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 20.5827 mV (at least 15.5) at ss_cold_y145 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.664784 mV (at most 0.75) at ss_cold_y145 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.66326 mV (at least 0.25) at ss_cold_y145 temp=27 vdd=3.3
   * - ss_cold_y155
     - temp=27 vdd=3.3 low_mv=-21.212, high_mv=20.531, max_step_mv=0.66299, min_step_mv=0.66168
     - trim_reach_low, met on the schematic: -21.2115 mV (at most -16) at ss_cold_y155 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 20.5308 mV (at least 15.5) at ss_cold_y155 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.662992 mV (at most 0.75) at ss_cold_y155 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.661678 mV (at least 0.25) at ss_cold_y155 temp=27 vdd=3.3
   * - ff_cold_y145
     - temp=27 vdd=3.3 low_mv=-18.306, high_mv=17.712, max_step_mv=0.5722, min_step_mv=0.57047
     - trim_reach_low, met on the schematic: -18.3062 mV (at most -16) at ff_cold_y145 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 17.7123 mV (at least 15.5) at ff_cold_y145 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.572195 mV (at most 0.75) at ff_cold_y145 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.570466 mV (at least 0.25) at ff_cold_y145 temp=27 vdd=3.3
   * - ff_cold_y155
     - temp=27 vdd=3.3 low_mv=-18.258, high_mv=17.668, max_step_mv=0.57067, min_step_mv=0.5691
     - trim_reach_low, met on the schematic: -18.258 mV (at most -16) at ff_cold_y155 temp=27 vdd=3.3; trim_reach_high, met on the schematic: 17.6681 mV (at least 15.5) at ff_cold_y155 temp=27 vdd=3.3; trim_step_max, met on the schematic: 0.570671 mV (at most 0.75) at ff_cold_y155 temp=27 vdd=3.3; trim_step_min, met on the schematic: 0.569104 mV (at least 0.25) at ff_cold_y155 temp=27 vdd=3.3

channel (integrator)
--------------------

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Corner
     - Figures
     - Rows
   * - ss_3v0_cold_typ
     - zbefore=1.2484, zafter=1.7453, rbefore=0, rafter=0.50767, swing_4pf_v=0.49677
     - channel_typical, met on the schematic: 0.4967669 V (at least 0.485, at most 0.515) at ss_3v0_cold_typ; integrator, met on the schematic: 0.4967669 V (at least 0.485, at most 0.515) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - zbefore=1.2483, zafter=1.7373, rbefore=0, rafter=0.50737, swing_4pf_v=0.48915
     - channel_typical, met on the schematic: 0.4891462 V (at least 0.485, at most 0.515) at ff_3v0_hot; integrator, met on the schematic: 0.4891462 V (at least 0.485, at most 0.515) at ff_3v0_hot
   * - ff_cold_wcs
     - zbefore=1.2473, zafter=1.6996, rbefore=0, rafter=0.46161, swing_4pf_v=0.49731
     - channel_typical, met on the schematic: 0.4973086 V (at least 0.485, at most 0.515) at ff_cold_wcs; integrator, met on the schematic: 0.4973086 V (at least 0.485, at most 0.515) at ff_cold_wcs
   * - ss_hot_bcs
     - zbefore=1.249, zafter=1.8009, rbefore=0, rafter=0.56361, swing_4pf_v=0.49705
     - channel_typical, met on the schematic: 0.4970455 V (at least 0.485, at most 0.515) at ss_hot_bcs; integrator, met on the schematic: 0.4970455 V (at least 0.485, at most 0.515) at ss_hot_bcs
   * - ss_cold_y145
     - zbefore=1.2489, zafter=1.7029, rbefore=0, rafter=0.46161, swing_4pf_v=0.49918
     - channel_typical, met on the schematic: 0.4991767 V (at least 0.485, at most 0.515) at ss_cold_y145; integrator, met on the schematic: 0.4991767 V (at least 0.485, at most 0.515) at ss_cold_y145
   * - ss_cold_y155
     - zbefore=1.2479, zafter=1.6985, rbefore=0, rafter=0.46161, swing_4pf_v=0.49546
     - channel_typical, met on the schematic: 0.4954636 V (at least 0.485, at most 0.515) at ss_cold_y155; integrator, met on the schematic: 0.4954636 V (at least 0.485, at most 0.515) at ss_cold_y155
   * - ff_cold_y145
     - zbefore=1.2476, zafter=1.8007, rbefore=0, rafter=0.56395, swing_4pf_v=0.49777
     - channel_typical, met on the schematic: 0.4977659 V (at least 0.485, at most 0.515) at ff_cold_y145; integrator, met on the schematic: 0.4977659 V (at least 0.485, at most 0.515) at ff_cold_y145
   * - ff_cold_y155
     - zbefore=1.2464, zafter=1.7953, rbefore=0, rafter=0.56395, swing_4pf_v=0.49407
     - channel_typical, met on the schematic: 0.4940732 V (at least 0.485, at most 0.515) at ff_cold_y155; integrator, met on the schematic: 0.4940732 V (at least 0.485, at most 0.515) at ff_cold_y155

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
     - clamp_leakage, met on the schematic: 0.001130374 nA (at most 10) at ss_3v0_cold_typ; clamp_onset, met on the schematic: 1.99 V (at most 2) at ss_3v0_cold_typ
   * - ff_3v0_hot
     - leak=0.0028857, onset=1.6724, clamp_leak_na=2.8857e+06, clamp_onset_v=1.6724
     - clamp_leakage, missed on the schematic: 2885708 nA (at most 10) at ff_3v0_hot; clamp_onset, met on the schematic: 1.672395 V (at most 2) at ff_3v0_hot
   * - ff_cold_wcs
     - leak=1.3518e-11, onset=1.93, clamp_leak_na=0.013518, clamp_onset_v=1.93
     - clamp_leakage, met on the schematic: 0.01351793 nA (at most 10) at ff_cold_wcs; clamp_onset, met on the schematic: 1.929984 V (at most 2) at ff_cold_wcs
   * - ss_hot_bcs
     - leak=1.8738e-09, onset=1.9211, clamp_leak_na=1.8738, clamp_onset_v=1.9211
     - clamp_leakage, met on the schematic: 1.873805 nA (at most 10) at ss_hot_bcs; clamp_onset, met on the schematic: 1.921102 V (at most 2) at ss_hot_bcs
   * - ss_cold_y145
     - leak=2.1553e-12, onset=1.9711, clamp_leak_na=0.0021553, clamp_onset_v=1.9711
     - clamp_leakage, met on the schematic: 0.002155296 nA (at most 10) at ss_cold_y145; clamp_onset, met on the schematic: 1.971139 V (at most 2) at ss_cold_y145
   * - ss_cold_y155
     - leak=2.29e-12, onset=1.9702, clamp_leak_na=0.00229, clamp_onset_v=1.9702
     - clamp_leakage, met on the schematic: 0.002289976 nA (at most 10) at ss_cold_y155; clamp_onset, met on the schematic: 1.970184 V (at most 2) at ss_cold_y155
   * - ff_cold_y145
     - leak=4.6591e-12, onset=1.9641, clamp_leak_na=0.0046591, clamp_onset_v=1.9641
     - clamp_leakage, met on the schematic: 0.0046591 nA (at most 10) at ff_cold_y145; clamp_onset, met on the schematic: 1.964062 V (at most 2) at ff_cold_y145
   * - ff_cold_y155
     - leak=4.8995e-12, onset=1.9627, clamp_leak_na=0.0048995, clamp_onset_v=1.9627
     - clamp_leakage, met on the schematic: 0.004899522 nA (at most 10) at ff_cold_y155; clamp_onset, met on the schematic: 1.962744 V (at most 2) at ff_cold_y155
