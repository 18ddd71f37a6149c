gate: admittance of the conveyor's gate nodes, x held at ac ground, dark and at 50 uA
.include $ROOT/netlist/follower.spice
.include $ROOT/benches/core_fixture.inc

xbias vdd vss iref y vb2 vbc1 vbc2 vbfn vbfp vbfp vbt vbdac bias
xfollower vdd vss y x sp sn gnx gnz gpx gpz iref vb2 vbc1 vbc2 vbfn vbfp tgn follower
xrails vdd vss iref vb2 rn rn rp rp vbc1x vbc1c vbc2c vcn vcp convey_bias
xconvey vdd vss gnx gnz gpx gpz x z rn rp vbc1x vbc1c vbc2c vcn vcp vbt tgn fcs_convey
xtrim vdd vss sp sn vbdac trim5 trim4 trim3 trim2 trim1 trim0 trimdac
xclamp vdd vss z vrst iref vb2 cfb cfb zclamp

vpd pdret 0 1.5
ipd pdret x dc 0
rpd x pdret 1meg
cpd x pdret 2p

* x is first left free for the operating point, then held at that point by a source behind 1 mOhm
vxhold xhold 0 1.5
rxhold x xhold 1e12

* 1 A test currents into each node of a pair in turn give the pair's impedance matrix
ignx 0 gnx dc 0 ac 0
ignz 0 gnz dc 0 ac 0
igpx 0 gpx dc 0 ac 0
igpz 0 gpz dc 0 ac 0

rz z zref 1k
cz z 0 1p
vzref zref 0 1.25

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0

* each node's admittance under the opposite drive that fcs_fast (gn) or m_l (gp) gives the pair,
* v(z side) = -v(x side), is y11 - y12 of the inverted matrix; g from its real part at 1 MHz,
* c from its imaginary part at 10 MHz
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
  echo "photocurrent $light A, x held at $xheld V"
  foreach pair gn gp
    alter i{$pair}x acmag = 1
    alter i{$pair}z acmag = 0
    ac lin 10 1e6 10e6
    set first = $curplot
    alter i{$pair}x acmag = 0
    alter i{$pair}z acmag = 1
    ac lin 10 1e6 10e6
    let z11 = {$first}.v({$pair}x)
    let z21 = {$first}.v({$pair}z)
    let z12 = v({$pair}x)
    let z22 = v({$pair}z)
    let det = z11 * z22 - z12 * z21
    let yx = (z22 + z12) / det
    let yz = (z11 + z21) / det
    alter i{$pair}z acmag = 0
    foreach side x z
      let g = real(y{$side}[0])
      let c = imag(y{$side}[9]) / (2 * pi * 10e6)
      let g_{$pair}{$side}_{$tag}_ms = g * 1e3
      let c_{$pair}{$side}_{$tag}_ff = c * 1e15
      let f_{$pair}{$side}_{$tag}_mhz = g / (2 * pi * c) / 1e6
      print g_{$pair}{$side}_{$tag}_ms c_{$pair}{$side}_{$tag}_ff f_{$pair}{$side}_{$tag}_mhz
    end
    destroy all
  end
end
.endc
.end
