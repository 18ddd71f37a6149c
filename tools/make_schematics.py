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
              ('vb1', 'ipin'), ('vb2', 'ipin'), ('vbc1', 'ipin'), ('vbc2', 'ipin')], -480, 800, -560, -80)
    L, C, R = 0, P, 2 * P
    s.pmos('mtp', C, -540, 'tp', 'vb2', 'vdd', 'vdd', '28u', '1u', 4)
    s.pmos('mp1', L, -360, 'dp1', 'y', 'tp', 'tp', '20u', '2u', 4)
    s.pmos('mp2', R, -360, 'dp2', 'x', 'tp', 'tp', '20u', '2u', 4, flip=1)
    s.pmos('mcp1', L, -180, 'sp', 'vbc2', 'dp1', 'vdd', '20u', '1u', 4)
    s.pmos('mcp2', R, -180, 'sn', 'vbc2', 'dp2', 'vdd', '20u', '1u', 4, flip=1)
    s.nmos('mcn1', L, 60, 'sp', 'vbc1', 'dn1', 'vss', '10u', '1u', 2)
    s.nmos('mcn2', R, 60, 'sn', 'vbc1', 'dn2', 'vss', '10u', '1u', 2, flip=1)
    s.nmos('mn1', L, 240, 'dn1', 'y', 'tn', 'vss', '10u', '2u', 2)
    s.nmos('mn2', R, 240, 'dn2', 'x', 'tn', 'vss', '10u', '2u', 2, flip=1)
    s.nmos('mtn', C, 420, 'tn', 'vb1', 'vss', 'vss', '8u', '1u', 2)
    s.tee(-450, [('mtp', 'd'), ('mp1', 's'), ('mp2', 's')])
    s.tee(330, [('mtn', 'd'), ('mn1', 's'), ('mn2', 's')])
    s.stack('mp1', 'mcp1', 'mcn1', 'mn1')
    s.stack('mp2', 'mcp2', 'mcn2', 'mn2')
    s.wirecap('cw1', -320, 420, 'tn', 'vss', '5f')
    s.wirecap('cw2', -200, 420, 'tp', 'vss', '5f')

    n = 880
    s.note('28 uA, extra 2x4 uA for follower_load', n, -550)
    s.note('l=2u, 10 uA each, gm and offset', n, -370)
    s.note('cascodes raise r_s to about 10 MOhm', n, -190)
    s.note('slow path integrates above 0.3 MHz', n, -160)
    s.note('20 uA nmos tail', n, 410)
    s.note('wire load estimates', -340, 480)
    return s


def fcs_fast():
    s = Sheet('fcs_fast')
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('y', 'ipin'), ('x', 'ipin'), ('bp', 'opin'), ('bn', 'opin'),
              ('vb1', 'ipin'), ('vb2', 'ipin')], -480, 800, -380, -80)
    L, C, R = 0, P, 2 * P
    s.pmos('mtp', C, -360, 'tp', 'vb2', 'vdd', 'vdd', '250u', '1u', 25)
    s.pmos('mp1', L, -180, 'bp', 'y', 'tp', 'tp', '100u', '0.45u', 20)
    s.pmos('mp2', R, -180, 'bn', 'x', 'tp', 'tp', '100u', '0.45u', 20, flip=1)
    s.nmos('mn1', L, 60, 'bp', 'y', 'tn', 'vss', '40u', '0.45u', 8)
    s.nmos('mn2', R, 60, 'bn', 'x', 'tn', 'vss', '40u', '0.45u', 8, flip=1)
    s.nmos('mtn', C, 240, 'tn', 'vb1', 'vss', 'vss', '100u', '1u', 20)
    s.tee(-270, [('mtp', 'd'), ('mp1', 's'), ('mp2', 's')])
    s.tee(150, [('mtn', 'd'), ('mn1', 's'), ('mn2', 's')])
    s.stack('mp1', 'mn1')
    s.stack('mp2', 'mn2')
    for i, (net, value) in enumerate([('bp', '20f'), ('bn', '20f'), ('tn', '10f'), ('tp', '10f')]):
        s.wirecap(f'cw{i + 1}', -440 + 120 * i, 240, net, 'vss', value)

    n = 880
    s.note('250 uA pmos tail', n, -370)
    s.note('tails l=1u, on the 10 uA bias unit', n, -340)
    s.note('wide, minimum l, gm_f about 3 mS', n, -190)
    s.note('low overdrive', n, -160)
    s.note('250 uA nmos tail', n, 230)
    s.note('wire load estimates', -460, 300)
    return s


