Trimmed low-noise CCII- current front end
=========================================

The macro is a second-generation current conveyor (CCII-) that takes a photodiode current at X and
integrates it on a capacitor at Z. It is built for an industrial optical-encoder chip in IHP SG13G2,
with sg13_hv MOS only, one supply of 3.0 to 3.6 V and a junction range of -40 to 125 C.

X is held at the potential of Y by a follower loop of two floating current sources (FCS) in
parallel. fcs_gain is the slow path of high gain. Its outputs sp and sn, whose common mode is held
at Y, drive the follower load M_L. fcs_fast is the fast path, a plain pair whose tails come from a
constant-gm cell, with cascoded drains. A third FCS, fcs_convey, conveys the loop current from X to
Z with a gain of -1 (Iz = -Ix). Each of its halves has its own gate nodes: fcs_fast drives the NMOS
pair through 1:4 NMOS diodes on gnx and gnz to the rail rn, and M_L drives the PMOS pair through 1:3
PMOS diodes on gpx and gpz from the rail rp. The loop's high-frequency transconductance therefore
follows one resistor and sees only the NMOS gates, and rn and rp hold each tail at its need from its
own supply. Z charges a 4 pF cap_cmim integrator, which an NMOS switch resets to VRST while RST is
asserted. Past the top of Z's range a clamp (zclamp) holds Z near its level, 1.48 VRST (1.85 V). A
6-bit trim DAC on sp and sn cancels the Y-to-X offset. bias and convey_bias derive every bias line
and the rails from one reference current into IREF.

::

               +------------------------------ follower -------------------------------+
      Y ------>| fcs_gain --> sp/sn (common mode held at Y) --> follower_load (M_L) ----> gpx/gpz
      X --+--->|                  ^ trimdac                                            |  1:3 pmos diodes from rp
          |    | fcs_fast (constant-gm tails, cascoded drains) -----------------------> gnx/gnz
          |    +-----------------------------------------------------------------------+  1:4 nmos diodes to rn
          +<------ X side ---- fcs_convey (pmos pair on gpx/gpz, nmos pair on gnx/gnz)
                               Z side ----> Z ----> zclamp (level 1.48 VRST), integrator (cap_cmim, reset to VRST)
      IREF --> bias, convey_bias --> vb2 vbc1 vbc2 vbfn vbfp vbt vbdac, rn rp vbc1x vbc1c vbc2c vcn vcp

In normal operation RST is asserted between readings and released before the exposure. The charge
that enters X during the exposure is then read as the change of Z. A 20 uA, 100 ns pulse, for
example, gives 0.5 V on 4 pF. The integrating cap_cmim is drawn 51.2 um square (3.940 pF at the
typical cap corner), which centres the swing against the parasitic capacitance and the residual
current at Z. The swing at Z moves with cap_cmim's corner by about 10 %: in the CI run of fd91422
the 20 uA, 100 ns pulse raised Z by 0.447 V at ss_hot and ss_cold (worst-case capacitors) and by
0.543 V at ff_cold (best-case), against 0.491 V at tt. The integrator, channel_typical and overload
rows give the swing referred to the typical 3.940 pF, as the specification's 0.5 V on 4 pF asks.

An exposure whose charge would take Z past the clamp level is clamped. A PMOS pair compares Z with
the level, and the difference of its drain currents, mirrored 1:32 onto an NMOS device at Z, sinks
the current that Z cannot take, up to about 125 uA. Below the level the clamp passes no current
(at most 10 nA at 1.75 V, the clamp_leakage row). With 50 uA it holds Z 30 to 55 mV above the
level, and when the light ends it lets go with Z about 25 mV under the level, where Z stays until
the next reset. A reading that reaches the clamp therefore saturates near 0.57 V, above that of
the 20 uA pulse at every corner (the pulse_order row), and Z stays above VRST (clamp_release). When a large current
first reaches the level, Z overshoots it by up to 0.12 V for about 10 ns. These levels were read
off the waveform of the pulse bench in design runs at the four corners (extracted core).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - single supply, sg13_hv devices throughout
   * - IREF
     - input
     - 10 uA sunk, about 0.83 V
     - bias reference current
   * - Y
     - input
     - 1.45 to 1.55 V
     - bias level that X follows
   * - X
     - input
     - follows Y
     - photocurrent input, 0 to 50 uA flowing in
   * - Z
     - output
     - 1.25 to 1.75 V in use
     - integrator node, Iz = -Ix
   * - VRST
     - input
     - 1.25 V
     - integrator reset level
   * - RST
     - input
     - 0 / VDD
     - integrator reset, asserted high
   * - TRIM5 to TRIM0
     - input
     - 0 / VDD, static
     - trim code, code 32 is no correction, a higher code moves X up

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply VDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - junction temperature
     - -40
     - 27
     - 125
     - C
   * - reference current into IREF
     -
     - 10
     -
     - uA
   * - Y
     - 1.45
     - 1.5
     - 1.55
     - V
   * - photocurrent into X
     - 0
     -
     - 50
     - uA
   * - photodiode capacitance at X
     - 2
     - 2
     -
     - pF
   * - Z in use
     - 1.25
     -
     - 1.75
     - V
   * - VRST
     -
     - 1.25
     -
     - V

