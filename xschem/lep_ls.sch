v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=a}
C {opin.sym} -200 -180 0 0 {name=p2 lab=y}
C {opin.sym} -200 -160 0 0 {name=p3 lab=y_b}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=dvdd}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the nfet width for equal edges} 40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives only the gate of M4} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=M3 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {wide and short, beats M5 at 0.6 V overdrive} 440 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=M4 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {matches M3} 840 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=M5 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {long and narrow, loses to M3 or M4} 440 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -100 0 0 {name=M6 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {matches M5} 840 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -100 0 0 {name=M7 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {sized for a few pF of switch gates on cal_hv} 1240 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 100 0 0 {name=M8 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {half the pfet width for equal edges} 1240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -100 0 0 {name=M9 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {matches M7} 1640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 100 0 0 {name=M10 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {matches M8} 1640 80 0 0 0.2 0.2 {}
C {capa.sym} 200 300 0 0 {name=C1 m=1 value=2f}
T {wire-load estimate} 220 290 0 0 0.2 0.2 {}
C {capa.sym} 500 300 0 0 {name=C2 m=1 value=5f}
T {wire-load estimate} 520 290 0 0 0.2 0.2 {}
C {capa.sym} 900 300 0 0 {name=C3 m=1 value=5f}
T {wire-load estimate} 920 290 0 0 0.2 0.2 {}
C {capa.sym} 1300 300 0 0 {name=C4 m=1 value=10f}
T {wire-load estimate} 1320 290 0 0 0.2 0.2 {}
C {capa.sym} 1700 300 0 0 {name=C5 m=1 value=10f}
T {wire-load estimate} 1720 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=a_b}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=dvdd}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=dvdd}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=a_b}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 420 70 0 0 {name=l9 lab=q_b}
C {lab_pin.sym} 380 100 0 0 {name=l10 lab=a}
C {lab_pin.sym} 420 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 820 70 0 0 {name=l13 lab=q}
C {lab_pin.sym} 780 100 0 0 {name=l14 lab=a_b}
C {lab_pin.sym} 820 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 420 -70 0 0 {name=l17 lab=q_b}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=q}
C {lab_pin.sym} 420 -130 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 420 -100 0 0 {name=l20 lab=vdda}
C {lab_pin.sym} 820 -70 0 0 {name=l21 lab=q}
C {lab_pin.sym} 780 -100 0 0 {name=l22 lab=q_b}
C {lab_pin.sym} 820 -130 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 820 -100 0 0 {name=l24 lab=vdda}
C {lab_pin.sym} 1220 -70 0 0 {name=l25 lab=y}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 lab=q_b}
C {lab_pin.sym} 1220 -130 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 1220 -100 0 0 {name=l28 lab=vdda}
C {lab_pin.sym} 1220 70 0 0 {name=l29 lab=y}
C {lab_pin.sym} 1180 100 0 0 {name=l30 lab=q_b}
C {lab_pin.sym} 1220 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1620 -70 0 0 {name=l33 lab=y_b}
C {lab_pin.sym} 1580 -100 0 0 {name=l34 lab=q}
C {lab_pin.sym} 1620 -130 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 1620 -100 0 0 {name=l36 lab=vdda}
C {lab_pin.sym} 1620 70 0 0 {name=l37 lab=y_b}
C {lab_pin.sym} 1580 100 0 0 {name=l38 lab=q}
C {lab_pin.sym} 1620 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 200 270 0 0 {name=l41 lab=a_b}
C {lab_pin.sym} 200 330 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 500 270 0 0 {name=l43 lab=q_b}
C {lab_pin.sym} 500 330 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 900 270 0 0 {name=l45 lab=q}
C {lab_pin.sym} 900 330 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1300 270 0 0 {name=l47 lab=y}
C {lab_pin.sym} 1300 330 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1700 270 0 0 {name=l49 lab=y_b}
C {lab_pin.sym} 1700 330 0 0 {name=l50 lab=vss}
T {Typed out by xschem/gen/ls.py. Edit the script and type it out again.} -200 -320 0 0 0.3 0.3 {}
