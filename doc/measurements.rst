Bench measurements
==================

The pm, startup, trimdac, cmloop and noise benches leave their figures to the ``measure`` package. Each
deck writes its raw vectors into its run folder, with ``wrdata`` (``wr_singlescale`` and
``wr_vecnames`` set) or, for noise, as an ascii raw file, and signoff then runs
``build/venv/bin/python -m measure BENCH`` as the bench's post script. The script reads the
files from ``$SIGNOFF_DIR`` and prints the figures as ``name = number``. The unit tests run the same
code on synthetic data whose answer is known (``tests/test_measure.py``, and
``tests/test_measure_ngspice.py`` with the decks in ``tests/cases``).

.. list-table::
   :header-rows: 1

   * - bench
     - data file
     - vectors
     - figures
   * - pm
     - ``pm_10pf_0.txt``, ``pm_10pf_50u.txt``, ``pm_2pf_0.txt``, ``pm_2pf_50u.txt``
     - ``sweep``, ``drive`` (v(x)) and ``sense`` (v(xs)) of the voltage run, ``i(vinject)`` of the
       current run
     - crossover (Hz), phase_at_crossover (deg), pm_deg (10 pF), pm_photodiode_deg (2 pF)
   * - startup
     - ``startup.txt``
     - v(vdd), v(x), v(y), v(z), v(vrst) against time
     - settle_us
   * - trimdac
     - ``trimdac.txt``
     - ``offset_mv`` against ``trim_code``
     - low_mv, high_mv, max_step_mv, min_step_mv
   * - cmloop
     - ``cmloop_cm_0.txt``, ``cmloop_rn_0.txt``, ``cmloop_gm_0.txt``
     - ``sweep``, ``drive`` and ``sense`` on either side of the probe on the sense line (cmo and cmi,
       rn and rns, vbfp and vbfg), and the probe current ``i(vcm)``, ``i(vrn)`` or ``i(vgm)``
     - cm_pm_deg (common-mode loop and rn follower), cgm_loop_gain (largest gain of the
       constant-gm cell, a positive loop with no crossover)
   * - noise
     - ``noise_parts.raw``
     - ``inoise_spectrum``, ``onoise_spectrum`` and every device's ``onoise`` vector at 1 MHz
     - none; the twelve largest device contributions referred to x, each with its model, size and
       nets, which must add up to the total within 2 % of its power

Phase margin
------------

The loop is broken at the x sense gates by a series voltage source and a shunt current source
(Tian's probe). With tv = -v(x) / v(xs) from the voltage run and i_r = -i(vinject) from the current
run, ti = -i_r / (i_r + 1) and the loop gain is

   T = (tv ti - 1) / (tv + ti + 2)

The code evaluates it multiplied through by (i_r + 1), because nearly all of the injected current
returns at low frequency and i_r + 1 rounds to zero in the data file. The crossover is the first fall
of abs(T) through 1, interpolated linearly in frequency as ngspice's ``meas`` does, and the margin is
180 deg plus the unwrapped phase of T there.

Settling
--------

The supply ramp ends at the first sample where v(vdd) is within 1 ppm of its final value. settle_us
is the time of the first sample after the last one with abs(v(x) - v(y)) above 1 mV or
abs(v(z) - v(vrst)) above 5 mV, less the end of the ramp. A run that settles before the ramp ends
gives 0.

Trim steps
----------

low_mv and high_mv are the offsets at code 0 and 63 less the one at code 32. The steps between
adjacent codes are taken in the direction in which the whole staircase moves, so a DAC wired the
other way round gives its true step sizes, while low_mv and high_mv change sign and fail the reach
rows.

Failures
--------

The script prints an ``error:`` line, exits with 1 and prints no figure for the run concerned when any
of the following holds. signoff then fails the bench.

.. list-table::
   :header-rows: 1

   * - bench
     - condition
   * - every one
     - data file missing or empty, no header or no data line, last line without a newline (cut
       short), a row with the wrong number of fields, a field that is not a finite number
   * - pm
     - frequency not rising, voltage and current runs on different frequencies, abs(T) not above 1
       at the lowest frequency, phase beyond 90 deg there (feedback not negative), no crossover,
       abs(T) rising through 1 again after the crossover
   * - startup
     - time not rising, x or z still outside its window at the end of the run, supply never at its
       final value
   * - trimdac
     - codes other than 0 to 63 in order, offset at code 63 equal to that at code 0

A ``meas`` that fails in ngspice leaves the vector of an earlier pass in place. The rx bench keeps its
``meas`` inside the photocurrent loop, so it clears rx_ohm with ``unlet`` before each ``meas`` and
prints it only where the vector exists, else an ``error:`` line that fails the run.

Note that ``wrdata`` writes nothing, and reports nothing, for a 64-point vector of an op plot. The
trimdac deck therefore copies the offsets to a plot of their own with the code as scale.