The photodiode and its shunt resistance must be returned to a node at the Y potential. A shunt
returned to VSS draws a current from X that the conveyor integrates as signal. Every testbench
models the photodiode as 2 pF in parallel with 1 MOhm, returned to 1.5 V, and loads Z with
1 kOhm in parallel with 1 pF to 1.25 V where the integrator is not connected.

The follower loop needs the photodiode's capacitance at X. With less than 2 pF its phase margin
falls, and with X left open the loop oscillates, so X must never be left open while the macro is
powered.

The sign-off judges every row at four corners. The trim rows hold at 27 C and 3.3 V on each process
corner, as the production trim does.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 3.3
     - 27
     - typical
   * - ss_hot
     - ss
     - 3.0
     - 125
     - wcs
   * - ss_cold
     - ss
     - 3.0
     - -40
     - wcs
   * - ff_cold
     - ff
     - 3.6
     - -40
     - bcs

Figures
-------

Every figure below comes from one run of ``signoff run signoff/ccii.toml``, named at the head of
the table, which simulates fcs_gain, fcs_fast, fcs_convey and bias from their extracted layout
(capacitance only, parallel fingers merged) and the other blocks from their schematics. The rows
marked as from the model compare the Verilog-A model, with its parameters fitted at each corner on
the same core, against it. Typical is the value at tt (27 C, 3.3 V), or the spread of the tt values
where a row has several (photocurrent 0 and 50 uA, mismatch samples). Worst is the value nearest
its limit over the four corners, with its corner. Noise is from .noise only, at 1 MHz, and is
stated at ss_hot alone, as the specification gives it. Rows of the project's own (cm_phase_margin
to model_trim_step) sit below the specification's. A row not met stays listed with its reason and
the attempts recorded in the design notes.

.. include:: datasheet/figures.rst

The integrator, channel_typical and overload rows are the swing at Z referred to 3.940 pF. Each of
their benches charges a replica cap_cmim of the integrator's size with a known current in the same
run and scales the swing by the replica's capacitance, so the rows do not move with cap_cmim's
corner while the swing at Z itself does (see the description above). The startup row is the time
from the end of a 10 us supply ramp, with IREF and Y present and RST asserted, until X is within
1 mV of Y and Z, held by RST, within 5 mV of VRST. While RST is asserted the switch holds Z, so the
row does not see the conveyor's dark Z current, which settles later with the conveyor's tail-gate
filters. The first exposure after power-up must wait for that current to settle, or the integrator
collects the difference as signal.

At the crossings of the ranges beyond the four corners (doc/crossings.rst, ``make crossings`` on
the same extracted core), every row holds but two. The stack headroom reads 0.042 V at ff, 3.0 V and
125 C (fcs_fast's NMOS cascode at 50 uA) and at ss, 3.0 V and 125 C with best-case resistors (the
Z-side PMOS pair at Z = 1.75 V and 50 uA), and 0.073 V at ff_cold with Y at 1.55 V, against its
0.1 V. phase_margin_photodiode reads 44.9 and 44.3 deg at the first two of these, against 45 deg.
The clamp holds at every crossing (at most 2.2 nA at 1.75 V, 50 uA by 1.898 V), and so do the
pulse rows (pulse_order at least 17.4 mV, at ss, 3.0 V, 125 C with best-case resistors).

