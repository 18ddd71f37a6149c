import sys
from sheet import Sheet

OUT = sys.argv[1] if len(sys.argv) > 1 else 'cells'
P = 320   # column pitch


def ports(s, spec, x_in, x_out, y0, y_out=None, step=40):
    """spec: list of (name, kind) in .subckt order"""
    yi = y0
    yo = y0 if y_out is None else y_out
    for number, (lab, kind) in enumerate(spec, 1):
        if kind == 'opin':
            s.port(kind, lab, x_out, yo, number)
            yo += step
        else:
            s.port(kind, lab, x_in, yi, number)
            yi += step


def fcs_gain():
    s = Sheet('fcs_gain')
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('y', 'ipin'), ('x', 'ipin'), ('sp', 'opin'), ('sn', 'opin'),
              ('vb1', 'ipin'), ('vb2', 'ipin'), ('vbc1', 'ipin'), ('vbc2', 'ipin')], -480, 800, -740, -80)
    L, C, R = 0, P, 2 * P
    s.pmos('mtp', C, -720, 'tp', 'vb2', 'vdd', 'vdd', '28u', '1u', 4)
    s.res('rppd', 'rsp1', L + 20, -540, 'tp', 'ps1', '1u', '38u')
    s.res('rppd', 'rsp2', R - 20, -540, 'tp', 'ps2', '1u', '38u')
    s.pmos('mp1', L, -360, 'dp1', 'y', 'ps1', 'tp', '20u', '0.5u', 2)
    s.pmos('mp2', R, -360, 'dp2', 'x', 'ps2', 'tp', '20u', '0.5u', 2, flip=1)
    s.pmos('mcp1', L, -180, 'sp', 'vbc2', 'dp1', 'vdd', '20u', '0.5u', 2)
    s.pmos('mcp2', R, -180, 'sn', 'vbc2', 'dp2', 'vdd', '20u', '0.5u', 2, flip=1)
    s.nmos('mcn1', L, 60, 'sp', 'vbc1', 'dn1', 'vss', '10u', '0.5u', 2)
    s.nmos('mcn2', R, 60, 'sn', 'vbc1', 'dn2', 'vss', '10u', '0.5u', 2, flip=1)
    s.nmos('mn1', L, 240, 'dn1', 'y', 'ns1', 'vss', '20u', '0.5u', 2)
    s.nmos('mn2', R, 240, 'dn2', 'x', 'ns2', 'vss', '20u', '0.5u', 2, flip=1)
    s.res('rppd', 'rsn1', L + 20, 420, 'ns1', 'tn', '1u', '38u')
    s.res('rppd', 'rsn2', R - 20, 420, 'ns2', 'tn', '1u', '38u')
    s.nmos('mtn', C, 600, 'tn', 'vb1', 'vss', 'vss', '8u', '1u', 2)

    n = 880
    s.note('28 uA, extra 2x4 uA for follower_load', n, -730)
    s.note('10 kOhm rppd, gm r about 1.4', n, -550)
    s.note('gm_g follows 1/r, and the dac step with it', n, -520)
    s.note('l=0.5u: a longer pair adds a drain transcapacitance lag', n, -370)
    s.note('of 20 deg at 50 MHz against its degenerated gm', n, -340)
    s.note('small cascodes, their drains are most of c_s', n, -190)
    s.note('gates from replicas of the pair sources in bias', n, -160)
    s.note('20 uA nmos tail', n, 590)
    return s


def fcs_fast():
    s = Sheet('fcs_fast')
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('y', 'ipin'), ('x', 'ipin'), ('bp', 'opin'), ('bn', 'opin'),
              ('vbfn', 'ipin'), ('vbfp', 'ipin')], -480, 800, -380, -80)
    L, C, R = 0, P, 2 * P
    s.pmos('mtp', C, -360, 'tp', 'vbfp', 'vdd', 'vdd', '120u', '4u', 12)  # l of mg3, low gm/i for the tail balance
    s.pmos('mp1', L, -180, 'bp', 'y', 'tp', 'tp', '72u', '0.45u', 18)
    s.pmos('mp2', R, -180, 'bn', 'x', 'tp', 'tp', '72u', '0.45u', 18, flip=1)
    s.nmos('mn1', L, 60, 'bp', 'y', 'tn', 'vss', '54u', '0.45u', 18)
    s.nmos('mn2', R, 60, 'bn', 'x', 'tn', 'vss', '54u', '0.45u', 18, flip=1)
    s.nmos('mtn', C, 240, 'tn', 'vbfn', 'vss', 'vss', '96u', '8u', 12)  # l of mgn, an imbalance lands in the diodes
    s.tee(-270, [('mtp', 'd'), ('mp1', 's'), ('mp2', 's')])
    s.tee(150, [('mtn', 'd'), ('mn1', 's'), ('mn2', 's')])
    s.stack('mp1', 'mn1')
    s.stack('mp2', 'mn2')

    n = 880
    s.note('120 uA tails on the constant-gm lines', n, -370)
    s.note('nmos at the w/l per current of mg1 in bias', n, -190)
    s.note('so g_f follows 1/r', n, -160)
    return s


