"""Types out the triode lead and its servo from the device tables below:

    python3 cells/lead_sch.py lead > cells/lead.sch
    python3 cells/lead_sch.py lead_bias > cells/lead_bias.sch
"""

import sys

N = 'sky130_fd_pr/nfet_g5v0d10v5.sym'
P = 'sky130_fd_pr/pfet_g5v0d10v5.sym'
PINS = {'n': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
        'p': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)}}

# one integrator's lead: (name, type, W, L, nf, D, G, S, B, reason)
LEAD = [
    ('MP1', 'p', 216, 0.5, 16, 'z', 'gate', 'top', 'top',
     'triode lead, about 330 ohm at tt; n-well on the top plate, so the body follows z'),
    ('MN1', 'n', 6, 6, 1, 'vdd', 'top', 'shift', 'shift',
     'level shift: senses the top plate by its gate alone, body on its source in an isolated p-well; '
     '36 um2, since its offset against the servo\'s copy moves R by 0.6 % a millivolt, and no larger, '
     'since its lagging gate charge gives the top plate a negative conductance'),
    ('MN2', 'n', 160, 8, 16, 'shift', 'gls', 'vss', 'vss',
     'shift sink on the servo line, wide for 0.15 V of room at ss cold, long so that z\'s level moves its current little'),
    ('MN3', 'n', 0.42, 20, 1, 'gate', 'vdd', 'feed1', 'vss', 'feed from the shift to the gate'),
    ('MN4', 'n', 0.42, 20, 1, 'feed1', 'vdd', 'feed2', 'vss', ''),
    ('MN5', 'n', 0.42, 20, 1, 'feed2', 'vdd', 'feed3', 'vss', ''),
    ('MN6', 'n', 0.42, 20, 1, 'feed3', 'vdd', 'shift', 'vss',
     'four 0.42/20 in triode, about 800 kilohm: above 1 MHz the channel bootstraps the gate to z, and '
     'the lags of the two paths cancel in the top plate\'s conductance up to 12 MHz'),
]
LEAD_CAPS = [
    ('C1', 'top', 'vss', '50f', 'n-well of the triode lead, about 400 um2'),
    ('C2', 'shift', 'vdd', '20f', 'isolated p-well of the shift, about 80 um2, deep n-well on vdd'),
]

