Design notes
============

Every figure here is from the schematic, because no block is drawn and no model exists yet. Figures
of the present design that name a bench come from ``signoff run signoff/ccii.toml`` at this revision.
Figures of earlier versions, and those marked as design runs, come from ngspice decks run while
designing, which are not committed.

Loop poles
----------

The follower loop has its dominant pole at X. The slow path (fcs_gain into the cascoded sp/sn nodes,
then the degenerated M_L pair into bp/bn) acts as an integrator above f_S and meets the fast path
(fcs_fast into R_B) at f_Z. The figures below are from the schematic at tt, 3.3 V, 27 C. C_B was
taken from the impedance of bp with the loop closed between 1 and 3 GHz (0.18 to 0.16 pF) in a design
run that is not a committed bench, and the conveyor gates give 71 fF of it (operating point). The slow-path corner follows from r_x, which is flat
at 7 to 8 Ohm below 30 kHz and rises above.

.. list-table::
   :header-rows: 1

   * - node or figure
     - value at tt
     - source
   * - X, 2 pF photodiode plus 0.35 pF of follower gates
     - below 100 kHz open loop
     - operating point (cgg of the X-side pair devices)
   * - f_S, sp/sn
     - about 0.3 MHz
     - rx bench, r_x against frequency
   * - bp/bn pole, R_B of 2.0 kOhm and C_B of 0.17 pF
     - about 460 MHz
     - impedance of bp, see above
   * - crossover with 10 pF at X
     - 45 to 49 MHz
     - pm bench
   * - crossover with the photodiode load
     - 176 to 183 MHz
     - pm bench
   * - phase margin, 10 pF and photodiode load
     - 62 deg and 47 deg
     - pm bench

At ss_cold the photodiode-load crossover moves up while the bp/bn pole does not, and the margin falls
to 39 deg (see the pending list).

Design failures
---------------

Operating point does not converge
   ngspice's gmin and source stepping fail on the core. The 1 MOhm tail-filter resistors form a divider
   with the stepped gmin, which unbalances the conveyor tails and sends the loop to a rail, and the
   stepping never recovers. Every bench therefore finds its operating point with ``optran 1 1 1 50n 200u 0``
   (Newton, then stepping, then a 200 us transient), which converged at all four corners. Shorter or
   coarser transients (100n, 20n or 10u supply ramps) failed with "timestep too small" at some corners.
   A dc sweep over the trim code fell back to the transient at nearly every step, so the trimdac bench
   sets each code and solves its own operating point.

vb1 floating in the first netlist
   The bias block exported a vb1 pin that nothing drove, so every NMOS tail sat at 0.15 V. The IREF pin
   is the NMOS reference diode, and it is now used as vb1 directly.

r_x of 130 Ohm with uncascoded fcs_gain
   With fcs_gain at minimum useful length and no cascodes, R_S was about 0.5 MOhm and f_S above
   1 MHz, so the slow path added no gain at 1 MHz. fcs_gain now runs 10 uA per device at L = 2 um,
   with NMOS and PMOS cascodes on vbc1 and vbc2, and the common-mode loads moved to L = 4 um.

PMOS pairs in triode
   vbc2 was derived from VSS through a resistor and left the conveyor and fcs_gain PMOS pairs with
   0.04 V across them. vbc2 is now taken from vbcm through an rhigh drop of about 0.7 V, so it follows
   the pair source potential. The ai bench prints V_ds - V_dsat for every pair device. The smallest
   margin is 0.06 V at tt, 0.02 V at ss_hot and -0.01 V at ff_cold, on the conveyor PMOS pair, against
   the 0.1 V that the review asks for at the cold corners (listed as pair_headroom on the pending list).
   A lower vbc2 would take the Z-side PMOS cascode out of saturation above Z = 1.75 V.

Trim step not uniform
   The first DAC used a 0.5 um wide unit and 8 um wide fingers elsewhere, so the LSB was nearly twice
   its weight (steps of 0.50 and 1.32 mV around code 32). Every cell and the reference diode are now
   built from identical 1 um by 8 um fingers, and the steps lie between 0.57 and 0.61 mV at every corner.

Z offset current at the corners
   With the first replica (1:16, 4 um NMOS tail fingers against 8 um in the conveyor, and uncascoded
   pair drains) the integrator row missed at ss_hot (0.465 V), ss_cold (0.543 V) and ff_cold (0.537 V),
   because 1 to 3 uA of systematic Z current was integrated over the 155 ns window. The replica now
   runs at 1:8 with the same finger widths as the conveyor, its pair drains held by cascodes on vbc1
   and vbc2 as in the conveyor, and a source follower shifting the cascode node down to the NMOS tail
   gate. A 0.5 pF cap_cmim on that node sets the replica loop pole. An operating point of the core with
   Z held at 1.25 V through 1 kOhm (a design run, not a committed bench) gave 0.07 to 0.36 uA at the
   four corners after the change. The random part is still far above the 0.1 uA sigma aimed at
   (z_offset_sigma on the pending list), because the replica tail sets the conveyor NMOS tail.

