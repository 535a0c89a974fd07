"""Types out cells/mirror_bank.sch from the device table below: python3 cells/mirror_bank_sch.py cells/mirror_bank.sch"""

import sys

S = dict(
    nu_w=4, nu_l=8,        # n unit, 2.5 uA, 32 um2 for the iba and q line ratios
    nc_w=2, nc_l=1,        # n cascode per unit
    sw_w=6, sw_l=1,      # n switch per unit
    pu_w=10, pu_l=5,       # p unit, 10 uA, 50 um2
    pc_w=8, pc_l=1,      # p cascode per unit
    pb1_w=0.42, pb1_l=3,   # pcas stack, vdd side
    pb2_w=2, pb2_l=1,      # pcas stack, cascode replica
    nb1_w=0.42, nb1_l=6,   # ncas stack, vss side
    nb2_w=2, nb2_l=1,      # ncas stack, cascode replica
)
for arg in sys.argv[2:]:
    k, v = arg.split('=')
    S[k] = float(v)

DUMMY = 'ncas'

def fmt(x):
    return ('%g' % x)

devices = []   # (name, kind, d, g, s, b, w, l, nf, note)

def n(name, d, g, s, w, l, nf, note):
    devices.append((name, 'n', d, g, s, 'vss', w, l, nf, note))

def p(name, d, g, s, w, l, nf, note, b='vdd'):
    devices.append((name, 'p', d, g, s, b, w, l, nf, note))

def nbranch(tag, units, drain, switch_gate, note_main, note_sw):
    """n mirror branch of units unit devices with its switch at the source"""
    src = 'ns_' + tag
    n('MN' + tag, drain, 'iref', src, S['nu_w'] * units, S['nu_l'], units, note_main)
    n('MS' + tag, src, switch_gate, 'vss', S['sw_w'] * units, S['sw_l'], units, note_sw)

# reference, 8 units at 20 uA
n('MNrefc', 'iref', 'ncas', 'nx_ref', S['nc_w'] * 8, S['nc_l'], 8, 'cascode, keeps iref vds equal to branches')
nbranch('ref', 8, 'nx_ref', DUMMY, '8 units of 2.5 uA, l = 4 um for matching', 'dummy switch on ncas, a vdd gate gives nan noise')

# cascode bias
n('MNb1', 'pcas', 'iref', 'vss', S['nu_w'], S['nu_l'], 1, 'pcas stack current, 2.5 uA')
n('MNb2', 'pb', 'iref', 'vss', S['nu_w'], S['nu_l'], 1, 'ncas stack current, 2.5 uA')
p('MPb', 'pb', 'pb', 'vdd', S['pu_w'], S['pu_l'], 1, 'plain diode, feeds ncas stack')
p('MPb2', 'ncas', 'pb', 'vdd', S['pu_w'], S['pu_l'], 1, 'copy into ncas stack')
n('MNc1', 'nb_x', 'ncas', 'vss', S['nb1_w'], S['nb1_l'], 1, 'long weak device sets n main vds near 0.6 v')
n('MNc2', 'ncas', 'ncas', 'nb_x', S['nb2_w'], S['nb2_l'], 1, 'replica of n cascode density')
p('MPc1', 'pb_x', 'pcas', 'vdd', S['pb1_w'], S['pb1_l'], 1, 'long weak device sets p main vsd near 0.6 v')
p('MPc2', 'pcas', 'pcas', 'pb_x', S['pb2_w'], S['pb2_l'], 1, 'replica of p cascode density')

# p master, 10 uA
n('MNmc', 'pm', 'ncas', 'nx_m', S['nc_w'] * 4, S['nc_l'], 4, 'n cascode of master branch')
nbranch('m', 4, 'nx_m', DUMMY, '4 units, 10 uA', 'dummy switch on ncas')
p('MPm', 'pm_x', 'pm', 'vdd', S['pu_w'], S['pu_l'], 1, 'p unit of 10 uA, vov near 0.5 v')
p('MPmc', 'pm', 'pcas', 'pm_x', S['pc_w'], S['pc_l'], 1, 'low voltage cascode diode')

def pout(tag, gate, out, units, note, cascode=True):
    p('MPo' + tag, 'po_' + tag if cascode else out, gate, 'vdd', S['pu_w'] * units, S['pu_l'], units, note)
    if cascode:
        p('MPoc' + tag, out, 'pcas', 'po_' + tag, S['pc_w'] * units, S['pc_l'], units, 'cascode, l = 1 um keeps dibl low')

# fixed outputs
for tag in ('ih1', 'il1', 'ih2', 'il2'):
    pout(tag, 'pm', tag, 8, '8 units, 100 um2 for 0.6 % h to l sigma')
pout('ibuf', 'pm', 'ibuf', 2, '2 units, 20 uA')