# the R gm servo: (name, type, W, L, nf, D, G, S, B, reason)
SERVO = [
    # reference
    ('MN1', 'n', 320, 8, 16, 'ilb', 'ilb', 'vss', 'vss', 'n diode at 20 uA from the bank'),
    ('MN2', 'n', 160, 8, 8, 'pd', 'ilb', 'vss', 'vss', 'half of it into the p diode'),
    ('MP1', 'p', 40, 2, 4, 'pd', 'pd', 'vdd', 'vdd', 'p diode at 10 uA'),
    ('MP2', 'p', 40, 2, 4, 'ibr', 'pd', 'vdd', 'vdd', 'IB of the replica unit, one eighth of the 80 uA unit, 80 um2 for 1 % of gm'),
    ('MP3', 'p', 16, 2, 2, 'tail', 'pd', 'vdd', 'vdd', 'error amplifier tail, 4 uA, 0.3 V of room at ss cold'),
    ('MP4', 'p', 48, 2, 4, 'top', 'pd', 'vdd', 'vdd',
     '12 uA into the divider, the nominal drive and reference currents and the replica\'s output, so that '
     'the divider carries only their spread and the midpoint stays near the top plate\'s level'),
    # drive of the replica unit and the reference drop, in units of 85 nA from the n diode
    ('MN10', 'n', 63.92, 8, 4, 'vin', 'ilb', 'vss', 'vss', 'I_in, 47 units'),
    ('MN11', 'n', 54.4, 8, 4, 'kref', 'ilb', 'vss', 'vss', 'I_k base, 40 units'),
    ('MN12', 'n', 1.36, 8, 1, 'kref', 'ilb', 'trim0', 'vss', 'trim bit 0, one unit'),
    ('MN13', 'n', 2.72, 8, 1, 'kref', 'ilb', 'trim1', 'vss', 'trim bit 1'),
    ('MN14', 'n', 5.44, 8, 1, 'kref', 'ilb', 'trim2', 'vss', 'trim bit 2'),
    ('MN15', 'n', 10.88, 8, 2, 'kref', 'ilb', 'trim3', 'vss', 'trim bit 3'),
    ('MN16', 'n', 6, 1, 1, 'trim0', 'lt0', 'vss', 'vss', 'code switches at the sources, near vss, sized as the bank\'s: a smaller one gives negative noise'),
    ('MN17', 'n', 6, 1, 1, 'trim1', 'lt1', 'vss', 'vss', ''),
    ('MN18', 'n', 6, 1, 1, 'trim2', 'lt2', 'vss', 'vss', ''),
    ('MN19', 'n', 6, 1, 1, 'trim3', 'lt3', 'vss', 'vss', ''),
    # replica triode, two strings of eight lead fingers (64 lead R, four times the area of one string),
    # its gate one shift below the strings' midpoint
    ('MP10', 'p', 13.5, 0.5, 1, 'r11', 'rgate', 'top', 'top', 'one lead finger each, n-well on its own source'),
    ('MP11', 'p', 13.5, 0.5, 1, 'r12', 'rgate', 'r11', 'r11', ''),
    ('MP12', 'p', 13.5, 0.5, 1, 'r13', 'rgate', 'r12', 'r12', ''),
    ('MP13', 'p', 13.5, 0.5, 1, 'mid', 'rgate', 'r13', 'r13', ''),
    ('MP14', 'p', 13.5, 0.5, 1, 'r15', 'rgate', 'mid', 'mid', ''),
    ('MP15', 'p', 13.5, 0.5, 1, 'r16', 'rgate', 'r15', 'r15', ''),
    ('MP16', 'p', 13.5, 0.5, 1, 'r17', 'rgate', 'r16', 'r16', ''),
    ('MP17', 'p', 13.5, 0.5, 1, 'drop', 'rgate', 'r17', 'r17', ''),
    ('MP18', 'p', 13.5, 0.5, 1, 'r21', 'rgate', 'top', 'top', ''),
    ('MP19', 'p', 13.5, 0.5, 1, 'r22', 'rgate', 'r21', 'r21', ''),
    ('MP20', 'p', 13.5, 0.5, 1, 'r23', 'rgate', 'r22', 'r22', ''),
    ('MP21', 'p', 13.5, 0.5, 1, 'mid', 'rgate', 'r23', 'r23', ''),
    ('MP22', 'p', 13.5, 0.5, 1, 'r25', 'rgate', 'mid', 'mid', ''),
    ('MP23', 'p', 13.5, 0.5, 1, 'r26', 'rgate', 'r25', 'r25', ''),
    ('MP24', 'p', 13.5, 0.5, 1, 'r27', 'rgate', 'r26', 'r26', ''),
    ('MP25', 'p', 13.5, 0.5, 1, 'drop', 'rgate', 'r27', 'r27', ''),
    ('MN20', 'n', 6, 6, 1, 'vdd', 'mid', 'rgate', 'rgate', 'shift of the replica, as each lead\'s own'),
    ('MN21', 'n', 160, 8, 16, 'rgate', 'glsr', 'vss', 'vss', 'its sink, as each lead\'s own, on glsr, which the level above joins to gls'),
    # error amplifier, p pair in its own n-well; drop on the output side, so gls falls when R is low
    ('MP30', 'p', 80, 8, 8, 'amp', 'kref', 'tail', 'tail', 'p pair, 640 um2 each, since its offset moves R by 1.2 % a millivolt'),
    ('MP31', 'p', 80, 8, 8, 'gls', 'drop', 'tail', 'tail', ''),
    ('MN30', 'n', 64, 8, 8, 'amp', 'amp', 'vss', 'vss',
     'mirror load at the sinks\' density, so its node sits at gls and the amplifier has no systematic offset'),
    ('MN31', 'n', 64, 8, 8, 'gls', 'amp', 'vss', 'vss', ''),
]
SERVO_PARTS = [
    # (name, symbol, nets (top, bottom, body), parameters, reason)
    ('xrep', 'ag_rep.sym', None, None, 'replica unit: inp on vin, inn on top, out on drop'),
    ('R1', 'res', ('top', 'vin', 'vss'), 'W=2\nL=60', 'R_in, 10k: 40 mV into the replica unit, 2 um wide for matching'),
    ('R2', 'res', ('top', 'kmid', 'vss'), 'W=2\nL=63', 'R_k, 2.1 units of R_in: an 84 mV drop, which keeps the '
     'replica\'s square term small where its overdrive is 0.14 V at ss cold; the 0.1 places the fast corners\' '
     'codes two steps from the top of the range, where Q has least room at the 10 MHz code'),
    ('R3', 'res', ('kmid', 'kref', 'vss'), 'W=2\nL=63', ''),
    ('R4', 'res', ('vdd', 'top', 'vss'), 'W=1\nL=242', 'divider at vdd / 2, 80k each side'),
    ('R5', 'res', ('top', 'vss', 'vss'), 'W=1\nL=242', ''),
    ('C1', 'mim', ('gls', 'vss'), 'W=28\nL=28', 'dominant pole of the servo, 1.6 pF, against the pole of the amplifier\'s mirror'),
]
SERVO_CAPS = [
    ('C10', 'rgate', 'vdd', '20f', 'isolated p-well of the replica shift'),
    ('C11', 'tail', 'vss', '20f', 'n-well of the p pair'),
]


