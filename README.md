# ottrim_conveyor

A trimmed, low-noise CCII- current-input front end for an industrial optical-encoder chip, as a hard
macro in IHP SG13G2 with sg13_hv MOS at 3.0 to 3.6 V and -40 to 125 C. The photodiode current enters
X, which a follower loop of two parallel floating current sources (FCS) holds at Y. A third FCS conveys
the X current to Z (Iz = -Ix) into a 4 pF cap_cmim integrator with an NMOS reset. A 6-bit trim DAC
cancels the Y-to-X offset, and a bias block feeds every block from one reference current.

```
            +------------------------------ follower -------------------------------+
   Y ------>| fcs_gain --> sp/sn (common mode held at Y) --> follower_load (M_L) ----> gpx/gpz
   X --+--->|                  ^ trimdac                                            |  1:3 pmos diodes from rp
       |    | fcs_fast (constant-gm tails, cascoded drains) -----------------------> gnx/gnz
       |    +-----------------------------------------------------------------------+  1:4 nmos diodes to rn
       +<------ X side ---- fcs_convey (pmos pair on gpx/gpz, nmos pair on gnx/gnz)
                            Z side ----> Z ----> zclamp (level 1.48 VRST), integrator (cap_cmim, reset to VRST)
   IREF --> bias, convey_bias --> vb2 vbc1 vbc2 vbfn vbfp vbt vbdac, rn rp vbc1x vbc1c vbc2c vcn vcp
```

## Results

The datasheet, doc/datasheet.rst, describes the macro with its pins, figures, curves, trim procedure
and model. The production trim on 1000 draws of the model is recorded in doc/trim_yield.rst
(`make yield`, every draw within 0.5 mV); that record was made on Revision 2 of the circuit and has
not been run again on Revision 3. Every figure below comes from the spec group of
`signoff run signoff/ccii.toml` in the CI run of fd91422 on a clean clone, which simulates fcs_gain, fcs_fast, fcs_convey and bias from their extracted layout
(capacitance only, parallel fingers merged) and the blocks not drawn yet from their schematics. The
model rows compare the Verilog-A model, with its parameters fitted at each corner, against the same
core. Corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 125 C), ss_cold (3.0 V, -40 C) and ff_cold
(3.6 V, -40 C). Where a bench runs at 0 and 50 uA of photocurrent, the worse
value is given. The same rows on the schematic of Revision 2, and the cause of every move of more
than 5 % there, are in doc/design_notes.rst; for Revision 3 the notes give the moves that were
looked into (the slow path and r_x). The runs at the crossings of the ranges are in doc/crossings.rst, written
by `make crossings` with the same extracted cells.

