v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lep_chop_in, input chopper at the bridge pins} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -400 200 0 0 {name=p2 lab=b}
C {opin.sym} 400 -200 0 0 {name=p3 lab=ya}
C {opin.sym} 400 200 0 0 {name=p4 lab=yb}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=pha_b}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=phb_b}
C {iopin.sym} -400 -440 0 1 {name=p7 lab=vdda}
C {iopin.sym} -400 320 0 1 {name=p8 lab=vss}

N -400 -440 400 -440 {lab=vdda}
N -400 320 400 320 {lab=vss}
T {no device on the supplies,
they keep the chopper port order} -120 -500 0 0 0.2 0.2 {}

N -400 -200 -200 -200 {lab=a}
N -200 -200 -30 -200 {lab=a}
N -200 -200 -200 -80 {lab=a}
N -200 -80 -30 -80 {lab=a}
N -400 200 -200 200 {lab=b}
N -200 200 -30 200 {lab=b}
N -200 200 -200 80 {lab=b}
N -200 80 -30 80 {lab=b}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -220 3 1 {name=MSA1 W=100 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 0 -240 0 0 {name=l1 lab=pha_b}
N 0 -200 0 -170 {lab=a}
N 0 -170 -30 -170 {lab=a}
N -30 -170 -30 -200 {lab=a}
T {straight, 154 Ohm at 2.0 V, ss, 125 C
and 4.5 V, well on the pin side} 40 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 3 1 {name=MSB1 W=100 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 0 -120 0 0 {name=l2 lab=phb_b}
N 0 -80 0 -50 {lab=a}
N 0 -50 -30 -50 {lab=a}
N -30 -50 -30 -80 {lab=a}
T {crossed, same as MSA1} 200 -110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 60 3 1 {name=MSB2 W=100 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 0 40 0 0 {name=l3 lab=phb_b}
N 0 80 0 110 {lab=b}
N 0 110 -30 110 {lab=b}
N -30 110 -30 80 {lab=b}
T {crossed, same as MSA1} 200 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 180 3 1 {name=MSA2 W=100 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 0 160 0 0 {name=l4 lab=pha_b}
N 0 200 0 230 {lab=b}
N 0 230 -30 230 {lab=b}
N -30 230 -30 200 {lab=b}
T {straight, same as MSA1} 40 240 0 0 0.2 0.2 {}

N 30 -200 120 -200 {lab=ya}
N 120 -200 400 -200 {lab=ya}
N 30 80 120 80 {lab=ya}
N 120 80 120 -200 {lab=ya}
N 30 200 160 200 {lab=yb}
N 160 200 400 200 {lab=yb}
N 30 -80 160 -80 {lab=yb}
N 160 -80 160 200 {lab=yb}
