Design notes
============

Figures of the rows come from ``signoff run signoff/ccii.toml``, which simulates fcs_gain,
fcs_fast, fcs_convey and bias from their extracted layout and the other blocks from their
schematics, or from ``signoff sim signoff/ccii.toml BENCH``, which names whether it ran the
schematic (``--schematic``). Each figure below says which. Figures of earlier versions, and those
marked as design runs, come from ngspice decks run while designing, which are not committed.

Revision 3: the conveyor's gate nodes
-------------------------------------

Revision 2 drives both conveyor halves from one gate node a side (bp, bn), loaded by a PMOS diode
from rp and an NMOS diode to rn in series. Its photodiode-load margin, its tail headroom and the
Z-side cascode's edge at ff, 3.0 V and 125 C miss, and Revision 3 of the architecture splits each
node in two. This section holds the measured node before the change and the pole budget of the
revised nodes, both written before the revised circuit was simulated.

Gate node of Revision 2, measured
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate bench (benches/gate.sp, ``signoff sim signoff/ccii.toml gate --corner CORNER``) holds X
at its operating point with a source behind 1 mOhm and drives bp and bn with a test current each
in turn. From the impedance matrix of the two nodes it takes each node's admittance under the
opposite drive that fcs_fast gives them (y11 - y12), so the rails between the sides sit at AC
ground: g is its real part at 1 MHz, C its imaginary part at 10 MHz over 2 pi f, and the pole
g/(2 pi C). Figures from the extracted core (fcs_gain, fcs_fast, fcs_convey and bias drawn):

.. list-table::
   :header-rows: 1

   * - node, photocurrent
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - bp, dark
     - 0.418 mS, 241 fF, 276 MHz
     - 0.319 mS, 235 fF, 216 MHz
     - 0.458 mS, 240 fF, 304 MHz
     - 0.531 mS, 251 fF, 337 MHz
   * - bn, dark
     - 0.420 mS, 247 fF, 270 MHz
     - 0.321 mS, 238 fF, 214 MHz
     - 0.461 mS, 247 fF, 297 MHz
     - 0.534 mS, 261 fF, 326 MHz
   * - bp, 50 uA
     - 0.442 mS, 215 fF, 327 MHz
     - 0.335 mS, 210 fF, 254 MHz
     - 0.489 mS, 212 fF, 367 MHz
     - 0.564 mS, 220 fF, 408 MHz
   * - bn, 50 uA
     - 0.371 mS, 279 fF, 212 MHz
     - 0.280 mS, 271 fF, 164 MHz
     - 0.401 mS, 279 fF, 229 MHz
     - 0.474 mS, 296 fF, 255 MHz

The same bench with ``--schematic`` gives bp 220, 210, 216 and 235 fF dark at tt, ss_hot, ss_cold
and ff_cold, so the drawn wiring adds 21, 25, 24 and 16 fF a node. g is the two diodes' g_m (0.272
mS at ss_hot) and about 0.05 mS of output conductance of fcs_fast, M_L and the return sources.

The capacitance of bp, dark, split by device from the kit model's operating-point capacitances
(a design run of the schematic deck with op; a gate counts C_gg and both overlaps, a drain its
overlap, junction and C_dd, a diode C_gg - C_gd - C_dg + C_dd, its source overlap and junction):

.. list-table::
   :header-rows: 1

   * - part of C_bp (fF)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - conveyor PMOS gate mp1 (48u/0.45u)
     - 79.2
     - 74.9
     - 77.5
     - 84.0
   * - conveyor NMOS gate mn1 (12u/0.45u)
     - 20.7
     - 19.8
     - 20.3
     - 21.7
   * - PMOS diode mdpp (12u)
     - 14.4
     - 14.3
     - 14.5
     - 14.7
   * - NMOS diode mdnp (3u)
     - 4.0
     - 4.0
     - 4.0
     - 4.1
   * - fcs_fast drains, PMOS 72u and NMOS 54u
     - 22.9 + 22.3
     - 24.2 + 22.1
     - 23.0 + 22.2
     - 22.2 + 22.5
   * - M_L drain mln
     - 8.7
     - 8.6
     - 8.7
     - 8.8
   * - M_L return source mrp
     - 9.9
     - 10.6
     - 10.3
     - 9.5
   * - not listed by the operating point (difference)
     - 37.5
     - 31.0
     - 35.8
     - 47.2
   * - wiring of the drawn cells (extracted less schematic)
     - 21.4
     - 25.4
     - 23.5
     - 16.4

The conveyor's PMOS gate is a third of the node and its f_T at 85 uA is 1.19 GHz at ss_hot
(0.561 mS, 74.9 fF), against 4.5 GHz for its NMOS gate (0.562 mS, 19.8 fF). About 16 % of the
node is not listed by the devices' operating-point capacitances; the budget below scales it with
the listed part.

Pole budget of the revised nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Written from the kit figures above at ss_hot, before the revised circuit was simulated. The
conveyor devices stay at 12u/0.45u (NMOS) and 48u/0.45u (PMOS) and 85 uA each, dark.

gn (the fast path, X side): the NMOS conveyor gate, an NMOS diode of one 4 um finger of the pair
(K_n = 3, g_m 0.187 mS), fcs_fast's drains behind cascodes, the drain of the cascoded PMOS source
that feeds the diode, and the wiring.

.. list-table::
   :header-rows: 1

   * - on gn, ss_hot
     - fF
   * - conveyor NMOS gate
     - 19.8
   * - NMOS diode, one 4 um finger
     - 5.3
   * - fcs_fast's cascode drains (PMOS and NMOS, drains shared between finger pairs)
     - 14
   * - cascoded diode source, drain
     - 3
   * - not listed by the operating point, 17 % of the above
     - 7
   * - wiring, fcs_fast beside the conveyor's NMOS pair
     - 20
   * - total
     - 69

g_gn is the diode's 0.187 mS (the cascoded drains add little), so gn sits near 430 MHz at ss_hot,
against the 300 MHz of the targets. With plain fcs_fast drains (46 fF in place of 14) it would sit
near 290 MHz. G_HF is K_n times fcs_fast's half transconductance ((g_m,p + g_m,n)/2, 0.92 mS at tt
and 0.77 mS at ss_hot today), about 2.7 mS at tt with today's fcs_fast, so fcs_fast keeps its
size and current.

gp (the slow path, X side): the PMOS conveyor gate, a PMOS diode of K_p = 3 (four 4 um fingers,
g_m 0.187 mS dark), M_L's drain and the wiring: 74.9 + 19 + 8.6 fF, 17 % more not listed, and
20 fF of wiring, 140 fF, so 213 MHz dark. At 50 uA the X-side PMOS device and its diode run at
35 uA and the pole falls to about 136 MHz. Near the 10.35 pF crossover (41 MHz at ss_hot) the slow
path lags the fast path by about 90 deg and is f_Z/f_c (0.39) of it, so its own pole turns mostly
into a loss of the in-phase part: the margin falls by atan(a/(1 - f_Z/f_p)) - atan(a) with a =
f_Z/f_c, 1.6 deg dark and 2.6 deg at 50 uA. K_p = 4 would give 2.0 and 3.4 deg, and K_p = 2 1.1
and 1.8 deg for 28 uA more in M_L's tail than K_p = 3. Today's shared node costs 1.5 deg by the same estimate
on the slow path, and 10.7 deg on the fast path against 5.4 at 430 MHz, so the 10 pF margin should
rise by about 4 deg dark with K_p = 3.


The revised circuit
~~~~~~~~~~~~~~~~~~~

Each half of the conveyor has its own gate nodes. The NMOS pair (mn1, mn2, 16u in 4 um fingers)
takes its gates from gnx and gnz, each loaded by an NMOS diode of one finger (K_n = 4) to rn. Each
diode's current comes from a cascoded PMOS source (msx, msz) on the PMOS tail's filtered line tgp,
sized 16 % above a quarter of the pair current: with the diode at exactly its pair's density, DIBL
at the diode's larger V_ds left tn 11 to 16 mV under rn. fcs_fast's drains reach gnx and gnz through
cascodes (mcp1, mcp2, mcn1, mcn2), whose gates come from two Y-referenced replica chains at 2.5 uA
in follower_load, so G_HF = K_n g_F and gn carries about 17 fF of drawn wiring and cascode drain.
The PMOS pair (mp1, mp2, 48u) takes its gates from gpx and gpz, each loaded by a PMOS diode of four
fingers (K_p = 3) from rp. M_L drives gpx and gpz, its tail (mlt) on the NMOS tail line tgn at a
third of the tail current, so the PMOS diodes run at their pair's density and M_L's return sources
are gone. The NMOS half stays balanced at every light level and the PMOS half carries the
photocurrent (35 and 135 uA at 50 uA).

