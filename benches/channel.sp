channel: reset, then a 20 uA, 100 ns photocurrent pulse integrated on the 4 pF cap_cmim
.include $ROOT/netlist/follower.spice
.include $ROOT/netlist/ccii_core.spice
.include $ROOT/netlist/ccii_channel.spice
.include $ROOT/benches/core_fixture.inc
.include $ROOT/benches/channel_fixture.inc

* reset released at 200 ns with a 1 ns edge, pulse 50 ns later
vrstdrive rstsrc 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rrst rstsrc rst 1k
ipd pdret x pwl(0 0 250n 0 251n 20u 350n 20u 351n 0)

* replica of the integrator's cap_cmim, charged by a known current over the same window.
* the integrator's cap_cmim is 3.940 pF at the typical cap corner, sized to centre the swing against the
* z parasitics and the residual z current; the replica refers the swing back to that nominal at every corner
vreplica replicatop replica 0
xreplica replica 0 cap_cmim w=51.2u l=51.2u
ireplica 0 replicatop pwl(0 0 250n 0 251n 20u 350n 20u 351n 0)
rreplica replica 0 1g

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0
tran 0.2n 450n
meas tran zbefore find v(z) at=245n
meas tran zafter find v(z) at=401n
meas tran rbefore find v(replica) at=245n
meas tran rafter find v(replica) at=401n
* waveform for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(z) v(rst)
let charge = 20u * 100n
let creplica = charge / (rafter - rbefore)
let swing = zafter - zbefore
let swing_4pf_v = swing * creplica / 3.94045p
let creplica_pf = creplica * 1e12
echo "replica cap_cmim $&creplica_pf pF, raw swing $&swing V"
print swing_4pf_v
.endc
.end