def follower_load():
    s = Sheet('follower_load')
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('sp', 'ipin'), ('sn', 'ipin'), ('bp', 'opin'), ('bn', 'opin'),
              ('vb1', 'ipin'), ('vbcm', 'ipin')], -480, 1400, -560, 40)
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
    s.nmos('mlp', L, 120, 'bn', 'sp', 'lp', 'vss', '4u', '1u', 1)
    s.res('rppd', 'rdp', L + 20, 300, 'lp', 'lt', '1u', '10u')
    s.nmos('mln', R, 120, 'bp', 'sn', 'ln', 'vss', '4u', '1u', 1, flip=1)
    s.res('rppd', 'rdn', R - 20, 300, 'ln', 'lt', '1u', '10u')
    s.nmos('mlt', C, 480, 'lt', 'vb1', 'vss', 'vss', '24u', '1u', 6)
    s.stack('mlp', 'rdp')
    s.stack('mln', 'rdn')
    s.tee(390, [('mlt', 'd'), ('rdp', 'm'), ('rdn', 'm')])

    # fast-path loads
    s.res('rppd', 'rbp', 3 * P + 20, 300, 'bp', 'vbcm', '1u', '7.4u')
    s.res('rppd', 'rbn', 3 * P + 180, 300, 'bn', 'vbcm', '1u', '7.4u')

    for i, net in enumerate(['sp', 'sn', 'ap', 'an']):
        s.wirecap(f'cw{i + 1}', -440 + 120 * i, 480, net, 'vss', '10f' if i < 2 else '5f')

    n = 1560
    s.note('followers shift sp/sn down one v_gs', n, -550)
    s.note('keeps sp/sn near 1.7 V', n, -520)
    s.note('split cm loads, 1/gm in common mode', n, -130)
    s.note('half on each shifted side, no differential load', n, -100)
    s.note('m_l pair, rppd degeneration sets gm_l', n, 110)
    s.note('f_z near 25 MHz', n, 140)
    s.note('r_b about 2 kOhm sets a_f', n, 290)
    s.note('returns bp/bn to vbcm', n, 320)
    s.note('60 uA tail, on at 50 uA photocurrent', n, 470)
    s.note('wire load estimates', -460, 540)
    return s


