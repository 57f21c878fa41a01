#!/usr/bin/env python3
# Residue amplifier and comparator drawings

import os
import textwrap
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

MOS_EXTRA = ("nf=1 mult=1 ad=\"'W*0.29'\" pd=\"'2*(W+0.29)'\" as=\"'W*0.29'\" "
             "ps=\"'2*(W+0.29)'\" nrd=\"'0.29/W'\" nrs=\"'0.29/W'\" sa=0 sb=0 sd=0")


def finger_extra(fingers):
    """Junctions of a device drawn as fingers between strips that alternate source, drain, source."""
    if fingers == 1:
        return MOS_EXTRA
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    finger = f'W/{fingers}'
    return (f"nf={fingers} mult=1 ad=\"'{drains}*{finger}*0.29'\" pd=\"'{drains}*2*({finger}+0.29)'\" "
            f"as=\"'{sources}*{finger}*0.29'\" ps=\"'{sources}*2*({finger}+0.29)'\" "
            f"nrd=\"'0.29/W'\" nrs=\"'0.29/W'\" sa=0 sb=0 sd=0")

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
    def __init__(self, cell):
        self.cell = cell
        self.devices = {}
        self.order = []
        self.ports = []
        self.placed = {}
        self.wires = []
        self.labels = []
        self.texts = []

    # Device table
    def mos(self, name, model, width, length, drain, gate, source, bulk, note='', fingers=1):
        kind = model[:4]
        attrs = (f'name={name} W={width} L={length} {finger_extra(fingers)} '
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

DAMPING_SEGMENTS = 4
DAMPING_LENGTH = 31.25


def resamp():
    sheet = Sheet('resamp')
    for index, (net, symbol) in enumerate([
            ('TOPP', 'iopin'), ('TOPN', 'iopin'), ('VOUTP', 'opin'), ('VOUTN', 'opin'),
            ('AMP', 'ipin'), ('AZ', 'ipin'), ('PD', 'ipin'), ('VCM', 'iopin'),
            ('VDD', 'iopin'), ('VSS', 'iopin')], 1):
        sheet.port(f'p{index}', f'{symbol}.sym', net)

    mos = sheet.mos
    cap_note = 'about 0.25 pF: start-up at ss against kT/C'
    cf_note = 'equal to the cdac1 unit, gain 16'
    rb_note = 'R_B with the switch below it: dead zone of stage 3'
    park_note = ('parks O1 at VDD while stage 1 is off, so the tails are off too; the pair in series '
                 'holds O1 like the 1 um device that the VCM step needs (0.42 um left 1.4 mV on the '
                 'top plates at ss)')

    # Device table, in netlist order
    mos('MI1', 'pfet_01v8', 1, 0.15, 'AMPB', 'AMP', 'VDD', 'VDD', 'minimum inverter, light gate load')
    mos('MI2', 'nfet_01v8', 0.5, 0.3, 'AMPB', 'AMP', 'VSS', 'VSS', 'L=0.3: off in power-down, cuts its leak')
    mos('MI5', 'pfet_01v8', 4, 0.3, 'AMPD', 'AMPB', 'VDD', 'VDD', 'releases stages 2 and 3 about 1 ns after stage 1; L=0.3 cuts its power-down leak')
    mos('MI6', 'nfet_01v8', 1, 0.15, 'AMPD', 'AMPB', 'VSS', 'VSS', 'parks stages 2 and 3 after AMP falls')
    mos('MI7', 'pfet_01v8', 1, 0.15, 'AMPDB', 'AMPD', 'VDD', 'VDD', 'parks stages 2 and 3 after AMP falls')
    mos('MI8', 'nfet_01v8', 2, 0.3, 'AMPDB', 'AMPD', 'VSS', 'VSS', 'releases the complement gates; L=0.3 cuts its power-down leak')
    tail_note = 'lvt triode tail, half the pair width; its gate on O1 keeps headroom at ss'
    mos('M1T1', 'pfet_01v8_lvt', 8, 0.35, 'TP', 'O1P', 'VDD', 'VDD', tail_note, fingers=2)
    mos('M1T2', 'pfet_01v8_lvt', 8, 0.35, 'TP', 'O1N', 'VDD', 'VDD', tail_note, fingers=2)
    cmfb_note = 'lvt CMFB tail, half a triode tail to keep the CM loop below the DM loop'
    mos('M1Ca', 'pfet_01v8_lvt', 2, 0.35, 'TP', 'CMX', 'VDD', 'VDD', cmfb_note)
    mos('M1Cb', 'pfet_01v8_lvt', 2, 0.35, 'TP', 'CMX', 'VDD', 'VDD')
    pair_note = 'lvt at its minimum L: gate at the trip point, on at ss and -40 C'
    mos('M1PPa', 'pfet_01v8_lvt', 8, 0.35, 'O1P', 'G1P', 'TP', 'TP', pair_note, fingers=2)
    mos('M1PPb', 'pfet_01v8_lvt', 8, 0.35, 'O1P', 'G1P', 'TP', 'TP', fingers=2)
    mos('M1PNa', 'pfet_01v8_lvt', 8, 0.35, 'O1N', 'G1N', 'TP', 'TP', pair_note, fingers=2)
    mos('M1PNb', 'pfet_01v8_lvt', 8, 0.35, 'O1N', 'G1N', 'TP', 'TP', fingers=2)
    mos('DP1', 'pfet_01v8_lvt', 8, 0.35, 'TP', 'TP', 'TP', 'TP', fingers=2)
    mos('DP2', 'pfet_01v8_lvt', 8, 0.35, 'TP', 'TP', 'TP', 'TP', fingers=2)
    nmos_note = 'L=0.5 lvt for gain, width puts the trip near mid-supply'
    mos('M1NPa', 'nfet_01v8_lvt', 3, 0.5, 'O1P', 'G1P', 'TN', 'VSS', nmos_note)
    mos('M1NPb', 'nfet_01v8_lvt', 3, 0.5, 'O1P', 'G1P', 'TN', 'VSS')
    mos('M1NNa', 'nfet_01v8_lvt', 3, 0.5, 'O1N', 'G1N', 'TN', 'VSS', nmos_note)
    mos('M1NNb', 'nfet_01v8_lvt', 3, 0.5, 'O1N', 'G1N', 'TN', 'VSS')
    mos('DN1', 'nfet_01v8_lvt', 3, 0.5, 'VSS', 'VSS', 'VSS', 'VSS')
    mos('DN2', 'nfet_01v8_lvt', 3, 0.5, 'VSS', 'VSS', 'VSS', 'VSS')
    foot_note = 'switch, under 20 mV drop; one on AMP and an equal one on AZ, so stage 1 starts with AMP and auto-zeroes at the same drop'
    mos('M1SAa', 'nfet_01v8', 6, 0.15, 'TN', 'AMP', 'VSS', 'VSS', foot_note)
    mos('M1SAb', 'nfet_01v8', 6, 0.15, 'TN', 'AMP', 'VSS', 'VSS')
    mos('M1SZa', 'nfet_01v8', 6, 0.15, 'TN', 'AZ', 'VSS', 'VSS', foot_note)
    mos('M1SZb', 'nfet_01v8', 6, 0.15, 'TN', 'AZ', 'VSS', 'VSS')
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
    mos('M2Fa', 'nfet_01v8', 3, 0.15, 'TN2', 'AMPD', 'VSS', 'VSS', 'switch, under 20 mV drop')
    mos('M2Fb', 'nfet_01v8', 3, 0.15, 'TN2', 'AMPD', 'VSS', 'VSS')
    for side in 'PN':
        mos(f'M2P{side}', 'pfet_01v8_lvt', 6, 0.35, f'A{side}', f'O1{side}', 'TP2', 'TP2', 'half of the stage-1 PMOS')
        if side == 'N':
            sheet.res('RBN', 0.35, 6, 'RN', 'AN', 'VSS', rb_note)
        else:
            sheet.res('RBP', 0.35, 6, 'RP', 'AP', 'VSS', rb_note)
        sheet.res(f'RD{side}', 0.35, 6, 'VSS', 'VSS', 'VSS')
        mos(f'M2S{side}', 'nfet_01v8', 1, 0.15, f'B{side}', 'AMPD', f'R{side}', 'VSS', 'opens R_B while parked, part of R_B when on')
        mos(f'M2Q{side}', 'pfet_01v8', 2, 0.15, f'B{side}', 'AMPDB', f'R{side}', 'VDD', 'passes B above mid-supply')
        mos(f'M2N{side}', 'nfet_01v8_lvt', 2.25, 0.5, f'B{side}', f'O1{side}', 'TN2', 'VSS', 'half of the stage-1 NMOS')
        mos(f'M2K{side}', 'pfet_01v8', 1, 0.15, f'A{side}', 'AMPD', 'VDD', 'VDD', 'parks the stage-3 PMOS off, minimum')
        mos(f'M2L{side}', 'nfet_01v8', 1, 0.15, f'B{side}', 'AMPDB', 'VSS', 'VSS', 'parks the stage-3 NMOS off, minimum')
        mos(f'M3P{side}', 'pfet_01v8_lvt', 8, 0.5, f'VOUT{side}', f'A{side}', f'TP3{side}', 'VDD', 'lvt, L=0.5, same type as stage 2 so the dead zone tracks it', fingers=2)
        mos(f'M3N{side}', 'nfet_01v8_lvt', 2.5, 1, f'VOUT{side}', f'B{side}', f'TN3{side}', 'VSS', 'lvt, L=1: output resistance; same type as stage 2 so the dead zone tracks it')
        mos(f'MHN{side}', 'nfet_01v8_lvt', 4, 0.15, f'VOUT{side}', 'AMPDB', 'VCM', 'VSS', 'resets the output and Cf in 25 ns at ss')
        mos(f'MHP{side}', 'pfet_01v8', 4, 0.15, f'VOUT{side}', 'AMPD', 'VCM', 'VDD', 'resets the output and Cf in 25 ns at ss')
        sheet.mim(f'CS{side}', 5.5, 5.5, 'CMX', f'VOUT{side}', 'about 60 fF, swamps the tail kick on CMX')
        mos(f'MDG{side}', 'nfet_01v8_lvt', 0.42, 0.15, f'G1{side}', 'PD', 'VCM', 'VSS', 'power-down reset, minimum')
        mos(f'MDT{side}', 'nfet_01v8_lvt', 0.42, 0.15, f'TOP{side}', 'PD', 'VCM', 'VSS', 'power-down reset, minimum')
        mos(f'MUO{side}', 'pfet_01v8', 2, 0.15, f'O1{side}', 'AMP', f'PARK{side}', 'VDD', park_note)
        mos(f'MUZ{side}', 'pfet_01v8', 2, 0.15, f'PARK{side}', 'AZ', 'VDD', 'VDD')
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

    # Damping resistors across A and B, each half drawn as a chain to the shared midpoint
    damping_note = (f'{2 * DAMPING_SEGMENTS * DAMPING_LENGTH:g} um from AP to AN and from BP to BN: phase margin '
                    'at the dead-zone edge at ss and -40 C')
    for net in 'AB':
        for side in 'PN':
            nodes = [f'{net}{side}'] + [f'W{net}{index}{side}' for index in range(1, DAMPING_SEGMENTS)] + [f'W{net}']
            for index in range(DAMPING_SEGMENTS):
                name = f'RW{net}{index + 1}{side}'
                sheet.res(name, 0.35, DAMPING_LENGTH, nodes[index + 1], nodes[index], 'VSS',
                          damping_note if name == 'RWA1P' else '')
            sheet.res(f'RWD{net}{side}', 0.35, DAMPING_LENGTH, f'W{net}', f'W{net}', 'VSS')

    # One half per band, P above N
    for side, y in (('P', 0), ('N', 1500)):
        half(sheet, side, y)

    enable_logic(sheet, 2700)

    # Second halves of the split devices, and the dummies, as the layout draws them
    sheet.text('second halves and dummies of the drawn stage, joined by their labels', 0, 3300, 0.4)
    split = ['M1PPb', 'M1PNb', 'M1NPb', 'M1NNb', 'M1Cb', 'M1SAb', 'M1SZb', 'M2Fb',
             'DP1', 'DP2', 'DN1', 'DN2', 'RDP', 'RDN']
    for index, name in enumerate(split):
        sheet.place(name, 120 + 400 * (index % 7), 3500 + 300 * (index // 7))

    # Damping resistors, joined by their labels
    sheet.text('damping resistors across A and B, with a dummy beside each chain', 0, 4200, 0.4)
    damping = [name for name in sheet.order if name.startswith('RW')]
    for index, name in enumerate(damping):
        sheet.place(name, 120 + 400 * (index % 5), 4400 + 300 * (index // 5),
                    note_at=(-100, -120) if name == 'RWA1P' else None)

    # Estimated wire loads
    loads = [f'CW{i}{s}' for s in 'PN' for i in range(1, 7)] + [f'CW{i}' for i in range(7, 14)]
    sheet.text('estimated wire loads (removed from the drawn stage)', 3000, 2500, 0.4)
    for index, name in enumerate(loads):
        sheet.place(name, 3040 + 200 * (index % 10), 2620 + 160 * (index // 10))

    sheet.text('Ring amplifier of the residue stage', 0, -1000, 0.8)
    sheet.text('Written by xschem/draw_schematics.py. Change the drawing there and rerun it.',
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
    at(f'M1P{s}a', 1400, -80)
    at(f'M1N{s}a', 1400, 80)
    w(f'G1{s}', P(1380, -80), P(1380, 0), P(1380, 80))
    w('TP', P(1420, -210), P(1420, -160), P(1420, -110))
    w(f'O1{s}', P(1420, -50), P(1420, 0), P(1420, 50))
    w(f'O1{s}', P(1420, 0), P(2580, 0))
    if s == 'P':
        at('M1Ca', 1760, -240)
        w('TP', P(1780, -210), P(1780, -160), P(1420, -160))
        at('M1SAa', 1400, 240)
        at('M1SZa', 1760, 240)
        w('TN', P(1420, 110), P(1420, 210))
        w('TN', P(1420, 160), P(1780, 160), P(1780, 210))
    at(f'MUO{s}', 2200, -160, note_at=(110, -40))
    at(f'MUZ{s}', 2200, -320)
    w(f'O1{s}', P(2220, -130), P(2220, 0))
    w(f'PARK{s}', P(2220, -290), P(2220, -190))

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
        at('M2Fa', 2600, 520)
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

    sheet.text('control gates', 0, y0 - 400, 0.6)
    at('p5', 220, 0)
    inverter('MI1', 'MI2', 300, 'AMP', 'AMPB')
    at('p6', 820, 0)
    inverter('MI3', 'MI4', 900, 'AZ', 'AZB')

    # Delayed release of stages 2 and 3
    inverter('MI5', 'MI6', 1500, 'AMPB', 'AMPD')
    inverter('MI7', 'MI8', 2100, 'AMPD', 'AMPDB')

    # Remaining ports
    for index, name in enumerate(['p7', 'p8', 'p9', 'p10']):
        at(name, 220, 300 + 40 * index)


def inverter(sheet, pmos, nmos, x, y, source, sink, name_output=True):
    w = sheet.wire
    sheet.place(pmos, x, y - 80)
    sheet.place(nmos, x, y + 80)
    w(source, (x - 20, y - 80), (x - 20, y), (x - 20, y + 80))
    w(source, (x - 80, y), (x - 20, y))
    w(sink, (x + 20, y - 50), (x + 20, y), (x + 20, y + 50))
    w(sink, (x + 20, y), (x + 100, y))
    if name_output:
        sheet.label(sink, x + 100, y)


# StrongARM comparator

def comparator():
    sheet = Sheet('comparator')
    for index, (net, symbol) in enumerate([
            ('INP', 'ipin'), ('INN', 'ipin'), ('CLKC', 'ipin'), ('FORCE', 'ipin'),
            ('OUTP', 'opin'), ('OUTN', 'opin'), ('Q', 'opin'), ('VDD', 'iopin'),
            ('VSS', 'iopin')], 1):
        sheet.port(f'p{index}', f'{symbol}.sym', net)

    # Device table, in netlist order
    for row in [
            ('M1', 'nfet_01v8', 2, 0.15, 'TAIL', 'CLKC', 'VSS', 'VSS', 'tail switch'),
            ('M3', 'nfet_01v8_lvt', 7, 0.7, 'DP', 'INP', 'TAIL', 'VSS', 'pair area sets the offset'),
            ('M4', 'nfet_01v8_lvt', 7, 0.7, 'DN', 'INN', 'TAIL', 'VSS', 'pair area sets the offset'),
            ('M5', 'nfet_01v8', 1, 0.15, 'XP', 'XN', 'DP', 'VSS', 'latch'),
            ('M6', 'nfet_01v8', 1, 0.15, 'XN', 'XP', 'DN', 'VSS', 'latch'),
            ('M7', 'pfet_01v8', 1, 0.15, 'XP', 'XN', 'VDD', 'VDD', 'latch'),
            ('M8', 'pfet_01v8', 1, 0.15, 'XN', 'XP', 'VDD', 'VDD', 'latch'),
            ('M9', 'pfet_01v8', 1, 0.15, 'XP', 'CLKC', 'VDD', 'VDD', 'reset'),
            ('M10', 'pfet_01v8', 1, 0.15, 'XN', 'CLKC', 'VDD', 'VDD', 'reset'),
            ('M11', 'pfet_01v8', 0.5, 0.15, 'DP', 'CLKC', 'VDD', 'VDD', 'reset'),
            ('M12', 'pfet_01v8', 0.5, 0.15, 'DN', 'CLKC', 'VDD', 'VDD', 'reset'),
            ('M15', 'nfet_01v8', 0.42, 0.15, 'XN', 'FORCE', 'VSS', 'VSS', 'ends a tie towards OUTN'),
            ('M16', 'nfet_01v8', 0.42, 0.15, 'XP', 'VSS', 'VSS', 'VSS', 'dummy for M15'),
            ('M17', 'pfet_01v8', 0.75, 0.18, 'OUTP', 'XP', 'VDD', 'VDD', 'low threshold'),
            ('M18', 'nfet_01v8', 1, 0.15, 'OUTP', 'XP', 'VSS', 'VSS', 'low threshold'),
            ('M19', 'pfet_01v8', 0.75, 0.18, 'OUTN', 'XN', 'VDD', 'VDD', 'low threshold'),
            ('M20', 'nfet_01v8', 1, 0.15, 'OUTN', 'XN', 'VSS', 'VSS', 'low threshold'),
            ('M21', 'pfet_01v8', 0.84, 0.18, 'OPB', 'OUTP', 'VDD', 'VDD', 'inverter'),
            ('M22', 'nfet_01v8', 0.42, 0.15, 'OPB', 'OUTP', 'VSS', 'VSS', 'inverter'),
            ('M23', 'pfet_01v8', 0.84, 0.18, 'ONB', 'OUTN', 'VDD', 'VDD', 'matches the load of M21 and M22'),
            ('M24', 'nfet_01v8', 0.42, 0.15, 'ONB', 'OUTN', 'VSS', 'VSS', 'matches the load of M21 and M22'),
            ('M25', 'pfet_01v8', 2, 0.18, 'Q', 'OPB', 'VDD', 'VDD', 'sets Q'),
            ('M26', 'nfet_01v8', 1, 0.15, 'Q', 'OUTN', 'VSS', 'VSS', 'clears Q'),
            ('M53', 'nfet_01v8', 1, 0.15, 'VSS', 'OUTP', 'VSS', 'VSS', 'matches the load of M26'),
            ('M27', 'pfet_01v8', 0.42, 0.18, 'QK', 'Q', 'VDD', 'VDD', 'keeper'),
            ('M28', 'nfet_01v8', 0.42, 0.15, 'QK', 'Q', 'VSS', 'VSS', 'keeper'),
            ('M39', 'pfet_01v8', 0.42, 0.5, 'Q', 'QK', 'VDD', 'VDD', 'weak keeper'),
            ('M40', 'nfet_01v8', 0.42, 0.5, 'Q', 'QK', 'VSS', 'VSS', 'weak keeper'),
            ('M29', 'pfet_01v8', 1, 0.18, 'AP', 'XP', 'VDD', 'VDD', 'tie detect, threshold above the tie level'),
            ('M30', 'nfet_01v8', 0.42, 0.15, 'AP', 'XP', 'AP1', 'VSS', 'tie detect, threshold above the tie level'),
            ('M47', 'nfet_01v8', 0.42, 0.15, 'AP1', 'XP', 'VSS', 'VSS', 'stacked, so the threshold follows the latch NMOS'),
            ('M31', 'pfet_01v8', 1, 0.18, 'AN', 'XN', 'VDD', 'VDD', 'tie detect, threshold above the tie level'),
            ('M32', 'nfet_01v8', 0.42, 0.15, 'AN', 'XN', 'AN1', 'VSS', 'tie detect, threshold above the tie level'),
            ('M48', 'nfet_01v8', 0.42, 0.15, 'AN1', 'XN', 'VSS', 'VSS', 'stacked, so the threshold follows the latch NMOS'),
            ('M54', 'pfet_01v8', 0.84, 0.18, 'APB', 'AP', 'VDD', 'VDD', 'gain after the detector'),
            ('M55', 'nfet_01v8', 0.42, 0.15, 'APB', 'AP', 'VSS', 'VSS', 'gain after the detector'),
            ('M56', 'pfet_01v8', 0.84, 0.18, 'ANB', 'AN', 'VDD', 'VDD', 'gain after the detector'),
            ('M57', 'nfet_01v8', 0.42, 0.15, 'ANB', 'AN', 'VSS', 'VSS', 'gain after the detector'),
            ('M58', 'pfet_01v8', 0.84, 0.18, 'AP2', 'APB', 'VDD', 'VDD', 'gain after the detector'),
            ('M59', 'nfet_01v8', 0.42, 0.15, 'AP2', 'APB', 'VSS', 'VSS', 'gain after the detector'),
            ('M60', 'pfet_01v8', 0.84, 0.18, 'AN2', 'ANB', 'VDD', 'VDD', 'gain after the detector'),
            ('M61', 'nfet_01v8', 0.42, 0.15, 'AN2', 'ANB', 'VSS', 'VSS', 'gain after the detector'),
            ('M33', 'pfet_01v8', 1, 0.18, 'GO', 'CLKC', 'VDD', 'VDD', 'release in reset'),
            ('M34', 'pfet_01v8', 1, 0.18, 'GO', 'FORCEB', 'VDD', 'VDD', 'release on FORCE'),
            ('M35', 'nfet_01v8', 1, 0.15, 'GO', 'AP2', 'R1', 'VSS', 'freeze'),
            ('M36', 'nfet_01v8', 1, 0.15, 'R1', 'AN2', 'R2', 'VSS', 'freeze'),
            ('M51', 'nfet_01v8', 1, 0.15, 'GO', 'AN2', 'R3', 'VSS', 'mirror of M35 and M36, so AP and AN see the same load'),
            ('M52', 'nfet_01v8', 1, 0.15, 'R3', 'AP2', 'R2', 'VSS', 'mirror of M35 and M36, so AP and AN see the same load'),
            ('M45', 'nfet_01v8', 2, 0.15, 'R2', 'FORCEB', 'VSS', 'VSS', 'freeze, and foot of the keeper, off on FORCE'),
            ('M37', 'pfet_01v8', 0.42, 0.5, 'GO', 'FRZ', 'VDD', 'VDD', 'weak keeper'),
            ('M38', 'nfet_01v8', 0.42, 0.5, 'GO', 'FRZ', 'KG', 'VSS', 'weak keeper'),
            ('M62', 'nfet_01v8', 0.42, 0.15, 'KG', 'CLKC', 'R2', 'VSS',
             'keeper off in reset, so M33 and M34 release GO unopposed'),
            ('M41', 'pfet_01v8', 0.42, 0.18, 'FRZ', 'GO', 'VDD', 'VDD', 'keeper'),
            ('M42', 'nfet_01v8', 0.42, 0.15, 'FRZ', 'GO', 'VSS', 'VSS', 'keeper'),
            ('M43', 'pfet_01v8', 0.42, 0.18, 'FORCEB', 'FORCE', 'VDD', 'VDD', 'inverter'),
            ('M44', 'nfet_01v8', 0.42, 0.15, 'FORCEB', 'FORCE', 'VSS', 'VSS', 'inverter'),
            ('M13', 'pfet_01v8', 1.5, 0.15, 'XP', 'GO', 'VDD', 'VDD', 'holds a tie in reset'),
            ('M14', 'pfet_01v8', 1.5, 0.15, 'XN', 'GO', 'VDD', 'VDD', 'holds a tie in reset')]:
        sheet.mos(*row)
    for index, (value, net) in enumerate([('0.5f', 'DP'), ('0.5f', 'DN'), ('0.5f', 'XP'),
                                          ('0.5f', 'XN'), ('1f', 'OUTP'), ('1f', 'OUTN'),
                                          ('1f', 'Q')], 1):
        sheet.wirecap(f'C{index}', value, net)

    w = sheet.wire
    at = sheet.place

    # Input pair, latch and reset switches
    sheet.text('latch', -700, -440, 0.6)
    at('M7', 400, -240)
    at('M5', 400, -80)
    at('M3', 400, 80)
    at('M8', 1000, -240, 0, 1)
    at('M6', 1000, -80, 0, 1)
    at('M4', 1000, 80, 0, 1)
    at('M1', 680, 240)
    at('p1', 300, 80)
    at('p2', 1100, 80, 0, 1)
    at('p3', 600, 240)
    w('INP', (300, 80), (380, 80))
    w('INN', (1020, 80), (1100, 80))
    w('CLKC', (600, 240), (660, 240))
    w('XP', (420, -210), (420, -110))
    w('XN', (980, -210), (980, -110))
    w('DP', (420, -50), (420, 0), (420, 50))
    w('DN', (980, -50), (980, 0), (980, 50))
    w('TAIL', (420, 110), (420, 160), (700, 160), (980, 160), (980, 110))
    w('TAIL', (700, 160), (700, 210))
    w('XN', (380, -240), (380, -140), (380, -80))
    w('XP', (1020, -240), (1020, -160), (1020, -80))
    w('XP', (420, -160), (1020, -160))
    w('XN', (980, -140), (380, -140))
    at('M9', 100, -240)
    at('M11', 100, -30)
    at('M13', -300, -240)
    at('M16', -300, -80)
    w('XP', (-280, -210), (-280, -180), (420, -180))
    w('XP', (120, -210), (120, -180))
    w('XP', (-280, -110), (-280, -180))
    w('DP', (120, 0), (420, 0))
    at('M10', 1300, -240, 0, 1)
    at('M12', 1300, -30, 0, 1)
    at('M14', 1800, -240, 0, 1)
    at('M15', 1800, -80, 0, 1)
    w('XN', (980, -180), (2000, -180))
    w('XN', (1280, -210), (1280, -180))
    w('XN', (1780, -210), (1780, -180))
    w('XN', (1780, -110), (1780, -180))
    w('DN', (1280, 0), (980, 0))

    # Output inverters
    sheet.text('outputs', 2200, -840, 0.6)
    w('XP', (300, -180), (300, -520), (2220, -520))
    w('XN', (2000, -180), (2000, 520), (2220, 520))
    inverter(sheet, 'M17', 'M18', 2300, -520, 'XP', 'OUTP', False)
    inverter(sheet, 'M19', 'M20', 2300, 520, 'XN', 'OUTN', False)
    w('OUTP', (2400, -520), (3120, -520))
    w('OUTN', (2400, 520), (3120, 520))
    at('p5', 2560, -720)
    w('OUTP', (2560, -520), (2560, -720))
    at('p6', 2560, 720)
    w('OUTN', (2560, 520), (2560, 720))
    at('M53', 2800, -380)
    w('OUTP', (2700, -520), (2700, -380), (2780, -380))
    inverter(sheet, 'M21', 'M22', 3200, -520, 'OUTP', 'OPB', False)
    inverter(sheet, 'M23', 'M24', 3200, 520, 'OUTN', 'ONB')

    # Output latch and its keeper
    at('M25', 3800, -80)
    at('M26', 3800, 80)
    w('OPB', (3300, -520), (3600, -520), (3600, -80), (3780, -80))
    w('OUTN', (2800, 520), (2800, 280), (3600, 280), (3600, 80), (3780, 80))
    w('Q', (3820, -50), (3820, 0), (3820, 50))
    w('Q', (3820, 0), (4220, 0))
    inverter(sheet, 'M27', 'M28', 4300, 0, 'Q', 'QK', False)
    w('QK', (4400, 0), (4620, 0))
    inverter(sheet, 'M39', 'M40', 4700, 0, 'QK', 'Q', False)
    w('Q', (4800, 0), (4800, 300), (4000, 300), (4000, 0))
    at('p7', 4100, -200)
    w('Q', (4100, 0), (4100, -200))

    # Tie detection and release
    sheet.text('tie detection', -700, 900, 0.6)
    for y, source, top, bottom, middle, first, second, final, gains in (
            (1300, 'XP', 'M29', 'M47', 'M30', 'AP', 'APB', 'AP2', ('M54', 'M55', 'M58', 'M59')),
            (1900, 'XN', 'M31', 'M48', 'M32', 'AN', 'ANB', 'AN2', ('M56', 'M57', 'M60', 'M61'))):
        at(top, 700, y - 100)
        at(middle, 700, y + 60)
        at(bottom, 700, y + 220)
        w(source, (680, y - 100), (680, y), (680, y + 60), (680, y + 220))
        w(source, (620, y), (680, y))
        sheet.label(source, 620, y, False)
        w(first, (720, y - 70), (720, y), (720, y + 30))
        w(first, (720, y), (1220, y))
        w(first + '1', (720, y + 90), (720, y + 190))
        inverter(sheet, gains[0], gains[1], 1300, y, first, second, False)
        w(second, (1400, y), (1820, y))
        inverter(sheet, gains[2], gains[3], 1900, y, second, final)

    at('M33', 2700, 1360)
    at('M34', 3060, 1360)
    at('M35', 2700, 1520)
    at('M36', 2700, 1680)
    at('M51', 3060, 1520)
    at('M52', 3060, 1680)
    at('M45', 2880, 1840)
    w('GO', (2720, 1390), (2720, 1420), (3080, 1420), (3080, 1390))
    w('GO', (2720, 1420), (2720, 1490))
    w('GO', (3080, 1420), (3080, 1490))
    w('R1', (2720, 1550), (2720, 1650))
    w('R3', (3080, 1550), (3080, 1650))
    w('R2', (2720, 1710), (2720, 1740), (2900, 1740), (3080, 1740), (3080, 1710))
    w('R2', (2900, 1740), (2900, 1810))
    w('GO', (3080, 1420), (3500, 1420))
    inverter(sheet, 'M41', 'M42', 3580, 1420, 'GO', 'FRZ', False)
    w('FRZ', (3680, 1420), (3900, 1420))
    inverter(sheet, 'M37', 'M38', 3980, 1420, 'FRZ', 'GO')
    at('M62', 3980, 1660)
    w('KG', (4000, 1530), (4000, 1630))

    at('p4', 20, 1600)
    inverter(sheet, 'M43', 'M44', 100, 1600, 'FORCE', 'FORCEB')
    at('p8', -300, 1900)
    at('p9', -300, 1940)

    # Estimated wire loads
    sheet.text('estimated wire loads', 2600, 2100, 0.4)
    for index in range(7):
        at(f'C{index + 1}', 2640 + 200 * index, 2240)

    sheet.text(wrap(PMOS_NOTE, 70), -700, -760, 0.3)
    sheet.text('StrongARM comparator with output latch', -700, -1100, 0.8)
    sheet.text('Written by xschem/draw_schematics.py. Change the drawing there and rerun it.',
               -700, -1020, 0.35)
    return sheet


PMOS_NOTE = ("PMOS at 0.18 um wherever power-down leaves one off across the supply, because "
             "the kit's 0.15 um PMOS leaks 57 nA/um at ff and 85 C. The latch, reset and NOR "
             "PMOS see no drain voltage in power-down and stay at 0.15 um for speed at ss")


if __name__ == '__main__':
    for build in (resamp, comparator):
        build().write()
