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
    s.res('rppd', 'rsp1', L + 20, -540, 'tp', 'ps1', '1u', '57u')
    s.res('rppd', 'rsp2', R - 20, -540, 'tp', 'ps2', '1u', '57u')
    s.pmos('mp1', L, -360, 'dp1', 'y', 'ps1', 'tp', '40u', '1u', 4)
    s.pmos('mp2', R, -360, 'dp2', 'x', 'ps2', 'tp', '40u', '1u', 4, flip=1)
    s.pmos('mcp1', L, -180, 'sp', 'vbc2', 'dp1', 'vdd', '20u', '1u', 4)
    s.pmos('mcp2', R, -180, 'sn', 'vbc2', 'dp2', 'vdd', '20u', '1u', 4, flip=1)
    s.nmos('mcn1', L, 60, 'sp', 'vbc1', 'dn1', 'vss', '10u', '1u', 2)
    s.nmos('mcn2', R, 60, 'sn', 'vbc1', 'dn2', 'vss', '10u', '1u', 2, flip=1)
    s.nmos('mn1', L, 240, 'dn1', 'y', 'ns1', 'vss', '40u', '1u', 4)
    s.nmos('mn2', R, 240, 'dn2', 'x', 'ns2', 'vss', '40u', '1u', 4, flip=1)
    s.res('rppd', 'rsn1', L + 20, 420, 'ns1', 'tn', '1u', '57u')
    s.res('rppd', 'rsn2', R - 20, 420, 'ns2', 'tn', '1u', '57u')
    s.nmos('mtn', C, 600, 'tn', 'vb1', 'vss', 'vss', '8u', '1u', 2)
    s.wirecap('cw1', -320, 600, 'tn', 'vss', '5f')
    s.wirecap('cw2', -200, 600, 'tp', 'vss', '5f')
    s.wirecap('cw3', -80, 600, 'sp', 'vss', '10f')
    s.wirecap('cw4', 40, 600, 'sn', 'vss', '10f')

    n = 880
    s.note('28 uA, extra 2x4 uA for follower_load', n, -730)
    s.note('15 kOhm rppd, gm r about 2', n, -550)
    s.note('gm_g follows 1/r, and the dac step with it', n, -520)
    s.note('l=1u, 10 uA each, wide for gm/id', n, -370)
    s.note('cascodes raise r_s', n, -190)
    s.note('20 uA nmos tail', n, 590)
    s.note('wire load estimates', -340, 660)
    return s


def fcs_fast():
    s = Sheet('fcs_fast')
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('y', 'ipin'), ('x', 'ipin'), ('bp', 'opin'), ('bn', 'opin'),
              ('vbfn', 'ipin'), ('vbfp', 'ipin')], -480, 800, -380, -80)
    L, C, R = 0, P, 2 * P
    s.pmos('mtp', C, -360, 'tp', 'vbfp', 'vdd', 'vdd', '60u', '1u', 6)
    s.pmos('mp1', L, -180, 'bp', 'y', 'tp', 'tp', '24u', '0.45u', 6)
    s.pmos('mp2', R, -180, 'bn', 'x', 'tp', 'tp', '24u', '0.45u', 6, flip=1)
    s.nmos('mn1', L, 60, 'bp', 'y', 'tn', 'vss', '18u', '0.45u', 6)
    s.nmos('mn2', R, 60, 'bn', 'x', 'tn', 'vss', '18u', '0.45u', 6, flip=1)
    s.nmos('mtn', C, 240, 'tn', 'vbfn', 'vss', 'vss', '24u', '1u', 6)
    s.tee(-270, [('mtp', 'd'), ('mp1', 's'), ('mp2', 's')])
    s.tee(150, [('mtn', 'd'), ('mn1', 's'), ('mn2', 's')])
    s.stack('mp1', 'mn1')
    s.stack('mp2', 'mn2')
    for i, (net, value) in enumerate([('bp', '10f'), ('bn', '10f'), ('tn', '10f'), ('tp', '10f')]):
        s.wirecap(f'cw{i + 1}', -440 + 120 * i, 240, net, 'vss', value)

    n = 880
    s.note('60 uA tails on the constant-gm lines', n, -370)
    s.note('nmos at the density of the constant-gm device', n, -190)
    s.note('so g_f follows 1/r', n, -160)
    s.note('wire load estimates', -460, 300)
    return s


