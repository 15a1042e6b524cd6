#!/usr/bin/env python3
# Types out an xschem schematic from a device list, with a label on every pin.
# Usage: sch.py CELL.dev CELL.sch
import sys
JA = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
      'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
      'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
def main(src, dst):
    out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    lab = [0]
    def L(x, y, net):
        lab[0] += 1
        out.append(f'C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{lab[0]} lab={net}}}')
    nports = 0; slot = 0; texts = []
    for raw in open(src):
        line = raw.rstrip('\n')
        if not line.strip() or line.startswith('#'):
            continue
        if line.startswith('T '):
            texts.append(line[2:]); continue
        body, _, note = line.partition('|')
        f = body.split(); note = note.strip()
        kind = f[0]
        if kind == 'P':
            out.append(f'C {{iopin.sym}} -600 {-1000 + 30*nports} 0 0 {{name=p{nports+1} lab={f[1]}}}')
            nports += 1; continue
        col, row = slot % 6, slot // 6
        x, y = 400*col, 250*row; slot += 1
        if kind in ('N', 'PM'):
            name, W, Lg, nf, d, g, s, b = f[1:9]
            model = 'nfet_g5v0d10v5' if kind == 'N' else 'pfet_g5v0d10v5'
            if len(f) > 9: model = f[9]
            out.append(f'C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={W} L={Lg} nf={nf} mult=1 {JA} model={model} spiceprefix=X}}')
            if kind == 'N':
                L(x+20, y-30, d); L(x-20, y, g); L(x+20, y+30, s); L(x+20, y, b)
            else:
                L(x+20, y+30, d); L(x-20, y, g); L(x+20, y-30, s); L(x+20, y, b)
        elif kind == 'R':
            name, model, Lr, p, m, b = f[1:7]
            out.append(f'C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={Lr} model={model} spiceprefix=X mult=1}}')
            L(x, y-30, p); L(x, y+30, m); L(x-20, y, b)
        elif kind == 'C':
            name, val, p, m = f[1:5]
            out.append(f'C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={val}}}')
            L(x, y-30, p); L(x, y+30, m)
        elif kind == 'MIM':
            name, W, Lc, p, m = f[1:6]
            out.append(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W={W} L={Lc} MF=1 model=cap_mim_m3_1 spiceprefix=X}}')
            L(x, y-30, p); L(x, y+30, m)
        else:
            raise SystemExit('bad line: ' + line)
        if note:
            out.append(f'T {{{note}}} {x+60} {y-25} 0 0 0.18 0.18 {{}}')
    cell = src.split('/')[-1].rsplit('.', 1)[0]
    texts.insert(0, f'Typed out by xschem/gen/sch.py from xschem/gen/{cell}.dev. Edit the list and type it out again.')
    for i, t in enumerate(texts):
        out.append(f'T {{{t}}} -600 {-1200 - 40*i} 0 0 0.3 0.3 {{}}')
    open(dst, 'w').write('\n'.join(out) + '\n')
main(sys.argv[1], sys.argv[2])