def mos(out, name, kind, width, length, fingers, nets, x, y, label):
    symbol, model = (N, 'nfet_g5v0d10v5') if kind == 'n' else (P, 'pfet_g5v0d10v5')
    out.append('C {%s} %d %d 0 0 {name=%s\nW=%g\nL=%g\nnf=%d\nmult=1\n'
               'ad="\'int((nf+1)/2) * W/nf * 0.29\'"\npd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
               'as="\'int((nf+2)/2) * W/nf * 0.29\'"\nps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
               'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\nsa=0 sb=0 sd=0\nmodel=%s\nspiceprefix=X\n}'
               % (symbol, x, y, name, width, length, fingers, model))
    for term, net in zip('DGSB', nets):
        dx, dy = PINS[kind][term]
        rotation, flip = (0, 0) if term == 'G' else (0, 1)
        label.append(net)
        out.append('C {devices/lab_pin.sym} %d %d %d %d {name=l%d sig_type=std_logic lab=%s}'
                   % (x + dx, y + dy, rotation, flip, len(label), net))


def pin_labels(out, label, x, y, pins):
    for (dx, dy), net in pins:
        label.append(net)
        out.append('C {devices/lab_pin.sym} %d %d 0 1 {name=l%d sig_type=std_logic lab=%s}'
                   % (x + dx, y + dy, len(label), net))


def well(out, label, name, top, bottom, value, reason, x, y):
    # well junctions are left out of the LVS netlist; extraction carries them as well capacitance
    out.append('C {devices/capa.sym} %d %d 0 0 {name=%s\nm=1\nvalue=%s\nlvs_ignore=open}' % (x, y, name, value))
    pin_labels(out, label, x, y, (((0, -30), top), ((0, 30), bottom)))
    out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (reason, x + 30, y - 10))


def schematic(title, ports, devices, parts, caps):
    out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
           'T {%s, generated by cells/lead_sch.py from its device table} -300 -700 0 0 0.3 0.3 {}' % title]
    for index, port in enumerate(ports):
        out.append('C {devices/iopin.sym} -300 %d 0 0 {name=p%d lab=%s}' % (-500 + index * 30, index + 1, port))
    label = []
    for index, (name, kind, width, length, fingers, *nets, reason) in enumerate(devices):
        x, y = 200 + (index % 6) * 500, -400 + (index // 6) * 250
        mos(out, name, kind, width, length, fingers, nets, x, y, label)
        if reason:
            out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (reason, x - 60, y + 45))
    base = -400 + (len(devices) // 6 + 1) * 250
    for index, (name, symbol, nets, parameters, reason) in enumerate(parts):
        x, y = 200 + index * 500, base
        if symbol == 'ag_rep.sym':
            out.append('C {ag_rep.sym} %d %d 0 0 {name=%s}' % (x, y, name))
            pin_labels(out, label, x, y, (((-80, -20), 'vin'), ((-80, 20), 'top'), ((80, 0), 'drop'),
                                           ((-80, 40), 'ibr'), ((0, -60), 'vdd'), ((0, 60), 'vss')))
        elif symbol == 'res':
            out.append('C {sky130_fd_pr/res_high_po.sym} %d %d 0 0 {name=%s\n%s\nmodel=res_high_po\n'
                       'spiceprefix=X\nmult=1}' % (x, y, name, parameters))
            pin_labels(out, label, x, y, (((0, -30), nets[0]), ((0, 30), nets[1]), ((-20, 0), nets[2])))
        else:
            out.append('C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s\n%s\nMF=1\nmodel=cap_mim_m3_1\n'
                       'spiceprefix=X}' % (x, y, name, parameters))
            pin_labels(out, label, x, y, (((0, -30), nets[0]), ((0, 30), nets[1])))
        if reason:
            out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (reason, x - 60, y + 70))
    for index, (name, top, bottom, value, reason) in enumerate(caps):
        well(out, label, name, top, bottom, value, reason, 200 + index * 500, base + 250)
    return '\n'.join(out) + '\n'


if __name__ == '__main__':
    if sys.argv[1:] == ['lead']:
        sys.stdout.write(schematic('triode lead of one integrator', ['z', 'top', 'gls', 'vdd', 'vss'],
                                   LEAD, [], LEAD_CAPS))
    elif sys.argv[1:] == ['lead_bias']:
        sys.stdout.write(schematic('R gm servo of the leads', ['ilb', 'lt0', 'lt1', 'lt2', 'lt3', 'gls', 'glsr', 'vdd', 'vss'],
                                   SERVO, SERVO_PARTS, SERVO_CAPS))
    else:
        sys.exit('usage: lead_sch.py lead|lead_bias')