def follower_load():
    s = Sheet('follower_load')
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('y', 'ipin'), ('sp', 'ipin'), ('sn', 'ipin'), ('bp', 'opin'),
              ('bn', 'opin'), ('vb1', 'ipin'), ('vb2', 'ipin'), ('cmo', 'opin'), ('cmi', 'ipin')],
          -480, 1600, -560, 40)
    L, C, R = 0, P, 2 * P

    # level shift, and its replica on y
    s.nmos('msp', L, -540, 'vdd', 'sp', 'ap', 'vss', '10u', '1u', 2)
    s.nmos('mip', L, -360, 'ap', 'vb1', 'vss', 'vss', '2u', '1u', 1)
    s.nmos('msn', R, -540, 'vdd', 'sn', 'an', 'vss', '10u', '1u', 2, flip=1)
    s.nmos('min', R, -360, 'an', 'vb1', 'vss', 'vss', '2u', '1u', 1, flip=1)
    s.nmos('msy', C, -540, 'vdd', 'y', 'ay', 'vss', '10u', '1u', 2)
    s.nmos('miy', C, -360, 'ay', 'vb1', 'vss', 'vss', '2u', '1u', 1)
    s.stack('msp', 'mip')
    s.stack('msn', 'min')
    s.stack('msy', 'miy')

    # common-mode amplifier, split input against the shifted y
    x = 3 * P
    s.pmos('mct', x + P // 2, -720, 'ct', 'vb2', 'vdd', 'vdd', '8u', '1u', 1)
    s.pmos('mca', x, -540, 'vss', 'ap', 'ct', 'ct', '4u', '1u', 1)
    s.pmos('mcb', x + P, -540, 'vss', 'an', 'ct', 'ct', '4u', '1u', 1, flip=1)
    s.pmos('mcy', x + 2 * P, -540, 'cmo', 'ay', 'ct', 'ct', '8u', '1u', 2)
    s.nmos('mcd', x + 2 * P, -300, 'cmo', 'cmo', 'vss', 'vss', '2u', '2u', 1)

    # common-mode loads, uncascoded: their r_o sets r_s and the slow-path pole f_s
    y = -120
    s.nmos('map', L, y, 'sp', 'cmi', 'vss', 'vss', '2u', '2u', 1)
    s.nmos('man', R, y, 'sn', 'cmi', 'vss', 'vss', '2u', '2u', 1, flip=1)

    # m_l pair
    s.nmos('mlp', L, 300, 'bn', 'sp', 'lp', 'vss', '20u', '0.5u', 4)
    s.res('rppd', 'rdp', L + 20, 480, 'lp', 'lt', '1u', '10.5u')
    s.nmos('mln', R, 300, 'bp', 'sn', 'ln', 'vss', '20u', '0.5u', 4, flip=1)
    s.res('rppd', 'rdn', R - 20, 480, 'ln', 'lt', '1u', '10.5u')
    s.nmos('mlt', C, 660, 'lt', 'vb1', 'vss', 'vss', '24u', '1u', 6)

    # standing current returned
    s.pmos('mrp', 3 * P, 480, 'bp', 'vb2', 'vdd', 'vdd', '30u', '1u', 3)
    s.pmos('mrn', 4 * P, 480, 'bn', 'vb2', 'vdd', 'vdd', '30u', '1u', 3)

    for i, net in enumerate(['sp', 'sn', 'ap', 'an', 'cmo']):
        s.wirecap(f'cw{i + 1}', -440 + 120 * i, 780, net, 'vss', '10f' if i < 2 else '5f')

    n = 1760
    s.note('followers shift sp/sn down one v_gs, msy shifts y alike', n, -550)
    s.note('sp/sn common mode held at y, the centre of the fcs_gain window', n, -520)
    s.note('4 uA into each load, the fcs_gain pmos tail excess', n, -130)
    s.note('r_o of map/man puts f_s near 0.3 MHz, so the loop is not conditionally stable', n, -70)
    s.note('cmo and cmi are joined in follower, apart for the loop probe', n, -100)
    s.note('m_l pair, 2.7 kOhm rppd, gm r about 1.2', n, 290)
    s.note('30 uA each, returns the m_l standing current', n, 470)
    s.note('60 uA tail, on at 50 uA photocurrent', n, 650)
    s.note('wire load estimates', -460, 840)
    return s


def fcs_convey():
    s = Sheet('fcs_convey')
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('bp', 'ipin'), ('bn', 'ipin'), ('x', 'iopin'), ('z', 'opin'),
              ('rn', 'iopin'), ('rp', 'iopin'), ('vbc1x', 'ipin'), ('vbc1c', 'ipin'), ('vbc2c', 'ipin'),
              ('vcn', 'ipin'), ('vcp', 'ipin'), ('vbt', 'ipin')], -1280, 800, -560, -80)
    L, C, R = 0, P, 2 * P

    # pmos tail, its rppd degeneration
    s.res('rppd', 'rtp', C + 20, -900, 'vdd', 'stp', '40u', '180u')  # 1.2 kOhm, large for matching
    s.pmos('mtp', C, -720, 'tp', 'gp', 'stp', 'vdd', '1920u', '3.6u', 96)  # long l, the kit's 3 nm length spread

    # conveying pairs with cascodes, pmos body at vdd
    s.pmos('mp1', L, -540, 'dpx', 'bp', 'tp', 'vdd', '48u', '0.45u', 12)
    s.pmos('mp2', R, -540, 'dpz', 'bn', 'tp', 'vdd', '48u', '0.45u', 12, flip=1)
    s.pmos('mcpx', L, -360, 'x', 'vbc2c', 'dpx', 'vdd', '90u', '0.45u', 18)
    s.pmos('mcpz', R, -360, 'z', 'vbc2c', 'dpz', 'vdd', '90u', '0.45u', 18, flip=1)
    s.nmos('mcnx', L, -120, 'x', 'vbc1x', 'dnx', 'vss', '12u', '0.45u', 3)
    s.nmos('mcnz', R, -120, 'z', 'vbc1c', 'dnz', 'vss', '24u', '0.45u', 6, flip=1)
    s.nmos('mn1', L, 60, 'dnx', 'bp', 'tn', 'vss', '12u', '0.45u', 3)
    s.nmos('mn2', R, 60, 'dnz', 'bn', 'tn', 'vss', '12u', '0.45u', 3, flip=1)

    # nmos tail, its rppd degeneration
    s.nmos('mtn', C, 240, 'tn', 'gn', 'stn', 'vss', '1320u', '6u', 66)  # long l also lowers g_ds near the edge
    s.res('rppd', 'rtn', C + 20, 420, 'stn', 'vss', '40u', '180u')  # 1.2 kOhm, large for matching

    # current inputs, 1:4 diodes between the rails
    x = 4 * P
    s.pmos('mdpp', x, -540, 'bp', 'bp', 'rp', 'vdd', '12u', '0.45u', 3)
    s.nmos('mdnp', x, -300, 'bp', 'bp', 'rn', 'vss', '3u', '0.45u', 1)
    s.pmos('mdpn', x + P, -540, 'bn', 'bn', 'rp', 'vdd', '12u', '0.45u', 3, flip=1)
    s.nmos('mdnn', x + P, -300, 'bn', 'bn', 'rn', 'vss', '3u', '0.45u', 1, flip=1)

    # tail reference at half current, one current through both halves
    x = -3 * P
    s.res('rppd', 'rrp', x + 20, -900, 'vdd', 'srp', '20u', '180u')  # half of each tail device
    s.pmos('mrp', x, -720, 'drp', 'gpr', 'srp', 'vdd', '960u', '3.6u', 48)
    s.pmos('mcrp', x, -540, 'gpr', 'vcp', 'drp', 'vdd', '45u', '0.45u', 9)
    s.nmos('mmid', x, -360, 'gpr', 'vbt', 'gnr', 'vss', '34u', '2u', 17)  # 8.5 times mtm, the tail level sets k
    s.nmos('mcrn', x, 60, 'gnr', 'vcn', 'drn', 'vss', '16u', '0.45u', 4)
    s.nmos('mrn', x, 240, 'drn', 'gnr', 'srn', 'vss', '660u', '6u', 33)
    s.res('rppd', 'rrn', x + 20, 420, 'srn', 'vss', '20u', '180u')

    # tail gate filters
    x = -2 * P
    s.res('rhigh', 'rfp', x, -600, 'gpr', 'gp', '0.5u', '170u')
    s.mim('cfp', x + 160, -600, 'vdd', 'gp', '57.7u', '57.7u')
    s.res('rhigh', 'rfn', x, 120, 'gnr', 'gn', '0.5u', '170u')
    s.mim('cfn', x + 160, 120, 'gn', 'vss', '57.7u', '57.7u')


    n = 1700
    s.note('170 uA tails, 0.2 V across 1.2 kOhm rppd', n, -900)
    s.note('wide tails keep v_dsat near 0.13 V', n, -870)
    s.note('pairs at minimum l for f_t', n, -550)
    s.note('pmos body at vdd lifts tp for the z clamp', n, -520)
    s.note('wide cascodes keep z-side room to the clamp point', n, -370)
    s.note('x-side nmos cascode 0.16 V higher for 110 uA at full light', n, -340)
    s.note('k = 4 diodes, g_hf = 4 g_f', n, -300)
    s.note('reference at half the tail current, mmid sets it', -1200, -990)
    s.note('through both reference devices, so the tails match', -1200, -960)
    s.note('cascodes hold each reference at its tail drain voltage', -1200, -930)
    s.note('0.5 MOhm and 5 pF into each tail gate, near 40 kHz', -1200, 700)
    return s


