Trim yield
==========

Written by tools/trim_yield.py (``make yield``) on 2026-12-25 at revision 1cfd47d, seed 20260. The checkout had uncommitted changes to tracked files.

The production trim (successive approximation over the 6-bit code, ``trim.search.search_code``) was run through ngspice on 1000 draws of the Verilog-A model at 27 C and 3.3 V with Y at 1.5 V. Every figure in this section comes from the model, whose parameters were fitted on the extracted core at tt by the model bench. The offset, the six bit weights and the dark Z current of each draw were drawn from their spread over 25 mismatch samples of the trim, trimdac and zoffset benches at tt, and every other parameter was held at its fitted value.

The transistor runs were ``signoff sim build/yield/ccii_yield.toml trim trimdac zoffset --corner tt --samples 25`` and ``signoff sim build/yield/ccii_yield.toml model --corner tt``. build/yield/ccii_yield.toml includes signoff/ccii.toml and sets patience = 3 alone, because the slowest trimdac samples need more than the 30 minutes that signoff allows a deck. Both simulate the drawn cells from their extracted layout (capacitance only) and follower_load, convey_bias, trimdac and zclamp from their schematics.

.. list-table:: Drawn parameters
   :header-rows: 1
   :widths: 20 40 40

   * - Parameter
     - Distribution
     - Transistor run
   * - vos (offset at code 32)
     - normal, mean -0.0078 mV (fitted), sigma 2.330 mV
     - offset_before_mv of the trim bench, tt, 25 mismatch samples (mean -0.002 mV)
   * - w0 to w5 (bit weights)
     - joint normal with the mean and covariance of the samples' weights
     - trimdac bench, tt, 25 mismatch samples, weights from each run's trimdac.txt
   * - iz0 (dark Z current)
     - normal, mean -0.0093 uA (fitted), sigma 0.1110 uA
     - z_offset_ua of the zoffset bench, tt, 25 mismatch samples (mean -0.0275 uA)

The weight of bit 0 to 4 in a sample is its offset at code 32 + 2^bit less the one at code 32, and the weight of bit 5 is the offset at code 32 less the one at code 0. Sigmas are sample standard deviations.

.. list-table:: Bit weights of the trimdac samples
   :header-rows: 1

   * - Bit
     - Mean (mV)
     - Sigma (mV)
     - Fitted at tt (mV)
   * - 0
     - 0.6206
     - 0.0247
     - 0.6166
   * - 1
     - 1.2391
     - 0.0460
     - 1.2331
   * - 2
     - 2.4691
     - 0.0830
     - 2.4662
   * - 3
     - 4.9591
     - 0.1516
     - 4.9320
   * - 4
     - 9.8921
     - 0.3179
     - 9.8623
   * - 5
     - 19.8178
     - 0.6099
     - 19.7358

Results
-------

1000 of 1000 draws (100.0 %) end within 0.5 mV after trim. Every draw simulated.

.. list-table:: Offset of the trimmed draws
   :header-rows: 1

   * - Offset (mV)
     - Mean
     - Sigma
     - Least
     - Greatest
   * - Before trim (code 32)
     - -0.0839
     - 2.3334
     - -6.8060
     - +7.0805
   * - After trim
     - -0.0039
     - 0.1809
     - -0.3714
     - +0.3295

The worst draw is 0779, trimmed to code 31 from +0.4920 mV to -0.3714 mV in 6 operating points.

.. image:: trim_yield.png

Integrator error
----------------

The dark Z current of each draw flows into the 4 pF integrator over the 155 ns read window of the channel. The share is taken of the 0.5 V swing that the 20 uA, 100 ns pulse of the channel gives.

.. list-table:: Integrator error over the draws
   :header-rows: 1

   * - Error
     - Mean
     - Sigma
     - Largest magnitude
   * - Voltage (mV)
     - -0.3562
     - 4.2642
     - +12.1555
   * - Share of the swing (%)
     - -0.0712
     - 0.8528
     - +2.4311

Failing draws
-------------

No draw failed. Every draw simulated and ended within 0.5 mV.

The decks and logs of the draws are kept in build/yield/draws/, and those of the transistor runs in build/yield/transistors/ and build/yield/model/.
