# ==============================================================================
#  spora_lpf.py             loop filter device table
# ==============================================================================

from group_sheet import N, P, Sheet, Table
from sheet import output_path, write

CELL = 'spora_lpf'


def table():
    table = Table()
    sec, m, r, c, cw = table.sec, table.m, table.r, table.c, table.cw

    sec('series R and the two capacitors')
    r('RA', 'vctrl', 'r1', 1, 9.4, '1/9.4: 2.5 kOhm unit, kept in wide mode')
    r('RB1', 'r1', 'rb1', 1, 9.4, '1/9.4: 2.5 kOhm unit')
    r('RB2', 'rb1', 'rb2', 1, 9.4, '1/9.4: 2.5 kOhm unit')
    r('RB3', 'rb2', 'vc1', 1, 9.4, '1/9.4: 2.5 kOhm unit')
    m('MWN', N, 'r1', 'wide', 'vc1', 5, 0.13, 5, '25/0.13: equal to MWP, so the charges the two release on opening cancel; kick on vctrl under 3 mV')
    m('MWP', P, 'r1', 'wideb', 'vc1', 5, 0.13, 5, '25/0.13: equal to MWN; with it about 200 Ohm over the window')
    c('C1A', 'vc1', 'vss', 100, 100, '100 x 100: 15 pF, one quarter of C1')
    c('C1B', 'vc1', 'vss', 100, 100, '100 x 100: 15 pF')
    c('C1C', 'vc1', 'vss', 100, 100, '100 x 100: 15 pF')
    c('C1D', 'vc1', 'vss', 100, 100, '100 x 100: 15 pF')
    c('C2', 'vctrl', 'vss', 31.6, 31.6, '31.6 x 31.6: 1.5 pF')

    sec('preset divider and taps')
    r('RD1', 'vdd', 'ttop', 1, 9.8, '1/9.8: 7 units of the 7:5:5:7 divider')
    r('RD2', 'ttop', 'tmid', 1, 7, '1/7: 5 units')
    r('RD3', 'tmid', 'tbot', 1, 7, '1/7: 5 units')
    r('RD4', 'tbot', 'dbot', 1, 9.8, '1/9.8: 7 units, 9 kOhm in all, 130 uA in preset')
    m('MDS', N, 'dbot', 'preset', 'vss', 5, 0.13, 4, '20/0.13: 20 Ohm, 0.3 % of the bottom leg')
    m('MMBN', N, 'tbot', 'sbot', 'tap', 8, 0.13, 1, '8/0.13: tap switch')
    m('MMBP', P, 'tbot', 'sbotb', 'tap', 8, 0.13, 1, '8/0.13: tap switch')
    m('MMMN', N, 'tmid', 'level[0]', 'tap', 8, 0.13, 1, '8/0.13: tap switch, levels 1 and 3')
    m('MMMP', P, 'tmid', 'l0b', 'tap', 8, 0.13, 1, '8/0.13: tap switch')
    m('MMTN', N, 'ttop', 'stop', 'tap', 8, 0.13, 1, '8/0.13: tap switch')
    m('MMTP', P, 'ttop', 'stopb', 'tap', 8, 0.13, 1, '8/0.13: tap switch')
    m('MPVN', N, 'tap', 'preset', 'vctrl', 8, 0.13, 1, '8/0.13: preset to vctrl')
    m('MPVP', P, 'tap', 'presetb', 'vctrl', 8, 0.13, 1, '8/0.13: preset to vctrl')
    m('MPCN', N, 'tap', 'preset', 'vc1', 8, 0.13, 1, '8/0.13: also charges C1 directly, 1 us settling')
    m('MPCP', P, 'tap', 'presetb', 'vc1', 8, 0.13, 1, '8/0.13: also charges C1 directly')

    sec('level decode')
    m('MI01', P, 'l0b', 'level[0]', 'vdd', 0.5, 0.13, 1, 'minimum inverter, static')
    m('MI02', N, 'l0b', 'level[0]', 'vss', 0.3, 0.13, 1, 'minimum inverter, static')
    m('MI11', P, 'l1b', 'level[1]', 'vdd', 0.5, 0.13, 1, 'minimum inverter, static')
    m('MI12', N, 'l1b', 'level[1]', 'vss', 0.3, 0.13, 1, 'minimum inverter, static')
    m('MIW1', P, 'wideb', 'wide', 'vdd', 0.5, 0.13, 1, 'minimum inverter, static')
    m('MIW2', N, 'wideb', 'wide', 'vss', 0.3, 0.13, 1, 'minimum inverter, static')
    m('MIP1', P, 'presetb', 'preset', 'vdd', 0.5, 0.13, 1, 'minimum inverter, static')
    m('MIP2', N, 'presetb', 'preset', 'vss', 0.3, 0.13, 1, 'minimum inverter, static')
    m('MNA1', P, 'na', 'level[1]', 'vdd', 1, 0.13, 1, 'sbot = nor(level[1], level[0])')
    m('MNA2', P, 'sbot', 'level[0]', 'na', 1, 0.13, 1, 'nor, static')
    m('MNA3', N, 'sbot', 'level[1]', 'vss', 0.3, 0.13, 1, 'nor, static')
    m('MNA4', N, 'sbot', 'level[0]', 'vss', 0.3, 0.13, 1, 'nor, static')
    m('MNB1', P, 'nb', 'l1b', 'vdd', 1, 0.13, 1, 'stop = nor(l1b, level[0])')
    m('MNB2', P, 'stop', 'level[0]', 'nb', 1, 0.13, 1, 'nor, static')
    m('MNB3', N, 'stop', 'l1b', 'vss', 0.3, 0.13, 1, 'nor, static')
    m('MNB4', N, 'stop', 'level[0]', 'vss', 0.3, 0.13, 1, 'nor, static')
    m('MIB1', P, 'sbotb', 'sbot', 'vdd', 0.5, 0.13, 1, 'minimum inverter, static')
    m('MIB2', N, 'sbotb', 'sbot', 'vss', 0.3, 0.13, 1, 'minimum inverter, static')
    m('MIT1', P, 'stopb', 'stop', 'vdd', 0.5, 0.13, 1, 'minimum inverter, static')
    m('MIT2', N, 'stopb', 'stop', 'vss', 0.3, 0.13, 1, 'minimum inverter, static')

    sec('wire estimates')
    cw('CW1', 'vctrl', '20f', 'route from the pumps to the VCO input')
    cw('CW2', 'r1', '5f', 'route to the bypass switch')
    return table.groups

PORTS = [('wide', 'ipin'), ('preset', 'ipin'), ('level[1:0]', 'ipin'), ('vctrl', 'iopin'), ('vdd', 'iopin'), ('vss', 'iopin')]

if __name__ == '__main__':
    sheet = Sheet(CELL, 'loop filter, wide bypass and preset')
    sheet.pins(PORTS)
    sheet.place(table())
    write(output_path(CELL), sheet.lines)
