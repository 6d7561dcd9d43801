# ==============================================================================
#  group_sheet.py           device table in titled groups of rows
# ==============================================================================

from sheet import generated_note

P, N = 'sg13_lv_pmos', 'sg13_lv_nmos'
PINS_MOS = {'sg13_lv_nmos': {'D': (20, -30), 'S': (20, 30)}, 'sg13_lv_pmos': {'D': (20, 30), 'S': (20, -30)}}


class Table:
    """Devices in titled groups, in the order they are placed."""

    def __init__(self):
        self.groups = []
        self.rows = []

    def sec(self, title):
        self.rows = []
        self.groups.append((title, self.rows))

    def m(self, name, typ, dr, gt, s, wf, l, ng, note):
        self.rows.append(dict(kind='mos', name=name, model=typ, d=dr, g=gt, s=s, b='vdd' if typ == P else 'vss',
                              w=round(wf*ng, 4), l=l, ng=ng, note=note))

    def r(self, name, a, b, w, l, note):
        self.rows.append(dict(kind='res', name=name, a=a, b=b, w=w, l=l, note=note))

    def c(self, name, a, b, w, l, note):
        self.rows.append(dict(kind='cap', name=name, a=a, b=b, w=w, l=l, note=note))

    def cw(self, name, a, val, note):
        self.rows.append(dict(kind='cpara', name=name, a=a, b='vss', c=val, note=note))


def fmt(v):
    return f'{v:.4f}'.rstrip('0').rstrip('.')


class Sheet:
    def __init__(self, cell, banner_text):
        self.lines = ['v {xschem version=3.4.8RC file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        rule = '=' * 78
        self.lines.append(f'T {{{rule}\n {cell + ".sch":<25s} {banner_text}\n{rule}}} -420 -560 0 0 0.3 0.3 {{font=monospace}}')
        self.lines.append(generated_note(cell, -420, -490))
        self.nlab = 0
        self.npin = 0

    def pins(self, ports):
        y = -400
        for name, kind in ports:
            self.npin += 1
            self.lines.append(f'C {{{kind}.sym}} -380 {y} 0 0 {{name=p{self.npin} lab={name}}}')
            y += 40

    def lab(self, x, y, net, right):
        self.nlab += 1
        rot = '2 0' if right else '0 0'
        self.lines.append(f'C {{lab_pin.sym}} {x} {y} {rot} {{name=l{self.nlab} lab={net}}}')

    def title(self, x, y, text):
        rule = '-' * 60
        self.lines.append(f'T {{{rule}\n {text}\n{rule}}} {x} {y} 0 0 0.25 0.25 {{font=monospace}}')

    def note(self, x, y, text):
        self.lines.append(f'T {{{text}}} {x} {y} 0 0 0.18 0.18 {{}}')

    def mos(self, x, y, d):
        model = d['model']
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={d['name']} l={fmt(d['l'])}u w={fmt(d['w'])}u ng={d['ng']} m=1 model={model} spiceprefix=X}}")
        pd = PINS_MOS[model]
        self.lab(x + pd['D'][0], y + pd['D'][1], d['d'], True)
        self.lab(x - 20, y, d['g'], False)
        self.lab(x + pd['S'][0], y + pd['S'][1], d['s'], True)
        self.lab(x + 20, y, d['b'], True)
        self.note(x + 40, y + 45, d['note'])

    def res(self, x, y, d):
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={d['name']} w={fmt(d['w'])}e-6 l={fmt(d['l'])}e-6 model=rppd body=vss spiceprefix=X b=0 m=1}}")
        self.lab(x, y - 30, d['a'], False)
        self.lab(x, y + 30, d['b'], False)
        self.note(x + 40, y + 45, d['note'])

    def cap(self, x, y, d):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={d['name']} model=cap_cmim w={fmt(d['w'])}e-6 l={fmt(d['l'])}e-6 m=1 spiceprefix=X}}")
        self.lab(x, y - 30, d['a'], False)
        self.lab(x, y + 30, d['b'], False)
        self.note(x + 40, y + 45, d['note'])

    def cpara(self, x, y, d):
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={d['name']} model=cparasitic C={d['c']} spiceprefix=X}}")
        self.lab(x, y - 30, d['a'], False)
        self.lab(x, y + 30, d['b'], False)
        self.note(x + 40, y + 45, d['note'])

    def place(self, groups, x0=-120, y0=-260, dx=300, dy=190, per_row=6):
        """Titled groups, per_row devices to a row, kind names the method."""
        y = y0
        for title, devs in groups:
            self.title(x0 - 40, y - 20, title)
            y += 90
            for k, d in enumerate(devs):
                x = x0 + (k % per_row) * dx
                yy = y + (k // per_row) * dy
                getattr(self, d['kind'])(x, yy, d)
            y += ((len(devs) - 1) // per_row + 1) * dy + 60