def fcs_convey():
    s = Sheet('fcs_convey')
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('bp', 'ipin'), ('bn', 'ipin'), ('x', 'iopin'), ('z', 'opin'),
              ('vbnz', 'ipin'), ('vb2', 'ipin'), ('vbc1', 'ipin'), ('vbc2', 'ipin')], -880, 800, -560, -80)
    L, C, R = 0, P, 2 * P
    s.pmos('mtp', C, -540, 'tp', 'gp', 'vdd', 'vdd', '320u', '2u', 32)
    s.pmos('mp1', L, -360, 'dpx', 'bp', 'tp', 'tp', '40u', '0.45u', 8)
    s.pmos('mp2', R, -360, 'dpz', 'bn', 'tp', 'tp', '40u', '0.45u', 8, flip=1)
    s.pmos('mcpx', L, -180, 'x', 'vbc2', 'dpx', 'vdd', '40u', '0.45u', 8)
    s.pmos('mcpz', R, -180, 'z', 'vbc2', 'dpz', 'vdd', '40u', '0.45u', 8, flip=1)
    s.nmos('mcnx', L, 60, 'x', 'vbc1', 'dnx', 'vss', '16u', '0.45u', 4)
    s.nmos('mcnz', R, 60, 'z', 'vbc1', 'dnz', 'vss', '16u', '0.45u', 4, flip=1)
    s.nmos('mn1', L, 240, 'dnx', 'bp', 'tn', 'vss', '16u', '0.45u', 4)
    s.nmos('mn2', R, 240, 'dnz', 'bn', 'tn', 'vss', '16u', '0.45u', 4, flip=1)
    s.nmos('mtn', C, 420, 'tn', 'gn', 'vss', 'vss', '128u', '2u', 16)
    s.tee(-450, [('mtp', 'd'), ('mp1', 's'), ('mp2', 's')])
    s.tee(330, [('mtn', 'd'), ('mn1', 's'), ('mn2', 's')])
    s.stack('mp1', 'mcpx', 'mcnx', 'mn1')
    s.stack('mp2', 'mcpz', 'mcnz', 'mn2')

    # tail gate filters
    f = -400
    s.res('rhigh', 'rfp', f, -600, 'vb2', 'gp', '0.5u', '340u')
    s.mim('cfp', f, -420, 'gp', 'vdd', '57.7u', '57.7u')
    s.stack('rfp', 'cfp')
    s.res('rhigh', 'rfn', f, 300, 'vbnz', 'gn', '0.5u', '340u')
    s.mim('cfn', f, 480, 'gn', 'vss', '57.7u', '57.7u')
    s.stack('rfn', 'cfn')

    for i, (net, value) in enumerate([('bp', '10f'), ('bn', '10f'), ('x', '20f'), ('z', '20f'),
                                      ('tn', '10f'), ('tp', '10f')]):
        s.wirecap(f'cw{i + 1}', -40 + 120 * i, 680, net, 'vss', value)

    n = 880
    s.note('160 uA tails, l=2u for matching and noise', n, -550)
    s.note('pairs at minimum l for f_t', n, -370)
    s.note('cascodes hold r_z', n, -190)
    s.note('1 MOhm and 5 pF, about 30 kHz', f + 120, -660)
    s.note('keeps bias noise off z', f + 120, -630)
    s.note('same filter on the nmos tail', f + 120, 240)
    s.note('wire load estimates', -60, 740)
    return s


