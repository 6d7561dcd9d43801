# ==============================================================================
#  spora_cp.py              charge pump device table
# ==============================================================================

from group_sheet import Sheet
from sheet import output_path, write

CELL = 'spora_cp'
P, N = 'sg13_lv_pmos', 'sg13_lv_nmos'


def table():
    g = []
    cur = []
    def sec(title):
        nonlocal cur
        cur = []
        g.append((title, cur))
    def m(name, typ, dr, gt, s, wf, l, ng, note):
        cur.append(dict(kind='mos', name=name, model=typ, d=dr, g=gt, s=s, b='vdd' if typ == P else 'vss',
                        w=round(wf*ng, 4), l=l, ng=ng, note=note))
    def r(name, a, b, w, l, note):
        cur.append(dict(kind='res', name=name, a=a, b=b, w=w, l=l, note=note))
    def c(name, a, b, w, l, note):
        cur.append(dict(kind='cap', name=name, a=a, b=b, w=w, l=l, note=note))
    def cw(name, a, val, note):
        cur.append(dict(kind='cpara', name=name, a=a, b='vss', c=val, note=note))

    sec('reference and cascode bias')
    m('MPR', P, 'ibias', 'ibias', 'vdd', 8, 8, 20, 'W/L 160/8: 20 fingers of 0.5 uA, ib_cp diode')
    m('MPC1', P, 'xm', 'ibias', 'vdd', 8, 8, 20, '160/8: 10 uA into the M family sink reference')
    m('MPC3', P, 'vnc', 'ibias', 'vdd', 8, 8, 8, '64/8: 4 uA for the vnc stack')
    m('MNBC', N, 'vnc', 'vnc', 'nq', 5, 1, 2, '10/1: same density as the sink cascodes')
    r('RN', 'nq', 'vss', 0.5, 86, '0.5/86: 44 kOhm, sets the sink drains near 0.18 V')
    m('MCN', N, 'vss', 'vnc', 'vss', 10, 10, 2, '200 um2 gate: 3 pF decoupling on vnc')
    m('MNRMC', N, 'xm', 'vnc', 'nrm', 5, 1, 5, '25/1: cascode at 2 uA per finger')
    m('MNRM', N, 'nrm', 'xm', 'vss', 1.33, 2, 10, '13.3/2: 10 fingers of 1 uA, M family sink reference')
    m('MNCP', N, 'ncp', 'xm', 'vss', 1.33, 2, 10, '13.3/2: copy of MNRM for the source reference')
    m('MNCPC', N, 'vbpm', 'vnc', 'ncp', 5, 1, 5, '25/1: cascode at 2 uA per finger')
    m('MPRMC', P, 'vbpm', 'vpc', 'prm', 6, 0.5, 5, '30/0.5: cascode at 2 uA per finger')
    m('MPRM', P, 'prm', 'vbpm', 'vdd', 4, 2, 10, '40/2: 10 fingers of 1 uA, M family source reference')
    m('MNPB', N, 'vpc', 'xm', 'vss', 1.33, 2, 4, '5.3/2: 4 uA for the vpc stack')
    m('MPPB', P, 'vpc', 'vpc', 'pq', 6, 0.5, 2, '12/0.5: same density as the source cascodes')
    r('RP', 'vdd', 'pq', 0.5, 86, '0.5/86: 44 kOhm, sets the source drains near vdd - 0.18 V')
    m('MCP', P, 'vdd', 'vpc', 'vdd', 10, 10, 2, '200 um2 gate: decoupling on vpc')

    sec('sub sink reference')
    m('MPN', P, 'pn', 'ibias', 'vdd', 8, 8, 8, '64/8: 4 uA, matched to MPS (512 um2, 0.14 % sigma)')
    m('MPNC', P, 'xn', 'vpc', 'pn', 6, 0.5, 2, '12/0.5: holds MPN at the drain voltage of MPS')
    m('MNRC', N, 'xn', 'grb', 'nrs', 5, 1, 2, '10/1: regulated cascode, copy of MNSC')
    m('MNR', N, 'nrs', 'vbns', 'vss', 14, 20, 8, '112/20: matched to MNS (2240 um2, 0.13 % sigma)')
    m('MNRB', N, 'grb', 'nrs', 'vss', 4, 4, 1, '4/4: booster, copy of MNSB')
    m('MPRB', P, 'grb', 'ibias', 'vdd', 16, 8, 1, '16/8: 1 uA booster load')
    m('MNF', N, 'vdd', 'xn', 'vbns', 4, 1, 1, '4/1: follower, lifts xn one Vgs above vbns')
    m('MNFS', N, 'vbns', 'xm', 'vss', 1.33, 2, 6, '8/2: 6 uA follower bias')
    r('RZ', 'xn', 'xz', 0.5, 80, '0.5/80: 41 kOhm zero against the vbns pole')
    m('MCX', N, 'vss', 'xz', 'vss', 10, 10, 4, '400 um2 gate: 6 pF loop compensation')

    sec('cascode gate enables')
    m('MTN1', N, 'vnc', 'en', 'vnco', 1, 0.13, 1, '1/0.13: static pass')
    m('MTP1', P, 'vnc', 'enb', 'vnco', 1, 0.13, 1, '1/0.13: static pass')
    m('MKN1', N, 'vnco', 'enb', 'vss', 1, 0.13, 1, '1/0.13: sink cascodes off when en = 0')
    m('MTN2', N, 'vpc', 'en', 'vpco', 1, 0.13, 1, '1/0.13: static pass')
    m('MTP2', P, 'vpc', 'enb', 'vpco', 1, 0.13, 1, '1/0.13: static pass')
    m('MKP2', P, 'vpco', 'en', 'vdd', 1, 0.13, 1, '1/0.13: source cascodes off when en = 0')
    m('MIE1', P, 'enb', 'en', 'vdd', 0.5, 0.13, 1, 'minimum inverter, static')
    m('MIE2', N, 'enb', 'en', 'vss', 0.3, 0.13, 1, 'minimum inverter, static')
    m('MIW1', P, 'wideb', 'wide', 'vdd', 0.5, 0.13, 1, 'minimum inverter, static')
    m('MIW2', N, 'wideb', 'wide', 'vss', 0.3, 0.13, 1, 'minimum inverter, static')

    sec('sub pump, 4 uA')
    m('MPS', P, 'psm', 'ibias', 'vdd', 8, 8, 8, '64/8: 4 uA, matched to MPN')
    m('MPSC', P, 'psa', 'vpco', 'psm', 6, 0.5, 2, '12/0.5: cascode at 2 uA per finger')
    m('MPSW', P, 'vctrl', 'up', 'psa', 3, 0.13, 1, '3/0.13: same as MPMW, edges cancel')
    m('MPSD', P, 'dump', 'upb', 'psa', 3, 0.13, 1, '3/0.13: same as MPSW')
    m('MNS', N, 'nsm', 'vbns', 'vss', 14, 20, 8, '112/20: 4 uA, matched to MNR')
    m('MNSC', N, 'nsa', 'gsb', 'nsm', 5, 1, 2, '10/1: regulated cascode')
    m('MNSB', N, 'gsb', 'nsm', 'vss', 4, 4, 1, '4/4: booster, holds nsm equal to nrs')
    m('MPSB', P, 'gsb', 'ibias', 'vdd', 16, 8, 1, '16/8: 1 uA booster load')
    m('MKSB', N, 'gsb', 'enb', 'vss', 0.5, 0.13, 1, '0.5/0.13: cascode off when en = 0')
    m('MKSU', P, 'nsm', 'en', 'vdd', 0.5, 0.13, 1, '0.5/0.13: lifts nsm when en = 0 to stop hot leakage')
    m('MNSW', N, 'vctrl', 'dnb', 'nsa', 3, 0.13, 1, '3/0.13: same as MNMW, edges cancel')
    m('MNSD', N, 'dump', 'dn', 'nsa', 3, 0.13, 1, '3/0.13: same as MNSW')

    sec('main pump, 29 uA')
    m('MPM', P, 'pm', 'vbpm', 'vdd', 4, 2, 29, '116/2: 29 fingers of 1 uA')
    m('MPMC', P, 'pma', 'vpco', 'pm', 6, 0.5, 15, '90/0.5: cascode at 2 uA per finger')
    m('MPMW', P, 'vctrl', 'upb', 'pma', 3, 0.13, 1, '3/0.13: 25 mV drop at 29 uA')
    m('MPMD', P, 'dump', 'up', 'pma', 3, 0.13, 1, '3/0.13: same as MPMW')
    m('MNM', N, 'nm', 'xm', 'vss', 1.33, 2, 29, '38.6/2: 29 fingers of 1 uA')
    m('MNMC', N, 'nma', 'vnco', 'nm', 5, 1, 15, '75/1: cascode at 2 uA per finger')
    m('MNMW', N, 'vctrl', 'dn', 'nma', 3, 0.13, 1, '3/0.13: same as MPMW for equal input load')
    m('MNMD', N, 'dump', 'dnb', 'nma', 3, 0.13, 1, '3/0.13: same as MNMW')

    sec('wide legs, 375 uA')
    m('MPW', P, 'pw', 'vbpm', 'vdd', 4, 2, 375, '1500/2: 375 fingers of 1 uA')
    m('MPWC', P, 'pwa', 'vpco', 'pw', 6, 0.5, 188, '1128/0.5: cascode at 2 uA per finger; always on, so no bias node switches with the mode')
    m('MPWW', P, 'vctrl', 'gpw', 'pwa', 4, 0.13, 4, '16/0.13: 40 mV drop at 375 uA')
    m('MPWD', P, 'dump', 'gpd', 'pwa', 4, 0.13, 4, '16/0.13: same as MPWW')
    m('MNW', N, 'nw', 'xm', 'vss', 1.33, 2, 375, '500/2: 375 fingers of 1 uA')
    m('MNWC', N, 'nwa', 'vnco', 'nw', 5, 1, 188, '940/1: cascode at 2 uA per finger; always on')
    m('MNWW', N, 'vctrl', 'gnw', 'nwa', 2, 0.13, 4, '8/0.13: 40 mV drop at 375 uA')
    m('MNWD', N, 'dump', 'gnk', 'nwa', 2, 0.13, 4, '8/0.13: same as MNWW')
    def nand(out, a_, b_, tag):
        m('MG'+tag+'1', P, out, a_, 'vdd', 1, 0.13, 1, '1/0.13: gate, small load on the PFD')
        m('MG'+tag+'2', P, out, b_, 'vdd', 1, 0.13, 1, '1/0.13: gate')
        m('MG'+tag+'3', N, out, a_, 'g'+tag, 1, 0.13, 1, '1/0.13: gate')
        m('MG'+tag+'4', N, 'g'+tag, b_, 'vss', 1, 0.13, 1, '1/0.13: gate')
    def nor(out, a_, b_, tag):
        m('MG'+tag+'1', P, 'g'+tag, a_, 'vdd', 2, 0.13, 1, '2/0.13: gate, small load on the PFD')
        m('MG'+tag+'2', P, out, b_, 'g'+tag, 2, 0.13, 1, '2/0.13: gate')
        m('MG'+tag+'3', N, out, a_, 'vss', 0.5, 0.13, 1, '0.5/0.13: gate')
        m('MG'+tag+'4', N, out, b_, 'vss', 0.5, 0.13, 1, '0.5/0.13: gate')
    nand('gpw', 'up', 'wide', 'A'); nor('gpd', 'upb', 'wideb', 'B')
    nor('gnw', 'dnb', 'wideb', 'C'); nand('gnk', 'dn', 'wide', 'D')

    sec('dump buffer, unity gain from vctrl')
    m('MAN1', N, 'a1', 'vctrl', 'at', 5, 1, 4, '20/1: 0.9 mV offset sigma')
    m('MAN2', N, 'a2', 'dump', 'at', 5, 1, 4, '20/1: pair with MAN1')
    m('MANT', N, 'at', 'xm', 'vss', 1.33, 2, 10, '13.3/2: 10 uA tail')
    m('MAL1', P, 'a1', 'a1', 'vdd', 5, 1, 1, '5/1: short, keeps this pole near 100 MHz')
    m('MAL2', P, 'a2', 'a2', 'vdd', 5, 1, 1, '5/1: pair with MAL1')
    m('MAO1', P, 'dump', 'a1', 'vdd', 5, 1, 2, '10/1: mirror gain 2')
    m('MAO2', P, 'ab', 'a2', 'vdd', 5, 1, 2, '10/1: mirror gain 2')
    m('MAMC', N, 'ab', 'vnc', 'am1', 5, 1, 4, '20/1: cascode, matches MAOC')
    m('MAM1', N, 'am1', 'ab', 'vss', 4, 0.5, 1, '4/0.5: sink mirror, small for speed')
    m('MAOC', N, 'dump', 'vnc', 'am2', 5, 1, 4, '20/1: cascode keeps the mirror ratio over the window')
    m('MAM2', N, 'am2', 'ab', 'vss', 4, 0.5, 1, '4/0.5: sink mirror')
    m('MBP1', P, 'b1', 'vctrl', 'bt', 5, 1, 8, '40/1: carries the low end of the window')
    m('MBP2', P, 'b2', 'dump', 'bt', 5, 1, 8, '40/1: pair with MBP1')
    m('MBPT', P, 'bt', 'vbpm', 'vdd', 4, 2, 10, '40/2: 10 uA tail')
    m('MBC1', N, 'b1', 'vnc', 'bm1', 5, 1, 2, '10/1: cascoded load')
    m('MBL1', N, 'bm1', 'b1', 'vss', 2, 0.5, 1, '2/0.5: load, mirrored x2 by MBO1')
    m('MBCO', N, 'dump', 'vnc', 'bmo', 5, 1, 4, '20/1: cascode keeps the mirror ratio over the window')
    m('MBO1', N, 'bmo', 'b1', 'vss', 2, 0.5, 2, '4/0.5: mirror gain 2')
    m('MBC2', N, 'b2', 'vnc', 'bm2', 5, 1, 2, '10/1: cascoded load')
    m('MBL2', N, 'bm2', 'b2', 'vss', 2, 0.5, 1, '2/0.5: load, mirrored x2 by MBO2')
    m('MBC3', N, 'bd', 'vnc', 'bm3', 5, 1, 4, '20/1: cascode')
    m('MBO2', N, 'bm3', 'b2', 'vss', 2, 0.5, 2, '4/0.5: mirror gain 2')
    m('MBD', P, 'bd', 'bd', 'vdd', 5, 1, 2, '10/1: diode for the source side')
    m('MBO3', P, 'dump', 'bd', 'vdd', 5, 1, 2, '10/1: mirror gain 1')
    c('CDU', 'dump', 'vss', 24, 24, '24 x 24: 0.86 pF, 50 deg margin at ff')

    sec('wire estimates')
    cw('CW1', 'vctrl', '15f', 'output route to the filter')
    cw('CW2', 'dump', '10f', 'dump net across the switch rows')
    cw('CW3', 'up', '3f', 'input route')
    cw('CW4', 'upb', '3f', 'input route')
    cw('CW5', 'dn', '3f', 'input route')
    cw('CW6', 'dnb', '3f', 'input route')
    return g

PORTS = [('up', 'ipin'), ('upb', 'ipin'), ('dn', 'ipin'), ('dnb', 'ipin'), ('wide', 'ipin'), ('en', 'ipin'),
         ('ibias', 'ipin'), ('vctrl', 'opin'), ('vdd', 'iopin'), ('vss', 'iopin')]

if __name__ == '__main__':
    sheet = Sheet(CELL, 'main and sub charge pumps, wide leg')
    sheet.pins(PORTS)
    sheet.place(table())
    write(output_path(CELL), sheet.lines)
