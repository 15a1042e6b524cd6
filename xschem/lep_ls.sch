v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.8 V to 5 V level shifter} -160 -300 0 0 0.4 0.4 {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=a}
C {opin.sym} 1540 0 0 0 {name=p2 lab=y}
C {opin.sym} 1120 0 0 0 {name=p3 lab=y_b}
C {iopin.sym} -100 -200 0 1 {name=p4 lab=dvdd}
C {iopin.sym} 300 -200 0 1 {name=p5 lab=vdda}
C {iopin.sym} -100 200 0 1 {name=p6 lab=vss}

N -100 -200 20 -200 {lab=dvdd}
N 300 -200 420 -200 {lab=vdda}
N 420 -200 680 -200 {lab=vdda}
N 680 -200 940 -200 {lab=vdda}
N 940 -200 1300 -200 {lab=vdda}
N -100 200 20 200 {lab=vss}
N 20 200 140 200 {lab=vss}
N 140 200 300 200 {lab=vss}
N 300 200 420 200 {lab=vss}
N 420 200 680 200 {lab=vss}
N 680 200 800 200 {lab=vss}
N 800 200 940 200 {lab=vss}
N 940 200 1060 200 {lab=vss}
N 1060 200 1300 200 {lab=vss}
N 1300 200 1480 200 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the nfet width
for equal edges} -170 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives only the
gate of M4} -170 105 0 0 0.2 0.2 {}
N -100 0 -20 0 {lab=a}
N -20 -100 -20 0 {lab=a}
N -20 0 -20 100 {lab=a}
N 20 -70 20 0 {lab=a_b}
N 20 0 20 70 {lab=a_b}
N 20 0 140 0 {lab=a_b}
N 140 0 200 0 {lab=a_b}
C {lab_pin.sym} 200 0 0 1 {name=l1 lab=a_b}
N 20 -130 20 -150 {lab=dvdd}
N 20 -150 20 -200 {lab=dvdd}
N 20 -100 30 -100 {lab=dvdd}
N 30 -100 30 -150 {lab=dvdd}
N 30 -150 20 -150 {lab=dvdd}
N 20 130 20 150 {lab=vss}
N 20 150 20 200 {lab=vss}
N 20 100 30 100 {lab=vss}
N 30 100 30 150 {lab=vss}
N 30 150 20 150 {lab=vss}
C {capa.sym} 140 130 0 0 {name=C1 m=1 value=2f}
T {wire-load
estimate} 155 160 0 0 0.2 0.2 {}
N 140 0 140 100 {lab=a_b}
N 140 160 140 200 {lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -100 0 1 {name=M5 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {long and narrow,
loses to M3 or M4} 290 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 -100 0 0 {name=M6 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {matches M5} 700 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=M3 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {wide and short, beats
M5 at 0.6 V overdrive} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 1 {name=M4 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {matches M3} 600 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 720 100 0 1 {name=l3 lab=a_b}
N 420 -70 420 -20 {lab=q_b}
N 420 -20 420 0 {lab=q_b}
N 420 0 420 70 {lab=q_b}
N 680 -70 680 -40 {lab=q}
N 680 -40 680 0 {lab=q}
N 680 0 680 70 {lab=q}
N 460 -100 460 -40 {lab=q}
N 460 -40 680 -40 {lab=q}
N 640 -100 640 -20 {lab=q_b}
N 640 -20 420 -20 {lab=q_b}
N 420 -130 420 -150 {lab=vdda}
N 420 -150 420 -200 {lab=vdda}
N 420 -100 410 -100 {lab=vdda}
N 410 -100 410 -150 {lab=vdda}
N 410 -150 420 -150 {lab=vdda}
N 680 -130 680 -150 {lab=vdda}
N 680 -150 680 -200 {lab=vdda}
N 680 -100 690 -100 {lab=vdda}
N 690 -100 690 -150 {lab=vdda}
N 690 -150 680 -150 {lab=vdda}
N 420 130 420 150 {lab=vss}
N 420 150 420 200 {lab=vss}
N 420 100 430 100 {lab=vss}
N 430 100 430 150 {lab=vss}
N 430 150 420 150 {lab=vss}
N 680 130 680 150 {lab=vss}
N 680 150 680 200 {lab=vss}
N 680 100 670 100 {lab=vss}
N 670 100 670 150 {lab=vss}
N 670 150 680 150 {lab=vss}
C {capa.sym} 300 130 0 0 {name=C2 m=1 value=5f}
T {wire-load
estimate} 315 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=q_b}
N 420 0 300 0 {lab=q_b}
N 300 0 300 100 {lab=q_b}
N 300 160 300 200 {lab=vss}
C {capa.sym} 800 130 0 0 {name=C3 m=1 value=5f}
T {wire-load
estimate} 815 160 0 0 0.2 0.2 {}
N 680 0 800 0 {lab=q}
N 800 0 900 0 {lab=q}
N 800 0 800 100 {lab=q}
N 800 160 800 200 {lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -100 0 0 {name=M9 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {matches M7} 955 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 100 0 0 {name=M10 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {matches M8} 955 140 0 0 0.2 0.2 {}
N 900 -100 900 0 {lab=q}
N 900 0 900 100 {lab=q}
N 940 -70 940 0 {lab=y_b}
N 940 0 940 70 {lab=y_b}
N 940 0 1060 0 {lab=y_b}
N 1060 0 1120 0 {lab=y_b}
N 940 -130 940 -150 {lab=vdda}
N 940 -150 940 -200 {lab=vdda}
N 940 -100 950 -100 {lab=vdda}
N 950 -100 950 -150 {lab=vdda}
N 950 -150 940 -150 {lab=vdda}
N 940 130 940 150 {lab=vss}
N 940 150 940 200 {lab=vss}
N 940 100 950 100 {lab=vss}
N 950 100 950 150 {lab=vss}
N 950 150 940 150 {lab=vss}
C {capa.sym} 1060 130 0 0 {name=C5 m=1 value=10f}
T {wire-load
estimate} 1075 160 0 0 0.2 0.2 {}
N 1060 0 1060 100 {lab=y_b}
N 1060 160 1060 200 {lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -100 0 0 {name=M7 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {sized for a few pF of
switch gates on cal_hv} 1315 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 100 0 0 {name=M8 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {half the pfet width
for equal edges} 1315 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1240 0 0 0 {name=l4 lab=q_b}
N 1240 0 1260 0 {lab=q_b}
N 1260 -100 1260 0 {lab=q_b}
N 1260 0 1260 100 {lab=q_b}
N 1300 -70 1300 0 {lab=y}
N 1300 0 1300 70 {lab=y}
N 1300 0 1480 0 {lab=y}
N 1480 0 1540 0 {lab=y}
N 1300 -130 1300 -150 {lab=vdda}
N 1300 -150 1300 -200 {lab=vdda}
N 1300 -100 1310 -100 {lab=vdda}
N 1310 -100 1310 -150 {lab=vdda}
N 1310 -150 1300 -150 {lab=vdda}
N 1300 130 1300 150 {lab=vss}
N 1300 150 1300 200 {lab=vss}
N 1300 100 1310 100 {lab=vss}
N 1310 100 1310 150 {lab=vss}
N 1310 150 1300 150 {lab=vss}
C {capa.sym} 1480 130 0 0 {name=C4 m=1 value=10f}
T {wire-load
estimate} 1495 160 0 0 0.2 0.2 {}
N 1480 0 1480 100 {lab=y}
N 1480 160 1480 200 {lab=vss}