rn keeps its follower. rp is a new PMOS follower of a replica level from VDD (mxp on rxp), so tp
sits on rp and each tail is referred to its own supply. Each follower has a 0.5 pF cap_cmim from its
high-impedance node to its rail: the rails now carry the diode currents, and without the caps the
rail node and the follower's gate node gave two high-impedance poles (R7-2 of the design review).
vbc2c comes from rp through mc2 at the Z-side cascode's density, and the X-side cascode mcpx (180u)
runs at the Z-side cascode's density dark, so mp1 and mp2 keep the same room. The replica branch's
cascode gates vcn and vcp are re-levelled so that its drains sit on the tails' drains (R7-1).

The Z clamp takes its level from VRST, so ccii_core gains a VRST pin. A small servo (an NMOS pair
with a mirror load, a PMOS pass device, a Miller cap with its nulling resistor and an rhigh divider)
holds the level lvl at 1.476 VRST. A PMOS pair (mz, ml) on a 3.9 uA tail from vb2 compares Z with
lvl; ml's drain current less the mirrored current of mz (ma, mb) feeds the diode md, which mirrors it
1:32 onto mcl at Z. The clamp therefore turns on at Z = lvl at every supply and whatever its
thresholds, and its gate node cg is driven both ways at a low impedance (see The Z clamp through the
integrator below). The servo's loop is probed in the cmloop bench with the rails' followers.

The tail-gate filters' rhigh resistors are 85 squares (were 170). The tail lines now also drive
mlt and the diode sources, and at 170 squares their time constant (about 20 us) left the 100 us
transient that gives the operating point with light unsettled at ss_cold: the first point of the
ai sweep then sat 0.32 uA off and the ai bench read 0.62 % nonlinearity.

Supply current at tt, 3.3 V: 723 uA (2.387 mW, schematic), against the plan's 700 uA. The diode
sources take 49 uA, M_L's tail 57 uA through the PMOS diodes, the rp follower and its replica
21 uA, fcs_fast's cascode chains 10 uA and the clamp 7.7 uA (its servo 3.8 uA, its pair 3.9 uA). rp's current source (61 uA), which
fed the series diodes, and M_L's return sources (62 uA) are gone.

Sizing runs of the revision
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Design runs of the schematic with ``signoff sim signoff/ccii.toml BENCH --schematic``, in order.

- K_n = K_p = 3 and fcs_fast's cascode chains at 10 uA: 772 uA at tt, and G_HF 1.87 mS, because
  the PMOS follower of the vfcp chain had its body at VDD and put fcs_fast's PMOS pair in triode.
  With its body on its source: G_HF 2.35 mS, margins 53.3 deg (10 pF) and 58.7 deg (photodiode).
- K_n = 4 with a 3 um diode, the chains at 2.5 uA and the vcn and vcp chains at 5 uA: 718 uA,
  G_HF 3.05 mS, margins 61.4 and 51.1 deg at tt.
- K_p = 4 and M_L degenerated to 15 squares for the power: 694 uA, but r_x 33.3 Ohm at ss_hot and
  50 uA, and tn - rn -25 mV, because the 3 um diode faced 4 um pair fingers (narrow-width threshold).
- K_p = 3, M_L at 7 squares, the NMOS pair in 3 um fingers and fcs_fast's tails 10 % smaller:
  r_x 28.9 Ohm, tn - rn -16 mV (DIBL). The diode sources 16 % above the pair density brought tn - rn
  within 2 mV. fcs_fast's g_F then fell under its own 0.6 mS row, so its tails are full size again.
- The NMOS pair at 16u with a 4 um diode lowers gn for fcs_fast's PMOS cascode and raises G_HF;
  M_L at 6 squares held r_x at 27.8 Ohm at ss_hot, 50 uA, on the schematic (4 squares in the end,
  below).
- The reviewer's findings R7-1 (dark Z current -67 to -112 nA), R7-2 (rail followers near 20 deg),
  R7-6 (the headroom bench checked Z at 1.80 V at 50 uA) and R7-11 (tail lines) were fixed as above.
- The benches that drive the core without core_fixture.inc (trimdac, model_core, model_check and
  the trim deck) left the new VRST pin floating. The clamp servo's input gate then made the matrix
  singular at every operating point, each code of the trimdac bench fell back to the 100 us
  transient and one corner took over 20 minutes. Each of them now drives VRST through 100 Ohm.
- The model bench's core deck had no optran line, so ngspice's default transient operating point
  failed at ff_cold ("timestep too small", in a full signoff run of the final circuit before CI).
  model_core, model_loop and model_check now set the same optran as the other benches.
- Changing mcpx to 180u and the tail filters to 85 squares in the layout script first broke LVS: the
  wider cascode rows ran onto their well ring and the shorter resistors' heads no longer met the
  tgn and tgp trunks. The ring was widened and the heads rewired (``signoff run
  signoff/fcs_convey.toml``, SIGNOFF PASS).

Pole table of Revision 3
~~~~~~~~~~~~~~~~~~~~~~~~

Figures from the extracted core (fcs_gain, fcs_fast, fcs_convey and bias drawn). G_HF, f_Z, the fast
path's -3 dB point and G(1 MHz) come from the loop bench, the gate nodes' poles from the gate bench
(``signoff sim signoff/ccii.toml gate loop --corner CORNER --samples 0``), and the crossovers,
margins, r_x and headroom from ``signoff run signoff/ccii.toml`` on the same circuit. Where two
figures are given, the first is dark and the second at 50 uA. The loop bench now holds sp and sn at
their operating point with sources behind 1 mOhm for its fast-path run, in place of 1 F, so it runs
at 50 uA as well.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - G_HF (loop)
     - 2.81 / 2.81 mS
     - 2.26 / 2.26 mS
     - 2.79 / 2.79 mS
     - 3.48 / 3.48 mS
   * - f_Z (loop)
     - 21.8 / 18.5 MHz
     - 18.0 / 14.8 MHz
     - 22.1 / 18.7 MHz
     - 24.4 / 21.3 MHz
   * - fast path -3 dB (loop)
     - 386 / 386 MHz
     - 315 / 315 MHz
     - 410 / 410 MHz
     - 438 / 438 MHz
   * - gnx pole (gate)
     - 555 / 581 MHz
     - 415 / 433 MHz
     - 619 / 653 MHz
     - 679 / 713 MHz
   * - gpx pole (gate)
     - 458 / 96 MHz
     - 392 / 75 MHz
     - 483 / 98 MHz
     - 497 / 121 MHz
   * - G(1 MHz) (loop)
     - 59.6 / 50.9 mS
     - 40.1 / 33.2 mS
     - 59.9 / 51.1 mS
     - 81.2 / 71.5 mS
   * - r_x at 1 MHz (rx)
     - 16.0 / 18.8 Ohm
     - 23.7 / 28.9 Ohm
     - 15.9 / 18.7 Ohm
     - 11.8 / 13.4 Ohm
   * - crossover and margin, 10.35 pF (pm)
     - 47.8 MHz, 54.8 deg / 46.3 MHz, 57.2 deg
     - 39.0 MHz, 54.6 deg / 37.4 MHz, 57.6 deg
     - 48.0 MHz, 55.2 deg / 46.4 MHz, 57.7 deg
     - 57.9 MHz, 55.8 deg / 56.4 MHz, 57.8 deg
   * - crossover and margin, 2.35 pF (pm)
     - 186 MHz, 46.5 deg / 181 MHz, 48.7 deg
     - 151 MHz, 45.8 deg / 147 MHz, 48.3 deg
     - 188 MHz, 48.3 deg / 183 MHz, 50.4 deg
     - 225 MHz, 45.8 deg / 220 MHz, 47.8 deg
   * - least V_ds - V_dsat (headroom), device
     - 0.114 V, mtp
     - 0.102 V, mp2 at 50 uA
     - 0.139 V, mtp
     - 0.113 V, mtp

G_HF holds within 0.2 % from dark to 50 uA, because the NMOS half stays balanced. The gate bench
puts 71 fF on gnx at ss_hot, of which 17 fF is drawn wiring and cascode drain, and the gn pole sits
at 415 MHz against the 300 MHz of the targets and the 430 MHz of the budget. At 50 uA the X-side
PMOS device and its diode run at 35 uA and gpx falls to 75 MHz at ss_hot. The two PMOS halves are then
unbalanced, so their common node moves and the opposite-drive reading of gpz is not meaningful (it
reads a negative capacitance), while gpx's is. The 10 pF margin is higher at 50 uA than dark, so the
gp pole at 50 uA does not set it.

The fcs_gain cell's extraction lowers the slow path by 14 % against its schematic (f_Z 15.9 against
18.5 MHz at ss_hot, with the other cells alike), and with M_L degenerated by 6 squares r_x read
32.0 Ohm at ss_hot and 50 uA on the extracted core. Its DC transconductance is the same in both
(13.7 uS in its block bench), so the loss is capacitance on sp and sn. M_L's degeneration is now 4
squares. That trades the two rows of the loop against each other: 4.5 squares gave 29.7 Ohm and a
photodiode margin of 46.0 deg, 3.5 squares 28.1 Ohm and 45.6 deg (extracted, ss_hot).