| row | worst value | limit | where | status |
|---|---|---|---|---|
| offset_trimmed | 0.316 mV | within 0.5 mV | tt, 25 mismatch samples | met |
| offset_untrimmed_sigma | 2.62 mV | at most 4 mV | tt, 25 samples | met |
| current_gain | -1.0000 A/A | -0.99 to -1.01 | every corner | met |
| bandwidth | 264 MHz | at least 60 MHz | ss_hot | met |
| rx | 28.9 Ohm | at most 30 Ohm | ss_hot, 50 uA | met |
| noise | 5.13 pA/rtHz | at most 10 | ss_hot | met |
| phase_margin (10 pF) | 54.6 deg | at least 50 | ss_hot, dark | met |
| phase_margin_photodiode | 45.8 deg | at least 45 | ff_cold and ss_hot, dark | met |
| power | 2.39 mW | at most 2.4 mW | tt | met |
| channel_typical | 0.491 V | 0.485 to 0.515 V | tt | met |
| integrator | 0.489 V | 0.485 to 0.515 V | ff_cold (0.489 to 0.492 V over the corners), swing referred to 3.940 pF | met |
| startup | 6.8 us | at most 50 us | ss_cold, from the end of the supply ramp until X is within 1 mV of Y and Z, held by RST, within 5 mV of VRST | met |
| trim_reach_low | -18.4 mV | at most -16 mV | ff_cold, 27 C, 3.3 V | met |
| trim_reach_high | 17.8 mV | at least 15.5 mV | ff_cold, 27 C, 3.3 V | met |
| trim_step_max | 0.667 mV | at most 0.75 mV | ss, 27 C, 3.3 V | met |
| trim_step_min | 0.572 mV | at least 0.25 mV | ff, 27 C, 3.3 V | met |
| model_bandwidth | -10.7 % | within 15 % | ff_cold (-10.0 to -10.7 % over the corners), model against the extracted core | met |
| z_offset_nominal (own row) | -0.0136 uA | within 0.05 uA | ss_hot | met |
| z_offset_sigma (own row) | 0.109 uA | at most 0.1 uA | tt, 25 samples | missed |
| g_hf_sigma (own row) | 1.5 % | at most 3 % | tt, 25 samples | met |
| model_trim_step (own row) | 0.667 mV | 0.25 to 0.75 mV | ss, 27 C, 3.3 V, largest step of the model's own trim transfer | met |
| overload (own row) | 0.491 V | 0.485 to 0.515 V | ff_cold, swing referred to 3.940 pF | met |
| pulse_order (own row) | 29.0 mV | at least 0 mV | ff_cold, 30 to 50 uA pulses against the 20 uA one | met |
| clamp_release (own row) | 99.5 mV | at least 0 mV | ss_cold, z less vrst with 50 uA held and after | met |
| headroom (own row) | 0.102 V | at least 0.1 V | ss_hot, z-side pmos pair at 50 uA | met |
| headroom_clamped (own row) | 0.036 V | at least 0 V | ss_hot | met |
| z_pair_saturation (own row) | 0.102 V | at least 0 V | ss_hot, z-side conveying pair | met |
| clamp_leakage (own row) | 0.14 nA | at most 10 nA | ss_hot, z at 1.75 V | met |
| clamp_onset (own row) | 1.899 V | at most 2.0 V | ss_hot | met |
| cm_phase_margin (own row) | 63.3 deg | at least 45 deg | ff_cold, rp rail follower | met |
| cgm_loop_gain (own row) | 0.538 | at most 0.8 | ss_cold | met |
| noise_stretch | 5.13 pA/rtHz | at most 6 | ss_hot | met, stretch |
| offset_drift | 1.16 mV | at most 1 mV | tt, sample 19 of 25 | missed, stretch |

The integrator, channel_typical and overload rows refer the swing at Z to the typical 3.940 pF of
the integrating cap_cmim through a replica in the same run; the swing at Z itself moves with the
cap_cmim corner by about 10 % (0.447 V at ss_hot and ss_cold, 0.543 V at ff_cold for the 20 uA,
100 ns pulse in the same CI run). The startup row sees Z held by RST, not the conveyor's dark Z
current, which settles later with the tail-gate filters, so the first exposure after power-up must
wait for it. X must see at least 2 pF: with less the follower loop's margin falls, and with X open
it oscillates.

The rows not met, the crossings that miss (the stack headroom at ff, 3.0 V, 125 C, at ss, 125 C with
best-case resistors and at ff_cold with Y at 1.55 V, and the photodiode-load margin at the first two),
and every part of the specification not built yet (the layout of the blocks not drawn) are listed in
signoff/pending, which CI prints.

## Layout

The four cells that set the loop and its currents are drawn, each by a Magic script in layout/ on
the kit's device generators. Each has a sign-off configuration of its own in signoff/ (DRC in the
kit's deck, LVS, extraction, and one row on the block alone at the four corners), and
layout/rules.py measures LU.b and the wide-metal spacing on each GDS. Areas are from each cell's
`signoff run`.