# w clamp bias: 10 uA through each string resistor and each replica
pout('iup', 'pm', 'iup', 2, '2 units, 20 uA into the top of the string')
# gn sits 0.6 V below vdd at ss cold, the unit's own vsd in the master, so no cascode fits
pout('ign', 'pm', 'ign', 1, '1 unit, 10 uA into the n replica, no cascode', cascode=False)

# lead bias: 20 uA into lead_bias's n diode
pout('ilb', 'pm', 'ilb', 2, '2 units, 20 uA, mirrored 1:1 into each lead replica')

def nout(tag, out, units, note, cascode=True):
    if cascode:
        n('MNco' + tag, out, 'ncas', 'nx_' + tag, S['nc_w'] * units, S['nc_l'], units, 'cascode of the sink')
    nbranch(tag, units, 'nx_' + tag if cascode else out, DUMMY, note, 'dummy switch on ncas')

# gp sits 0.3 V above vss at ss cold, below any cascode's room
nout('igp', 'igp', 4, '4 units, 10 uA out of the p replica, no cascode', cascode=False)
nout('isink', 'isink', 8, '8 units, 20 uA out of the bottom of the string')

# coded lines: n sum, p fold diode, p output
def coded(tag, out, bits, always_on, fold_units, out_units, note):
    pf = 'pf_' + tag
    units = [(tag + 'u', 1, DUMMY, 'always-on unit')] if always_on else []
    units += [(tag + 'b%d' % k, 2 ** k, bit, 'bit %d, %d units' % (k, 2 ** k)) for k, bit in enumerate(bits)]
    for name, count, gate, text in units:
        x = 'nx_' + name
        n('MNc' + name, pf, 'ncas', x, S['nc_w'] * count, S['nc_l'], count, 'own cascode, holds unit vds at every code')
        nbranch(name, count, x, gate, text, 'dummy switch on ncas' if gate == DUMMY else 'code switch, l = 1 um halves hot leakage')
    p('MPf' + tag, pf + '_x', pf, 'vdd', S['pu_w'] * fold_units, S['pu_l'], fold_units, 'fold diode, unit density at top code')
    p('MPfc' + tag, pf, 'pcas', pf + '_x', S['pc_w'] * fold_units, S['pc_l'], fold_units, 'fold cascode diode')
    pout(tag, pf, out, out_units, note)

f0 = ['f0_code%d' % k for k in range(4)]
qh = ['qh%d' % k for k in range(4)]
ql = ['ql%d' % k for k in range(4)]
coded('ba1', 'iba1', f0, True, 4, 11, 'gain 2.75 from n sum, 6.875 ua a code step')
coded('ba2', 'iba2', f0, True, 4, 11, 'gain 2.75 from n sum, 6.875 ua a code step')
coded('hx1', 'ihx1', qh, False, 4, 16, 'gain 4 from n sum')
coded('hx2', 'ihx2', qh, False, 4, 16, 'gain 4 from n sum')
coded('lx1', 'ilx1', ql, False, 4, 16, 'gain 4 from n sum')
coded('lx2', 'ilx2', ql, False, 4, 16, 'gain 4 from n sum')

ports = ['iref'] + f0 + qh + ql + ['iba1', 'iba2', 'ih1', 'il1', 'ih2', 'il2',
         'ihx1', 'ilx1', 'ihx2', 'ilx2', 'ibuf', 'iup', 'ign', 'igp', 'isink', 'ilb', 'vdd', 'vss']

out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
out.append('T {generated by cells/mirror_bank_sch.py from its device table} 0 -160 0 0 0.4 0.4 {}')
label = [0]

def lab(x, y, net, right):
    label[0] += 1
    out.append('C {devices/lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}' % (x, y, 1 if right else 0, label[0], net))

for i, name in enumerate(ports):
    out.append('C {devices/iopin.sym} %d %d 0 0 {name=p%d lab=%s}' % (0, i * 40, i + 1, name))

cols = 6
for i, (name, kind, d, g, s, b, w, l, nf, note) in enumerate(devices):
    x = 400 + (i % cols) * 500
    y = (i // cols) * 220
    sym = 'nfet_g5v0d10v5' if kind == 'n' else 'pfet_g5v0d10v5'
    units = int(nf)
    attrs = ('name=%s\nW=%s\nL=%s\nnf=1\nmult=%d\n'
             'ad="\'int((nf+1)/2) * W/nf * 0.29\'"\n'
             'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'"\n'
             'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\n'
             'sa=0 sb=0 sd=0\nmodel=%s\nspiceprefix=X') % (name, fmt(w / units), fmt(l), units, sym)
    out.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {%s}' % (sym, x, y, attrs))
    if kind == 'n':
        dy, sy = -30, 30
    else:
        dy, sy = 30, -30
    lab(x + 20, y + dy, d, True)
    lab(x + 20, y + sy, s, True)
    lab(x + 20, y, b, True)
    lab(x - 20, y, g, False)
    out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x - 60, y + 50))

open(sys.argv[1], 'w').write('\n'.join(out) + '\n')