The Z clamp through the integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first clamp of Revision 3 sensed Z with a PMOS device (mcs) whose gate sat one V_sg under the
level, and its drain charged the gate node cg of the clamp device (mcl, 80 um) against a 6 MOhm
rhigh. That node gave the clamp its sharp turn-on (10 nA to 50 uA within about 90 mV at 125 C),
but it also put a pole near 130 kHz inside a loop whose other pole is the integrator. The pulse
bench (100 ns pulses of 20 to 50 uA after a reset, then 50 uA held for 1 us, Z read before the next
reset) showed the result at every corner. Z ramped past the level at up to 12.5 mV/ns and
overshot to 2.11 to 2.16 V, which drove cg far above the level that carries 50 uA, so mcl sank
milliamperes and stayed on while cg decayed through the resistor. At tt the 40 and 50 uA pulses
read -1.01 and -0.99 V against 0.492 V for 20 uA, and with 50 uA held Z fell 865 mV under VRST
(``signoff sim signoff/ccii.toml pulse`` at the four corners, extracted core, before the change). The clamp bench sweeps Z from a
source and the overload bench reads only the pulse after the next reset, so neither had seen it.

The clamp now compares Z with the level lvl in a PMOS pair (mz, ml, 10u/0.5u, on a 3.9 uA tail
from vb2). ml's drain current, less mz's mirrored by ma and mb, feeds the diode md, which mirrors it
1:32 onto mcl (16u/0.45u). Below lvl the mirror holds cg at VSS, so the clamp passes only mcl's
leakage (0.14 nA at 1.75 V at ss_hot); above lvl cg is a diode node and moves both ways at a low
impedance. The clamp's loop crosses over near N I_tail / (2 n U_T) / (2 pi C_z), 40 to 70 MHz by
estimate, and the cg pole (md's g_m over cg's 20 to 30 fF, also an estimate) must sit above it. md and mcl therefore have the same
length, so that their ratio holds at every corner. With 50 uA the clamp holds Z 29 to 54 mV above
lvl (1.845 V), lets go about 25 mV under it, and overshoots by up to 0.12 V when the current first
arrives.

Design runs of ``signoff sim signoff/ccii.toml pulse`` at the four corners (extracted core), with
the clamp's waveform written out, in order:

- Pair 4u/1u, mcl 15u with md 0.3u/0.45u, tail 2.6 uA, lvl 1.472 VRST: both rows met at tt (62 mV
  and 119 mV), with Z overshooting to 2.00 V and settling 40 mV under lvl after the light.
- Pair 10u/1u, mcl 6u, md 0.3u/0.9u: both rows met at the four corners, pulse_order by 11 mV at
  ff_cold, but Z held at 1.94 V with 50 uA at ss_hot.
- Pair 40u/1u, for weak inversion: Z held at 1.909 V at ss_hot, but ml's 5 fF of drain junction on
  cg slowed the node; Z overshot to 2.05 V and pulse_order read -10 mV at ff_cold.
- Pair 5u/0.5u, mcl 4u, md 0.3u/1.35u: headroom_clamped read -0.0001 V at ss_hot, with Z held at
  1.936 V (headroom bench).
- md 0.3u/2.7u: Z held at 1.889 V at ss_hot, but the long diode against the short clamp device
  moved their ratio from about 74 at ss_hot to 132 at ff_cold, where the loop rang (plus and minus
  40 mV at about 60 MHz, in a deck of the clamp alone with ideal bias, 4 pF cap_cmim and a current
  source at Z, not committed) and pulse_order read 11 mV.
- md and mcl at 0.45 um (1:32) and the tail at 3.9 uA: pulse_order 29 mV at ff_cold, Z held at
  1.899 V at ss_hot, clamp_release at least 99.5 mV.
- A divider three times longer, to pay for the tail, put r2's time constant inside the servo's loop;
  the servo oscillated and Z swung to 2.7 V. The divider keeps its length.
- The servo's margin then read 25.0 deg at ss_cold (cmloop), against 49.4 deg before. Its pass
  device now drives only ml's gate and the divider, so g_m2 (13.8 uS) had fallen under the input
  pair's g_m1 (29 uS) and the Miller zero stood in the right half plane near 2.4 MHz, under the
  3.4 MHz crossover. mpass is now 16u/1u and the servo's tail 1.25 uA (mot 1u/2u): the lv loop reads
  82.3 to 86.3 deg at 0.7 to 1.4 MHz (a cmloop deck with the lv probe alone, at the four corners).

- CI on a clean clone of that circuit failed in the headroom bench. Its clamped case let Z float
  behind 1 TOhm and swept the light up from the dark; with no DC path below the level, each point
  fell back to the 100 us transient operating point, and the bench ran past its 900 s at tt, ss_cold
  and ff_cold. The case now sets 50 uA and lets Z go from 1.9 V by sweeping its resistor from
  10 Ohm to 1 MOhm, and each corner takes 23 s to 1.5 min (design runs).

The clamp and its servo draw 7.7 uA at tt, 1.7 uA more than before, and the supply 2.387 mW
(schematic). Start-up at ss_cold stays at 6.79 us.

The mended clamp makes some operating points harder to find. In the CI run of fd91422 on an idle
machine the spec group of ccii took 1046 s and its faults 973 s (1012 and 537 s in the CI run of
1320ac3, before the change); the trimdac bench under the planted bit-weight slip fell back to the
transient operating point at 10 of its codes at tt, ss_hot and ss_cold. The CI run of 300ca18,
which shared the eight cores with ``make crossings``, stopped in the trim bench: the -40 C deck of
two samples at tt failed gmin and source stepping, and its transient operating point ran past the
trim package's 600 s. The cause in the clamp has not been found yet.

Revision 2
----------

The follower loop now follows one resistor. fcs_fast is a plain pair whose tails come from a
constant-gm cell (a beta multiplier on rppd) in bias, and it drives the conveyor through diode
loads of the conveyor's device type and density, 1:4 of the conveyor pair, between the rails rn and
rp. G_HF is therefore 4 g_F. rn is held by a flipped follower at a replica of the NMOS tail drop, and
rp is a current source, so the common-mode current of fcs_fast and M_L leaves through rn and never
through the conveyor tails. fcs_gain and M_L are degenerated by rppd, and the sp/sn common mode is
held at Y by a common-mode amplifier in follower_load. The conveyor tails are degenerated by rppd and
both are set by one reference stack (a PMOS and an NMOS reference in series with mmid), each
reference held at its tail's drain voltage by a cascode. The PMOS pair's body is at VDD, which lifts
tp by the body effect and leaves the Z clamp its room.

The figures of every row are in the README's table of results. The review of the concrete circuit
(R4-1 to R4-11 in the design review) came before any simulation of it; what the simulations then
found is listed below.

The r_x of the first landing at ss_cold was worse in the dark (32.7 Ohm) than at 50 uA (22.4 Ohm).
An operating-point dump of that circuit at ss_cold (a design run) showed the fcs_gain PMOS cascodes
in triode in the dark (V_sd 0.07 V against V_dsat 0.23 V), because the sp/sn common mode sat at
1.9 V, two V_gs above VSS. That lowered R_S, and with it the slow-path gain. At 50 uA the
differential swing lifted one cascode back into saturation. In Revision 2 the common mode is held at
Y by the common-mode amplifier and the cascode gates come from replicas of the pair sources, and the
rx bench gives 18.9 Ohm dark and 20.5 Ohm at 50 uA at ss_cold (schematic, before the layout), so
the cause is gone.

Pole table
----------

Figures from ``signoff run signoff/ccii.toml`` at 7bb5734, the last full run before the layout
(pm, rx, headroom and cmloop benches, schematic), and for the loop bench from ``signoff sim signoff/ccii.toml loop --corner CORNER
--samples 0`` (schematic), because signoff runs the loop bench only on the 25 mismatch samples of
the g_hf_sigma row. G(1 MHz) is 1/r_x of the rx bench. The loop bench runs dark only, so G_HF and
f_Z have no 50 uA column (loop_light on the pending list).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - G_HF, dark (loop)
     - 3.04 mS
     - 2.61 mS
     - 2.99 mS
     - 3.51 mS
   * - f_Z, dark (loop)
     - 17.9 MHz
     - 15.1 MHz
     - 17.9 MHz
     - 19.3 MHz
   * - fast path -3 dB, dark (loop)
     - 241 MHz
     - 199 MHz
     - 267 MHz
     - 280 MHz
   * - G(1 MHz), dark / 50 uA (rx)
     - 54.3 / 49.9 mS
     - 40.2 / 37.0 mS
     - 53.4 / 49.2 mS
     - 66.5 / 60.8 mS
   * - crossover, 10.35 pF, dark / 50 uA (pm)
     - 48.0 / 47.7 MHz
     - 41.2 / 40.8 MHz
     - 47.8 / 47.7 MHz
     - 55.1 / 54.8 MHz
   * - margin, 10.35 pF, dark / 50 uA (pm)
     - 54.9 / 54.7 deg
     - 54.6 / 54.0 deg
     - 56.1 / 55.8 deg
     - 56.2 / 56.3 deg
   * - crossover, 2.35 pF, dark / 50 uA (pm)
     - 173 / 165 MHz
     - 147 / 139 MHz
     - 176 / 167 MHz
     - 199 / 191 MHz
   * - margin, 2.35 pF, dark / 50 uA (pm)
     - 40.0 / 40.5 deg
     - 38.7 / 39.5 deg
     - 42.5 / 42.5 deg
     - 40.8 / 41.2 deg
   * - least V_ds - V_dsat (headroom), device
     - 0.096 V, mtn
     - 0.087 V, mtp
     - 0.094 V, mtp
     - 0.093 V, mtn