Curves
------

Each plot is written by tools/datasheet_plots.py (``make datasheet``). It runs ``signoff sim
signoff/ccii.toml BENCH --corner CORNER`` for every bench and corner it plots, each into
build/datasheet/BENCH_CORNER, and checks every reading marked on a plot against the figure that the
run printed. The extracted core is fcs_gain, fcs_fast, fcs_convey and bias from their extracted
layout (capacitance only) with the other blocks from their schematics. The model curves come from
the Verilog-A model with the parameters that the model bench fitted at the same corner. The loop
gain is plotted dark only, and ss_cold and ff_cold are not plotted. Their figures are in the table
above.

.. figure:: datasheet/transfer.png

   Current transfer Iz/Ix with 2 pF || 1 MOhm at X and the -3 dB points, model bench at tt and ss_hot, extracted core and model.

.. figure:: datasheet/rx.png

   Impedance at X with 2 pF || 1 MOhm in parallel, r_x read at 1 MHz, model bench at tt and ss_hot, extracted core and model.

.. figure:: datasheet/loop.png

   Follower loop gain by Tian's method, dark, 10 pF and the photodiode at X, pm bench at tt and ss_hot, extracted core.

.. figure:: datasheet/channel.png

   v(z) through reset, a 20 uA, 100 ns pulse and the reading, channel bench at tt, extracted core.

.. figure:: datasheet/noise.png

   Input-referred current noise spectrum, model bench at tt and ss_hot, extracted core and model.

.. figure:: datasheet/trim.png

   Y-to-X offset against the trim code at 27 C and 3.3 V, trimdac bench at tt (extracted core) and model bench at tt (model).

Trim
----

The Y-to-X offset is trimmed once, in production, at 27 C and 3.3 V with X dark and Y at its
operating level. Only the pins are observed, so the offset is taken as v(X) - v(Y) at each code
tried. The code is found by successive approximation from TRIM5 down to TRIM0. Starting from
code 0, each bit is kept if the offset with that bit set is at or below zero, because a higher
code moves X up. The code found and its two neighbours are then compared, and the one with the
smallest offset magnitude is kept. The search takes at most nine measurements, and the code is then
held as static levels on TRIM5 to TRIM0.

The trim package (trim/) implements the procedure. The sign-off runs it on every mismatch sample
through the trim bench, and its offset_trimmed row requires the trimmed offset to lie within
0.5 mV. Between code 0 and code 63 the DAC must reach at least 16 mV below and 15.5 mV above the
offset at code 32, in steps of 0.25 to 0.75 mV, on every process corner.

The procedure was run on 1000 draws of the Verilog-A model (``make yield``, seed 20260) of
Revision 2 of the circuit; it has not been run again on Revision 3, whose untrimmed offset is
2.62 mV sigma over the 25 samples of the sign-off (2.33 in Revision 2). The draws took the
untrimmed offset, the six bit weights and the dark Z current drawn from their spread over 25
mismatch samples of the extracted core at tt. Every draw trimmed within 0.5 mV. The offset went
from 2.33 mV sigma before trim to 0.181 mV sigma after it, and the worst draw ended at -0.371 mV.
The dark Z current gives the integrator an error of 4.26 mV sigma over the 155 ns read window
(0.85 % of the 0.5 V swing), 12.2 mV at most. The record, with every draw's source and the
failing draws if any, is doc/trim_yield.rst.

.. figure:: trim_yield.png

   Offset before and after the production trim, 1000 draws of the model, written by
   tools/trim_yield.py (``make yield``).

Layout
------

fcs_gain, fcs_fast, fcs_convey and bias are drawn. Each is placed by a Magic script in layout/ from
the kit's device generators. The sizes are from each cell's own ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - fcs_gain
     - 41.8 x 75.3
     - 3149
   * - fcs_fast
     - 58.6 x 97.6
     - 5718
   * - fcs_convey
     - 271.6 x 415.7
     - 112915
   * - bias
     - 136.0 x 114.9
     - 15626
   * - drawn core (the four cells)
     -
     - 137408 (0.137 mm2)

follower_load, convey_bias, trimdac, zclamp and the integrator are not drawn yet and are not in the
area of the core.

