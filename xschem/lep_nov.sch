v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lep_nov, 5 V two-phase non-overlapping generator} -400 -460 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ph}
C {ipin.sym} -400 1600 0 0 {name=p2 lab=gd}
C {opin.sym} 900 0 0 0 {name=p3 lab=pha_b}
C {opin.sym} 900 800 0 0 {name=p4 lab=phb_b}
C {opin.sym} 2200 0 0 0 {name=p5 lab=pha_o_b}
C {opin.sym} 2200 800 0 0 {name=p6 lab=phb_o_b}
C {opin.sym} 2200 1600 0 0 {name=p7 lab=park_b}
C {iopin.sym} -400 -300 0 1 {name=p8 lab=vdda}
C {iopin.sym} -400 300 0 1 {name=p9 lab=vss}
T {Every NAND turns its output on through a long NMOS stack into a MOS
capacitor and off through short PMOS, so only the turn-on edges are slowed.
The long devices are fastest cold, so ss at -40 C gives the least gap.} -400 -420 0 0 0.2 0.2 {}

N -400 -300 2300 -300 {lab=vdda}
N -400 300 2300 300 {lab=vss}
C {lab_pin.sym} -400 500 0 0 {name=l1 lab=vdda}
N -400 500 2300 500 {lab=vdda}
C {lab_pin.sym} -400 1100 0 0 {name=l2 lab=vss}
N -400 1100 2300 1100 {lab=vss}
C {lab_pin.sym} -400 1300 0 0 {name=l3 lab=vdda}
N -400 1300 2300 1300 {lab=vdda}
C {lab_pin.sym} -400 1900 0 0 {name=l4 lab=vss}
N -400 1900 2300 1900 {lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -100 0 0 {name=MPPH W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {twice the nfet
for equal edges} -330 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 100 0 0 {name=MNPH W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {one NAND input} -330 140 0 0 0.2 0.2 {}
N -400 0 -220 0 {lab=ph}
N -220 -100 -220 0 {lab=ph}
N -220 0 -220 100 {lab=ph}
N -180 -70 -180 0 {lab=ph_b}
N -180 0 -180 70 {lab=ph_b}
N -180 -130 -180 -150 {lab=vdda}
N -180 -150 -180 -300 {lab=vdda}
N -180 -100 -170 -100 {lab=vdda}
N -170 -100 -170 -150 {lab=vdda}
N -170 -150 -180 -150 {lab=vdda}
N -180 130 -180 150 {lab=vss}
N -180 150 -180 300 {lab=vss}
N -180 100 -170 100 {lab=vss}
N -170 100 -170 150 {lab=vss}
N -170 150 -180 150 {lab=vss}
N -180 0 80 0 {lab=ph_b}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -100 0 0 {name=MPA1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -100 0 0 {name=MPA2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {turn-off, short and
wide for a fast rise} 230 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=phb_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 60 0 0 {name=MNA1 W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 180 0 0 {name=MNA2 W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {turn-on, long stack:
9.4 ns of gap at ss, -40 C,
12.8 ns at ff, 125 C (70 % points)} -60 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 180 0 0 {name=l6 lab=phb_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=MCA W=8 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {delay capacitor,
about 0.14 pF in inversion} 330 140 0 0 0.2 0.2 {}
N 80 -100 80 0 {lab=ph_b}
N 80 0 80 60 {lab=ph_b}
N 120 -130 120 -150 {lab=vdda}
N 120 -150 120 -300 {lab=vdda}
N 120 -100 130 -100 {lab=vdda}
N 130 -100 130 -150 {lab=vdda}
N 130 -150 120 -150 {lab=vdda}
N 220 -130 220 -150 {lab=vdda}
N 220 -150 220 -300 {lab=vdda}
N 220 -100 230 -100 {lab=vdda}
N 230 -100 230 -150 {lab=vdda}
N 230 -150 220 -150 {lab=vdda}
N 120 -70 120 0 {lab=na}
N 120 0 120 30 {lab=na}
N 120 0 220 0 {lab=na}
N 220 -70 220 0 {lab=na}
N 220 0 260 0 {lab=na}
N 260 0 260 100 {lab=na}
N 260 100 280 100 {lab=na}
N 260 0 400 0 {lab=na}
N 120 90 120 150 {lab=na_m}
N 120 210 120 300 {lab=vss}
N 120 60 140 60 {lab=vss}
N 120 180 140 180 {lab=vss}
N 140 60 140 180 {lab=vss}
N 140 180 140 300 {lab=vss}
N 320 70 320 100 {lab=vss}
N 320 100 320 130 {lab=vss}
N 320 130 320 300 {lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -100 0 0 {name=MPAP W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 100 0 0 {name=MNAP W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {predriver, fan-out
of about five} 450 140 0 0 0.2 0.2 {}
N 400 -100 400 0 {lab=na}
N 400 0 400 100 {lab=na}
N 440 -70 440 0 {lab=a_on}
N 440 0 440 70 {lab=a_on}
N 440 -130 440 -150 {lab=vdda}
N 440 -150 440 -300 {lab=vdda}
N 440 -100 450 -100 {lab=vdda}
N 450 -100 450 -150 {lab=vdda}
N 450 -150 440 -150 {lab=vdda}
N 440 130 440 150 {lab=vss}
N 440 150 440 300 {lab=vss}
N 440 100 450 100 {lab=vss}
N 450 100 450 150 {lab=vss}
N 450 150 440 150 {lab=vss}
N 440 0 500 0 {lab=a_on}
N 500 0 580 0 {lab=a_on}
C {lab_pin.sym} 500 0 0 1 {name=l7 lab=a_on}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -100 0 0 {name=MPAD W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {driver for two 100/0.5 and
two 10/0.5 gates, about 0.5 pF,
edges under 1.5 ns} 640 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MNAD W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {half the pfet} 640 200 0 0 0.2 0.2 {}
N 580 -100 580 0 {lab=a_on}
N 580 0 580 100 {lab=a_on}
N 620 -70 620 0 {lab=pha_b}
N 620 0 620 70 {lab=pha_b}
N 620 -130 620 -150 {lab=vdda}
N 620 -150 620 -300 {lab=vdda}
N 620 -100 630 -100 {lab=vdda}
N 630 -100 630 -150 {lab=vdda}
N 630 -150 620 -150 {lab=vdda}
N 620 130 620 150 {lab=vss}
N 620 150 620 300 {lab=vss}
N 620 100 630 100 {lab=vss}
N 630 100 630 150 {lab=vss}
N 630 150 620 150 {lab=vss}
N 620 0 760 0 {lab=pha_b}
N 760 0 900 0 {lab=pha_b}
C {capa.sym} 760 130 0 0 {name=C1 m=1 value=50f}
T {wire-load
estimate} 775 160 0 0 0.2 0.2 {}
N 760 0 760 100 {lab=pha_b}
N 760 160 760 300 {lab=vss}

C {lab_pin.sym} -100 800 0 0 {name=l8 lab=ph}
N -100 800 80 800 {lab=ph}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 700 0 0 {name=MPB1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 700 0 0 {name=MPB2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {match MPA1, MPA2} 230 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 700 0 0 {name=l9 lab=pha_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 860 0 0 {name=MNB1 W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 980 0 0 {name=MNB2 W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {match MNA1, MNA2} -60 1020 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 980 0 0 {name=l10 lab=pha_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 900 0 0 {name=MCB W=8 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {matches MCA} 330 940 0 0 0.2 0.2 {}
N 80 700 80 800 {lab=ph}
N 80 800 80 860 {lab=ph}
N 120 670 120 650 {lab=vdda}
N 120 650 120 500 {lab=vdda}
N 120 700 130 700 {lab=vdda}
N 130 700 130 650 {lab=vdda}
N 130 650 120 650 {lab=vdda}
N 220 670 220 650 {lab=vdda}
N 220 650 220 500 {lab=vdda}
N 220 700 230 700 {lab=vdda}
N 230 700 230 650 {lab=vdda}
N 230 650 220 650 {lab=vdda}
N 120 730 120 800 {lab=nb}
N 120 800 120 830 {lab=nb}
N 120 800 220 800 {lab=nb}
N 220 730 220 800 {lab=nb}
N 220 800 260 800 {lab=nb}
N 260 800 260 900 {lab=nb}
N 260 900 280 900 {lab=nb}
N 260 800 400 800 {lab=nb}
N 120 890 120 950 {lab=nb_m}
N 120 1010 120 1100 {lab=vss}
N 120 860 140 860 {lab=vss}
N 120 980 140 980 {lab=vss}
N 140 860 140 980 {lab=vss}
N 140 980 140 1100 {lab=vss}
N 320 870 320 900 {lab=vss}
N 320 900 320 930 {lab=vss}
N 320 930 320 1100 {lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 700 0 0 {name=MPBP W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 900 0 0 {name=MNBP W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {match MPAP, MNAP} 450 940 0 0 0.2 0.2 {}
N 400 700 400 800 {lab=nb}
N 400 800 400 900 {lab=nb}
N 440 730 440 800 {lab=b_on}
N 440 800 440 870 {lab=b_on}
N 440 670 440 650 {lab=vdda}
N 440 650 440 500 {lab=vdda}
N 440 700 450 700 {lab=vdda}
N 450 700 450 650 {lab=vdda}
N 450 650 440 650 {lab=vdda}
N 440 930 440 950 {lab=vss}
N 440 950 440 1100 {lab=vss}
N 440 900 450 900 {lab=vss}
N 450 900 450 950 {lab=vss}
N 450 950 440 950 {lab=vss}
N 440 800 500 800 {lab=b_on}
N 500 800 580 800 {lab=b_on}
C {lab_pin.sym} 500 800 0 1 {name=l11 lab=b_on}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 700 0 0 {name=MPBD W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 900 0 0 {name=MNBD W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {match MPAD, MNAD} 640 1000 0 0 0.2 0.2 {}
N 580 700 580 800 {lab=b_on}
N 580 800 580 900 {lab=b_on}
N 620 730 620 800 {lab=phb_b}
N 620 800 620 870 {lab=phb_b}
N 620 670 620 650 {lab=vdda}
N 620 650 620 500 {lab=vdda}
N 620 700 630 700 {lab=vdda}
N 630 700 630 650 {lab=vdda}
N 630 650 620 650 {lab=vdda}
N 620 930 620 950 {lab=vss}
N 620 950 620 1100 {lab=vss}
N 620 900 630 900 {lab=vss}
N 630 900 630 950 {lab=vss}
N 630 950 620 950 {lab=vss}
N 620 800 760 800 {lab=phb_b}
N 760 800 900 800 {lab=phb_b}
C {capa.sym} 760 930 0 0 {name=C2 m=1 value=50f}
T {wire-load
estimate} 775 960 0 0 0.2 0.2 {}
N 760 800 760 900 {lab=phb_b}
N 760 960 760 1100 {lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 1500 0 0 {name=MPGD W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 1700 0 0 {name=MNGD W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {match MPPH, MNPH} -330 1740 0 0 0.2 0.2 {}
N -400 1600 -220 1600 {lab=gd}
N -220 1500 -220 1600 {lab=gd}
N -220 1600 -220 1700 {lab=gd}
N -180 1530 -180 1600 {lab=gd_b}
N -180 1600 -180 1670 {lab=gd_b}
N -180 1470 -180 1450 {lab=vdda}
N -180 1450 -180 1300 {lab=vdda}
N -180 1500 -170 1500 {lab=vdda}
N -170 1500 -170 1450 {lab=vdda}
N -170 1450 -180 1450 {lab=vdda}
N -180 1730 -180 1750 {lab=vss}
N -180 1750 -180 1900 {lab=vss}
N -180 1700 -170 1700 {lab=vss}
N -170 1700 -170 1750 {lab=vss}
N -170 1750 -180 1750 {lab=vss}
N -180 1600 -100 1600 {lab=gd_b}
C {lab_pin.sym} -100 1600 0 1 {name=l12 lab=gd_b}

C {lab_pin.sym} 1200 0 0 0 {name=l13 lab=a_on}
N 1200 0 1280 0 {lab=a_on}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -100 0 0 {name=MPAO1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -100 0 0 {name=MPAO2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -100 0 0 {name=MPAO3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {turn-off on the guard, fast} 1530 -180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 -100 0 0 {name=l14 lab=gd_b}
C {lab_pin.sym} 1480 -100 0 0 {name=l15 lab=park_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 60 0 0 {name=MNAO1 W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 150 0 0 {name=MNAO2 W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 240 0 0 {name=MNAO3 W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {turn-on after park_b has
risen, 10.7 ns at ss, -40 C} 1360 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 150 0 0 {name=l16 lab=gd_b}
C {lab_pin.sym} 1280 240 0 0 {name=l17 lab=park_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 100 0 0 {name=MCAO W=6 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {delay capacitor, smaller,
the stack here has three} 1650 140 0 0 0.2 0.2 {}
N 1280 -100 1280 0 {lab=a_on}
N 1280 0 1280 60 {lab=a_on}
N 1320 -130 1320 -150 {lab=vdda}
N 1320 -150 1320 -300 {lab=vdda}
N 1320 -100 1330 -100 {lab=vdda}
N 1330 -100 1330 -150 {lab=vdda}
N 1330 -150 1320 -150 {lab=vdda}
N 1420 -130 1420 -150 {lab=vdda}
N 1420 -150 1420 -300 {lab=vdda}
N 1420 -100 1430 -100 {lab=vdda}
N 1430 -100 1430 -150 {lab=vdda}
N 1430 -150 1420 -150 {lab=vdda}
N 1520 -130 1520 -150 {lab=vdda}
N 1520 -150 1520 -300 {lab=vdda}
N 1520 -100 1530 -100 {lab=vdda}
N 1530 -100 1530 -150 {lab=vdda}
N 1530 -150 1520 -150 {lab=vdda}
N 1320 -70 1320 0 {lab=nao}
N 1320 0 1320 30 {lab=nao}
N 1320 0 1420 0 {lab=nao}
N 1420 -70 1420 0 {lab=nao}
N 1420 0 1520 0 {lab=nao}
N 1520 -70 1520 0 {lab=nao}
N 1520 0 1560 0 {lab=nao}
N 1560 0 1560 100 {lab=nao}
N 1560 100 1600 100 {lab=nao}
N 1560 0 1700 0 {lab=nao}
N 1320 90 1320 120 {lab=nao_m1}
N 1320 180 1320 210 {lab=nao_m2}
N 1320 270 1320 300 {lab=vss}
N 1320 60 1340 60 {lab=vss}
N 1320 150 1340 150 {lab=vss}
N 1320 240 1340 240 {lab=vss}
N 1340 60 1340 150 {lab=vss}
N 1340 150 1340 240 {lab=vss}
N 1340 240 1340 300 {lab=vss}
N 1640 70 1640 100 {lab=vss}
N 1640 100 1640 130 {lab=vss}
N 1640 130 1640 300 {lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 -100 0 0 {name=MPAOI W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 100 0 0 {name=MNAOI W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {restores the
slow edge} 1750 140 0 0 0.2 0.2 {}
N 1700 -100 1700 0 {lab=nao}
N 1700 0 1700 100 {lab=nao}
N 1740 -70 1740 0 {lab=a_o}
N 1740 0 1740 70 {lab=a_o}
N 1740 -130 1740 -150 {lab=vdda}
N 1740 -150 1740 -300 {lab=vdda}
N 1740 -100 1750 -100 {lab=vdda}
N 1750 -100 1750 -150 {lab=vdda}
N 1750 -150 1740 -150 {lab=vdda}
N 1740 130 1740 150 {lab=vss}
N 1740 150 1740 300 {lab=vss}
N 1740 100 1750 100 {lab=vss}
N 1750 100 1750 150 {lab=vss}
N 1750 150 1740 150 {lab=vss}
N 1740 0 1880 0 {lab=a_o}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -100 0 0 {name=MPAOD W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {two 10/0.5 gates
and the park NAND} 1940 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 100 0 0 {name=MNAOD W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1880 -100 1880 0 {lab=a_o}
N 1880 0 1880 100 {lab=a_o}
N 1920 -70 1920 0 {lab=pha_o_b}
N 1920 0 1920 70 {lab=pha_o_b}
N 1920 -130 1920 -150 {lab=vdda}
N 1920 -150 1920 -300 {lab=vdda}
N 1920 -100 1930 -100 {lab=vdda}
N 1930 -100 1930 -150 {lab=vdda}
N 1930 -150 1920 -150 {lab=vdda}
N 1920 130 1920 150 {lab=vss}
N 1920 150 1920 300 {lab=vss}
N 1920 100 1930 100 {lab=vss}
N 1930 100 1930 150 {lab=vss}
N 1930 150 1920 150 {lab=vss}
N 1920 0 2060 0 {lab=pha_o_b}
N 2060 0 2200 0 {lab=pha_o_b}
C {capa.sym} 2060 130 0 0 {name=C3 m=1 value=20f}
T {wire-load
estimate} 2075 160 0 0 0.2 0.2 {}
N 2060 0 2060 100 {lab=pha_o_b}
N 2060 160 2060 300 {lab=vss}

C {lab_pin.sym} 1200 800 0 0 {name=l18 lab=b_on}
N 1200 800 1280 800 {lab=b_on}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 700 0 0 {name=MPBO1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 700 0 0 {name=MPBO2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 700 0 0 {name=MPBO3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {match MPAO1 to MPAO3} 1530 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 700 0 0 {name=l19 lab=gd_b}
C {lab_pin.sym} 1480 700 0 0 {name=l20 lab=park_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 860 0 0 {name=MNBO1 W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 950 0 0 {name=MNBO2 W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1040 0 0 {name=MNBO3 W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {match MNAO1 to MNAO3} 1360 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 950 0 0 {name=l21 lab=gd_b}
C {lab_pin.sym} 1280 1040 0 0 {name=l22 lab=park_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 900 0 0 {name=MCBO W=6 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {delay capacitor, smaller,
the stack here has three} 1650 940 0 0 0.2 0.2 {}
N 1280 700 1280 800 {lab=b_on}
N 1280 800 1280 860 {lab=b_on}
N 1320 670 1320 650 {lab=vdda}
N 1320 650 1320 500 {lab=vdda}
N 1320 700 1330 700 {lab=vdda}
N 1330 700 1330 650 {lab=vdda}
N 1330 650 1320 650 {lab=vdda}
N 1420 670 1420 650 {lab=vdda}
N 1420 650 1420 500 {lab=vdda}
N 1420 700 1430 700 {lab=vdda}
N 1430 700 1430 650 {lab=vdda}
N 1430 650 1420 650 {lab=vdda}
N 1520 670 1520 650 {lab=vdda}
N 1520 650 1520 500 {lab=vdda}
N 1520 700 1530 700 {lab=vdda}
N 1530 700 1530 650 {lab=vdda}
N 1530 650 1520 650 {lab=vdda}
N 1320 730 1320 800 {lab=nbo}
N 1320 800 1320 830 {lab=nbo}
N 1320 800 1420 800 {lab=nbo}
N 1420 730 1420 800 {lab=nbo}
N 1420 800 1520 800 {lab=nbo}
N 1520 730 1520 800 {lab=nbo}
N 1520 800 1560 800 {lab=nbo}
N 1560 800 1560 900 {lab=nbo}
N 1560 900 1600 900 {lab=nbo}
N 1560 800 1700 800 {lab=nbo}
N 1320 890 1320 920 {lab=nbo_m1}
N 1320 980 1320 1010 {lab=nbo_m2}
N 1320 1070 1320 1100 {lab=vss}
N 1320 860 1340 860 {lab=vss}
N 1320 950 1340 950 {lab=vss}
N 1320 1040 1340 1040 {lab=vss}
N 1340 860 1340 950 {lab=vss}
N 1340 950 1340 1040 {lab=vss}
N 1340 1040 1340 1100 {lab=vss}
N 1640 870 1640 900 {lab=vss}
N 1640 900 1640 930 {lab=vss}
N 1640 930 1640 1100 {lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 700 0 0 {name=MPBOI W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 900 0 0 {name=MNBOI W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {match MPAOI, MNAOI} 1750 940 0 0 0.2 0.2 {}
N 1700 700 1700 800 {lab=nbo}
N 1700 800 1700 900 {lab=nbo}
N 1740 730 1740 800 {lab=b_o}
N 1740 800 1740 870 {lab=b_o}
N 1740 670 1740 650 {lab=vdda}
N 1740 650 1740 500 {lab=vdda}
N 1740 700 1750 700 {lab=vdda}
N 1750 700 1750 650 {lab=vdda}
N 1750 650 1740 650 {lab=vdda}
N 1740 930 1740 950 {lab=vss}
N 1740 950 1740 1100 {lab=vss}
N 1740 900 1750 900 {lab=vss}
N 1750 900 1750 950 {lab=vss}
N 1750 950 1740 950 {lab=vss}
N 1740 800 1880 800 {lab=b_o}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 700 0 0 {name=MPBOD W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 900 0 0 {name=MNBOD W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {match MPAOD, MNAOD} 1940 1000 0 0 0.2 0.2 {}
N 1880 700 1880 800 {lab=b_o}
N 1880 800 1880 900 {lab=b_o}
N 1920 730 1920 800 {lab=phb_o_b}
N 1920 800 1920 870 {lab=phb_o_b}
N 1920 670 1920 650 {lab=vdda}
N 1920 650 1920 500 {lab=vdda}
N 1920 700 1930 700 {lab=vdda}
N 1930 700 1930 650 {lab=vdda}
N 1930 650 1920 650 {lab=vdda}
N 1920 930 1920 950 {lab=vss}
N 1920 950 1920 1100 {lab=vss}
N 1920 900 1930 900 {lab=vss}
N 1930 900 1930 950 {lab=vss}
N 1930 950 1920 950 {lab=vss}
N 1920 800 2060 800 {lab=phb_o_b}
N 2060 800 2200 800 {lab=phb_o_b}
C {capa.sym} 2060 930 0 0 {name=C4 m=1 value=20f}
T {wire-load
estimate} 2075 960 0 0 0.2 0.2 {}
N 2060 800 2060 900 {lab=phb_o_b}
N 2060 960 2060 1100 {lab=vss}

C {lab_pin.sym} 1200 1600 0 0 {name=l23 lab=gd}
N 1200 1600 1280 1600 {lab=gd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 1500 0 0 {name=MPPK1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1500 0 0 {name=MPPK2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1500 0 0 {name=MPPK3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {park ends at once when gd falls} 1530 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 1500 0 0 {name=l24 lab=pha_o_b}
C {lab_pin.sym} 1480 1500 0 0 {name=l25 lab=phb_o_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1660 0 0 {name=MNPK1 W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1750 0 0 {name=MNPK2 W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1840 0 0 {name=MNPK3 W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {park starts only after both
chop_out phases are off} 1360 1800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 1750 0 0 {name=l26 lab=pha_o_b}
C {lab_pin.sym} 1280 1840 0 0 {name=l27 lab=phb_o_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 1700 0 0 {name=MCPK W=6 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {delay capacitor, smaller,
the stack here has three} 1650 1740 0 0 0.2 0.2 {}
N 1280 1500 1280 1600 {lab=gd}
N 1280 1600 1280 1660 {lab=gd}
N 1320 1470 1320 1450 {lab=vdda}
N 1320 1450 1320 1300 {lab=vdda}
N 1320 1500 1330 1500 {lab=vdda}
N 1330 1500 1330 1450 {lab=vdda}
N 1330 1450 1320 1450 {lab=vdda}
N 1420 1470 1420 1450 {lab=vdda}
N 1420 1450 1420 1300 {lab=vdda}
N 1420 1500 1430 1500 {lab=vdda}
N 1430 1500 1430 1450 {lab=vdda}
N 1430 1450 1420 1450 {lab=vdda}
N 1520 1470 1520 1450 {lab=vdda}
N 1520 1450 1520 1300 {lab=vdda}
N 1520 1500 1530 1500 {lab=vdda}
N 1530 1500 1530 1450 {lab=vdda}
N 1530 1450 1520 1450 {lab=vdda}
N 1320 1530 1320 1600 {lab=npk}
N 1320 1600 1320 1630 {lab=npk}
N 1320 1600 1420 1600 {lab=npk}
N 1420 1530 1420 1600 {lab=npk}
N 1420 1600 1520 1600 {lab=npk}
N 1520 1530 1520 1600 {lab=npk}
N 1520 1600 1560 1600 {lab=npk}
N 1560 1600 1560 1700 {lab=npk}
N 1560 1700 1600 1700 {lab=npk}
N 1560 1600 1700 1600 {lab=npk}
N 1320 1690 1320 1720 {lab=npk_m1}
N 1320 1780 1320 1810 {lab=npk_m2}
N 1320 1870 1320 1900 {lab=vss}
N 1320 1660 1340 1660 {lab=vss}
N 1320 1750 1340 1750 {lab=vss}
N 1320 1840 1340 1840 {lab=vss}
N 1340 1660 1340 1750 {lab=vss}
N 1340 1750 1340 1840 {lab=vss}
N 1340 1840 1340 1900 {lab=vss}
N 1640 1670 1640 1700 {lab=vss}
N 1640 1700 1640 1730 {lab=vss}
N 1640 1730 1640 1900 {lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 1500 0 0 {name=MPPKI W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 1700 0 0 {name=MNPKI W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {match MPAOI, MNAOI} 1750 1740 0 0 0.2 0.2 {}
N 1700 1500 1700 1600 {lab=npk}
N 1700 1600 1700 1700 {lab=npk}
N 1740 1530 1740 1600 {lab=park}
N 1740 1600 1740 1670 {lab=park}
N 1740 1470 1740 1450 {lab=vdda}
N 1740 1450 1740 1300 {lab=vdda}
N 1740 1500 1750 1500 {lab=vdda}
N 1750 1500 1750 1450 {lab=vdda}
N 1750 1450 1740 1450 {lab=vdda}
N 1740 1730 1740 1750 {lab=vss}
N 1740 1750 1740 1900 {lab=vss}
N 1740 1700 1750 1700 {lab=vss}
N 1750 1700 1750 1750 {lab=vss}
N 1750 1750 1740 1750 {lab=vss}
N 1740 1600 1880 1600 {lab=park}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 1500 0 0 {name=MPPKD W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {one 10/0.5 gate
and two NANDs} 1940 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 1700 0 0 {name=MNPKD W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1880 1500 1880 1600 {lab=park}
N 1880 1600 1880 1700 {lab=park}
N 1920 1530 1920 1600 {lab=park_b}
N 1920 1600 1920 1670 {lab=park_b}
N 1920 1470 1920 1450 {lab=vdda}
N 1920 1450 1920 1300 {lab=vdda}
N 1920 1500 1930 1500 {lab=vdda}
N 1930 1500 1930 1450 {lab=vdda}
N 1930 1450 1920 1450 {lab=vdda}
N 1920 1730 1920 1750 {lab=vss}
N 1920 1750 1920 1900 {lab=vss}
N 1920 1700 1930 1700 {lab=vss}
N 1930 1700 1930 1750 {lab=vss}
N 1930 1750 1920 1750 {lab=vss}
N 1920 1600 2060 1600 {lab=park_b}
N 2060 1600 2200 1600 {lab=park_b}
C {capa.sym} 2060 1730 0 0 {name=C5 m=1 value=20f}
T {wire-load
estimate} 2075 1760 0 0 0.2 0.2 {}
N 2060 1600 2060 1700 {lab=park_b}
N 2060 1760 2060 1900 {lab=vss}