def follower_load():
    s = Sheet('follower_load')
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('sp', 'ipin'), ('sn', 'ipin'), ('bp', 'opin'), ('bn', 'opin'),
              ('vb1', 'ipin'), ('vb2', 'ipin')], -480, 1400, -560, 40)
    L, C, R = 0, P, 2 * P

    # level shift
    s.nmos('msp', L, -540, 'vdd', 'sp', 'ap', 'vss', '10u', '1u', 2)
    s.nmos('mip', L, -360, 'ap', 'vb1', 'vss', 'vss', '2u', '1u', 1)
    s.nmos('msn', R, -540, 'vdd', 'sn', 'an', 'vss', '10u', '1u', 2, flip=1)
    s.nmos('min', R, -360, 'an', 'vb1', 'vss', 'vss', '2u', '1u', 1, flip=1)
    s.stack('msp', 'mip')
    s.stack('msn', 'min')

    # common-mode load halves
    y = -120
    s.nmos('ma1', L, y, 'sp', 'ap', 'vss', 'vss', '4u', '4u', 1)
    s.nmos('ma2', C, y, 'sp', 'an', 'vss', 'vss', '4u', '4u', 1)
    s.nmos('mb1', R, y, 'sn', 'ap', 'vss', 'vss', '4u', '4u', 1)
    s.nmos('mb2', 3 * P, y, 'sn', 'an', 'vss', 'vss', '4u', '4u', 1)

    # m_l pair
    s.nmos('mlp', L, 120, 'bn', 'sp', 'lp', 'vss', '20u', '0.5u', 4)
    s.res('rppd', 'rdp', L + 20, 300, 'lp', 'lt', '1u', '17u')
    s.nmos('mln', R, 120, 'bp', 'sn', 'ln', 'vss', '20u', '0.5u', 4, flip=1)
    s.res('rppd', 'rdn', R - 20, 300, 'ln', 'lt', '1u', '17u')
    s.nmos('mlt', C, 480, 'lt', 'vb1', 'vss', 'vss', '24u', '1u', 6)
    s.stack('mlp', 'rdp')
    s.stack('mln', 'rdn')
    s.tee(390, [('mlt', 'd'), ('rdp', 'm'), ('rdn', 'm')])

    # standing current returned
    s.pmos('mrp', 3 * P, 300, 'bp', 'vb2', 'vdd', 'vdd', '30u', '1u', 3)
    s.pmos('mrn', 4 * P, 300, 'bn', 'vb2', 'vdd', 'vdd', '30u', '1u', 3)

    for i, net in enumerate(['sp', 'sn', 'ap', 'an']):
        s.wirecap(f'cw{i + 1}', -440 + 120 * i, 480, net, 'vss', '10f' if i < 2 else '5f')

    n = 1560
    s.note('followers shift sp/sn down one v_gs', n, -550)
    s.note('split cm loads, 1/gm in common mode', n, -130)
    s.note('half on each shifted side, no differential load', n, -100)
    s.note('m_l pair, 4.4 kOhm rppd, gm r about 2', n, 110)
    s.note('gm_l follows 1/r, f_z near 22 MHz', n, 140)
    s.note('30 uA each, returns the m_l standing current', n, 290)
    s.note('so only signal reaches the conveyor loads', n, 320)
    s.note('60 uA tail, on at 50 uA photocurrent', n, 470)
    s.note('wire load estimates', -460, 540)
    return s