.. figure:: datasheet/core.png

   The four drawn cells at one scale, device layers and the first four metals, from the GDS of ``make layout``.

Model
-----

model/ccii.va is a Verilog-A model of the macro at its pins, compiled for ngspice with OpenVAF by
``make model``. model/ccii_core.spice puts it in place of the transistor core under the same
subcircuit name and pins, and takes its parameters from global parameters.

X is driven towards its target v(Y) + (av - 1)(v(Y) - y_ref) + vos + trim by the follower loop's
admittance

   G(s) = g_hf (1 + w_z / (s + w_l)) / (1 + s / w_f)

with w_z = 2 pi f_z and w_f = 2 pi f_f. The leak w_l = w_z / (g_dc / g_hf - 1) flattens the slow
path's integrator to g_dc at DC. c_x loads X besides the photodiode. The loop current is conveyed to
Z through one pole at f_c, as Iz = ai I_loop / (1 + s / w_c) + iz0. The trim term is
w5 (b5 - 1) + w4 b4 + ... + w0 b0, so code 32 adds nothing. Each bit b is a logic level read
against VDD / 2 with a 50 mV soft edge. Three noise sources act at X: a white current, a voltage in
series with the follower's target, and a current that falls with one pole above f_low. The source
of the last one in the core has not been traced.

The model bench (``signoff sim signoff/ccii.toml model``, model/bench.py) fits every parameter at the
corner from runs of the transistor core, and then runs the model on the same benches. Its
model_bandwidth row requires the model's -3 dB frequency within 15 % of the transistors', and its
model_trim_step row holds the model's own trim steps to 0.25 to 0.75 mV at 27 C and 3.3 V.

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 52

   * - Parameter
     - Meaning
     - Unit
     - Fitted from
   * - g_hf
     - loop transconductance above the slow path's zero
     - S
     - loop admittance with sp and sn held by 1 F (fast path alone), one pole fitted up to its
       -3 dB frequency from the points with 5 to 85 deg of lag
   * - f_f
     - pole of the fast path
     - Hz
     - the same fit as g_hf
   * - f_z
     - zero of the slow path, where its admittance equals g_hf
     - Hz
     - difference of the loop admittance with and without sp and sn held, read at 5 MHz with the
       fast pole divided out
   * - g_dc
     - loop conductance at DC
     - S
     - 1 / r_x from the slope of v(X) against the current into X from 0 to 50 uA, at least
       1.01 g_hf
   * - c_x
     - capacitance at X besides the photodiode
     - F
     - imaginary part of the X admittance less the photodiode and the fitted loop, median over
       20 to 200 MHz
   * - av
     - gain from Y to X
     - V/V
     - slope of v(X) against v(Y) over 10 mV
   * - y_ref
     - Y level at which the gain error adds nothing
     - V
     - set to the bench's Y level
   * - vos
     - Y-to-X offset at code 32
     - V
     - operating point at code 32
   * - w0 to w4
     - offset step of TRIM0 to TRIM4
     - V
     - offset with that bit alone set above code 32, less the offset at code 32
   * - w5
     - offset step of TRIM5
     - V
     - offset at code 32 less the offset at code 0
   * - ai
     - current gain from X to Z
     - A/A
     - slope of Iz against Ix from 0 to 50 uA
   * - f_c
     - pole of the conveyor
     - Hz
     - phase of the conveyed X-to-Z current against its low-frequency value, median over 10 to
       300 MHz
   * - iz0
     - dark current into Z
     - A
     - Iz less ai Ix at the code 32 operating point
   * - in_white
     - white input current noise
     - A/rtHz
     - input-referred spectrum at 1 MHz and 10 MHz with the e_n and in_low terms taken out
   * - e_n
     - voltage noise of the follower at X
     - V/rtHz
     - rise of the spectrum from 1 MHz to 10 MHz against 2 pi f (2 pF + c_x)
   * - in_low
     - input current noise below f_low
     - A/rtHz
     - excess of the spectrum at its lowest frequency over the other two terms
   * - f_low
     - corner of in_low
     - Hz
     - frequency at which that excess falls to half
   * - i_supply
     - current drawn from VDD
     - A
     - not fitted, 0.7 mA
