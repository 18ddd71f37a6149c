# ottrim_conveyor

A trimmed, low-noise CCII- current-input front end for an industrial optical-encoder chip, as a hard
macro in IHP SG13G2 with sg13_hv MOS at 3.0 to 3.6 V and -40 to 125 C. The photodiode current enters
X, which a follower loop of two parallel floating current sources (FCS) holds at Y. A third FCS conveys
the X current to Z (Iz = -Ix) into a 4 pF cap_cmim integrator with an NMOS reset. A 6-bit trim DAC
cancels the Y-to-X offset, and a bias block feeds every block from one reference current.

```
            +----------------------------- follower ------------------------------+
   Y ------>| fcs_gain --> sp/sn (common mode held at Y) --> follower_load (M_L) --+ |
   X --+--->|                  ^ trimdac                                         | |
       |    | fcs_fast (constant-gm tails) -----------------------------------> bp/bn
       |    +----------------------------------------------------------------------+
       |                                      1:4 diode loads between rails rn and rp
       +<------ X side ---- fcs_convey <-----------------------------------------+
                            Z side ----> Z ----> zclamp, integrator (cap_cmim, reset to VRST)
   IREF --> bias, convey_bias --> vb2 vbc1 vbc2 vbfn vbfp vbt vbdac, rn rp vbc1x vbc1c vbc2c vcn vcp vcl
```

## Results

Every figure below comes from `signoff run signoff/ccii.toml` at this revision, on the schematic
netlists (no block is drawn yet, so nothing is extracted and nothing comes from the model). Corners
are tt (3.3 V, 27 C), ss_hot (3.0 V, 125 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C).
Where a bench runs at 0 and 50 uA of photocurrent, the worse value is given. The three trim rows
(offset_trimmed, offset_untrimmed_sigma, offset_drift) come from `signoff sim signoff/ccii.toml trim
--corner tt`, run after the trim procedure's log reader learnt to accept a singular first Newton
attempt that the transient fallback then got past; in the full run one sample had stopped there. The runs at the
crossings of the ranges are in doc/crossings.rst, written by `make crossings`.

| row | worst value | limit | where | status |
|---|---|---|---|---|
| offset_trimmed | 0.305 mV | within 0.5 mV | tt, 25 mismatch samples | met (schematic) |
| offset_untrimmed_sigma | 2.96 mV | at most 4 mV | tt, 25 samples | met (schematic) |
| current_gain | -1.0001 A/A | -1.01 to -0.99 | ss_hot | met (schematic) |
| bandwidth | 252 MHz | at least 60 MHz | ss_hot | met (schematic) |
| rx | 27.0 Ohm | at most 30 Ohm | ss_hot, 50 uA | met (schematic) |
| noise | 6.34 pA/rtHz | at most 10 | ss_hot | met (schematic) |
| phase_margin (10 pF) | 54.0 deg | at least 50 | ss_hot | met (schematic) |
| phase_margin_photodiode | 38.7 deg | at least 45 | ss_hot, dark | missed (schematic) |
| power | 2.29 mW | at most 2.4 mW | tt | met (schematic) |
| channel_typical | 0.495 V | 0.485 to 0.515 V | tt | met (schematic) |
| integrator | 0.494 V | 0.485 to 0.515 V | ff_cold (0.494 to 0.496 V over the corners) | met (schematic) |
| startup | 28.7 us | at most 50 us | ss_cold | met (schematic) |
| trim_reach_low | -18.2 mV | at most -16 mV | ff_cold, 27 C, 3.3 V | met (schematic) |
| trim_reach_high | 17.6 mV | at least 15.5 mV | ff_cold, 27 C, 3.3 V | met (schematic) |
| trim_step_max | 0.661 mV | at most 0.75 mV | ss, 27 C, 3.3 V | met (schematic) |
| trim_step_min | 0.567 mV | at least 0.25 mV | ff, 27 C, 3.3 V | met (schematic) |
| model_bandwidth | not measured | within 15 % | | model not built |
| z_offset_nominal (own row) | -0.012 uA | within 0.05 uA | ff_cold | met (schematic) |
| z_offset_sigma (own row) | 0.120 uA | at most 0.1 uA | tt, 25 samples | missed (schematic) |
| g_hf_sigma (own row) | 2.6 % | at most 3 % | tt, 25 samples | met (schematic) |
| overload (own row) | 0.493 V | 0.485 to 0.515 V | ff_cold | met (schematic) |
| headroom (own row) | 0.087 V | at least 0.1 V | ss_hot, conveyor pmos tail | missed (schematic) |
| headroom_clamped (own row) | 0.051 V | at least 0 V | ss_hot | met (schematic) |
| clamp_leakage (own row) | 4.6 nA | at most 10 nA | ss_hot, z at 1.75 V | met (schematic) |
| clamp_onset (own row) | 1.97 V | at most 2.0 V | ss_cold | met (schematic) |
| cm_phase_margin (own row) | 48.0 deg | at least 45 deg | ff_cold, rn follower | met (schematic) |
| cgm_loop_gain (own row) | 0.538 | at most 0.8 | ss_cold | met (schematic) |
| noise_stretch | 6.34 pA/rtHz | at most 6 | ss_hot | missed, stretch (schematic) |
| offset_drift | 1.40 mV | at most 1 mV | tt, 25 samples | missed, stretch (schematic) |

The rows not met, the crossing that misses (the clamp at ff, 3.0 V, 125 C), and every part of the
specification not built yet (layouts, model, one planted fault) are listed in signoff/pending, which
CI prints. The area is not reported yet because no block is drawn.

## Use

`make sim` runs the whole channel at the typical corner (reset, a 20 uA, 100 ns pulse, integration).
`make test` runs what CI runs: it builds the leaf netlists from the xschem schematics, runs the unit
tests with pytest, then `signoff run` on every configuration in signoff/.
`make crossings` (outside CI) runs each block's shortest bench at the corners that the specification's
ranges allow beyond the four of the sign-off (ss at 3.0 V and -40 C with typical passives, ff at
3.0 V and 125 C, each MOS corner with the other passive corner, Y at 1.45 and 1.55 V at ss_cold and
ff_cold) and writes doc/crossings.rst.

The project needs `signoff`, the sign-off command installed on the design machines, besides xschem,
ngspice and the IHP SG13G2 kit under PDK_ROOT. Only a `signoff run` whose last line is SIGNOFF PASS
is signed off.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf blocks as xschem schematics, written by tools/make_schematics.py (`make schematics`) |
| tools/ | the script that lays out the schematics, with the device sizes and their reasons, and the crossings runner |
| netlist/ | hand-written SPICE levels: follower, ccii_core, ccii_channel |
| benches/ | ngspice testbenches, one per figure group |
| trim/ | production trim procedure (successive approximation over the code) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| crossings/ | configuration of the crossing corners, run by `make crossings` |
| doc/ | design review and design notes |
| tests/ | unit tests of the trim procedure and of the bench measurements, their cases, and the planted faults |
| measure/ | measurements of the pm, startup, trimdac and cmloop benches, run by signoff after each deck |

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