def convey_bias():
    s = Sheet('convey_bias')
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('vb1', 'ipin'), ('vb2', 'ipin'), ('rn', 'opin'), ('rns', 'ipin'),
              ('rp', 'opin'), ('vbc1x', 'opin'), ('vbc1c', 'opin'), ('vbc2c', 'opin'), ('vcl', 'opin'),
              ('vcn', 'opin'), ('vcp', 'opin')], -480, 2600, -380)

    # rn replica, 10 uA into 39 kOhm under a narrow diode
    # mx runs denser than mf1, so rn gains about 90 mV that grows with temperature as the tail v_dsat does.
    # the small mx no longer holds the follower gate at ac ground, so cx does.
    s.pmos('mpx', 0, -180, 'vrx', 'vb2', 'vdd', 'vdd', '10u', '1u', 1)
    s.nmos('mx', 0, 0, 'vrx', 'vrx', 'rxs', 'vss', '3u', '1u', 1)
    s.mim('cx', -160, 0, 'vrx', 'vss', '5.8u', '5.8u')
    s.res('rppd', 'rx', 20, 180, 'rxs', 'vss', '1u', '150u')

    # rn flipped follower
    x = P
    s.pmos('mib', x, -180, 'fa', 'vb2', 'vdd', 'vdd', '10u', '1u', 1)
    s.nmos('mf1', x, 0, 'fa', 'vrx', 'rns', 'vss', '10u', '1u', 2)
    s.nmos('mf2', 2 * P, 180, 'rn', 'fa', 'vss', 'vss', '20u', '0.5u', 4)

    # rp current: 40 uA for the diodes, 10 uA each for vbc2c and vcp
    x = 3 * P
    s.pmos('mrp', x, -180, 'rp', 'vb2', 'vdd', 'vdd', '60u', '1u', 6)

    # nmos cascode gates, 0.35 V above rn, x side 0.16 V higher
    x = 4 * P
    s.pmos('mpc1', x, -360, 'vbc1x', 'vb2', 'vdd', 'vdd', '10u', '1u', 1)
    s.res('rppd', 'rc1x', x + 20, -180, 'vbc1x', 'vbc1c', '1u', '61u')
    s.nmos('mc1', x, 0, 'vbc1c', 'vbc1c', 'c1s', 'vss', '4u', '0.45u', 1)
    s.res('rppd', 'rc1', x + 20, 180, 'c1s', 'rn', '1u', '136u')

    # pmos cascode gate 0.4 V below rp, clamp gate 90 mV under it
    # mc2 runs at half the density of the z-side cascode, so vbc2c rises with temperature and lifts the
    # cascode edge at the hot corner, where the clamp needs it.
    x = 5 * P
    s.res('rppd', 'rc2', x + 20, -180, 'rp', 'c2s', '1u', '154u')
    s.pmos('mc2', x, 0, 'vbc2c', 'vbc2c', 'c2s', 'vdd', '30u', '0.45u', 6)
    s.res('rppd', 'rcl', x + 20, 180, 'vbc2c', 'vcl', '1u', '33u')
    s.nmos('mnc2', x, 360, 'vcl', 'vb1', 'vss', 'vss', '4u', '1u', 1)

    # reference cascode gates, tn and tp replicas
    x = 6 * P
    s.pmos('mpcn', x, -180, 'vcn', 'vb2', 'vdd', 'vdd', '10u', '1u', 1)
    s.nmos('mcn', x, 0, 'vcn', 'vcn', 'rn', 'vss', '2u', '0.45u', 1)
    x = 7 * P
    s.pmos('mcp', x, -180, 'vcp', 'vcp', 'rp', 'vdd', '5u', '0.45u', 1)
    s.nmos('mncp', x, 0, 'vcp', 'vb1', 'vss', 'vss', '4u', '1u', 1)

    for i, net in enumerate(['rn', 'rp', 'fa']):
        s.wirecap(f'cw{i + 1}', -440 + 120 * i, 480, net, 'vss', '10f')

    y = 560
    s.note('rn replica puts tn near the nmos tail drop, its v_dsat and 0.09 V', -20, y)
    s.note('flipped follower holds rn low-impedance', P - 20, y + 30)
    s.note('rns senses rn at the conveyor, joined in ccii_core', P - 20, y + 60)
    s.note('diode stack current, rp floats one diode pair above rn', 3 * P - 20, y + 90)
    s.note('conveyor pair v_ds set by the 40 kOhm drops', 4 * P - 20, y + 120)
    s.note('vcn and vcp hold the reference drains at tn and tp', 6 * P - 20, y + 150)
    return s


