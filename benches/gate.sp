gate: admittance of the conveyor's gate nodes bp and bn, x held at ac ground, dark and at 50 uA
.include $ROOT/netlist/follower.spice
.include $ROOT/benches/core_fixture.inc

xbias vdd vss iref y vb2 vbc1 vbc2 vbfn vbfp vbfp vbt vbdac bias
xfollower vdd vss y x sp sn bp bn iref vb2 vbc1 vbc2 vbfn vbfp follower
xrails vdd vss iref vb2 rn rn rp vbc1x vbc1c vbc2c vcl vcn vcp convey_bias
xconvey vdd vss bp bn x z rn rp vbc1x vbc1c vbc2c vcn vcp vbt fcs_convey
xtrim vdd vss sp sn vbdac trim5 trim4 trim3 trim2 trim1 trim0 trimdac
xclamp vdd vss z vcl zclamp

vpd pdret 0 1.5
ipd pdret x dc 0
rpd x pdret 1meg
cpd x pdret 2p

* x is first left free for the operating point, then held at that point by a source behind 1 mOhm
vxhold xhold 0 1.5
rxhold x xhold 1e12

* 1 A test currents into each gate node in turn give the impedance matrix of the pair of nodes
ibp 0 bp dc 0 ac 1
ibn 0 bn dc 0 ac 0

rz z zref 1k
cz z 0 1p
vzref zref 0 1.25

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0

* each node's admittance under the opposite drive of fcs_fast (v(bn) = -v(bp)) is y11 - y12 of the
* inverted matrix; g from its real part at 1 MHz, c from its imaginary part at 10 MHz
foreach light 0 50u
  if $light = 0
    set tag = dark
  else
    set tag = lit
  end
  alter rxhold = 1e12
  alter ipd dc = $light
  op
  let xop = v(x)
  set xheld = "$&xop"
  alter vxhold dc = $xheld
  alter rxhold = 1e-3
  alter ibp acmag = 1
  alter ibn acmag = 0
  ac lin 10 1e6 10e6
  set first = $curplot
  alter ibp acmag = 0
  alter ibn acmag = 1
  ac lin 10 1e6 10e6
  let z11 = {$first}.v(bp)
  let z21 = {$first}.v(bn)
  let z12 = v(bp)
  let z22 = v(bn)
  let det = z11 * z22 - z12 * z21
  let ybp = (z22 + z12) / det
  let ybn = (z11 + z21) / det
  foreach node bp bn
    let g = real(y{$node}[0])
    let c = imag(y{$node}[9]) / (2 * pi * 10e6)
    let g_{$node}_{$tag}_ms = g * 1e3
    let c_{$node}_{$tag}_ff = c * 1e15
    let f_{$node}_{$tag}_mhz = g / (2 * pi * c) / 1e6
    echo "gate $node at $light A, x held at $xheld V"
    print g_{$node}_{$tag}_ms c_{$node}_{$tag}_ff f_{$node}_{$tag}_mhz
  end
  destroy all
end
.endc
.end
