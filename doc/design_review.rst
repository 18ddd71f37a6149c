Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, each working concrete
cases through it by hand from the kit's model files. A second reading of the plan later added five
cases (R2-1 to R2-5). The table keeps each accepted fault, its fix and what covers it here.

Revision 2 of the plan (a loop that follows one resistor, and a quiet conveyor) was reviewed before
design work (R3-1 to R3-5). Its concrete circuit was then reviewed once more before it was simulated,
by a reviewer who had no part in it and was given the specification, the plan and the netlists
(R4-1 to R4-11). That reviewer worked by hand from single-device operating points of the kit's
models and simulated no block. Rows marked open in the last column are still listed in
signoff/pending.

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
     - zclamp cell at Z with its gate 0.18 V under the z-side cascode gate (Revision 2)
     - overload row at every corner; clamp_leakage and clamp_onset rows; clamp bench at the crossings (open at ff, 3.0 V, 125 C)
   * - R2-2
     - a common-mode loop through R_CM with a slow midpoint pole and little margin
     - medium
     - R_CM removed; in Revision 2 a common-mode amplifier holds the level-shifted sp/sn at the level-shifted Y
     - cm_phase_margin row (cmloop bench, dark and at 50 uA)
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
   * - R3-1
     - the targets leave r_x at its limit: G_HF f_Z of 40.8 mS MHz gives 30.9 Ohm at ss_hot
     - high
     - G_HF f_Z set near 53 mS MHz at tt, with G_HF = K g_F and f_Z following 1/(R C_S)
     - rx row at every corner, dark and at 50 uA; g_hf_ms and f_z printed by the loop bench for the pole table
   * - R3-2
     - a degenerated fcs_fast puts the bp/bn pole near 160 MHz, so the photodiode-load margin stays under 45 deg
     - high
     - fcs_fast is a plain pair on the constant-gm lines vbfn and vbfp, only fcs_gain and M_L are degenerated
     - phase_margin_photodiode row at every corner; higher-pole frequency printed by the loop bench
   * - R3-3
     - no room for a Z clamp: 0.565 V between tp and 1.75 V
     - high
     - conveyor PMOS pair body at VDD raises tp by the body effect; clamp sense gate vcl 90 mV under the z-side cascode gate, whose replica mc2 runs at half the cascode's current density so that the edge rises with temperature; sense device into 6 MOhm of rhigh
     - overload, headroom_clamped, clamp_leakage and clamp_onset rows at every corner
   * - R3-4
     - half the conveyor current fails at 50 uA
     - high
     - tails kept at 170 uA, degenerated by rppd, the reference in the same group
     - rx, pm and ai rows at 50 uA; noise row; z_offset_sigma row
   * - R3-5
     - the bp/bn common-mode current has no return and would unbalance the tails
     - high
     - complementary diode loads between rail rn (flipped follower) and rail rp (current source); M_L standing current returned by PMOS sources mrp and mrn
     - z_offset_nominal and z_offset_sigma rows; g_hf_sigma row; cm_phase_margin row
   * - R4-1
     - the fcs_gain cascode gates vbc1 and vbc2 were VSS-referenced, so both fcs_gain pairs sat in triode (r_x 35 to 193 Ohm)
     - high
     - vbc1 and vbc2 derived from replicas of the fcs_gain pair sources on Y, 0.3 V of rppd from each; no rhigh in bias dividers
     - headroom row at Y = 1.5 V; rx row; ai, rx, pm, startup, trimdac, channel and clamp at Y = 1.45 and 1.55 V (doc/crossings.rst)
   * - R4-2
     - the sp/sn common mode, two V_gs above VSS, left the fcs_gain output window by 0.1 V at ss_hot with 50 uA
     - high
     - a common-mode amplifier in follower_load holds the level-shifted sp/sn at the level-shifted Y; wider fcs_gain cascodes
     - headroom row at 50 uA; rx and ai rows at 50 uA; cm_phase_margin row
   * - R4-3
     - G_HF came to 1.06 mS, because each pair drain carries gm v/2, so the 10 pF margin was 33 to 36 deg
     - high
     - fcs_fast tails 60 to 90 uA with wider pairs, G_HF about 2 mS
     - phase_margin row; g_hf_ms printed by the loop bench
   * - R4-4
     - the DAC unit gave a 0.81 to 0.88 mV step even with R4-1 fixed
     - high
     - mnd 1u/3.6u, a unit of about 25 nA
     - trim_step_max, trim_step_min and both reach rows on every process corner
   * - R4-5
     - the tail references were diodes at 0.75 V while the tails ran at 0.25 V, a systematic dark Z current near -1 uA
     - high
     - each reference device held at its tail drain voltage by a cascode whose gate is a replica on rn or rp
     - z_offset_nominal row; integrator and channel_typical rows
   * - R4-6
     - the clamp reached 50 uA only at 2.08 to 2.17 V, after the z-side cascode left saturation
     - medium
     - sense gate 0.18 V under vbc2c, 2 MOhm sense resistor
     - clamp_onset, clamp_leakage and headroom_clamped rows
   * - R4-7
     - the conveyor pairs were at the edge of saturation, worse at 50 uA
     - medium
     - cascode drops 0.3 to 0.4 V, X-side NMOS cascode gate 0.16 V higher, wider Z-side cascodes
     - headroom row at Z = 1.2 and 1.75 V, dark and at 50 uA
   * - R4-8
     - the tail gate lines added 3 and 4.2 pA/rtHz at ss_hot (7.0 pA/rtHz with the tails)
     - medium
     - 5 pF cap_cmim on each tail gate
     - noise row and noise_stretch row at ss_hot, with each contribution printed
   * - R4-9
     - a 2.7 um2 constant-gm device moved G_HF by 5.9 % per sigma
     - low
     - mg1 and mg2 at 72u/2.7u and 288u/2.7u, the constant-gm mirrors and fcs_fast tails long (4u to 8u), since the spread came mostly from DC errors into the NMOS diodes
     - g_hf_sigma row (2.6 % at tt)
   * - R4-10
     - gm R of 2.2 to 2.9 in the tails gives 0.11 to 0.14 uA of dark Z current sigma
     - low
     - longer tails and references, tail resistors at four times their first area (0.045 mm2 in all)
     - z_offset_sigma row (0.120 uA, open; a tail-balance trim or a full-current reference is the next step)
   * - R4-11
     - supply current above the 650 uA aimed at once R4-3 and R4-5 are fixed
     - low
     - the tail reference runs at half the tail current
     - power row