The bp/bn pole itself was taken at tt from the admittance of bp and bn with X held at AC ground
(a design run of the previous revision of the rails): g_B 0.42 mS and C_B 235 fF per node, about
285 MHz. The local loops (cmloop bench, dark and at 50 uA) give 48.0 deg at worst over the four
corners, the least for the rn follower at ff_cold, and the constant-gm cell's loop gain peaks at
0.53 to 0.54.


Design failures of Revision 2
-----------------------------

fcs_gain cascode gates referenced to VSS
   Found by the concrete-circuit review before simulation (R4-1). The gates now come from replicas
   of the fcs_gain pair sources on Y, 0.3 V of rppd from each.

G_HF a third low
   The first cut used 1:3 diodes and 60 uA fcs_fast tails and gave about 1.5 mS against 2.4 mS,
   because each pair drain carries gm v/2 (R4-3). With 1:4 diodes, 120 uA tails and wider pairs the
   loop bench gives 2.2 to 3.0 mS over the corners.

G_HF read at one frequency
   The loop bench first took G_HF as the real part of the loop transconductance at 50 MHz, which
   read 1.7 mS where the crossover implied 2.5 mS, because the slow path's excess phase has a real
   part there. The bench now runs twice, the second time with sp and sn held by 1 F, and reads the
   fast path alone.

Slow-path phase lag from the fcs_gain pair
   With 40u/1u fcs_gain pairs degenerated to gm R of about 2, the slow path lagged its ideal
   integrator by 18 deg at 45 MHz, a delay of about 1.1 ns that neither the cascodes nor the
   degeneration explained. The drain transcapacitance of the large pair is comparable to its
   degenerated transconductance at tens of MHz. 20u/0.5u pairs brought the lag to 12 deg and the
   10 pF margin up by 2 deg.

Conditional stability at ss_cold
   With cascoded common-mode loads R_S was 31 MOhm and f_S 50 kHz, and a fresh operating point at
   ss_cold never settled. The common-mode loads are now uncascoded 2u/2u devices, which give R_S of
   6.2 MOhm (differential, tt) and f_S near 0.26 MHz, at a cost of 8 % of G(1 MHz).

Constant-gm cell left off at ss_cold
   What first looked like a 30.6 MHz limit cycle at ss_cold (X from 1.06 to 1.90 V, sp and sn
   nearly rail to rail) was the loop without its fast path. The operating point that ngspice found
   with light at ss_cold had the constant-gm cell at zero current (cgr at 0 V, vbfn at 0.28 V), so
   fcs_fast was off and the slow path's two integrators were left alone. The start-up device had
   its gate on iref and its source on cgn, and leakage through mg4 lifted cgn to 0.36 V at -40 C,
   so its V_GS of 0.55 V stayed under threshold and the zero state was a valid DC solution. The
   start-up now senses the cell current: mss, one finger of mg1, pulls st low once the cell runs,
   and while it does not, mst pulls st high and msu pulls vbfp down. With it, the operating point
   with 50 uA at ss_cold has the cell on (vbfn 0.87 V), and a transient from all nodes at zero
   settles dark and at 50 uA (design runs). Powering up with 50 uA present at ss_cold, X sits at
   2.57 V for about 15 us until the conveyor NMOS tail gate filter has charged, and then settles
   (design run, startup bench with the light on).

Operating point with light
   ``optran 1 1 1 50n 200u 0`` failed on the second operating point at ff_cold, and with light the
   gmin and source stepping failed at ss_cold (design runs), so the operating point comes from the transient
   fallback. With steps of 20 ns and more that transient ran into nan at ss_cold; 10, 5, 2 and 1 ns
   settled (design runs), and every deck uses ``optran 1 1 1 5n 100u 0``. A supply ramp in optran
   (its sixth field) returned a state with the gate filters unsettled as the operating point, so it
   is not used.

Supply current 14 % high
   vb2 came out at 11.4 uA for 10 uA of IREF, because mnp sits at 2.4 V of V_ds against the 0.83 V of
   the IREF diode. mnp is now 3.5u wide.

Photodiode-load phase margin, three attempts
   The margin is set by the crossover with 2.35 pF against the fast path's higher poles, mostly the
   bp/bn pole. C_B is 235 fF per node at tt, and 82 fF of it is the conveyor PMOS pair's gates
   (their f_T is only 2 GHz). G_HF f_B is about g_F gm_C / (2 pi C_B), independent of the diode
   ratio. Attempts (design runs and pm bench at tt): 1:3 diodes and 90 uA fcs_fast gave 59.7 deg
   but r_x of 50 to 60 Ohm and G_HF 1.5 mS; 1:4 diodes with a stronger slow path gave 44 deg with
   r_x of 16 to 18 Ohm and a 10 pF margin of 44 deg; halving fcs_fast, M_L and the M_L return
   sources cut C_B by 13 % but G_HF by 28 %, so the product did not move. The kept design
   (120 uA fcs_fast, f_Z near 20 MHz) meets the 10 pF margin and r_x with room and gives 38.9 to
   43.3 deg here. A higher-f_T conveyor half (NMOS-heavy conveyor) is the next step.

G_HF spread over mismatch
   g_hf_sigma was 5.2 % at tt, against the 3 % row. The spread was split by device group in
   design runs, each a copy of the loop deck with the signoff seeds 1 to 25 and the mismatch of all
   but one group switched off (``mm_ok=0``). They reproduced the 5.2 %, and showed that the
   diode-to-pair ratio itself contributes little (conveyor diodes 0.2 %, pairs 0.2 %, rg 0.2 %).
   The spread comes from DC current errors that enter bp and bn. rp is fed by a current source and
   rn is held, so an error current into bp and bn flows through the NMOS diodes (21 uA each) and
   changes their gm. 1 uA into each node moves G_HF by 1.25 %, and by 0.1 % when rp is held by a
   low-impedance source (design runs at tt). The largest contributions were mgn (4u/1u, 2.9 %),
   which sets the fcs_fast NMOS tail against its PMOS tail, the IREF diode mref with mnp, which
   make vb2 (1.8 %), the constant-gm core mg1 and mg2 (1.5 %), and mg3, mg5 and the fcs_fast tails
   (about 1 % each).

   The constant-gm cell and the fcs_fast tails now use long mirrors at low gm/I (mg3, mg4 and mg5
   at 10u/4u with the fcs_fast PMOS tail at 120u/4u, mgn at 8u/8u with the NMOS tail at 96u/8u),
   mg1 and mg2 are 72u/2.7u and 288u/2.7u, rg is 2u wide, and the conveyor reference replica mtm
   and mmid are 4u/2u and 34u/2u. rg was retuned to keep G_HF at 3.05 mS at tt. ``signoff sim
   loop at tt, schematic, 25 samples`` gives 2.73 %. Design runs with the same seeds give 2.40 % at
   ss_hot, 3.15 % at ss_cold and 2.88 % at ff_cold. Signoff runs the row at tt only, and the full
   run at 7bb5734 (schematic), with the rail change below, gives 2.61 %. About 2.1 % at tt and 2.6 % at ss_cold remain from mref and mnp,
   mpref, convey_bias and follower_load, which all feed current into the diode stacks. A
   low-impedance rp rail, as the plan intends for both rails, would take most of it away.
   mg1, mg2 and rg with mg3 and mg4 give 1.06 % at ss_cold. mg1 and mg2 at 3.6u length brought that
   to 0.87 %, but then the 50 uA operating point of the pm bench at ss_cold no longer converged, so
   2.7u is kept.