def bias():
    s = Sheet('bias')
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('iref', 'iopin'), ('y', 'ipin'), ('vb2', 'opin'),
              ('vbc1', 'opin'), ('vbc2', 'opin'), ('vbfn', 'opin'), ('vbfp', 'opin'), ('vbfg', 'ipin'),
              ('vbt', 'opin'), ('vbdac', 'opin')], -480, 4400, -380)

    # reference
    s.nmos('mref', 0, 0, 'iref', 'iref', 'vss', 'vss', '4u', '1u', 1)
    s.pmos('mpref', P, -180, 'vb2', 'vb2', 'vdd', 'vdd', '10u', '1u', 1)
    s.nmos('mnp', P, 0, 'vb2', 'iref', 'vss', 'vss', '3.5u', '1u', 1)

    # vbc1 from a replica of the fcs_gain nmos source, 0.3 V above it
    x = 2 * P
    s.pmos('mpc1', x, -360, 'vbc1', 'vb2', 'vdd', 'vdd', '5u', '1u', 1)
    s.nmos('mc1', x, -180, 'vbc1', 'vbc1', 'c1', 'vss', '5u', '0.5u', 1)
    s.res('rppd', 'rc1', x + 20, 0, 'c1', 'ny', '1u', '230u')
    s.nmos('mny', x + P, -180, 'vdd', 'y', 'ny', 'vss', '10u', '0.5u', 1)
    s.nmos('msy', x + P // 2, 180, 'ny', 'iref', 'vss', 'vss', '4u', '1u', 1)

    # vbc2 from a replica of the fcs_gain pmos source, 0.3 V below it
    x = 4 * P
    s.pmos('mpc2', x, -540, 'py2', 'vb2', 'vdd', 'vdd', '14u', '1u', 1)
    s.res('rppd', 'rpy', x + 20, -360, 'py2', 'py', '1u', '38u')
    s.pmos('mpy', x, -180, 'vss', 'y', 'py', 'py2', '10u', '0.5u', 1)
    s.res('rppd', 'rc2', x + 180, -180, 'py', 'c2', '1u', '162u')
    s.pmos('mc2', x + P, 0, 'vbc2', 'vbc2', 'c2', 'vdd', '10u', '0.5u', 1)
    s.nmos('mnc2', x + P, 180, 'vbc2', 'iref', 'vss', 'vss', '2.8u', '1u', 1)

    # constant-gm cell
    x = 6 * P
    s.pmos('mg3', x, -180, 'vbfp', 'vbfp', 'vdd', 'vdd', '10u', '4u', 1)  # long mirror, its error moves the cell
    s.nmos('mg2', x, 0, 'vbfp', 'cgn', 'cgr', 'vss', '288u', '2.7u', 48)
    s.res('rppd', 'rg', x + 20, 180, 'cgr', 'vss', '2u', '43.6u')  # 2u wide, a 1u line spreads 0.45 %
    x = 7 * P
    s.pmos('mg4', x, -180, 'cgn', 'vbfg', 'vdd', 'vdd', '10u', '4u', 1)
    s.nmos('mg1', x, 0, 'cgn', 'cgn', 'vss', 'vss', '72u', '2.7u', 12)  # little drop across rg, so area
    x = 8 * P
    s.pmos('mg5', x, -180, 'vbfn', 'vbfp', 'vdd', 'vdd', '10u', '4u', 1)
    s.nmos('mgn', x, 0, 'vbfn', 'vbfn', 'vss', 'vss', '8u', '8u', 1)  # long l, sets the fast nmos tail against mtp

    # start-up: mss mirrors one finger of mg1; while the cell is off, mst pulls st high and msu pulls
    # vbfp down; once the cell runs, mss sinks about 1 uA against 0.2 uA and holds msu off
    x = 11 * P
    s.pmos('mst', x, -180, 'st', 'vb2', 'vdd', 'vdd', '1u', '4u', 1)
    s.nmos('mss', x, 0, 'st', 'cgn', 'vss', 'vss', '6u', '2.7u', 1)
    s.nmos('msu', x + P, 0, 'vbfp', 'st', 'vss', 'vss', '1u', '1u', 1)

    # conveyor reference current
    x = 9 * P
    s.pmos('mpt', x, -180, 'vbt', 'vb2', 'vdd', 'vdd', '10u', '1u', 1)
    s.nmos('mtm', x, 0, 'vbt', 'vbt', 'tr', 'vss', '4u', '2u', 2)
    s.nmos('mtr', x, 180, 'tr', 'tr', 'trs', 'vss', '78u', '6u', 4)  # mrn over 8.5
    s.res('rppd', 'rtr', x + 20, 360, 'trs', 'vss', '2u', '153u')

    # dac reference
    x = 10 * P
    s.pmos('mpd', x, -180, 'vbdac', 'vbdac', 'vdd', 'vdd', '32u', '8u', 32)
    s.nmos('mnd', x, 0, 'vbdac', 'iref', 'vss', 'vss', '1u', '2.85u', 1)

    y = 500
    s.note('10 uA iref diode', -20, y)
    s.note('iref is vb1', -20, y + 30)
    s.note('vb2 pmos reference', P - 20, y)
    s.note('mny copies mn1 of fcs_gain at 5 uA, rc1 adds 0.3 V', 2 * P - 20, y + 60)
    s.note('mpy copies mp1 at 7 uA, rc2 drops 0.3 V', 4 * P - 20, y + 90)
    s.note('beta multiplier, k = 4, gm of mg1 near 1/r', 6 * P - 20, y)
    s.note('vbfg is joined to vbfp in ccii_core, apart for the loop probe', 6 * P - 20, y + 30)
    s.note('no zero-current state: msu pulls vbfp down until mss carries the cell current', 11 * P - 20, y)
    s.note('a gate on iref alone left the cell off at ss_cold, where leakage lifts cgn', 11 * P - 20, y + 30)
    s.note('vbfn for the fcs_fast nmos tail', 8 * P - 20, y + 150)
    s.note('1:8.5 replica of the conveyor reference stack', 9 * P - 20, y + 180)
    s.note('vbdac reference for trimdac, 31 nA units', 10 * P - 20, y)
    return s


def trimdac():
    s = Sheet('trimdac')
    bits = [5, 4, 3, 2, 1, 0]
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('sp', 'opin'), ('sn', 'opin'), ('vbdac', 'ipin')]
          + [(f'trim{b}', 'ipin') for b in bits], -480, 2800, -700, -80)

    # complements
    for i, b in enumerate(bits):
        x = i * P
        s.pmos(f'mi{b}p', x, -620, f't{b}b', f'trim{b}', 'vdd', 'vdd', '1.2u', '0.45u', 1)
        s.nmos(f'mi{b}n', x, -440, f't{b}b', f'trim{b}', 'vss', 'vss', '0.6u', '0.45u', 1)
        s.stack(f'mi{b}p', f'mi{b}n')

    # binary cells and steering
    pitch = 640
    for i, b in enumerate(bits + ['f']):
        x = (i % 4) * pitch
        y = -120 if i < 4 else 520
        units = 2 ** b if b != 'f' else 1
        s.pmos(f'c{b}', x + 180, y, f'c{b}', 'vbdac', 'vdd', 'vdd', f'{units}u', '8u', units)
        if b == 'f':
            s.pmos('sf', x + 180, y + 240, 'sp', 'vss', 'cf', 'vdd', '1u', '0.45u', 1)
            s.stack('cf', 'sf')
            continue
        s.pmos(f's{b}p', x, y + 240, 'sp', f'trim{b}', f'c{b}', 'vdd', '1u', '0.45u', 1)
        s.pmos(f's{b}n', x + 400, y + 240, 'sn', f't{b}b', f'c{b}', 'vdd', '1u', '0.45u', 1, flip=1)
        s.tee(y + 120, [(f'c{b}', 'd'), (f's{b}p', 's'), (f's{b}n', 's')])

    # constant total returned
    x = 4 * pitch
    s.pmos('rr', x, 520, 'rr', 'vbdac', 'vdd', 'vdd', '32u', '8u', 32)
    s.nmos('rd', x, 760, 'rr', 'rr', 'vss', 'vss', '2u', '8u', 1)
    s.stack('rr', 'rd')
    s.nmos('rsp', x + P, 760, 'sp', 'rr', 'vss', 'vss', '2u', '8u', 1)
    s.nmos('rsn', x + 2 * P, 760, 'sn', 'rr', 'vss', 'vss', '2u', '8u', 1)

    s.note('inverters make the complements', -20, -740)
    s.note('1u x 8u pmos units, ng = units', 0, -260)
    s.note('about 55 nA per unit', 0, -230)
    s.note('trim high steers the cell to sn', 0, 200)
    s.note('one fixed unit to sp', 2 * pitch, 880)
    s.note('code 32 gives no correction', 2 * pitch, 910)
    s.note('64 units returned by two 32-unit sinks', x - 20, 880)
    return s