| cell | size (um) | area (um2) | row of its own |
|---|---|---|---|
| fcs_gain | 41.8 x 75.3 | 3149 | tail excess into the follower load, 4 to 12 uA |
| fcs_fast | 58.6 x 97.6 | 5718 | g_F at 10 MHz, at least 0.6 mS |
| fcs_convey | 271.6 x 415.7 | 112915 | current gain, -1.01 to -0.99 |
| bias | 136.0 x 114.9 | 15626 | fcs_fast tail current, at most 250 uA |

The drawn core takes 0.137 mm2. follower_load, convey_bias, trimdac, zclamp and the integrator are
not drawn yet and not in that figure.

| fcs_gain | fcs_fast | bias |
|---|---|---|
| ![fcs_gain](doc/layout/fcs_gain.png) | ![fcs_fast](doc/layout/fcs_fast.png) | ![bias](doc/layout/bias.png) |

![fcs_convey](doc/layout/fcs_convey.png)

The pictures are written from the GDS by `make layout` (layout/png.py), with the device layers
and the first four metals shown.

## Use

`make sim` runs the whole channel at the typical corner (reset, a 20 uA, 100 ns pulse, integration).
`make layout` draws the cells in Magic into build/gds/ and writes their pictures, `make pex`
extracts them into build/pex/, and `make rules` measures LU.b and the wide-metal spacing.
`make test` runs what CI runs: it builds the leaf netlists from the xschem schematics, the layout
and its extraction, measures the rules, runs the unit tests with pytest, then `signoff run` on
every configuration in signoff/.
`make crossings` (outside CI) runs each block's shortest bench at the corners that the specification's
ranges allow beyond the four of the sign-off (ss at 3.0 V and -40 C with typical passives, ff at
3.0 V and 125 C, each MOS corner with the other passive corner, Y at 1.45 and 1.55 V at ss_cold and
ff_cold) and writes doc/crossings.rst.

The project needs `signoff`, the sign-off command installed on the design machines, besides xschem,
ngspice, Magic, OpenVAF, Debian's python3 with python3-venv and the IHP SG13G2 kit under PDK_ROOT.
`make venv` (which every target that runs Python calls) puts the packages of requirements.txt into
build/venv, and the tests, the layout scripts and signoff's post commands run that interpreter.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf blocks as xschem schematics, the sources, edited in xschem or as text, with the reasons for the sizes as notes beside the devices |
| layout/ | Magic scripts of the drawn cells, their drawing primitives, and the scripts that mark, extract, picture and check the GDS |
| tools/ | the crossings runner, the trim-yield record of the model (`make yield`), the datasheet's plots and figure table (`make datasheet`), and the writer of the rule-script test cases |
| netlist/ | hand-written SPICE levels: follower, ccii_core, ccii_channel |
| benches/ | ngspice testbenches, one per figure group |
| trim/ | production trim procedure (successive approximation over the code) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| crossings/ | configuration of the crossing corners, run by `make crossings` |
| doc/ | the datasheet (doc/datasheet.rst, its plots in doc/datasheet/), design review, design notes, crossings, the trim-yield record, and the layout pictures (doc/layout/, written by `make layout`) |
| tests/ | unit tests of the trim procedure and of the bench measurements, their cases, and the planted faults |
| model/ | the Verilog-A model (ccii.va, compiled by `make model` with OpenVAF), its wrapper in the core's place, and the model bench that fits its parameters and compares it with the transistors |
| measure/ | measurements of the pm, startup, trimdac, cmloop and noise benches, run by signoff after each deck, and the headroom command |

## Ports

| pin | direction | range | function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | one supply, sg13_hv devices throughout |
| IREF | input | 10 uA sunk, about 0.83 V | bias reference current |
| Y | input | 1.45 to 1.55 V | bias that X follows |
| X | input | tracks Y | photocurrent input, 0 to 50 uA flowing in |
| Z | output | 1.25 to 1.75 V in use | integrator node, Iz = -Ix |
| VRST | input | 1.25 V | integrator reset level |
| RST | input | 0 / VDD | reset, asserted high |
| TRIM5 to TRIM0 | input | 0 / VDD, static | trim code, code 32 is no correction, a higher code moves X up |