Dark Z current mismatch, three attempts
   z_offset_sigma was 0.224 uA at tt with the half-current reference, against the 0.1 uA row. Split
   by device group in design runs (signoff seeds 1 to 25), the PMOS tail and reference gave
   0.117 uA, and the kit's 3 nm length mismatch on the 1.8u devices gave as much of it as V_t.
   The NMOS tail and reference gave 0.086 uA, each pair of tail and reference resistors 0.085 uA,
   and the diodes 0.03 uA. A further 0.064 uA came from outside the conveyor (vcn in convey_bias
   and vb2), through the tails' drain-voltage sensitivity near the edge of saturation. The review's
   estimate of 0.10 uA left out the reference devices' own mismatch, the length mismatch and the
   drain-voltage term.

   Attempts, each at tt over the signoff seeds:

   #. Tail and reference devices 1.5 times wider, resistors at twice the area (the review's
      proposal): 0.168 uA (design run).
   #. PMOS tail and reference at 3.6u length and twice the width, NMOS at 6u and 1.5 times the
      width, resistors at twice the area: 0.118 uA (design run).
   #. As attempt 2 with the resistors at four times their first area (40u/180u and 20u/180u):
      ``signoff sim zoffset at tt, schematic, 25 samples`` gives 0.105 uA (0.120 uA in the full run
      with the rail change below), and the same bench gives
      0.117 uA at ss_hot, 0.098 uA at ss_cold and 0.118 uA at ff_cold.

   Attempt 3 is kept. Its group split at tt (design runs) is 0.055 uA for the PMOS tail and
   reference, 0.076 uA for the NMOS ones, 0.053 uA for the resistors, 0.028 uA for the other
   conveyor devices and 0.047 uA from outside the conveyor, 0.12 uA in root sum. The 25-sample
   figure scatters by about 14 %, so attempts 2 and 3 differ less than their groups. The tail and
   reference gates and resistors now take 0.045 mm2, with 0.007 mm2 of cap_cmim, against the
   0.025 mm2 aimed at. NMOS tails at 8u length bring the group estimate to about 0.10 uA at
   about 0.06 mm2, with no margin, so the row needs a change of architecture (a tail balance
   trim, or a reference at the full tail current). Before the rail change below, the longer NMOS tails left 2 mV less of
   V_ds - V_dsat at ss_hot (0.039 V), and z_offset_nominal at ss_hot is -0.048 uA against its
   0.05 uA limit. That figure moves with the PMOS tail width at 125 C and not with the junction
   areas (design runs).

Conveyor tail headroom at 3.0 V, three attempts
   The headroom row read 0.042 V at ss_hot, 0.062 V at tt and 0.064 V at ff_cold on the NMOS tail
   mtn, and 0.097 V at ss_cold (the last signoff run before the change, schematic).
   rn was 10 uA into 45 kOhm, 2.24 times the tail's resistor drop, so it followed the resistor but
   not the tail's V_dsat, which runs from 0.139 V at ss_cold to 0.192 V at ss_hot. The rails do not
   set the whole stack, though. tp - tn is the V_gs sum of the conveyor pair (2.013 V at ss_hot and
   2.101 V at ss_cold, dark), and each tail needs its resistor drop, its V_dsat and 0.1 V, which is
   0.507 V for mtn and 0.503 V for mtp at ss_hot. That is 1.010 V against the 0.987 V that 3.0 V
   leaves, so no rn meets the row at ss_hot, and at ss_cold tn has a window of 12 mV.

   The first attempt (design runs of the headroom deck at the four corners) put mx at 4u/1u under
   46.5 kOhm. It raised mtn to 0.137 to 0.174 V but left mtp at 0.046 and 0.050 V at the 3.0 V
   corners. The kept design uses a 3u/1u mx under 39 kOhm, which adds about 90 mV that grows with
   temperature as V_dsat does, and balances the two tails at ss_hot. The NMOS cascode gates moved
   down to 0.35 V above rn, so that mn2 and mcnz keep 0.116 and 0.113 V with Z at 1.2 V at ss_hot.
   signoff sim headroom at tt, ss_hot, ss_cold and ff_cold (schematic) gives 0.096 V (mtn),
   0.088 V (mtp), 0.095 V (mtp) and 0.089 V (mtn). The row stays open. It needs about 45 mV less
   pair V_gs sum or tail drop at the slow 3.0 V corners. By estimate, a share of about 0.05 of VDD
   in rn would lift tt, ss_cold and ff_cold above 0.1 V, but it cannot help ss_hot. With the first design,
   these are three attempts. The full signoff run at 7bb5734 (schematic) gives 0.087 V at ss_hot (mtp), and the one on the
   extracted core 0.087 V as well.

   The smaller mx no longer held the gate of the rn follower at ac ground, and the follower's margin
   fell from 45.5 to 43.5 deg at ff_cold (design run of the cmloop deck). A 50 fF cap_cmim on vrx
   brings it to 47.4 deg at ff_cold and 48.4 deg at ss_cold (signoff sim cmloop at ff_cold and
   ss_cold, schematic, dark). After the change, signoff sim at tt and ss_hot (schematic) gives Ai of
   -1.000 and -1.000 A/A, r_x of 18.4 to 20.0 and 25.0 to 27.1 Ohm, phase margins of 54.9 and
   54.1 deg with 10 pF and 39.5 and 38.7 deg with the photodiode, and 2.295 and 2.043 mW.

Z clamp turn-on moved with temperature
   The clamp carried 2.07 mA with Z at 1.75 V at ss_hot (signoff sim clamp at ss_hot, schematic,
   before the change). The sense device drove 2 MOhm and needed about 0.35 uA to turn mcl on, 1.5
   decades above the 10 nA limit, so the span from 10 nA to 50 uA was 127 mV at 125 C. Its turn-on
   followed the sense device's V_th, 0.15 V lower at ss_hot than at ss_cold, while the Z-side
   cascode edge at ss_hot sat at 1.83 V.

   The first attempt (design runs of the clamp and overload decks) mirrored the sense current up
   16 times into the same 2 MOhm. The span fell to 12 to 42 mV and both DC rows were met with 40 to
   50 mV to spare. The mirror input floated while the sense device was off, though, and the
   operating point of the headroom deck at ss_cold failed and fell back to the transient, which
   ends in the limit cycle. A 0.3u/200u NMOS from the mirror input to VSS, gated by vcl, cured that.
   In the overload deck the clamp then ran as a relaxation oscillator, with Z between 0.06 and
   1.98 V and a swing of 0.15 V at ss_hot, because the mirror input charges from the large
   overshoot current and discharges only through the exponential tail of its diode. A cap_cmim from Z to the clamp gate kept X still but
   did not stop the oscillation, so the mirror was dropped.

   The kept clamp is the single sense device into a resistor, which has linear nodes only, with a
   6 MOhm rhigh and a 2u sense device. mc2 runs at half the density of the Z-side cascode, so vbc2c
   rises with temperature and the cascode edge at ss_hot moves up to 1.91 V, and the clamp gate sits
   90 mV under vbc2c. signoff sim clamp at tt, ss_hot, ss_cold and ff_cold (schematic) gives 0.096,
   4.50, 0.002 and 0.005 nA at 1.75 V, and 50 uA at 1.941, 1.870, 1.972 and 1.962 V. signoff sim
   headroom gives 0.055, 0.051, 0.064 and 0.054 V for the Z-side cascode while the clamp takes
   50 uA. signoff sim overload at ss_hot and ss_cold (schematic) gives 0.493 and 0.493 V with X
   within 0.36 mV of Y, and in the design runs of that deck Z settles within 10 us of the overload.
   The clamp and headroom figures at tt, ss_cold and ff_cold come from runs made before cx was
   added, which does not move the operating point.

Bias mirror ratios moved by the layout
   The first drawing of bias split every mirror device into two fingers of half the width, to
   interdigitate them. On the extracted netlist vb2 then carried 1.044 times its design current at
   tt and 1.136 at ff_cold, against 1.018 and 1.082 on the schematic, because the kit's model does
   not scale a device's current with its finger width alone. A run of the schematic with mref, mnp
   and mpref split in the same way gave the same 1.136 at ff_cold. Every device in bias is now drawn
   with the schematic's finger width, and the mirrors sit whole side by side about their diode. Each
   rppd split into series segments also gains 0.135 um of body for every added head in the model (35
   Ohm um), which lowered the constant-gm line's current by 1 %. The segments are drawn that much
   shorter, within the 1 % that LVS allows, and the extracted block matches the schematic to 0.2 %.

Design failures of the first landing
------------------------------------

These notes record the first landing (Revision 1). Its circuit is replaced by Revision 2, so the
figures below describe that circuit only.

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


Layout
------

fcs_gain, fcs_fast, fcs_convey and bias are drawn, each by a Magic script in layout/ that places
the kit's hv MOS, rppd, rhigh and cap_cmim generators and wires them with the primitives of
layout/draw.tcl. ``make layout`` builds the GDS and the pictures in doc/layout/. Magic leaves
EXTBlock out of rppd and rhigh and nSD out of rhigh, so layout/marks.py adds them after each run.
``make pex`` extracts each cell with ``signoff extract`` (capacitance only) and merges the fingers
that Magic extracts one by one into a device of ng fingers, as the kit models a device that its
PCell draws (layout/pex.py). signoff/ccii.toml simulates those netlists. Each drawn cell also has a
configuration of its own in signoff/ (DRC, LVS, extraction and one row on the block alone), and
``make rules`` measures LU.b and the wide-metal spacing on every GDS with layout/rules.py.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - area (um2)
     - matching
   * - fcs_gain
     - 41.8 x 75.3
     - 3149
     - pairs and cascodes in ABBA of 10 um fingers with dummies, tails split about the axis,
       degeneration resistors as two 19 um segments each in ABBA with dummy ends, rings
   * - fcs_fast
     - 58.6 x 97.6
     - 5718
     - pairs in three ABBA groups of 3 um (NMOS) and 4 um (PMOS) fingers, tails in two and three
       rows about the axis; each cascode one 6-finger unit mirrored about the axis with a dummy,
       gnx and gnz on short metal4 links (3.6 fF each extracted)
   * - fcs_convey
     - 271.6 x 415.7
     - 112915
     - each tail with its reference (2:1) and its diode source in one common-centroid group of
       three rows, its source resistors as 20 um strips A B A A B A, X and Z branches mirrored; NMOS
       pair and diodes in one row (abba xz abba), PMOS pair and diodes in one row
       (xz abbaabbaabba zx), PMOS cascodes in two rows (zxzxzxzzxzxzxz); gnx and gnz on mirrored
       metal4 trunks (13 fF each extracted)
   * - bias
     - 136.0 x 114.9
     - 15626
     - mg1/mg2 at 1:4 in a point-symmetric array, mirrors whole about their diodes, resistors in
       groups with dummies