def fcs_convey():
    s = Sheet('fcs_convey')
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('bp', 'ipin'), ('bn', 'ipin'), ('x', 'iopin'), ('z', 'opin'),
              ('rn', 'iopin'), ('rp', 'iopin'), ('vbc1c', 'ipin'), ('vbc2c', 'ipin'), ('vbt', 'ipin')],
          -1280, 800, -560, -80)
    L, C, R = 0, P, 2 * P

    # pmos tail, its rppd degeneration
    s.res('rppd', 'rtp', C + 20, -900, 'vdd', 'stp', '20u', '90u')
    s.pmos('mtp', C, -720, 'tp', 'gp', 'stp', 'vdd', '960u', '1.8u', 48)

    # conveying pairs with cascodes, pmos body at vdd
    s.pmos('mp1', L, -540, 'dpx', 'bp', 'tp', 'vdd', '45u', '0.45u', 9)
    s.pmos('mp2', R, -540, 'dpz', 'bn', 'tp', 'vdd', '45u', '0.45u', 9, flip=1)
    s.pmos('mcpx', L, -360, 'x', 'vbc2c', 'dpx', 'vdd', '45u', '0.45u', 9)
    s.pmos('mcpz', R, -360, 'z', 'vbc2c', 'dpz', 'vdd', '45u', '0.45u', 9, flip=1)
    s.nmos('mcnx', L, -120, 'x', 'vbc1c', 'dnx', 'vss', '12u', '0.45u', 3)
    s.nmos('mcnz', R, -120, 'z', 'vbc1c', 'dnz', 'vss', '12u', '0.45u', 3, flip=1)
    s.nmos('mn1', L, 60, 'dnx', 'bp', 'tn', 'vss', '12u', '0.45u', 3)
    s.nmos('mn2', R, 60, 'dnz', 'bn', 'tn', 'vss', '12u', '0.45u', 3, flip=1)

    # nmos tail, its rppd degeneration
    s.nmos('mtn', C, 240, 'tn', 'gn', 'stn', 'vss', '880u', '4u', 44)
    s.res('rppd', 'rtn', C + 20, 420, 'stn', 'vss', '20u', '90u')

    # current inputs, 1:3 diodes between the rails
    x = 4 * P
    s.pmos('mdpp', x, -540, 'bp', 'bp', 'rp', 'vdd', '15u', '0.45u', 3)
    s.nmos('mdnp', x, -300, 'bp', 'bp', 'rn', 'vss', '4u', '0.45u', 1)
    s.pmos('mdpn', x + P, -540, 'bn', 'bn', 'rp', 'vdd', '15u', '0.45u', 3, flip=1)
    s.nmos('mdnn', x + P, -300, 'bn', 'bn', 'rn', 'vss', '4u', '0.45u', 1, flip=1)

    # tail reference, one current through both halves
    x = -3 * P
    s.res('rppd', 'rrp', x + 20, -900, 'vdd', 'srp', '20u', '90u')
    s.pmos('mrp', x, -720, 'gpr', 'gpr', 'srp', 'vdd', '960u', '1.8u', 48)
    s.nmos('mmid', x, -360, 'gpr', 'vbt', 'gnr', 'vss', '34u', '1u', 17)
    s.nmos('mrn', x, 240, 'gnr', 'gnr', 'srn', 'vss', '880u', '4u', 44)
    s.res('rppd', 'rrn', x + 20, 420, 'srn', 'vss', '20u', '90u')

    # tail gate filters, the tails' own gate capacitance
    x = -2 * P
    s.res('rhigh', 'rfp', x, -600, 'gpr', 'gp', '0.5u', '170u')
    s.res('rhigh', 'rfn', x, 120, 'gnr', 'gn', '0.5u', '170u')

    for i, (net, value) in enumerate([('bp', '15f'), ('bn', '15f'), ('x', '20f'), ('z', '20f'),
                                      ('tn', '10f'), ('tp', '10f')]):
        s.wirecap(f'cw{i + 1}', -40 + 120 * i, 600, net, 'vss', value)

    n = 1700
    s.note('170 uA tails, 0.2 V across 1.2 kOhm rppd', n, -900)
    s.note('wide tails keep v_dsat near 0.13 V', n, -870)
    s.note('pairs at minimum l for f_t', n, -550)
    s.note('pmos body at vdd lifts tp for the z clamp', n, -520)
    s.note('cascodes hold r_z', n, -370)
    s.note('k = 3 diodes, g_hf = 3 g_f', n, -300)
    s.note('reference stack: mmid sets one current', -1200, -960)
    s.note('through both reference devices, so the tails match', -1200, -930)
    s.note('about 0.5 MOhm into the tail gate, corner near 20 kHz', -1200, 700)
    s.note('wire load estimates', -60, 660)
    return s


