v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lep_chop_out, output and feedback chopper with park switch} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -400 200 0 0 {name=p2 lab=b}
C {opin.sym} 400 -200 0 0 {name=p3 lab=ya}
C {opin.sym} 400 200 0 0 {name=p4 lab=yb}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=pha_b}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=phb_b}
C {ipin.sym} -400 -400 0 0 {name=p7 lab=park_b}
C {iopin.sym} -400 -480 0 1 {name=p8 lab=vdda}
C {iopin.sym} -400 320 0 1 {name=p9 lab=vss}

N -400 -480 400 -480 {lab=vdda}
N -400 320 400 320 {lab=vss}
T {wells on vdda, never on a terminal,
because the outputs differ by up to 1 V} -120 -540 0 0 0.2 0.2 {}

N -400 -200 -220 -200 {lab=a}
N -220 -200 -30 -200 {lab=a}
N -220 -200 -220 -80 {lab=a}
N -220 -80 -30 -80 {lab=a}
N -220 -80 -220 -30 {lab=a}
N -400 200 -220 200 {lab=b}
N -220 200 -30 200 {lab=b}
N -220 200 -220 80 {lab=b}
N -220 80 -30 80 {lab=b}
N -220 80 -220 30 {lab=b}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -240 0 0 0 {name=MPK W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -260 0 0 0 {name=l1 lab=park_b}
N -220 0 -180 0 {lab=vdda}
C {lab_pin.sym} -180 0 0 1 {name=l2 lab=vdda}
T {park, a on b during the guard,
same as MSA1} -380 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -220 3 1 {name=MSA1 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 0 -240 0 0 {name=l3 lab=pha_b}
N 0 -200 0 -170 {lab=vdda}
C {lab_pin.sym} 0 -170 0 1 {name=l4 lab=vdda}
T {straight, no DC current, so small:
1.5 kOhm at 2.3 V, ss, -40 C, 4.5 V,
adds 5.5 fF off and 8.9 fF on to a,
3.9 fF off and 8.8 fF on to ya
(narrow middle drain on ya)} 40 -330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 3 1 {name=MSB1 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 0 -120 0 0 {name=l5 lab=phb_b}
N 0 -80 0 -50 {lab=vdda}
C {lab_pin.sym} 0 -50 0 1 {name=l6 lab=vdda}
T {crossed, same as MSA1} 200 -110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 60 3 1 {name=MSB2 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 0 40 0 0 {name=l7 lab=phb_b}
N 0 80 0 110 {lab=vdda}
C {lab_pin.sym} 0 110 0 1 {name=l8 lab=vdda}
T {crossed, same as MSA1} 200 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 180 3 1 {name=MSA2 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 0 160 0 0 {name=l9 lab=pha_b}
N 0 200 0 230 {lab=vdda}
C {lab_pin.sym} 0 230 0 1 {name=l10 lab=vdda}
T {straight, same as MSA1} 40 240 0 0 0.2 0.2 {}

N 30 -200 120 -200 {lab=ya}
N 120 -200 400 -200 {lab=ya}
N 30 80 120 80 {lab=ya}
N 120 80 120 -200 {lab=ya}
N 30 200 160 200 {lab=yb}
N 160 200 400 200 {lab=yb}
N 30 -80 160 -80 {lab=yb}
N 160 -80 160 200 {lab=yb}
