rx: input impedance at x, 1 MHz, dark and at 50 uA photocurrent
.include $ROOT/netlist/follower.spice
.include $ROOT/netlist/ccii_core.spice
.include $ROOT/benches/core_fixture.inc

vpd pdret 0 1.5
ipd pdret x dc 0 ac 1
rpd x pdret 1meg
cpd x pdret 2p

vzsense z zload 0
rz zload zref 1k
cz zload 0 1p
vzref zref 0 1.25

xcore vdd vss iref y x z vrst trim5 trim4 trim3 trim2 trim1 trim0 ccii_core

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0

foreach light 0 50u
  alter ipd dc = $light
  ac dec 20 1e4 1e8
  let zx = abs(v(x))

  * a failed meas keeps the old vector, so clear it first and check it after
  unlet rx_ohm
  meas ac rx_ohm find zx at=1e6
  if length(rx_ohm) > 0
    echo "rx at $light A photocurrent"
    print rx_ohm
  else
    echo "error: rx_ohm not measured at $light A photocurrent"
  end

  let mlp = @n.xcore.xfollower.xload.xmlp.nsg13_hv_nmos[ids] * 1e6
  let mln = @n.xcore.xfollower.xload.xmln.nsg13_hv_nmos[ids] * 1e6
  echo "m_l currents $&mlp uA and $&mln uA"
end
.endc
.end