def convey_bias():
    s = Sheet('convey_bias')
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('vb1', 'ipin'), ('vb2', 'ipin'), ('rn', 'opin'), ('rp', 'opin'),
              ('vbc1c', 'opin'), ('vbc2c', 'opin')], -480, 2000, -380)

    # rn replica, 10 uA into 45 kOhm
    s.pmos('mpx', 0, -180, 'vrx', 'vb2', 'vdd', 'vdd', '10u', '1u', 1)
    s.nmos('mx', 0, 0, 'vrx', 'vrx', 'rxs', 'vss', '10u', '1u', 2)
    s.res('rppd', 'rx', 20, 180, 'rxs', 'vss', '1u', '173u')

    # rn flipped follower
    x = P
    s.pmos('mib', x, -180, 'fa', 'vb2', 'vdd', 'vdd', '10u', '1u', 1)
    s.nmos('mf1', x, 0, 'fa', 'vrx', 'rn', 'vss', '10u', '1u', 2)
    s.nmos('mf2', 2 * P, 180, 'rn', 'fa', 'vss', 'vss', '20u', '0.5u', 4)

    # rp current, 60 uA for the diodes and 10 uA for vbc2c
    x = 3 * P
    s.pmos('mrp', x, -180, 'rp', 'vb2', 'vdd', 'vdd', '70u', '1u', 7)

    # nmos cascode gate, 0.3 V above rn
    x = 4 * P
    s.pmos('mpc1', x, -180, 'vbc1c', 'vb2', 'vdd', 'vdd', '10u', '1u', 1)
    s.nmos('mc1', x, 0, 'vbc1c', 'vbc1c', 'c1s', 'vss', '4u', '0.45u', 1)
    s.res('rppd', 'rc1', x + 20, 180, 'c1s', 'rn', '1u', '115u')

    # pmos cascode gate, 0.3 V below rp
    x = 5 * P
    s.res('rppd', 'rc2', x + 20, -180, 'rp', 'c2s', '1u', '115u')
    s.pmos('mc2', x, 0, 'vbc2c', 'vbc2c', 'c2s', 'vdd', '15u', '0.45u', 3)
    s.nmos('mnc2', x, 180, 'vbc2c', 'vb1', 'vss', 'vss', '4u', '1u', 1)

    for i, net in enumerate(['rn', 'rp', 'fa']):
        s.wirecap(f'cw{i + 1}', -440 + 120 * i, 360, net, 'vss', '10f')

    y = 300
    s.note('rn replica sets 0.45 V, the nmos tail drop and its v_dsat', -20, y + 100)
    s.note('flipped follower holds rn low-impedance', P - 20, y + 130)
    s.note('diode stack current, rp floats one diode pair above rn', 3 * P - 20, y + 160)
    s.note('conveyor pair v_ds set by the 30 kOhm drops', 4 * P - 20, y + 190)
    return s


