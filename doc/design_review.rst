Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, each working concrete
cases through it by hand from the kit's model files. A second reading of the plan later added five
cases (R2-1 to R2-5). The table keeps each accepted fault, its fix and what covers it here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - sp/sn held at one V_gs by diode-connected loads put the fcs_gain NMOS pair in triode, so R_S
       and r_x collapse
     - high
     - sp/sn common mode set near 1.6 V through one V_gs of level shift, with cascoded fcs_gain outputs
     - ai bench prints V_ds - V_dsat of every FCS pair device; rx row
   * - 2
     - input common-mode window too narrow at ss_cold, 3.0 V
     - high
     - follower pairs at low overdrive, Y range narrowed to 1.45 to 1.55 V
     - ai, rx and pm benches at ss_cold
   * - 3
     - r_x misses at ss_hot with the slow-path pole at 1 MHz
     - high
     - cascoded fcs_gain so the slow path integrates from about 0.3 MHz
     - rx row at every corner (still open at ss_hot, see the pending list)
   * - 4
     - phase margin with the photodiode load eaten by the higher poles
     - high
     - minimum-length conveyor pairs, low R_B, pole figures recorded in the design notes
     - phase_margin_photodiode row at every corner
   * - 5
     - conveyor tail and bias-line noise above the budget
     - high
     - tail gates on their own lines through 1 MOhm and 5 pF
     - noise row at ss_hot, with each main contributor printed by the noise bench
   * - 6
     - trim step twice the intended value, code 32 not neutral
     - high
     - step = u / G_g designed to about 0.57 mV, one fixed unit on the opposite node
     - trim_reach_low, trim_reach_high, trim_step_max, trim_step_min on every process corner
   * - 7
     - the DAC's common-mode current cuts off the sp/sn loads
     - high
     - the constant 64-unit total is returned by two NMOS sinks from the same reference
     - trimdac bench prints the M_L currents and the bp/bn common mode at codes 0, 32 and 63
   * - 8
     - a photodiode shunt returned to VSS is integrated as signal
     - medium
     - every bench returns the photodiode model to a source at the Y potential
     - channel bench, integrator and channel_typical rows
   * - 9
     - Z offset current from tail mismatch, invisible to the corner rows
     - medium
     - long tails, replica-balanced NMOS tail
     - z_offset_sigma row over 25 mismatch samples (still open, see the pending list)
   * - R2-1
     - steady 50 uA light with RST low drives Z to the rail, X leaves Y and the next integration
       starts with a disturbed tail line
     - medium
     - none yet: a clamp at Z and a saturate-then-reset bench are still to be built
     - listed as z_clamp on the pending list
   * - R2-2
     - a common-mode loop through R_CM with a slow midpoint pole and little margin
     - medium
     - R_CM removed; each sp/sn load is split in halves driven from the level-shifted sp and sn
     - circuit fixed; a common-mode phase-margin figure is listed as cm_phase_margin on the pending list
   * - R2-3
     - r_x and phase margin only checked in the dark, while 50 uA moves the slow path
     - medium
     - the rx and pm benches run at 0 and 50 uA, and every value is judged
     - rx, phase_margin and phase_margin_photodiode rows at every corner
   * - R2-4
     - no mismatch run checks the dark Z current that the integrator collects
     - medium
     - 25-sample fixed-seed run of the dark Z current, sigma limit 0.1 uA
     - z_offset_sigma row (still open, see the pending list)
   * - R2-5
     - an auto-zero of the tail balance during reset would also null the photocurrent present then
     - medium
     - no auto-zero is built; tail area is the remedy
     - nothing to test, the fallback is not in the circuit