def zclamp():
    s = Sheet('zclamp')
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('z', 'iopin'), ('vcl', 'ipin')], -480, 800, -120)
    s.pmos('mcs', 0, -60, 'cg', 'vcl', 'z', 'vdd', '2u', '0.45u', 1)
    s.res('rhigh', 'rcg', 20, 180, 'cg', 'vss', '0.5u', '2208u')
    s.nmos('mcl', 2 * P, 0, 'z', 'cg', 'vss', 'vss', '20u', '0.45u', 4)
    s.note('sense device has the z-side cascode body and a gate 90 mV under it', -20, 300)
    s.note('6 MOhm keeps mcl off until the sense current nears 0.1 uA', -20, 330)
    s.note('so the clamp goes from 10 nA to 50 uA within about 90 mV at 125 C', -20, 360)
    return s


def integrator():
    s = Sheet('integrator')
    ports(s, [('z', 'iopin'), ('vrst', 'ipin'), ('rst', 'ipin'), ('vss', 'iopin')], -480, 400, -120)
    s.mim('cint', 0, 0, 'z', 'vss', '51.2u', '51.2u')
    s.nmos('mrst', 240, 0, 'z', 'rst', 'vrst', 'vss', '4u', '0.45u', 1)
    s.wirecap('cw1', 520, 0, 'z', 'vss', '30f')
    s.note('3.94 pF cmim, 51.2 um square', -20, 80)
    s.note('nmos reset switch', 220, 80)
    s.note('wire load estimate', 500, 80)
    return s


CELLS = [fcs_gain, fcs_fast, follower_load, fcs_convey, convey_bias, bias, trimdac, zclamp, integrator]

if __name__ == '__main__':
    import os
    os.makedirs(OUT, exist_ok=True)
    for build in CELLS:
        sheet = build()
        sheet.finish()
        with open(os.path.join(OUT, sheet.cell + '.sch'), 'w') as f:
            f.write(sheet.text())