def bias():
    s = Sheet('bias')
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('iref', 'iopin'), ('vb2', 'opin'), ('vbc1', 'opin'),
              ('vbc2', 'opin'), ('vbfn', 'opin'), ('vbfp', 'opin'), ('vbt', 'opin'), ('vbdac', 'opin')],
          -480, 3000, -380)

    # reference
    s.nmos('mref', 0, 0, 'iref', 'iref', 'vss', 'vss', '4u', '1u', 1)
    s.pmos('mpref', P, -180, 'vb2', 'vb2', 'vdd', 'vdd', '10u', '1u', 1)
    s.nmos('mnp', P, 0, 'vb2', 'iref', 'vss', 'vss', '4u', '1u', 1)

    # vbc1
    x = 2 * P
    s.pmos('mpc1', x, -180, 'vbc1', 'vb2', 'vdd', 'vdd', '5u', '1u', 1)
    s.nmos('mc1', x, 0, 'vbc1', 'vbc1', 'c1', 'vss', '1u', '0.45u', 1)
    s.res('rhigh', 'rc1', x + 20, 180, 'c1', 'vss', '0.5u', '53u')

    # vbc2
    x = 3 * P
    s.pmos('mpc2', x, -180, 'vbc2', 'vb2', 'vdd', 'vdd', '10u', '1u', 1)
    s.nmos('mc2', x, 0, 'vbc2', 'vbc2', 'c2', 'vss', '1u', '0.45u', 1)
    s.res('rhigh', 'rc2', x + 20, 180, 'c2', 'vss', '0.5u', '15u')

    # constant-gm cell
    x = 4 * P
    s.pmos('mg3', x, -180, 'vbfp', 'vbfp', 'vdd', 'vdd', '10u', '1u', 1)
    s.nmos('mg2', x, 0, 'vbfp', 'cgn', 'cgr', 'vss', '24u', '0.45u', 8)
    s.res('rppd', 'rg', x + 20, 180, 'cgr', 'vss', '1u', '23.5u')
    x = 5 * P
    s.pmos('mg4', x, -180, 'cgn', 'vbfp', 'vdd', 'vdd', '10u', '1u', 1)
    s.nmos('mg1', x, 0, 'cgn', 'cgn', 'vss', 'vss', '6u', '0.45u', 2)
    s.nmos('msu', x, 180, 'vbfp', 'iref', 'cgn', 'vss', '1u', '4u', 1)
    x = 6 * P
    s.pmos('mg5', x, -180, 'vbfn', 'vbfp', 'vdd', 'vdd', '10u', '1u', 1)
    s.nmos('mgn', x, 0, 'vbfn', 'vbfn', 'vss', 'vss', '4u', '1u', 1)

    # conveyor reference current
    x = 7 * P
    s.pmos('mpt', x, -180, 'vbt', 'vb2', 'vdd', 'vdd', '10u', '1u', 1)
    s.nmos('mtm', x, 0, 'vbt', 'vbt', 'tr', 'vss', '2u', '1u', 1)
    s.nmos('mtr', x, 180, 'tr', 'tr', 'trs', 'vss', '52u', '4u', 4)
    s.res('rppd', 'rtr', x + 20, 360, 'trs', 'vss', '2u', '153u')

    # dac reference
    x = 8 * P
    s.pmos('mpd', x, -180, 'vbdac', 'vbdac', 'vdd', 'vdd', '32u', '8u', 32)
    s.nmos('mnd', x, 0, 'vbdac', 'iref', 'vss', 'vss', '1u', '2.9u', 1)

    y = 500
    s.note('10 uA iref diode', -20, y)
    s.note('iref is vb1', -20, y + 30)
    s.note('vb2 pmos reference', P - 20, y)
    s.note('vbc1 nmos cascode gate', 2 * P - 20, y)
    s.note('vbc2 pmos cascode gate', 3 * P - 20, y)
    s.note('beta multiplier, k = 4, gm of mg1 near 1/r', 4 * P - 20, y)
    s.note('msu starts it from iref, off once cgn is up', 5 * P - 20, y + 30)
    s.note('vbfn for the fcs_fast nmos tail', 6 * P - 20, y + 60)
    s.note('1:17 replica of the conveyor reference stack', 7 * P - 20, y + 90)
    s.note('vbdac reference for trimdac', 8 * P - 20, y)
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
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('z', 'iopin'), ('vbc2c', 'ipin')], -480, 800, -120)
    s.pmos('mcs', 0, -60, 'cg', 'vbc2c', 'z', 'vdd', '10u', '0.45u', 2)
    s.res('rhigh', 'rcg', 20, 180, 'cg', 'vss', '0.5u', '184u')
    s.nmos('mcl', 2 * P, 0, 'z', 'cg', 'vss', 'vss', '20u', '0.45u', 4)
    s.note('sense device shares the z-side cascode gate and body', -20, 300)
    s.note('so it turns on just below the cascode edge', -20, 330)
    s.note('0.5 MOhm keeps mcl off until the sense current is up', -20, 360)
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