Integrating capacitance, three attempts
   A 4 pF cap_cmim gave 0.484 V at tt, 3 % low, because the Z-side drains, the reset switch and the
   wiring add about 0.12 pF. A 50.8 um cap_cmim (3.879 pF) met tt but missed the three other corners
   through the Z current above. After the replica change the Z current is small and of one sign, and
   the cap_cmim is drawn at 51.2 um square (3.940 pF at the typical cap corner). The channel bench
   refers the swing to that value by its replica cap_cmim, which removes the cap corner.

r_x at ss_hot, three attempts
   The first cut (fcs_gain uncascoded) gave 130 Ohm at tt. Cascoding fcs_gain brought tt to 25 Ohm and
   ss_hot to 41 Ohm in the dark. Reducing the M_L degeneration from 15 um to 10 um of rppd gave 36 Ohm
   dark and 48 Ohm at 50 uA at ss_hot, with the 10 pF margin still above 60 deg. A third attempt with
   fcs_fast at 350 uA, R_B of 1.6 kOhm and 7 um of degeneration raised the photodiode-load margin at
   ss_cold from 40 to 44 deg but made r_x worse at every corner (45 Ohm at ss_hot in the dark), so it
   was not kept. These three were design runs on the dark core, not committed benches. The row stays
   open with 48.1 Ohm. Every gm falls with the IREF-derived currents at ss_hot while rppd rises, so a
   bias that holds gm over temperature is the next step.

M_L near cut-off at the trim extremes
   The trim current moves X - Y, and fcs_fast then drives bp/bn by gm_F times that offset, which M_L
   must cancel. At code 0 and 63 the M_L currents are 55 and 4 uA of their 60 uA tail. Untrimmed
   offsets of a few mV use only a small part of this range, but 50 uA of light on top of a large trim
   would saturate the slow path.

Revision 2, not on this tip
---------------------------

Revision 2 (a constant-gm fast path into 1:4 diode loads between rails rn and rp, degenerated
fcs_gain and M_L, a common-mode amplifier holding sp/sn at Y, degenerated conveyor tails set by one
reference stack, and a Z clamp) was designed, reviewed before simulation and tuned in the history of
this repository, up to the commit "Take both loads at one dc-swept light point in the pm bench". It
is not the circuit of this tip. Its figures below are from the schematic, from
``signoff run signoff/ccii.toml`` and ``signoff sim`` at that commit and its parent, or from design
runs where marked.

Limit cycle at ss_cold
   A transient from all nodes at zero at ss_cold ends in a 30.6 MHz oscillation with X from 1.06 to
   1.90 V and the conveyor at its full tail current (design run), although the small-signal 10 pF
   margin there is 55 deg. Once the conveyor saturates, the slow path slews on C_S and lags enough to
   sustain it. Degenerating fcs_fast, a 40 uA M_L tail, stronger level shifters and an anti-parallel
   PMOS clamp across sp/sn did not remove it (design runs). The startup and overload benches settle
   at every corner, but an operating point with light cannot be found at ss_cold, and the benches
   stall, so Revision 2 is kept off the tip. An anti-windup limit on the sp/sn swing is the next step.

Conditional stability with a high R_S
   Cascoded common-mode loads gave R_S of 31 MOhm and f_S of 50 kHz, and no operating point settled
   at ss_cold. Uncascoded 2u/2u loads give 6.2 MOhm and f_S near 0.26 MHz.

Slow-path lag from the fcs_gain pair
   40u/1u pairs degenerated to gm R near 2 lagged an ideal integrator by 18 deg at 45 MHz, because
   their drain transcapacitance is comparable to the degenerated gm. 20u/0.5u pairs brought it to
   12 deg.

G_HF a third low and misread
   1:3 diodes and 60 uA fcs_fast tails gave about 1.5 mS, because each pair drain carries gm v/2.
   1:4 diodes and 120 uA tails give 2.4 to 3.0 mS. Reading G_HF as the real part of the loop
   transconductance at 50 MHz gave 1.7 mS where the crossover implied 2.5 mS, so the loop bench
   reads the fast path alone with sp and sn held by 1 F.

Operating point at ff_cold and supply current
   ``optran 1 1 1 50n 200u 0`` failed on the second operating point at ff_cold, and
   ``optran 1 1 1 20n 100u 0`` converged. vb2 came out 14 % high from channel-length modulation in
   mnp, which is now 3.5u wide.

Photodiode-load margin, three attempts
   C_B was 235 fF per node, 82 fF of it the conveyor PMOS gates, and G_HF f_B is about
   g_F gm_C / (2 pi C_B) whatever the diode ratio. 1:3 diodes gave 59.7 deg with r_x of 50 to 60 Ohm,
   1:4 diodes with a stronger slow path gave 44 deg with a 44 deg 10 pF margin, and smaller fcs_fast,
   M_L and return sources cut C_B by 13 % and G_HF by 28 %. The kept sizing gave 38.9 to 43.3 deg
   over the corners with the 10 pF margin at 54.3 deg or more and r_x at 27.1 Ohm or less.

r_x at ss_cold in the dark
   The first landing's ss_cold r_x was worse dark (32.7 Ohm) than at 50 uA (22.4 Ohm) because the
   sp/sn common mode sat at 1.9 V and put the fcs_gain PMOS cascodes in triode in the dark (V_sd
   0.07 V against V_dsat 0.23 V, a design run on this tip's circuit). Revision 2 holds the common
   mode at Y and gave 18.9 Ohm dark and 20.5 Ohm at 50 uA at ss_cold.