Revision 3
----------

Revision 3 of the plan (a two-node conveyor input, with each tail referred to its own supply) was
read twice before design work (R5-1 to R5-4, then R6-1 to R6-5 on the fixed plan). The concrete
circuit was then read by one more reviewer who had no part in it, with the specification, the plan
and the netlists (R7-1 to R7-11). That reading came after the first design runs of the revised
schematic, not before them: the netlists it read had been through six runs of sizing at tt and
ss_hot, and the reviewer was given their figures. It worked from operating points, loop probes and
mismatch runs of its own on the schematic, and ran no noise, r_x or main-loop margin. Each finding
was checked against the circuit before it was accepted. The last column names the run that covers
the fix, and the figures there are from the schematic unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - fcs_fast's drains cross-fed onto both halves put its whole standing current through each diode, so K falls to about 1.4
     - critical
     - fcs_fast a floating source with its drains joined on gnx and gnz; the NMOS diodes fed by cascoded PMOS sources on the tail line
     - G_HF of the loop bench at every corner; rx and phase_margin rows; g_hf_sigma row
   * - R5-2
     - a 350 MHz pole on the PMOS half needs K_p of 1.75 at most
     - high
     - the fast path through the NMOS half alone, the slow path through the PMOS half; pole budget before simulation (design notes)
     - gate bench (gn and gp poles) and phase_margin_photodiode row at every corner
   * - R5-3
     - the Z window at 3.0 V and 125 C is about 1.08 to 1.97 V, and a clamp on Y + 0.4 V acts after the cascode's edge
     - high
     - clamp level from VRST alone; Z from 1.2 to 1.75 V with 0.1 V over V_dsat
     - headroom, headroom_clamped, clamp_leakage and clamp_onset rows; headroom and clamp benches at the crossings
   * - R5-4
     - diodes on the constant-gm line and pairs on IREF leave the tails up to 30 mV off their rails
     - medium
     - diode currents from the tails' own line at the pair's density
     - tn - rn and tp - rp printed by the headroom bench
   * - R6-1
     - the PMOS half carries the whole photocurrent, 35 and 135 uA at 50 uA
     - high
     - the Z-side PMOS cascode twice as wide (240u), vbc2c from a replica at its density
     - headroom and headroom_clamped rows at 50 uA
   * - R6-2
     - separate diode currents put the supply at 742 to 752 uA
     - high
     - M_L's tail feeds the PMOS diodes, no sinks on gp, no return sources
     - power row at tt
   * - R6-3
     - a G_HF of 2.4 mS puts the 10 pF margin on its limit
     - high
     - G_HF near 2.7 mS at tt with f_Z near 17 to 21 MHz; gp budgeted at the 10.35 pF crossover
     - phase_margin and phase_margin_photodiode rows; pole table
   * - R6-4
     - a clamp level made from rp follows VDD
     - high
     - the clamp's level made from VRST, so ccii_core gains a VRST pin (R7 reading below)
     - clamp_onset row at every corner, both supplies
   * - R6-5
     - plain fcs_fast drains leave gn near 300 MHz
     - medium
     - cascoded fcs_fast drains
     - gate bench gn pole; fcs_fast block bench f_gn
   * - R7-1
     - the replica branch's drains stayed off the moved tails (drn 22 mV under tn), so the dark Z current read -67 to -112 nA, against the 50 nA row
     - high
     - vcn through a 17-square rppd so that drn sits on tn, mcp widened to 3.5u so that drp sits on tp
     - z_offset_nominal row at every corner
   * - R7-2
     - the new rp follower had about 20 deg of margin, and the rn follower fell to 32 deg
     - high
     - a 0.5 pF cap_cmim from each follower's high-impedance node to its rail (pole splitting)
     - cm_phase_margin row, with the rp and clamp-level loops added to the cmloop bench
   * - R7-3
     - fcs_fast's PMOS cascode keeps 0.011 V at ss_hot with Y at 1.45 V
     - high
     - a wider NMOS conveyor pair lowers gn; vfcp moved
     - headroom bench at the Y crossings (doc/crossings.rst); at ss_hot with Y at 1.45 V, which no crossing covers, a design run of the extracted core still gives 0.095 V on mcp1 (open, signoff/pending)
   * - R7-4
     - rn, rp and the cascode levels are IREF times rppd, so ss with best-case resistors leaves several devices under 0.1 V
     - high
     - not fixed in this revision; the headroom bench now runs at the crossings and the misses are listed
     - headroom at the crossings (doc/crossings.rst); signoff/pending
   * - R7-5
     - M_L carries 45 and 12 uA at 50 uA and loses 14 % of its transconductance
     - high
     - M_L's degeneration shortened to 4 squares; K_p kept at 3 for power
     - rx row at 50 uA (28.9 Ohm at ss_hot, extracted); phase_margin_photodiode row (45.8 deg at ss_hot and ff_cold, extracted)
   * - R7-6
     - the headroom bench drove Z through 1 kOhm, so at 50 uA it checked 1.25 and 1.80 V
     - medium
     - Z driven through 10 Ohm
     - headroom row
   * - R7-7
     - a one-finger diode against its pair spreads G_HF by about 2.7 %
     - medium
     - NMOS diode and pair at 4 um fingers (4u against 16u)
     - g_hf_sigma row over 25 samples
   * - R7-8
     - supply above the plan's 700 uA
     - low
     - none; the power row's 2.4 mW holds
     - power row at tt
   * - R7-9
     - vbc2c's replica was not at the Z-side cascode's density
     - low
     - mc2 at 10u in 5 um fingers
     - headroom_clamped row
   * - R7-10
     - the rail followers' sense devices near triode at the crossings
     - low
     - not changed; the loops keep their gain
     - cmloop at the crossings (not run)
   * - R7-11
     - the tail gate lines now also drive mlt and the diode sources, with time constants of 17 to 22 us
     - low
     - the tail-line filter resistors halved (85 squares of rhigh)
     - startup row; ai row's linearity at ss_cold, whose first point came from an unsettled transient operating point before the change
   * - C-1
     - found by the pulse bench: the clamp gate, held by 6 MOhm, overcharged past the level and emptied the integrator
     - high
     - PMOS pair against the level drives a 1:32 mirror, so the gate moves both ways
     - pulse_order, clamp_release rows