The four cells take 0.137 mm2 (the sum of their areas from each cell's ``signoff run``). The
blocks not drawn yet (follower_load, convey_bias, trimdac, zclamp, the integrator) are not in it.

Extracted against schematic
   The table gives every row from ``signoff run signoff/ccii.toml`` on the extracted core and from
   ``signoff sim signoff/ccii.toml`` of every bench with ``--schematic`` at the same revision,
   each the worst over its corners. Moves of more than 5 % are explained below it.

   .. list-table::
      :header-rows: 1

      * - row
        - schematic
        - extracted
        - unit
        - move (%)
        - cause
      * - offset_trimmed
        - 0.3049
        - 0.3063
        - mV
        - +0.4
        - 
      * - offset_untrimmed_sigma
        - 2.964
        - 2.33
        - mV
        - -21.4
        - other draws (a)
      * - current_gain
        - -1.0001
        - -1.0001
        - A/A
        - +0.0
        - 
      * - bandwidth
        - 263.4
        - 253.6
        - MHz
        - -3.7
        - 
      * - rx
        - 24.38
        - 28.11
        - Ohm
        - +15.3
        - sp/sn and bp/bn capacitance (b)
      * - noise
        - 6.337
        - 6.475
        - pA/rtHz
        - +2.2
        - 
      * - phase_margin
        - 52.88
        - 54.39
        - deg
        - +2.9
        - 
      * - phase_margin_photodiode
        - 40.33
        - 37.07
        - deg
        - -8.1
        - bp/bn capacitance (b)
      * - power
        - 2.293
        - 2.293
        - mW
        - -0.0
        - 
      * - channel_typical
        - 0.4977
        - 0.4968
        - V
        - -0.2
        - 
      * - integrator
        - 0.4968
        - 0.4959
        - V
        - -0.2
        - 
      * - startup
        - 28.65
        - 15.91
        - us
        - -44.5
        - conveyor junctions (c)
      * - trim_reach_low
        - -18.2
        - -18.28
        - mV
        - -0.5
        - 
      * - trim_reach_high
        - 17.61
        - 17.69
        - mV
        - +0.5
        - 
      * - trim_step_max
        - 0.6606
        - 0.6639
        - mV
        - +0.5
        - 
      * - trim_step_min
        - 0.5672
        - 0.5698
        - mV
        - +0.5
        - 
      * - z_offset_sigma
        - 0.1197
        - 0.111
        - uA
        - -7.3
        - other draws (a)
      * - z_offset_nominal
        - -0.0119
        - -0.01255
        - uA
        - -5.4
        - 0.6 nA, below the figure's resolution (d)
      * - g_hf_sigma
        - 0.02616
        - 0.02854
        - 1
        - +9.1
        - other draws (a)
      * - overload
        - 0.4953
        - 0.4946
        - V
        - -0.2
        - 
      * - headroom
        - 0.08703
        - 0.08696
        - V
        - -0.1
        - 
      * - headroom_clamped
        - 0.05081
        - 0.0508
        - V
        - -0.0
        - 
      * - clamp_leakage
        - 4.628
        - 4.628
        - nA
        - +0.0
        - 
      * - clamp_onset
        - 1.971
        - 1.971
        - V
        - +0.0
        - 
      * - cm_phase_margin
        - 45.48
        - 46.66
        - deg
        - +2.6
        - 
      * - cgm_loop_gain
        - 0.538
        - 0.538
        - 1
        - -0.0
        - 
      * - noise_stretch (stretch)
        - 6.337
        - 6.475
        - pA/rtHz
        - +2.2
        - 
      * - offset_drift (stretch)
        - 1.401
        - 0.8579
        - mV
        - -38.8
        - other draws (a)

   (a) The extracted cells hold other instances than the schematics (multi-finger devices, joined
   resistors), so the fixed seeds draw other deviations, and a sigma over 25 samples is known to
   about 14 % (one standard error). No row of this kind moved across its limit between the two
   runs but z_offset_sigma, which misses on both (0.120 and 0.111 uA) and stays on the pending
   list, and offset_drift, a stretch row, which reads 1.40 mV on the schematic and 0.86 mV here.

   (b) The drawn wiring adds about 13 fF to each of sp and sn in fcs_gain and 25 fF to each of bp
   and bn in fcs_fast, and the drawn junctions differ from the model's estimate. More C_S lowers
   the slow path's gain at 1 MHz, which r_x follows, and more C_B lowers the bp/bn pole, which sets
   the photodiode-load margin.

   (c) A design run of the start-up bench at ss_cold with the extracted netlist but without its
   junction areas and perimeters (the model's own estimate in their place) gave 28.65 us, as on
   the schematic; with the wiring capacitance removed instead it gave 16.6 us. On the schematic the
   figure is set by Z, which stays 8.7 mV from VRST between 20 and 30 us at ss_cold, and the drawn
   junctions of the conveyor's devices shorten that excursion.

   (d) The dark Z current moved by 0.6 nA at ff_cold, against a limit of 50 nA.

Per-finger extraction and segmented resistors slowed the sign-off
   Magic extracts every finger as a transistor of its own, which gave 688 transistors against the
   schematic's 60 in the four cells. The first full run on that netlist was stopped after 21
   minutes in its spec stage. layout/pex.py now merges the fingers into multi-finger devices. A
   first version merged them with m, which shares one width deviation between all fingers and so
   made the width mismatch N times that of the schematic's device; the merged device now carries
   ng fingers and the summed width, as in the schematic. The spec stage still took 21 minutes,
   because every trim operating point failed gmin and source stepping and fell back to the 100 us
   transient (40 s a point against 0.7 s on the schematic). Design runs that swapped each cell's
   schematic into the deck traced it to the resistors that the layout draws as segments in series:
   the nodes between two r3_cmc segments stall the stepping. layout/pex.py therefore joins such
   segments into one resistor of their summed length plus the two heads of each joint (rzspec over
   the sheet resistance, 0.135 um of rppd), with the joint's capacitance split between the ends.
   The lengths come back within 0.01 um of the schematic's where the segments were drawn short for
   their heads (bias), and 0.27 um long where they were not (fcs_gain's 38 um resistors). A trim
   operating point then takes 3.9 s.

sp and sn trunks over the whole cell
   The first fcs_gain ran every Metal4 trunk from its lowest via to the top of the cell. sp and sn
   then carried 21 fF of wiring against the 10 fF estimate, and with only fcs_gain extracted the
   full run gave r_x of 32.2 Ohm at ss_hot (limit 30). The trunks now end at their last via, which
   leaves 12.7 fF, and ``signoff sim signoff/ccii.toml rx --corner ss_hot`` on the extracted core
   gave 28.0 Ohm.

Conveyor NMOS pair in narrower fingers
   fcs_convey's first drawing had mn1 and mn2 as four 3 um fingers each, where the schematic has
   three of 4 um, so that each pair could sit in ABBA. The extracted core then read 0.065 uA of
   dark Z current at ff_cold (limit 0.05) against -0.012 on the schematic. Design runs that put
   the schematic's devices, and then its resistors, into the extracted netlist traced it to the
   pair, whose current at a given V_gs does not scale with finger width alone. The pair is now
   drawn in 4 um fingers, interdigitated ABABAB with dummies, and the row reads -0.0125 uA at
   ff_cold on the extracted core. Every device of the four cells now has the schematic's finger
   width (checked by a design-run script that compares the netlists).

bp and bn wiring in fcs_fast
   The first fcs_fast put about 40 fF of wiring on each of bp and bn, which moved the bp/bn pole at
   tt from 334 to 284 MHz in its block bench. The pair units now carry Metal2 only on the middle of
   their sources and none on their drains, and the tail track runs between the bp and bn tracks.
   The wiring is 25 fF on each, 1 fF between them, and the pole 306 MHz at tt.

Traps of the kit's generators in the first drawings
   With its gate contacted on one side only, the hv MOS generator shifts the diffusion 0.095 um
   away from the contact, and a via on the gate pad of a 0.5 um device sat 0.15 um from the
   strips' Metal2 (M2.b, 0.21 um). layout/draw.tcl takes the gate out on a Metal1 tongue to a line
   0.55 um past the diffusion. An n tie ring needs its well 0.62 um beyond it (NW.e1). rppd side by
   side at 1.48 um put their EXTBlock 0.12 um apart (EXTB.b, 0.31 um), so layout/marks.py merges
   the EXTBlock of neighbouring resistors into one shape.

Device probes in extracted cells
   The headroom bench probed every signal device by its schematic name, which an extracted cell no
   longer has. It is now a command (measure/headroom.py) that finds, in the netlist that each run
   simulates, the units of every schematic device by their gate, body, model, length and channel
   ends, probes all of them, and takes the magnitude of V_ds because Magic may swap a unit's drain
   and source. The noise bench's list of device contributions, which then kept only the blocks
   still simulated from their schematic, now takes every device from the run's own noise vectors
   (see Noise contributions).


Model
-----

model/ccii.va describes the macro at its pins. X follows Y through the follower loop's admittance

.. math::

   Y(s) = G_{HF} \, \frac{1 + \omega_Z / (s + \omega_L)}{1 + s / \omega_F},
   \qquad \omega_L = \frac{\omega_Z}{G_{DC} / G_{HF} - 1},

acting on the error V_x - (V_y + (A_v - 1)(V_y - Y_ref) + V_os + trim), with C_x at the pin. The
loop's current is conveyed to Z through one pole, I_z = A_i I_loop / (1 + s / omega_C) + I_z0. The
trim term is the sum of the six bit weights against code 32. The noise is a white current at X,
the follower's voltage noise e_n in the error, and a low-frequency current
with one pole at f_low. Every parameter is fitted at the corner by the model bench
(model/bench.py) from two decks on the core, each simulated with the drawn cells extracted:

.. list-table:: Model parameters and the runs that give them
   :header-rows: 1

   * - Parameter
     - Run (deck)
     - Fit
   * - G_HF, f_F
     - fast path with sp and sn held (benches/model_loop.sp)
     - median of one-pole fits over the points up to the -3 dB frequency
   * - f_Z
     - both paths minus the fast path, at 5 MHz (model_loop.sp)
     - the slow path's admittance times the fast pole, against G_HF
   * - f_C
     - Z current over the conveyor's X-side current (model_loop.sp)
     - median pole from the phase, 10 to 300 MHz
   * - G_DC, A_i
     - dc sweep of the photocurrent, 0 to 50 uA (benches/model_core.sp)
     - slopes of V_x and I_z against I_x
   * - A_v
     - dc sweep of Y by 10 mV (model_core.sp)
     - slope
   * - V_os, w0 to w5, I_z0
     - operating points at codes 32, 33, 34, 36, 40, 48 and 0 (model_core.sp)
     - offset at 32, each bit's step against 32, and the dark Z current less A_i times the shunt's
   * - C_x
     - X impedance with the photodiode model (model_core.sp)
     - what the admittance holds beyond Y(s) and the photodiode, 20 to 200 MHz
   * - in_white, e_n, in_low, f_low
     - input-referred noise, 1 kHz to 10 MHz (model_core.sp)
     - white and capacitive parts at 1 and 10 MHz, the low-frequency part and its half-power corner

The bench then runs the model in ngspice with the same photodiode model and bench load
(benches/model_check.sp) and prints the bandwidth error against the transistors' current
transfer from the same run. Figures from ``signoff sim signoff/ccii.toml model --corner C``
(extracted drawn cells):

.. list-table:: Model against the transistors
   :header-rows: 1

   * - Corner
     - Bandwidth, transistors (MHz)
     - Bandwidth, model (MHz)
     - Error (%)
     - r_x at 1 MHz, transistors / model (Ohm)
     - Noise at 1 MHz, transistors / model (pA/rtHz)
   * - tt
     - 300.2
     - 278.1
     - -7.4
     - 19.0 / 19.5
     - 5.96 / 6.06
   * - ss_hot
     - 253.6
     - 235.0
     - -7.3
     - 25.9 / 26.6
     - 6.47 / 6.56
   * - ss_cold
     - 305.9
     - 283.7
     - -7.3
     - 19.4 / 20.0
     - 5.27 / 5.33
   * - ff_cold
     - 347.7
     - 320.5
     - -7.8
     - 15.4 / 15.8
     - 5.76 / 5.89

The model reads 7 to 8 % low on bandwidth at every corner, because one pole describes the fast
path only up to its -3 dB frequency and the loop's peaking with the photodiode load depends on its
phase above that. The noise above 1 MHz rises with the follower's voltage noise across the 2 pF
photodiode, and below 20 kHz a further 65 pA/rtHz appears, falling with one pole at 17 kHz at tt.
That shape suggests bias-line noise passed below the corner of the tail gate filters; its source
has not been traced by a noise run at low frequency. The trim step of the model follows the transistors' bit weights (0.62 mV at tt, 27 C,
3.3 V); the model's own trim-step row holds at 27 C and 3.3 V as the specification's trim rows do,
and at 125 C and 3.0 V the largest step grows to 0.752 mV.

Noise of the model's internal nodes
   The first model gave 64.9 pA/rtHz at 1 MHz against the transistors' 5.96, flat over frequency.
   The low-frequency noise was written as a noise current into an internal node with a capacitive
   pole, its branch taken to the implicit ground (``I(node) <+``), and ngspice's noise analysis
   dropped that branch's ddt for an OSDI device, so the pole never acted. A one-node test model
   showed the same with the branch to ground and the expected pole with the branch to a terminal.
   Every internal node of the model is now written against vss, and the model reads 6.06 pA/rtHz
   at 1 MHz at tt with the transistors' low-frequency shape.

Loop deck without its fixture
   The first loop deck of the model bench had no supplies, and the fit read a fast-path
   transconductance of about 1 uS with the wrong sign. The fit stops on a transconductance that is
   not positive at low frequency, and the deck now includes the core benches' fixture.

Sign-off time
-------------

The CI run of 3d158de on a clean clone took 35.3 min, 31.0 of them in the spec group of ccii, with
four more simulations of a 25-sample run outside CI sharing the eight cores. Its longest runs were
the trim bench's samples, 13 to 15 min each: at 27 C the operating point of every trim deck failed
dynamic gmin, true gmin and source stepping (about 40 s) and came from the 100 us transient
fallback (about 80 s), while the decks at -40 and 125 C converged by gmin stepping in 3 to 8 s. The
trim procedure now writes the node voltages of each sample's first operating point at 27 C and
gives them to the sample's later decks at 27 C as .nodeset, so that these converge by gmin stepping
in about 2 s. The starting guess is the only change. Two samples at tt gave the same codes and the
same offsets within 0.3 uV as the CI run (``signoff sim signoff/ccii.toml trim --corner tt
--samples 2``, 77 s for both). The cmloop and pm runs at ff_cold (8.5 and 10.5 min in the same CI
run) recompute their operating point through the transient at every lit ac analysis; a 30 us
transient in place of 100 us moved the lit margins of cmloop by 0.07 deg, so the fallback was left
as it is.

With the seeded trim decks and the model bench added, the CI run of 1cfd47d on a clean clone took
20.3 min, 14.8 of them in the spec group of ccii and 4.0 in its three faults. The 25 trim samples
took 77 to 87 s each and all ended within 3 min of the start, and the group ended with cmloop at ff_cold (about 8 min),
which had started last. Moving cmloop and pm to the head of the bench list did not change that: in
the CI run of f65c83d (18.3 min in the spec group, with four simulations of ``make yield`` on the
same cores) the benches started in the order of the rows that use them, pm after 198 s and cmloop
after 634 s. The rows of cmloop (cm_phase_margin, cgm_loop_gain) now lead the project's own rows.
With them in front, cmloop started after 184 s in the CI run of 74ae4c0 on a clean clone, whose
spec group of ccii took 10.9 min and whose whole .ci/run took 15.8 min, against 35.3 min for 3d158de
and 20.3 min for 1cfd47d.

Project Python on a fresh machine
   .ci/run installed pytest with ``python3 -m pip``, which Debian's python3 refuses as an externally
   managed environment, so CI failed on a fresh machine whose PATH gives /usr/bin/python3. The
   project now makes one virtual environment, build/venv, from /usr/bin/python3 with the pinned
   packages of requirements.txt, and every test, script and signoff command runs that interpreter.
   The pins do not install on Python 3.11 (pip finds no numpy 2.5.5 for it) and do on Debian's
   3.13, which is why the Makefile names /usr/bin/python3 and not the first python3 on PATH.

Trim yield
----------

``make yield`` runs the production trim on 1000 draws of the model at 27 C and 3.3 V and writes
doc/trim_yield.rst with its histogram. Its first run (seed 20260, model fitted at tt on the
extracted core) trimmed every draw within 0.5 mV, the worst to -0.371 mV, and gives the dark Z
current an integrator error of 4.26 mV sigma (0.85 % of the 0.5 V swing) over the 155 ns read
window. Three of the 25 mismatch samples of the trimdac bench needed more than the 30 minutes that
signoff allows a deck (1820 s for sample 1 on an idle machine), because about half of their 64
operating points came from the transient fallback, so the run goes through a configuration in
build/ that adds patience = 3 to signoff/ccii.toml and nothing else. Over those samples the largest
step between adjacent codes reaches 0.786 mV, above the 0.75 mV of trim_step_max, which the
specification judges without mismatch. The draws carry that spread of the weights, and every one
of them still trimmed within 0.5 mV.

Planted faults
--------------

In Revision 3 the slip is mcpz drawn 80 um in place of 240 um (one finger a unit in place of three,
schematic and layout alike), and it is aimed at the headroom row again, which the design now meets.
The faults group of ``signoff run signoff/ccii.toml`` in the CI run of 229386d, with the fault still
aimed at z_pair_saturation, found that row met under the slip: the Z-side pair mp2 at 50 uA read
0.060, 0.010, 0.126 and 0.096 V at tt, ss_hot, ss_cold and ff_cold (0.114 to 0.139 V without the
slip), above the row's 0 V but below the headroom row's 0.1 V at three corners. The text below
describes Revision 2.

The Z-side cascode slip (mcpz drawn 30 um in place of 90 um, schematic and layout alike) was first
aimed at the headroom row, which the design misses at every corner without it. It is now aimed at
z_pair_saturation, a row of the project's own on the Z-side conveying pair mp2: its V_ds - V_dsat
must stay at or above 0 V with Z at 1.2 and 1.75 V, dark and at 50 uA. The narrower cascode needs
more V_gs, so it lifts its own source and gains V_ds, while the pair under it loses the same
amount. headroom_clamped, which probes the cascode itself with 50 uA in the clamp, therefore rises
with the slip and cannot catch it. Figures from ``signoff sim signoff/ccii.toml headroom --corner C``
on the extracted core, without the patch and on a copy with the patch applied and the layout rebuilt:

.. list-table:: Z-side pair and cascode under the cascode slip (V)
   :header-rows: 1

   * - Corner
     - mp2, design
     - mp2, slip
     - headroom_clamped, design
     - headroom_clamped, slip
   * - tt
     - 0.115
     - 0.005
     - 0.055
     - 0.085
   * - ss_hot
     - 0.122
     - -0.002
     - 0.051
     - 0.090
   * - ss_cold
     - 0.183
     - 0.084
     - 0.064
     - 0.088
   * - ff_cold
     - 0.095
     - -0.007
     - 0.054
     - 0.078

The slip takes the pair out of saturation at ss_hot and ff_cold and leaves every performance row met
(ai, overload, clamp and zoffset at ss_hot on the patched copy read -1.0001, 0.497 V, 4.6 nA and
-0.004 uA), because the cascode above the pair still holds the Z output resistance.

Noise contributions
-------------------

The noise bench lists the largest device contributions at 1 MHz after every run, referred to X by
the macro's own transfer, with each device described by its model, size and nets, since extraction
renames the devices of the drawn cells. At ss_hot on the extracted core
(``signoff sim signoff/ccii.toml noise --corner ss_hot``, 6.48 pA/rtHz in all) the twelve largest
carry 93 % of the noise power:

.. list-table:: Largest noise contributions at 1 MHz, ss_hot, extracted core
   :header-rows: 1

   * - pA/rtHz
     - Device
     - Cell
   * - 2.69
     - mnp, the IREF mirror output that makes vb2
     - bias
   * - 2.19
     - mpref, the vb2 diode
     - bias
   * - 1.98
     - mtn, NMOS conveyor tail
     - fcs_convey
   * - 1.88
     - mtp, PMOS conveyor tail
     - fcs_convey
   * - 1.86, 1.86
     - rtp, drawn as two rppd in parallel
     - fcs_convey
   * - 1.81
     - mref, the IREF diode
     - bias
   * - 1.76, 1.76
     - rtn, drawn as two rppd in parallel
     - fcs_convey
   * - 1.48
     - mpx, the rn replica source
     - convey_bias
   * - 0.73
     - rfn, NMOS tail gate filter
     - fcs_convey
   * - 0.70
     - rx, the rn replica resistor
     - convey_bias

The IREF mirror devices in bias (mref, mnp, mpref) reach X with about as much noise as the tail
resistors do. The line they set, vb2, is mirrored by mpt into the conveyor's tail reference (vbt)
and by mpx into the rn replica, and neither line is filtered as the tail gates are.

Crossings
---------

The run of ``make crossings`` on the circuit of fd91422 (extracted core, 72 runs with the pulse
bench, about 40 min on three workers beside a CI run) misses the same rows as the one before it:
the stack headroom at ff, 3.0 V, 125 C, at ss, 3.0 V, 125 C with best-case resistors and at ff_cold
with Y at 1.55 V, and the photodiode-load margin at the first two. The clamp meets its rows at every
crossing (at most 2.2 nA at 1.75 V, 50 uA by 1.898 V), and so do the pulse rows (pulse_order at
least 17.4 mV and clamp_release at least 105 mV). The clamp bench needs ``as_printed`` there and in
signoff/ccii.toml, because at -40 C the leakage reads 1e-7 nA, which signoff otherwise takes for a
figure printed in the wrong unit.

An earlier run of ``make crossings`` (22.6 min on three workers) simulated
fcs_gain, fcs_fast, fcs_convey and bias from their extracted layout and the other blocks from
their schematics, 56 runs at the eight crossing corners. Every row is met there but two. The
photodiode-load margin reads 34.3 to 44.1 deg (34.3 at ss, 3.0 V, 125 C with the fast passives),
as at the four corners. At ff, 3.0 V, 125 C the clamp carries 2.89 mA at Z = 1.75 V (limit 10 nA)
and its 50 uA at 1.67 V, because the conveyor pair's V_gs sum is smallest there and tp and the
Z-side cascode edge sit lowest, and the channel reads 0.489 V against its 0.485 V limit. That
crossing is listed as crossing_ff_3v0_hot on the pending list. The worst of the other rows at the
crossings are r_x 25.5 Ohm, current gain -1.00016, start-up 16.4 us and the integrator 0.489 V.

The first run of the crossings, on the schematic before the clamp change, missed the channel and
integrator rows at ff, 3.0 V, 125 C (-0.089 V) and at ss, 3.0 V, 125 C with the fast passives
(0.371 V), because the clamp turned on at 1.50 and 1.75 V there and took the Z current during the
integration. After the clamp change both read 0.488 and 0.495 V on the schematic.

Stretch rows
------------

In Revision 3 (the CI run of 229386d, extracted core) noise_stretch reads 5.13 pA/rtHz at ss_hot and
is met, without the bias-line filter that the plan proposed. The noise bench's list in that run
names the tail resistors (1.83 to 1.91 pA/rtHz each) and tail devices (1.80 and 1.88) first, as
before, and then mnp and mpref of the IREF mirror at 1.08 and 0.88 pA/rtHz, against 2.69 and 2.19
in Revision 2. The mirror's noise reached X through rn, which then set both conveyor halves' gates;
each rail now carries only its half's common mode, which the pair rejects. The twelve largest carry
95 % of the noise power, and the tail filters' rhigh resistors (0.85 and 0.74) now appear among them.
offset_drift reads 1.16 mV at worst (sample 19 of 25, against 1 mV; 0.86 mV in Revision 2 on the same
seeds); the untrimmed offset sigma rose from 2.33 to 2.62 mV with the new input, and the drift grows
with it. The text below describes Revision 2.

noise_stretch reads 6.48 pA/rtHz at ss_hot against 6 on the extracted core (signoff run) and 6.34
on the schematic. The largest contributions are listed under Noise contributions: the two tail
resistors, the IREF mirror devices in bias and the tail devices. Meeting 6 would take the tail
resistor drop up from 0.2 V, which the headroom row cannot give at 3.0 V, or a lower tail current,
which the 50 uA reach of the conveyor does not allow, and a filter on the bias lines that carry the
IREF mirror's noise toward the tails.

offset_drift reads 0.86 mV at worst over the 25 samples on the extracted core (signoff run) and
1.40 mV on the schematic (signoff sim trim --schematic), against 1 mV. The two runs draw other
deviations (see the table above), and the drift grows with the untrimmed offset, so the row is met
on one set of 25 samples and not on the other. Meeting it with margin would take by estimate about
a third less V_th mismatch in the fcs_gain pair (about twice its area, with the slow path's poles
retuned) or a trim at two temperatures.

Trim log with a singular first attempt
   In the full run after the tail change, sample 24 of the trim bench stopped: its operating point
   at code 32 met a singular matrix in the first gmin stepping, and the transient fallback then
   finished it, while the log reader accepted only gmin or source stepping as a recovery. A
   transient fallback that finishes now counts as well (trim/logs.py, with a test case from that
   log), and signoff sim trim at tt gives all 25 samples.

