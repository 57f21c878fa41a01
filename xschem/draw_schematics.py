#!/usr/bin/env python3
# Residue amplifier and comparator drawings

import os
import textwrap
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

MOS_EXTRA = ("nf=1 mult=1 ad=\"'W*0.29'\" pd=\"'2*(W+0.29)'\" as=\"'W*0.29'\" "
             "ps=\"'2*(W+0.29)'\" nrd=\"'0.29/W'\" nrs=\"'0.29/W'\" sa=0 sb=0 sd=0")

PINS = {
    'nfet': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'pfet': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'cap_mim_m3_1': {'c0': (0, -30), 'c1': (0, 30)},
    'res_high_po': {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
    'parax_cap': {'p': (0, -10)},
    'port': {'p': (0, 0)},
}


def transform(rot, flip, x, y):
    """Same rotation as xschem's ROTATION macro about the origin."""
    if flip:
        x = -x
    if rot == 0:
        return x, y
    if rot == 1:
        return -y, x
    if rot == 2:
        return -x, -y
    return y, -x


def num(value):
    return str(int(value)) if value == int(value) else str(value)


class Sheet:
    def __init__(self, cell, title):
        self.cell = cell
        self.title = title
        self.devices = {}
        self.order = []
        self.ports = []
        self.placed = {}
        self.wires = []
        self.labels = []
        self.texts = []

    # Device table
    def mos(self, name, model, width, length, drain, gate, source, bulk, note=''):
        kind = model[:4]
        attrs = (f'name={name} W={width} L={length} {MOS_EXTRA} '
                 f'model={model} spiceprefix=X')
        self.add(name, f'sky130_fd_pr/{model}.sym', kind, attrs,
                 {'D': drain, 'G': gate, 'S': source, 'B': bulk}, note)

    def mim(self, name, width, length, c0, c1, note=''):
        attrs = f'name={name} model=cap_mim_m3_1 W={width} L={length} MF=1 spiceprefix=X'
        self.add(name, 'sky130_fd_pr/cap_mim_m3_1.sym', 'cap_mim_m3_1', attrs,
                 {'c0': c0, 'c1': c1}, note)

    def res(self, name, width, length, minus, plus, bulk, note=''):
        attrs = f'name={name} W={width} L={length} model=res_high_po spiceprefix=X mult=1'
        self.add(name, 'sky130_fd_pr/res_high_po.sym', 'res_high_po', attrs,
                 {'M': minus, 'P': plus, 'B': bulk}, note)

    def wirecap(self, name, value, net):
        attrs = f'name={name} gnd=VSS value={value} m=1'
        self.add(name, 'parax_cap.sym', 'parax_cap', attrs, {'p': net}, '')

    def port(self, name, symbol, net):
        self.ports.append(name)
        self.add(name, symbol, 'port', f'name={name} lab={net}', {'p': net}, '')

    def add(self, name, symbol, kind, attrs, nets, note):
        self.devices[name] = dict(symbol=symbol, kind=kind, attrs=attrs, nets=nets, note=note)
        if kind != 'port':
            self.order.append(name)

    # Drawing
    def place(self, name, x, y, rot=0, flip=0, note_at=None):
        self.placed[name] = (x, y, rot, flip, note_at)

    def pin(self, name, pin):
        x, y, rot, flip, _ = self.placed[name]
        dx, dy = transform(rot, flip, *PINS[self.devices[name]['kind']][pin])
        return x + dx, y + dy

    def wire(self, net, *points):
        for start, end in zip(points, points[1:]):
            assert start[0] == end[0] or start[1] == end[1], (net, start, end)
            self.wires.append((net, start, end))

    def label(self, net, x, y, right=True):
        self.labels.append((net, x, y, right))

    def text(self, string, x, y, size=0.25):
        self.texts.append((string, x, y, size))

    # Connectivity checks
    def check_and_label(self):
        def on(point, segment):
            (x1, y1), (x2, y2) = segment
            x, y = point
            return (min(x1, x2) <= x <= max(x1, x2) and min(y1, y2) <= y <= max(y1, y2)
                    and (x - x1) * (y2 - y1) == (y - y1) * (x2 - x1))

        pins = []
        for name, (x, y, rot, flip, _) in self.placed.items():
            for pin, net in self.devices[name]['nets'].items():
                pins.append((name, pin, net, self.pin(name, pin)))
        points = [(net, point) for _, _, net, point in pins]
        points += [(net, end) for net, start, end in self.wires]
        points += [(net, start) for net, start, end in self.wires]
        points += [(net, (x, y)) for net, x, y, _ in self.labels]

        # Split wires at every point of their own net, refuse any other net
        split = []
        for net, start, end in self.wires:
            cuts = {start, end}
            for other, point in points:
                if on(point, (start, end)):
                    if other != net:
                        sys.exit(f'{self.cell}: {other} at {point} touches wire {net} {start}-{end}')
                    cuts.add(point)
            cuts = sorted(cuts)
            split += [(net, a, b) for a, b in zip(cuts, cuts[1:])]
        self.wires = split

        seen = {}
        for name, pin, net, point in pins:
            if point in seen and seen[point] != net:
                sys.exit(f'{self.cell}: {name}.{pin} {net} sits on {seen[point]}')
            seen[point] = net

        # Label every pin left without a wire, and every wired net once
        wired = {p for _, a, b in self.wires for p in (a, b)}
        labelled = {(x, y) for _, x, y, _ in self.labels}
        parent = {}

        def find(p):
            while parent.setdefault(p, p) != p:
                p = parent[p]
            return p

        for _, a, b in self.wires:
            parent[find(a)] = find(b)
        for name, pin, net, point in pins:
            if self.devices[name]['kind'] == 'port' or point in wired or point in labelled:
                continue
            x0 = self.placed[name][0]
            self.labels.append((net, point[0], point[1], point[0] >= x0))
            labelled.add(point)
        named = {find((x, y)) for _, x, y, _ in self.labels if (x, y) in wired}
        named |= {find(point) for name, _, _, point in pins
                  if self.devices[name]['kind'] == 'port' and point in wired}
        for net, a, b in self.wires:
            if find(a) not in named:
                self.labels.append((net, a[0], a[1], True))
                named.add(find(a))

    # Output
    def write(self):
        missing = set(self.devices) - set(self.placed)
        if missing:
            sys.exit(f'{self.cell}: not placed: {sorted(missing)}')
        self.check_and_label()
        out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        for name in self.ports + self.order:
            device = self.devices[name]
            x, y, rot, flip, note_at = self.placed[name]
            out.append(f'C {{{device["symbol"]}}} {num(x)} {num(y)} {rot} {flip} {{{device["attrs"]}}}')
            if device['note']:
                nx, ny = note_at if note_at else (110, -25)
                out.append(f'T {{{wrap(device["note"])}}} {num(x + nx)} {num(y + ny)} 0 0 0.2 0.2 {{}}')
        for index, (net, x, y, right) in enumerate(self.labels, 1):
            out.append(f'C {{lab_pin.sym}} {num(x)} {num(y)} 0 {1 if right else 0} '
                       f'{{name=l{index} sig_type=std_logic lab={net}}}')
        for net, (x1, y1), (x2, y2) in self.wires:
            out.append(f'N {num(x1)} {num(y1)} {num(x2)} {num(y2)} {{}}')
        for string, x, y, size in self.texts:
            out.append(f'T {{{string}}} {num(x)} {num(y)} 0 0 {size} {size} {{}}')
        with open(os.path.join(HERE, f'{self.cell}.sch'), 'w') as handle:
            handle.write('\n'.join(out) + '\n')
        print(f'wrote {self.cell}.sch: {len(self.order)} devices, '
              f'{len(self.wires)} wires, {len(self.labels)} labels')


# Ring amplifier

def resamp():
    sheet = Sheet('resamp', 'Ring amplifier')
    for index, (net, symbol) in enumerate([
            ('TOPP', 'iopin'), ('TOPN', 'iopin'), ('VOUTP', 'opin'), ('VOUTN', 'opin'),
            ('AMP', 'ipin'), ('AZ', 'ipin'), ('PD', 'ipin'), ('VCM', 'iopin'),
            ('VDD', 'iopin'), ('VSS', 'iopin')], 1):
        sheet.port(f'p{index}', f'{symbol}.sym', net)

    mos = sheet.mos
    cap_note = 'about 0.25 pF: start-up at ss against kT/C'
    cf_note = 'equal to the cdac1 unit, gain 16'
    rb_note = 'R_B with the switch below it: dead zone of stage 3'
    park_note = ('parks O1 at VDD while stage 1 is off, so the tails are off too; 1 um holds O1 '
                 'through the VCM step (0.42 um left 1.4 mV on the top plates at ss)')

    # Device table, in netlist order
    mos('MI1', 'pfet_01v8', 1, 0.15, 'AMPB', 'AMP', 'VDD', 'VDD', 'minimum inverter, light gate load')
    mos('MI2', 'nfet_01v8', 0.5, 0.3, 'AMPB', 'AMP', 'VSS', 'VSS', 'L=0.3: off in power-down, cuts its leak')
    mos('MO1', 'pfet_01v8', 1, 0.15, 'ORX', 'AMP', 'VDD', 'VDD', 'NOR pull-up, twice the pull-down')
    mos('MO2', 'pfet_01v8', 1, 0.15, 'ENB', 'AZ', 'ORX', 'VDD', 'NOR pull-up, twice the pull-down')
    mos('MO3', 'nfet_01v8', 0.5, 0.3, 'ENB', 'AMP', 'VSS', 'VSS', 'NOR pull-down, L=0.3 to cut its power-down leak')
    mos('MO4', 'nfet_01v8', 0.5, 0.3, 'ENB', 'AZ', 'VSS', 'VSS', 'NOR pull-down, L=0.3 to cut its power-down leak')
    mos('MO5', 'pfet_01v8', 1, 0.3, 'EN', 'ENB', 'VDD', 'VDD', 'drives the tail switch, L=0.3 to cut its power-down leak')
    mos('MO6', 'nfet_01v8', 0.5, 0.15, 'EN', 'ENB', 'VSS', 'VSS', 'drives the tail switch, minimum')
    tail_note = 'lvt triode tail, half the pair width; its gate on O1 keeps headroom at ss'
    mos('M1T1', 'pfet_01v8_lvt', 8, 0.35, 'TP', 'O1P', 'VDD', 'VDD', tail_note)
    mos('M1T2', 'pfet_01v8_lvt', 8, 0.35, 'TP', 'O1N', 'VDD', 'VDD', tail_note)
    mos('M1C', 'pfet_01v8_lvt', 4, 0.35, 'TP', 'CMX', 'VDD', 'VDD', 'lvt CMFB tail, half a triode tail to keep the CM loop below the DM loop')
    pair_note = 'lvt at its minimum L: gate at the trip point, on at ss and -40 C'
    mos('M1PP', 'pfet_01v8_lvt', 16, 0.35, 'O1P', 'G1P', 'TP', 'TP', pair_note)
    mos('M1PN', 'pfet_01v8_lvt', 16, 0.35, 'O1N', 'G1N', 'TP', 'TP', pair_note)
    nmos_note = 'L=0.5 lvt for gain, width puts the trip near mid-supply'
    mos('M1NP', 'nfet_01v8_lvt', 6, 0.5, 'O1P', 'G1P', 'TN', 'VSS', nmos_note)
    mos('M1NN', 'nfet_01v8_lvt', 6, 0.5, 'O1N', 'G1N', 'TN', 'VSS', nmos_note)
    mos('M1S', 'nfet_01v8', 12, 0.15, 'TN', 'EN', 'VSS', 'VSS', 'switch, under 20 mV drop')
    az_note = 'lvt: charges C_AZ in a few ns at ss; injection cancels between sides'
    mos('MZP', 'nfet_01v8_lvt', 4, 0.15, 'G1P', 'AZ', 'O1P', 'VSS', az_note)
    mos('MI3', 'pfet_01v8', 1, 0.15, 'AZB', 'AZ', 'VDD', 'VDD', 'minimum inverter, light gate load')
    mos('MI4', 'nfet_01v8', 0.5, 0.3, 'AZB', 'AZ', 'VSS', 'VSS', 'L=0.3: off in power-down, cuts its leak')
    dummy_note = 'half-size dummy, takes back the switch charge'
    mos('MZDP', 'nfet_01v8_lvt', '2.0', 0.15, 'G1P', 'AZB', 'G1P', 'VSS', dummy_note)
    mos('MZDN', 'nfet_01v8_lvt', '2.0', 0.15, 'G1N', 'AZB', 'G1N', 'VSS', dummy_note)
    mos('MZN', 'nfet_01v8_lvt', 4, 0.15, 'G1N', 'AZ', 'O1N', 'VSS', az_note)
    sheet.mim('CAZP', 11, 11, 'G1P', 'TOPP', cap_note)
    sheet.mim('CAZN', 11, 11, 'G1N', 'TOPN', cap_note)
    sheet.mim('CF1P', 3.9, 3.9, 'TOPP', 'VOUTP', cf_note)
    sheet.mim('CF2P', 3.9, 3.9, 'TOPP', 'VOUTP', cf_note)
    sheet.mim('CF1N', 3.9, 3.9, 'TOPN', 'VOUTN', cf_note)
    sheet.mim('CF2N', 3.9, 3.9, 'TOPN', 'VOUTN', cf_note)
    tail2_note = 'half of the stage-1 tail, so the trip tracks stage 1'
    mos('M2T1', 'pfet_01v8_lvt', 3, 0.35, 'TP2', 'O1P', 'VDD', 'VDD', tail2_note)
    mos('M2T2', 'pfet_01v8_lvt', 3, 0.35, 'TP2', 'O1N', 'VDD', 'VDD', tail2_note)
    mos('M2F', 'nfet_01v8', '6.0', 0.15, 'TN2', 'AMP', 'VSS', 'VSS', 'switch, under 20 mV drop')
    for side in 'PN':
        mos(f'M2P{side}', 'pfet_01v8_lvt', 6, 0.35, f'A{side}', f'O1{side}', 'TP2', 'TP2', 'half of the stage-1 PMOS')
        if side == 'N':
            sheet.res('RBN', 0.35, 6, 'RN', 'AN', 'VSS', rb_note)
        else:
            sheet.res('RBP', 0.35, 6, 'RP', 'AP', 'VSS', rb_note)
        mos(f'M2S{side}', 'nfet_01v8', 1, 0.15, f'B{side}', 'AMP', f'R{side}', 'VSS', 'opens R_B while parked, part of R_B when on')
        mos(f'M2Q{side}', 'pfet_01v8', 2, 0.15, f'B{side}', 'AMPB', f'R{side}', 'VDD', 'passes B above mid-supply')
        mos(f'M2N{side}', 'nfet_01v8_lvt', 2.25, 0.5, f'B{side}', f'O1{side}', 'TN2', 'VSS', 'half of the stage-1 NMOS')
        mos(f'M2K{side}', 'pfet_01v8', 1, 0.15, f'A{side}', 'AMP', 'VDD', 'VDD', 'parks the stage-3 PMOS off, minimum')
        mos(f'M2L{side}', 'nfet_01v8', 1, 0.15, f'B{side}', 'AMPB', 'VSS', 'VSS', 'parks the stage-3 NMOS off, minimum')
        mos(f'M3P{side}', 'pfet_01v8_lvt', 8, 0.5, f'VOUT{side}', f'A{side}', f'TP3{side}', 'VDD', 'lvt, L=0.5, same type as stage 2 so the dead zone tracks it')
        mos(f'M3N{side}', 'nfet_01v8_lvt', 2.5, 1, f'VOUT{side}', f'B{side}', f'TN3{side}', 'VSS', 'lvt, L=1: output resistance; same type as stage 2 so the dead zone tracks it')
        mos(f'MHN{side}', 'nfet_01v8_lvt', 4, 0.15, f'VOUT{side}', 'AMPB', 'VCM', 'VSS', 'resets the output and Cf in 25 ns at ss')
        mos(f'MHP{side}', 'pfet_01v8', 4, 0.15, f'VOUT{side}', 'AMP', 'VCM', 'VDD', 'resets the output and Cf in 25 ns at ss')
        sheet.mim(f'CS{side}', 5.5, 5.5, 'CMX', f'VOUT{side}', 'about 60 fF, swamps the tail kick on CMX')
        mos(f'MDG{side}', 'nfet_01v8_lvt', 0.42, 0.15, f'G1{side}', 'PD', 'VCM', 'VSS', 'power-down reset, minimum')
        mos(f'MDT{side}', 'nfet_01v8_lvt', 0.42, 0.15, f'TOP{side}', 'PD', 'VCM', 'VSS', 'power-down reset, minimum')
        mos(f'MUO{side}', 'pfet_01v8', 1, 0.15, f'O1{side}', 'EN', 'VDD', 'VDD', park_note)
        for index, (value, net) in enumerate([('2f', 'O1'), ('2f', 'A'), ('2f', 'B'), ('6f', 'VOUT'),
                                              ('2f', 'G1'), ('4f', 'TOP')], 1):
            sheet.wirecap(f'CW{index}{side}', value, net + side)
    mos('MCZ', 'nfet_01v8_lvt', 1, 0.15, 'CMX', 'AZ', 'VCM', 'VSS', 'CMFB refresh, lvt for 0.8 V at ss')
    mos('MCD', 'nfet_01v8_lvt', 1, 0.15, 'CMX', 'PD', 'VCM', 'VSS', 'CMFB reset in power-down')
    sheet.wirecap('CW7', '1f', 'CMX')
    sheet.wirecap('CW8', '1f', 'TP')
    sheet.wirecap('CW9', '1f', 'TN')
    for out in 'PN':
        for gate in 'PN':
            mos(f'ML{out}{gate}', 'pfet_01v8_lvt', 1, 0.35, f'TP3{out}', f'G1{gate}', 'VDD', 'VDD')
            mos(f'MK{out}{gate}', 'nfet_01v8_lvt', 1, 0.5, f'TN3{out}', f'G1{gate}', 'VSS', 'VSS')
    for index, net in enumerate(['TP3P', 'TN3P', 'TP3N', 'TN3N'], 10):
        sheet.wirecap(f'CW{index}', '1f', net)

    # One half per band, P above N
    for side, y in (('P', 0), ('N', 1500)):
        half(sheet, side, y)

    enable_logic(sheet, 2700)

    # Estimated wire loads
    loads = [f'CW{i}{s}' for s in 'PN' for i in range(1, 7)] + [f'CW{i}' for i in range(7, 14)]
    sheet.text('estimated wire loads (removed from the drawn stage)', 2600, 2500, 0.4)
    for index, name in enumerate(loads):
        sheet.place(name, 2640 + 200 * (index % 10), 2620 + 160 * (index // 10))

    sheet.text('Ring amplifier of the residue stage', 0, -1000, 0.8)
    sheet.text('Written by xschem/draw_schematics.py: change the drawing there and rerun it.',
               0, -920, 0.35)
    return sheet


def half(sheet, side, y0):
    s = side
    w = sheet.wire
    P = lambda x, y: (x, y0 + y)

    def at(name, x, y, rot=0, flip=0, note_at=None):
        sheet.place(name, x, y0 + y, rot, flip, note_at)

    sheet.text(f'{side} half', 0, y0 - 760, 0.6)

    # Input and power-down reset of the top plate
    at(f'p{1 if s == "P" else 2}', 0, 0)
    at(f'MDT{s}', 120, 160)
    w(f'TOP{s}', P(0, 0), P(390, 0))
    w(f'TOP{s}', P(140, 0), P(140, 130))

    # Auto-zero capacitor, power-down reset and dummy on G1
    at(f'CAZ{s}', 420, 0, rot=1, note_at=(-60, -110))
    at(f'MDG{s}', 560, 160)
    at(f'MZD{s}', 900, 160)
    w(f'G1{s}', P(450, 0), P(1380, 0))
    w(f'G1{s}', P(580, 0), P(580, 130))
    w(f'G1{s}', P(920, 0), P(920, 130))

    # Auto-zero switch across stage 1
    at(f'MZ{s}', 1400, -440, rot=3, note_at=(80, -60))
    w(f'G1{s}', P(1240, 0), P(1240, -460), P(1370, -460))
    w(f'O1{s}', P(1430, -460), P(2120, -460), P(2120, 0))

    # Stage 1
    at('M1T1' if s == 'P' else 'M1T2', 1400, -240)
    at(f'M1P{s}', 1400, -80)
    at(f'M1N{s}', 1400, 80)
    w(f'G1{s}', P(1380, -80), P(1380, 0), P(1380, 80))
    w('TP', P(1420, -210), P(1420, -160), P(1420, -110))
    w(f'O1{s}', P(1420, -50), P(1420, 0), P(1420, 50))
    w(f'O1{s}', P(1420, 0), P(2580, 0))
    if s == 'P':
        at('M1C', 1760, -240)
        w('TP', P(1780, -210), P(1780, -160), P(1420, -160))
        at('M1S', 1400, 240)
        w('TN', P(1420, 110), P(1420, 210))
    at(f'MUO{s}', 2200, -160, note_at=(110, -40))
    w(f'O1{s}', P(2220, -130), P(2220, 0))

    # Stage 2 and R_B
    at('M2T1' if s == 'P' else 'M2T2', 2600, -240)
    at(f'M2P{s}', 2600, -80)
    w(f'O1{s}', P(2580, -240), P(2580, -80), P(2580, 0))
    w('TP2', P(2620, -210), P(2620, -110))
    at(f'RB{s}', 2620, 40, note_at=(120, -10))
    w(f'A{s}', P(2620, -50), P(2620, -20), P(2620, 10))
    at(f'M2K{s}', 2960, -160)
    w(f'A{s}', P(2980, -130), P(2980, -20))
    w(f'A{s}', P(2620, -20), P(3320, -20), P(3320, -80), P(3440, -80))
    at(f'M2S{s}', 2600, 180, rot=2, flip=1)
    at(f'M2Q{s}', 2960, 180)
    w(f'R{s}', P(2620, 70), P(2620, 110), P(2620, 150))
    w(f'R{s}', P(2620, 110), P(2980, 110), P(2980, 150))
    at(f'M2N{s}', 2600, 360)
    w(f'B{s}', P(2620, 210), P(2620, 260), P(2620, 330))
    w(f'B{s}', P(2620, 260), P(2980, 260))
    w(f'B{s}', P(2980, 210), P(2980, 260), P(2980, 330))
    w(f'B{s}', P(2980, 260), P(3320, 260), P(3320, 80), P(3440, 80))
    at(f'M2L{s}', 2960, 360)
    if s == 'P':
        at('M2F', 2600, 520)
        w('TN2', P(2620, 390), P(2620, 490))

    # Stage 3 with its current limiters
    at(f'M3P{s}', 3460, -80)
    at(f'M3N{s}', 3460, 80)
    w(f'VOUT{s}', P(3480, -50), P(3480, 0), P(3480, 50))
    w(f'VOUT{s}', P(3480, 0), P(5000, 0))
    at(f'ML{s}P', 3420, -300)
    at(f'ML{s}N', 3760, -300)
    w(f'TP3{s}', P(3440, -270), P(3440, -220), P(3480, -220), P(3780, -220), P(3780, -270))
    sheet.label(f'TP3{s}', *P(3480, -220))
    w(f'TP3{s}', P(3480, -220), P(3480, -110))
    at(f'MK{s}P', 3420, 300)
    at(f'MK{s}N', 3760, 300)
    w(f'TN3{s}', P(3440, 270), P(3440, 220), P(3480, 220), P(3780, 220), P(3780, 270))
    sheet.label(f'TN3{s}', *P(3480, 220))
    w(f'TN3{s}', P(3480, 220), P(3480, 110))
    if s == 'P':
        for index, note in enumerate(LIMITER_NOTES):
            sheet.text(wrap(note), 3900, y0 - 360 + 60 * index, 0.2)

    # Output reset and common-mode sense
    at(f'MHP{s}', 4000, -80)
    at(f'MHN{s}', 4000, 80)
    w(f'VOUT{s}', P(4020, -50), P(4020, 0), P(4020, 50))
    at(f'CS{s}', 4400, 70, rot=2, note_at=(110, -10))
    w(f'VOUT{s}', P(4400, 0), P(4400, 40))
    if s == 'P':
        at('MCZ', 4380, 260)
        at('MCD', 4740, 260)
        w('CMX', P(4400, 100), P(4400, 230))
        w('CMX', P(4760, 230), P(4760, 170), P(4400, 170))

    # Feedback capacitors
    at(f'CF1{s}', 2600, -560, rot=3, note_at=(120, -40))
    at(f'CF2{s}', 2600, -660, rot=3)
    w(f'TOP{s}', P(260, 0), P(260, -560), P(2570, -560))
    w(f'TOP{s}', P(2520, -560), P(2520, -660), P(2570, -660))
    w(f'VOUT{s}', P(2630, -560), P(4900, -560), P(4900, 0))
    w(f'VOUT{s}', P(2680, -560), P(2680, -660), P(2630, -660))
    at(f'p{3 if s == "P" else 4}', 5000, 0)


LIMITER_NOTES = [
    'lvt like the stage-1 PMOS, on G1 at the auto-zero point: caps the stage-3 pull-up '
    'at a share of the stage-1 current',
    'same type and L as the stage-1 NMOS, caps the stage-3 pull-down the same way',
    'one device on G1P and one on G1N per side, so the cap follows the common mode only',
]


def wrap(note, width=34):
    return '\n'.join(textwrap.wrap(note, width))


def enable_logic(sheet, y0):
    w = sheet.wire
    P = lambda x, y: (x, y0 + y)

    def at(name, x, y, note_at=None):
        sheet.place(name, x, y0 + y, 0, 0, note_at)

    def inverter(pmos, nmos, x, source, sink):
        at(pmos, x, -80)
        at(nmos, x, 80)
        w(source, P(x - 20, -80), P(x - 20, 0), P(x - 20, 80))
        w(source, P(x - 80, 0), P(x - 20, 0))
        w(sink, P(x + 20, -50), P(x + 20, 0), P(x + 20, 50))
        w(sink, P(x + 20, 0), P(x + 100, 0))
        sheet.label(sink, *P(x + 100, 0))

    sheet.text('enable logic', 0, y0 - 400, 0.6)
    at('p5', 220, 0)
    inverter('MI1', 'MI2', 300, 'AMP', 'AMPB')
    at('p6', 820, 0)
    inverter('MI3', 'MI4', 900, 'AZ', 'AZB')

    # NOR of AMP and AZ, then the tail switch driver
    at('MO1', 1500, -240)
    at('MO2', 1500, -80)
    at('MO3', 1500, 80)
    at('MO4', 1860, 80)
    w('ORX', P(1520, -210), P(1520, -110))
    w('ENB', P(1520, -50), P(1520, 0), P(1520, 50))
    w('ENB', P(1520, 0), P(1880, 0), P(1880, 50))
    w('ENB', P(1880, 0), P(2420, 0))
    inverter('MO5', 'MO6', 2500, 'ENB', 'EN')

    # Remaining ports
    for index, name in enumerate(['p7', 'p8', 'p9', 'p10']):
        at(name, 220, 300 + 40 * index)


if __name__ == '__main__':
    for build in (resamp,):
        build().write()
