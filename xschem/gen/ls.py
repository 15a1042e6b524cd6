# Types out xschem/lep_ls.sch with a label on every pin. Usage: ls.py > xschem/lep_ls.sch
import sys
W = dict(inv_n=(1, 0.15), inv_p=(2, 0.15), pd=(10, 0.5), pu=(1, 2), out_n=(10, 0.5), out_p=(20, 0.5))
if len(sys.argv) > 1:
    for kv in sys.argv[1:]:
        k, v = kv.split('='); w, l = v.split(','); W[k] = (float(w), float(l))
def g(v): return ('%g' % v)
JA = 'ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0'
out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
pins = [('ipin.sym', 'a'), ('opin.sym', 'y'), ('opin.sym', 'y_b'), ('iopin.sym', 'dvdd'), ('iopin.sym', 'vdda'), ('iopin.sym', 'vss')]
for i, (sym, lab) in enumerate(pins):
    out.append('C {%s} -200 %d 0 0 {name=p%d lab=%s}' % (sym, -200 + 20 * i, i + 1, lab))
labels = []
def dev(sym, model, name, x, y, size, d, gn, s, b, note):
    w, l = size
    out.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s W=%s L=%s nf=1 mult=1 %s model=%s spiceprefix=X}' % (sym, x, y, name, g(w), g(l), JA, model))
    if sym.startswith('p'):
        pins = [((x + 20, y + 30), d), ((x - 20, y), gn), ((x + 20, y - 30), s), ((x + 20, y), b)]
    else:
        pins = [((x + 20, y - 30), d), ((x - 20, y), gn), ((x + 20, y + 30), s), ((x + 20, y), b)]
    for (px, py), net in pins:
        labels.append((px, py, net))
    out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + 40, y - 20))
def cap(name, x, y, net, value):
    out.append('C {capa.sym} %d %d 0 0 {name=%s m=1 value=%s}' % (x, y, name, value))
    labels.append((x, y - 30, net)); labels.append((x, y + 30, 'vss'))
    out.append('T {wire-load estimate} %d %d 0 0 0.2 0.2 {}' % (x + 20, y - 10))

# input inverter on dvdd
dev('pfet_01v8', 'pfet_01v8', 'M1', 0, -100, W['inv_p'], 'a_b', 'a', 'dvdd', 'dvdd', 'twice the nfet width for equal edges')
dev('nfet_01v8', 'nfet_01v8', 'M2', 0, 100, W['inv_n'], 'a_b', 'a', 'vss', 'vss', 'drives only the gate of M4')
# pull-downs and cross-coupled loads
dev('nfet_g5v0d10v5', 'nfet_g5v0d10v5', 'M3', 400, 100, W['pd'], 'q_b', 'a', 'vss', 'vss', 'wide and short, beats M5 at 0.6 V overdrive')
dev('nfet_g5v0d10v5', 'nfet_g5v0d10v5', 'M4', 800, 100, W['pd'], 'q', 'a_b', 'vss', 'vss', 'matches M3')
dev('pfet_g5v0d10v5', 'pfet_g5v0d10v5', 'M5', 400, -100, W['pu'], 'q_b', 'q', 'vdda', 'vdda', 'long and narrow, loses to M3 or M4')
dev('pfet_g5v0d10v5', 'pfet_g5v0d10v5', 'M6', 800, -100, W['pu'], 'q', 'q_b', 'vdda', 'vdda', 'matches M5')
# output inverters on vdda
dev('pfet_g5v0d10v5', 'pfet_g5v0d10v5', 'M7', 1200, -100, W['out_p'], 'y', 'q_b', 'vdda', 'vdda', 'sized for a few pF of switch gates on cal_hv')
dev('nfet_g5v0d10v5', 'nfet_g5v0d10v5', 'M8', 1200, 100, W['out_n'], 'y', 'q_b', 'vss', 'vss', 'half the pfet width for equal edges')
dev('pfet_g5v0d10v5', 'pfet_g5v0d10v5', 'M9', 1600, -100, W['out_p'], 'y_b', 'q', 'vdda', 'vdda', 'matches M7')
dev('nfet_g5v0d10v5', 'nfet_g5v0d10v5', 'M10', 1600, 100, W['out_n'], 'y_b', 'q', 'vss', 'vss', 'matches M8')
cap('C1', 200, 300, 'a_b', '2f')
cap('C2', 500, 300, 'q_b', '5f')
cap('C3', 900, 300, 'q', '5f')
cap('C4', 1300, 300, 'y', '10f')
cap('C5', 1700, 300, 'y_b', '10f')
for i, (x, y, net) in enumerate(labels):
    out.append('C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}' % (x, y, i + 1, net))
out.append('T {Typed out by xschem/gen/ls.py. Edit the script and type it out again.} -200 -320 0 0 0.3 0.3 {}')
print('\n'.join(out))