def bias():
    s = Sheet('bias')
    ports(s, [('vdd', 'iopin'), ('vss', 'iopin'), ('iref', 'iopin'), ('vb2', 'opin'), ('vbc1', 'opin'),
              ('vbc2', 'opin'), ('vbcm', 'opin'), ('vbnz', 'opin'), ('vbdac', 'opin')], -480, 3000, -380)

    # reference
    s.nmos('mref', 0, 0, 'iref', 'iref', 'vss', 'vss', '4u', '1u', 1)
    s.pmos('mpref', P, -180, 'vb2', 'vb2', 'vdd', 'vdd', '10u', '1u', 1)
    s.nmos('mnp', P, 0, 'vb2', 'iref', 'vss', 'vss', '4u', '1u', 1)
    s.stack('mpref', 'mnp')

    # vbcm
    x = 2 * P
    s.pmos('mpcm', x, -180, 'g', 'vb2', 'vdd', 'vdd', '10u', '1u', 1)
    s.nmos('mr1', x, 0, 'g', 'g', 'n1', 'vss', '2u', '1u', 1)
    s.nmos('mr2', x, 180, 'n1', 'n1', 'n2', 'vss', '2u', '0.45u', 1)
    s.res('rhigh', 'rcm', x + 20, 360, 'n2', 'vss', '0.5u', '15u')
    s.stack('mpcm', 'mr1', 'mr2', 'rcm')
    x = 3 * P
    s.nmos('mf', x, 0, 'vdd', 'g', 'vbcm', 'vss', '20u', '1u', 4)
    s.nmos('mfs', x, 180, 'vbcm', 'iref', 'vss', 'vss', '16u', '1u', 4)
    s.stack('mf', 'mfs')

    # vbc1
    x = 4 * P
    s.pmos('mpc1', x, -180, 'vbc1', 'vb2', 'vdd', 'vdd', '5u', '1u', 1)
    s.nmos('mc1', x, 0, 'vbc1', 'vbc1', 'c1', 'vss', '1u', '0.45u', 1)
    s.res('rhigh', 'rc1', x + 20, 180, 'c1', 'vss', '0.5u', '53u')
    s.stack('mpc1', 'mc1', 'rc1')

    # vbc2
    x = 5 * P
    s.res('rhigh', 'rc2', x + 20, 0, 'vbcm', 'vbc2', '0.5u', '40u')
    s.nmos('msc2', x, 180, 'vbc2', 'iref', 'vss', 'vss', '2u', '1u', 1)
    s.stack('rc2', 'msc2')

    # conveyor tail replica, cascoded like the conveyor
    x = 6 * P
    s.pmos('mtp', x, -180, 'r1', 'vb2', 'vdd', 'vdd', '40u', '2u', 4)
    s.pmos('mpr', x, 0, 'r4', 'vbcm', 'r1', 'r1', '10u', '0.45u', 2)
    s.pmos('mcpr', x, 180, 'rm', 'vbc2', 'r4', 'vdd', '10u', '0.45u', 2)
    s.nmos('mcnr', x, 420, 'rm', 'vbc1', 'r5', 'vss', '4u', '0.45u', 1)
    s.nmos('mnr', x, 600, 'r5', 'vbcm', 'r3', 'vss', '4u', '0.45u', 1)
    s.nmos('mtn', x, 780, 'r3', 'vbnz', 'vss', 'vss', '16u', '2u', 2)
    s.stack('mtp', 'mpr', 'mcpr', 'mcnr', 'mnr', 'mtn')
    x = 7 * P
    s.nmos('mls', x, 0, 'vdd', 'rm', 'vbnz', 'vss', '2u', '1u', 1)
    s.nmos('mlsb', x, 180, 'vbnz', 'iref', 'vss', 'vss', '1u', '1u', 1)
    s.stack('mls', 'mlsb')
    s.mim('crm', x + 20, 420, 'rm', 'vss', '18u', '18u')

    # dac reference
    x = 8 * P
    s.pmos('mpd', x, -180, 'vbdac', 'vbdac', 'vdd', 'vdd', '32u', '8u', 32)
    s.nmos('mnd', x, 0, 'vbdac', 'iref', 'vss', 'vss', '2u', '3.6u', 1)
    s.stack('mpd', 'mnd')

    y = 500
    s.note('10 uA iref diode', -20, y)
    s.note('iref is vb1', -20, y + 30)
    s.note('vb2 pmos reference', P - 20, y)
    s.note('replica stack sets vbcm', 2 * P - 20, y)
    s.note('follower sources m_l tail', 3 * P - 20, y)
    s.note('vbc1 nmos cascode gate', 4 * P - 20, y)
    s.note('vbc2 pmos cascode gate', 5 * P - 20, y)
    s.note('rhigh drop below vbcm', 5 * P - 20, y + 30)
    s.note('1:8 conveyor tail replica, same fingers', 6 * P - 20, 940)
    s.note('drains held by cascodes as in the conveyor', 6 * P - 20, 970)
    s.note('shift rm down one v_gs to the tail gate', 7 * P - 20, 600)
    s.note('0.5 pF sets the replica loop pole', 7 * P - 20, 630)
    s.note('at equal drain voltages', 6 * P - 20, y + 60)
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


CELLS = [fcs_gain, fcs_fast, follower_load, fcs_convey, bias, trimdac, integrator]

if __name__ == '__main__':
    import os
    os.makedirs(OUT, exist_ok=True)
    for build in CELLS:
        sheet = build()
        sheet.finish()
        with open(os.path.join(OUT, sheet.cell + '.sch'), 'w') as f:
            f.write(sheet.text())
