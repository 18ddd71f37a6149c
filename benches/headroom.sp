headroom: v_ds - v_dsat of every signal device, z held at 1.2 and 1.75 V, dark and at 50 uA, then z on the clamp
.include $ROOT/netlist/follower.spice
.include $ROOT/netlist/ccii_core.spice
.include $ROOT/benches/core_fixture.inc

vpd pdret 0 1.5
ipd pdret x dc 0
rpd x pdret 1meg
cpd x pdret 2p

* z held by a bench source through 1 kOhm, which the last case removes
vz zdrive 0 1.2
rzdrive zdrive z 1k

xcore vdd vss iref y x z trim5 trim4 trim3 trim2 trim1 trim0 ccii_core

.control
set num_threads=1
* with light, gmin and source stepping fail and the operating point comes from a transient; steps above 10 ns ran into nan at ss_cold
optran 1 1 1 5n 100u 0

let overall = 10
foreach level 1.2 1.75
  foreach light 0 50u
    alter vz dc = $level
    * the device figures below are those of the sweep's last point, at this photocurrent
    dc ipd 0 $light 1u
    alter ipd dc = $light
    let worst = 10
    set tightest = none
    echo "z $level V, photocurrent $light A:"
  let h = @n.xcore.xfollower.xgain.xmn1.nsg13_hv_nmos[vds] - @n.xcore.xfollower.xgain.xmn1.nsg13_hv_nmos[vdss]
  echo "  xfollower.xgain.xmn1 $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xgain.xmn1
  end
  let h = @n.xcore.xfollower.xgain.xmn2.nsg13_hv_nmos[vds] - @n.xcore.xfollower.xgain.xmn2.nsg13_hv_nmos[vdss]
  echo "  xfollower.xgain.xmn2 $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xgain.xmn2
  end
  let h = @n.xcore.xfollower.xgain.xmcn1.nsg13_hv_nmos[vds] - @n.xcore.xfollower.xgain.xmcn1.nsg13_hv_nmos[vdss]
  echo "  xfollower.xgain.xmcn1 $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xgain.xmcn1
  end
  let h = @n.xcore.xfollower.xgain.xmcn2.nsg13_hv_nmos[vds] - @n.xcore.xfollower.xgain.xmcn2.nsg13_hv_nmos[vdss]
  echo "  xfollower.xgain.xmcn2 $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xgain.xmcn2
  end
  let h = @n.xcore.xfollower.xgain.xmtn.nsg13_hv_nmos[vds] - @n.xcore.xfollower.xgain.xmtn.nsg13_hv_nmos[vdss]
  echo "  xfollower.xgain.xmtn $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xgain.xmtn
  end
  let h = @n.xcore.xfollower.xfast.xmn1.nsg13_hv_nmos[vds] - @n.xcore.xfollower.xfast.xmn1.nsg13_hv_nmos[vdss]
  echo "  xfollower.xfast.xmn1 $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xfast.xmn1
  end
  let h = @n.xcore.xfollower.xfast.xmn2.nsg13_hv_nmos[vds] - @n.xcore.xfollower.xfast.xmn2.nsg13_hv_nmos[vdss]
  echo "  xfollower.xfast.xmn2 $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xfast.xmn2
  end
  let h = @n.xcore.xfollower.xfast.xmtn.nsg13_hv_nmos[vds] - @n.xcore.xfollower.xfast.xmtn.nsg13_hv_nmos[vdss]
  echo "  xfollower.xfast.xmtn $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xfast.xmtn
  end
  let h = @n.xcore.xfollower.xload.xmlp.nsg13_hv_nmos[vds] - @n.xcore.xfollower.xload.xmlp.nsg13_hv_nmos[vdss]
  echo "  xfollower.xload.xmlp $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xload.xmlp
  end
  let h = @n.xcore.xfollower.xload.xmln.nsg13_hv_nmos[vds] - @n.xcore.xfollower.xload.xmln.nsg13_hv_nmos[vdss]
  echo "  xfollower.xload.xmln $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xload.xmln
  end
  let h = @n.xcore.xfollower.xload.xmlt.nsg13_hv_nmos[vds] - @n.xcore.xfollower.xload.xmlt.nsg13_hv_nmos[vdss]
  echo "  xfollower.xload.xmlt $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xload.xmlt
  end
  let h = @n.xcore.xfollower.xload.xmsp.nsg13_hv_nmos[vds] - @n.xcore.xfollower.xload.xmsp.nsg13_hv_nmos[vdss]
  echo "  xfollower.xload.xmsp $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xload.xmsp
  end
  let h = @n.xcore.xfollower.xload.xmsn.nsg13_hv_nmos[vds] - @n.xcore.xfollower.xload.xmsn.nsg13_hv_nmos[vdss]
  echo "  xfollower.xload.xmsn $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xload.xmsn
  end
  let h = @n.xcore.xconvey.xmn1.nsg13_hv_nmos[vds] - @n.xcore.xconvey.xmn1.nsg13_hv_nmos[vdss]
  echo "  xconvey.xmn1 $&h"
  if h < worst
    let worst = h
    set tightest = xconvey.xmn1
  end
  let h = @n.xcore.xconvey.xmn2.nsg13_hv_nmos[vds] - @n.xcore.xconvey.xmn2.nsg13_hv_nmos[vdss]
  echo "  xconvey.xmn2 $&h"
  if h < worst
    let worst = h
    set tightest = xconvey.xmn2
  end
  let h = @n.xcore.xconvey.xmcnx.nsg13_hv_nmos[vds] - @n.xcore.xconvey.xmcnx.nsg13_hv_nmos[vdss]
  echo "  xconvey.xmcnx $&h"
  if h < worst
    let worst = h
    set tightest = xconvey.xmcnx
  end
  let h = @n.xcore.xconvey.xmcnz.nsg13_hv_nmos[vds] - @n.xcore.xconvey.xmcnz.nsg13_hv_nmos[vdss]
  echo "  xconvey.xmcnz $&h"
  if h < worst
    let worst = h
    set tightest = xconvey.xmcnz
  end
  let h = @n.xcore.xconvey.xmtn.nsg13_hv_nmos[vds] - @n.xcore.xconvey.xmtn.nsg13_hv_nmos[vdss]
  echo "  xconvey.xmtn $&h"
  if h < worst
    let worst = h
    set tightest = xconvey.xmtn
  end
  let h = @n.xcore.xconvey.xmmid.nsg13_hv_nmos[vds] - @n.xcore.xconvey.xmmid.nsg13_hv_nmos[vdss]
  echo "  xconvey.xmmid $&h"
  if h < worst
    let worst = h
    set tightest = xconvey.xmmid
  end
  let h = @n.xcore.xfollower.xgain.xmp1.nsg13_hv_pmos[vds] - @n.xcore.xfollower.xgain.xmp1.nsg13_hv_pmos[vdss]
  echo "  xfollower.xgain.xmp1 $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xgain.xmp1
  end
  let h = @n.xcore.xfollower.xgain.xmp2.nsg13_hv_pmos[vds] - @n.xcore.xfollower.xgain.xmp2.nsg13_hv_pmos[vdss]
  echo "  xfollower.xgain.xmp2 $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xgain.xmp2
  end
  let h = @n.xcore.xfollower.xgain.xmcp1.nsg13_hv_pmos[vds] - @n.xcore.xfollower.xgain.xmcp1.nsg13_hv_pmos[vdss]
  echo "  xfollower.xgain.xmcp1 $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xgain.xmcp1
  end
  let h = @n.xcore.xfollower.xgain.xmcp2.nsg13_hv_pmos[vds] - @n.xcore.xfollower.xgain.xmcp2.nsg13_hv_pmos[vdss]
  echo "  xfollower.xgain.xmcp2 $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xgain.xmcp2
  end
  let h = @n.xcore.xfollower.xgain.xmtp.nsg13_hv_pmos[vds] - @n.xcore.xfollower.xgain.xmtp.nsg13_hv_pmos[vdss]
  echo "  xfollower.xgain.xmtp $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xgain.xmtp
  end
  let h = @n.xcore.xfollower.xfast.xmp1.nsg13_hv_pmos[vds] - @n.xcore.xfollower.xfast.xmp1.nsg13_hv_pmos[vdss]
  echo "  xfollower.xfast.xmp1 $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xfast.xmp1
  end
  let h = @n.xcore.xfollower.xfast.xmp2.nsg13_hv_pmos[vds] - @n.xcore.xfollower.xfast.xmp2.nsg13_hv_pmos[vdss]
  echo "  xfollower.xfast.xmp2 $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xfast.xmp2
  end
  let h = @n.xcore.xfollower.xfast.xmtp.nsg13_hv_pmos[vds] - @n.xcore.xfollower.xfast.xmtp.nsg13_hv_pmos[vdss]
  echo "  xfollower.xfast.xmtp $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xfast.xmtp
  end
  let h = @n.xcore.xfollower.xload.xmrp.nsg13_hv_pmos[vds] - @n.xcore.xfollower.xload.xmrp.nsg13_hv_pmos[vdss]
  echo "  xfollower.xload.xmrp $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xload.xmrp
  end
  let h = @n.xcore.xfollower.xload.xmrn.nsg13_hv_pmos[vds] - @n.xcore.xfollower.xload.xmrn.nsg13_hv_pmos[vdss]
  echo "  xfollower.xload.xmrn $&h"
  if h < worst
    let worst = h
    set tightest = xfollower.xload.xmrn
  end
  let h = @n.xcore.xconvey.xmp1.nsg13_hv_pmos[vds] - @n.xcore.xconvey.xmp1.nsg13_hv_pmos[vdss]
  echo "  xconvey.xmp1 $&h"
  if h < worst
    let worst = h
    set tightest = xconvey.xmp1
  end
  let h = @n.xcore.xconvey.xmp2.nsg13_hv_pmos[vds] - @n.xcore.xconvey.xmp2.nsg13_hv_pmos[vdss]
  echo "  xconvey.xmp2 $&h"
  if h < worst
    let worst = h
    set tightest = xconvey.xmp2
  end
  let h = @n.xcore.xconvey.xmcpx.nsg13_hv_pmos[vds] - @n.xcore.xconvey.xmcpx.nsg13_hv_pmos[vdss]
  echo "  xconvey.xmcpx $&h"
  if h < worst
    let worst = h
    set tightest = xconvey.xmcpx
  end
  let h = @n.xcore.xconvey.xmcpz.nsg13_hv_pmos[vds] - @n.xcore.xconvey.xmcpz.nsg13_hv_pmos[vdss]
  echo "  xconvey.xmcpz $&h"
  if h < worst
    let worst = h
    set tightest = xconvey.xmcpz
  end
  let h = @n.xcore.xconvey.xmtp.nsg13_hv_pmos[vds] - @n.xcore.xconvey.xmtp.nsg13_hv_pmos[vdss]
  echo "  xconvey.xmtp $&h"
  if h < worst
    let worst = h
    set tightest = xconvey.xmtp
  end
    echo "  tightest $tightest $&worst"
    if worst < overall
      let overall = worst
    end
  end
end
let headroom_v = overall
print headroom_v

* 50 uA with reset released: the clamp takes the z current, the z-side cascode must stay saturated
alter rzdrive = 1e12
dc ipd 0 50u 1u
alter ipd dc = 50u
let h = @n.xcore.xconvey.xmcpz.nsg13_hv_pmos[vds] - @n.xcore.xconvey.xmcpz.nsg13_hv_pmos[vdss]
let zclamped = v(z)[length(v(z)) - 1]
echo "clamped z $&zclamped V"
let cascode_clamped_v = h
print cascode_clamped_v
.endc
.end
