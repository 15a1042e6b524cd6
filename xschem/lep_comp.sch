v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier, dynamic latch and set-reset latch, dec is high when outp is above outn} -200 -760 0 0 0.4 0.4 {}
C {iopin.sym} 60 -100 0 1 {name=p1 lab=outp}
C {iopin.sym} 580 -100 0 0 {name=p2 lab=outn}
C {iopin.sym} 1000 450 0 1 {name=p3 lab=clk_hv}
C {iopin.sym} -200 250 0 1 {name=p4 lab=en_hv}
C {iopin.sym} 4160 0 0 0 {name=p5 lab=dec}
C {iopin.sym} -200 30 0 1 {name=p6 lab=ib_comp}
C {iopin.sym} 3960 -600 0 0 {name=p7 lab=dvdd}
C {iopin.sym} -200 -600 0 1 {name=p8 lab=vdda}
C {iopin.sym} -200 600 0 1 {name=p9 lab=vss}

T {bias and tail} -200 -660 0 0 0.3 0.3 {}
T {preamplifier} 160 -660 0 0 0.3 0.3 {}
T {latch, regenerates while clk_hv is high} 640 -660 0 0 0.3 0.3 {}
T {NAND buffers, equal load on both latch sides} 1740 -660 0 0 0.3 0.3 {}
T {set-reset latch, holds dec through reset} 2860 -660 0 0 0.3 0.3 {}
T {output on dvdd} 3800 -660 0 0 0.3 0.3 {}

N -200 -600 660 -600 {lab=vdda}
N 660 -600 840 -600 {lab=vdda}
N 840 -600 1050 -600 {lab=vdda}
N 1050 -600 1250 -600 {lab=vdda}
N 1250 -600 1460 -600 {lab=vdda}
N 1460 -600 1640 -600 {lab=vdda}
N 1640 -600 1900 -600 {lab=vdda}
N 1900 -600 2080 -600 {lab=vdda}
N 2080 -600 2400 -600 {lab=vdda}
N 2400 -600 2580 -600 {lab=vdda}
N 2580 -600 2900 -600 {lab=vdda}
N 2900 -600 3620 -600 {lab=vdda}
N 3880 -600 3960 -600 {lab=dvdd}
N -200 600 -20 600 {lab=vss}
N -20 600 120 600 {lab=vss}
N 120 600 320 600 {lab=vss}
N 320 600 500 600 {lab=vss}
N 500 600 680 600 {lab=vss}
N 680 600 800 600 {lab=vss}
N 800 600 940 600 {lab=vss}
N 940 600 1150 600 {lab=vss}
N 1150 600 1340 600 {lab=vss}
N 1340 600 1480 600 {lab=vss}
N 1480 600 1640 600 {lab=vss}
N 1640 600 1780 600 {lab=vss}
N 1780 600 1900 600 {lab=vss}
N 1900 600 2060 600 {lab=vss}
N 2060 600 2280 600 {lab=vss}
N 2280 600 2400 600 {lab=vss}
N 2400 600 2560 600 {lab=vss}
N 2560 600 2900 600 {lab=vss}
N 2900 600 3100 600 {lab=vss}
N 3100 600 3420 600 {lab=vss}
N 3420 600 3620 600 {lab=vss}
N 3620 600 3740 600 {lab=vss}
N 3740 600 3880 600 {lab=vss}
N 3880 600 3980 600 {lab=vss}
N 3980 600 4120 600 {lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 1 {name=MB1 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {reference diode,
10 uA at about 1.0 V} -190 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -40 250 0 0 {name=MB2 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {enable switch, a few mV
like the tail switches} -200 300 0 0 0.2 0.2 {}
N -200 30 -20 30 {lab=ib_comp}
N -20 70 -20 30 {lab=ib_comp}
N -20 30 40 30 {lab=ib_comp}
N 40 30 40 100 {lab=ib_comp}
N 20 100 40 100 {lab=ib_comp}
N 40 100 120 100 {lab=ib_comp}
N 120 100 280 100 {lab=ib_comp}
N -20 100 -30 100 {lab=vss}
N -30 100 -30 160 {lab=vss}
C {lab_pin.sym} -30 160 0 0 {name=l1 lab=vss}
N -20 130 -20 220 {lab=ref_s}
N -200 250 -60 250 {lab=en_hv}
N -20 280 -20 300 {lab=vss}
N -20 300 -20 600 {lab=vss}
N -20 250 -10 250 {lab=vss}
N -10 250 -10 300 {lab=vss}
N -10 300 -20 300 {lab=vss}
C {capa.sym} 120 170 0 0 {name=CWIB m=1 value=20f}
T {wire load estimate,
bias route} 135 205 0 0 0.2 0.2 {}
N 120 100 120 140 {lab=ib_comp}
N 120 200 120 600 {lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=MT[2:1] W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {copy of MB1,
two give 20 uA} 335 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 250 0 0 {name=MT[4:3] W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {enable switch,
same as MB2} 335 285 0 0 0.2 0.2 {}
N 320 0 320 70 {lab=tail}
N 320 130 320 170 {lab=tail_s}
N 320 170 320 220 {lab=tail_s}
C {lab_pin.sym} 320 170 0 0 {name=l40 lab=tail_s}
N 240 250 280 250 {lab=en_hv}
C {lab_pin.sym} 240 250 0 0 {name=l2 lab=en_hv}
N 320 100 330 100 {lab=vss}
N 330 100 330 250 {lab=vss}
N 320 250 330 250 {lab=vss}
N 330 250 330 300 {lab=vss}
N 330 300 320 300 {lab=vss}
N 320 280 320 300 {lab=vss}
N 320 300 320 600 {lab=vss}
C {capa.sym} 500 100 0 0 {name=CWTAIL m=1 value=10f}
T {wire load
estimate} 515 135 0 0 0.2 0.2 {}
N 500 0 500 70 {lab=tail}
N 500 130 500 600 {lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 -100 0 0 {name=MP[4:1] W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {800 um2 a side, pair at
0.4 mV sigma, weak
inversion for gm} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -100 0 1 {name=MP[8:5] W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {800 um2 a side, pair at
0.4 mV sigma, weak
inversion for gm} 490 -80 0 0 0.2 0.2 {}
N 60 -100 160 -100 {lab=outp}
N 480 -100 580 -100 {lab=outn}
N 200 -70 200 0 {lab=tail}
N 440 -70 440 0 {lab=tail}
N 200 0 320 0 {lab=tail}
N 320 0 440 0 {lab=tail}
N 440 0 500 0 {lab=tail}
C {lab_pin.sym} 500 0 0 1 {name=l41 lab=tail}
N 200 -100 210 -100 {lab=vss}
N 210 -100 210 -40 {lab=vss}
C {lab_pin.sym} 210 -40 0 1 {name=l3 lab=vss}
N 440 -100 430 -100 {lab=vss}
N 430 -100 430 -40 {lab=vss}
C {lab_pin.sym} 430 -40 0 0 {name=l4 lab=vss}
N 200 -130 200 -360 {lab=pre_n}
C {lab_pin.sym} 200 -360 0 0 {name=l5 lab=pre_n}
N 440 -130 440 -360 {lab=pre_p}
C {lab_pin.sym} 440 -360 0 1 {name=l6 lab=pre_p}

C {sky130_fd_pr/res_high_po_1p41.sym} 200 -450 0 0 {name=RLN[5:1] L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
T {15.7 kOhm unit, five give
gain 16 and 0.1 % matching} 40 -575 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -480 0 0 {name=l7 lab=load_n[4:1],vdda}
C {lab_pin.sym} 200 -420 0 0 {name=l8 lab=pre_n,load_n[4:1]}
N 180 -450 160 -450 {lab=vss}
C {lab_pin.sym} 160 -450 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 440 -450 0 1 {name=RLP[5:1] L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
T {15.7 kOhm unit, five give
gain 16 and 0.1 % matching} 455 -575 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -480 0 1 {name=l10 lab=load_p[4:1],vdda}
C {lab_pin.sym} 440 -420 0 1 {name=l11 lab=pre_p,load_p[4:1]}
N 460 -450 480 -450 {lab=vss}
C {lab_pin.sym} 480 -450 0 1 {name=l12 lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1070 -250 0 1 {name=ML6 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1230 -250 0 0 {name=ML7 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {cross-coupled,
area set by matching} 1075 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1070 50 0 1 {name=ML4 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1230 50 0 0 {name=ML5 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {cross-coupled,
area set by matching} 1095 85 0 0 0.2 0.2 {}
N 1050 -280 1050 -300 {lab=vdda}
N 1050 -300 1050 -600 {lab=vdda}
N 1050 -250 1040 -250 {lab=vdda}
N 1040 -250 1040 -300 {lab=vdda}
N 1040 -300 1050 -300 {lab=vdda}
N 1250 -280 1250 -300 {lab=vdda}
N 1250 -300 1250 -600 {lab=vdda}
N 1250 -250 1260 -250 {lab=vdda}
N 1260 -250 1260 -300 {lab=vdda}
N 1260 -300 1250 -300 {lab=vdda}
N 1090 -250 1090 -120 {lab=lat_p}
N 1090 -120 1090 50 {lab=lat_p}
N 1090 -120 1250 -120 {lab=lat_p}
N 1210 -250 1210 -80 {lab=lat_n}
N 1210 -80 1210 50 {lab=lat_n}
N 1210 -80 1050 -80 {lab=lat_n}
N 1050 -220 1050 -180 {lab=lat_n}
N 1050 -180 1050 -80 {lab=lat_n}
N 1050 -80 1050 20 {lab=lat_n}
N 1250 -220 1250 -180 {lab=lat_p}
N 1250 -180 1250 -120 {lab=lat_p}
N 1250 -120 1250 20 {lab=lat_p}
N 1050 50 1040 50 {lab=vss}
N 1040 50 1040 110 {lab=vss}
C {lab_pin.sym} 1040 110 0 0 {name=l13 lab=vss}
N 1250 50 1260 50 {lab=vss}
N 1260 50 1260 110 {lab=vss}
C {lab_pin.sym} 1260 110 0 1 {name=l14 lab=vss}
N 1050 80 1050 150 {lab=x_n}
N 1050 150 1050 220 {lab=x_n}
N 1250 80 1250 150 {lab=x_p}
N 1250 150 1250 220 {lab=x_p}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1030 250 0 0 {name=ML2 W=80 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1270 250 0 1 {name=ML3 W=80 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {ML2, ML3: 80 um2, 1.3 mV sigma
before the preamplifier gain} 1062 165 0 0 0.2 0.2 {}
N 1050 250 1060 250 {lab=vss}
N 1060 250 1060 310 {lab=vss}
C {lab_pin.sym} 1060 310 0 1 {name=l15 lab=vss}
N 1250 250 1240 250 {lab=vss}
N 1240 250 1240 310 {lab=vss}
C {lab_pin.sym} 1240 310 0 0 {name=l16 lab=vss}
N 1050 280 1050 350 {lab=latch_tail}
N 1250 280 1250 350 {lab=latch_tail}
N 1050 350 1150 350 {lab=latch_tail}
N 1150 350 1250 350 {lab=latch_tail}
N 1150 350 1150 420 {lab=latch_tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1130 450 0 0 {name=ML1 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {clocked tail, decides within
10 ns of the edge} 1170 490 0 0 0.2 0.2 {}
N 1000 450 1110 450 {lab=clk_hv}
N 1150 480 1150 500 {lab=vss}
N 1150 500 1150 600 {lab=vss}
N 1150 450 1160 450 {lab=vss}
N 1160 450 1160 500 {lab=vss}
N 1160 500 1150 500 {lab=vss}

C {lab_pin.sym} 760 250 0 0 {name=l17 lab=pre_p}
N 760 250 800 250 {lab=pre_p}
N 800 250 940 250 {lab=pre_p}
N 940 250 1010 250 {lab=pre_p}
C {capa.sym} 800 330 0 0 {name=CWPREP m=1 value=10f}
T {wire load
estimate} 815 365 0 0 0.2 0.2 {}
N 800 250 800 300 {lab=pre_p}
N 800 360 800 600 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 330 0 0 {name=CKP W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.8 pF keeps the kick of
the latch on pre_p to
about 0.6 V} 955 365 0 0 0.2 0.2 {}
N 940 250 940 300 {lab=pre_p}
N 940 360 940 600 {lab=vss}
C {lab_pin.sym} 1520 250 0 1 {name=l18 lab=pre_n}
N 1290 250 1340 250 {lab=pre_n}
N 1340 250 1480 250 {lab=pre_n}
N 1480 250 1520 250 {lab=pre_n}
C {capa.sym} 1340 330 0 0 {name=CWPREN m=1 value=10f}
T {wire load
estimate} 1355 365 0 0 0.2 0.2 {}
N 1340 250 1340 300 {lab=pre_n}
N 1340 360 1340 600 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 330 0 0 {name=CKN W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.8 pF keeps the kick
of the latch on pre_n
to about 0.6 V} 1495 365 0 0 0.2 0.2 {}
N 1480 250 1480 300 {lab=pre_n}
N 1480 360 1480 600 {lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 -250 0 0 {name=ML8 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {reset, well within the
10 us low phase} 855 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -250 0 0 {name=l19 lab=clk_hv}
N 840 -280 840 -300 {lab=vdda}
N 840 -300 840 -600 {lab=vdda}
N 840 -250 850 -250 {lab=vdda}
N 850 -250 850 -300 {lab=vdda}
N 850 -300 840 -300 {lab=vdda}
N 840 -220 840 -180 {lab=lat_n}
N 840 -180 1050 -180 {lab=lat_n}
C {lab_pin.sym} 840 -180 0 0 {name=l42 lab=lat_n}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -250 0 0 {name=ML10 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {inner reset, no memory
between strobes} 675 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -250 0 0 {name=l20 lab=clk_hv}
N 660 -280 660 -300 {lab=vdda}
N 660 -300 660 -600 {lab=vdda}
N 660 -250 670 -250 {lab=vdda}
N 670 -250 670 -300 {lab=vdda}
N 670 -300 660 -300 {lab=vdda}
N 660 -220 660 150 {lab=x_n}
N 660 150 680 150 {lab=x_n}
N 680 150 1050 150 {lab=x_n}
C {capa.sym} 680 230 0 0 {name=CWXN m=1 value=5f}
T {wire load
estimate} 695 265 0 0 0.2 0.2 {}
N 680 150 680 200 {lab=x_n}
N 680 260 680 600 {lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -250 0 1 {name=ML9 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {reset, well within the
10 us low phase} 1300 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -250 0 1 {name=l21 lab=clk_hv}
N 1460 -280 1460 -300 {lab=vdda}
N 1460 -300 1460 -600 {lab=vdda}
N 1460 -250 1450 -250 {lab=vdda}
N 1450 -250 1450 -300 {lab=vdda}
N 1450 -300 1460 -300 {lab=vdda}
N 1460 -220 1460 -180 {lab=lat_p}
N 1460 -180 1250 -180 {lab=lat_p}
C {lab_pin.sym} 1460 -180 0 1 {name=l43 lab=lat_p}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 -250 0 1 {name=ML11 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {inner reset, no memory
between strobes} 1500 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -250 0 1 {name=l22 lab=clk_hv}
N 1640 -280 1640 -300 {lab=vdda}
N 1640 -300 1640 -600 {lab=vdda}
N 1640 -250 1630 -250 {lab=vdda}
N 1630 -250 1630 -300 {lab=vdda}
N 1630 -300 1640 -300 {lab=vdda}
N 1640 -220 1640 150 {lab=x_p}
N 1640 150 1250 150 {lab=x_p}
C {capa.sym} 1640 230 0 0 {name=CWXP m=1 value=5f}
T {wire load
estimate} 1655 265 0 0 0.2 0.2 {}
N 1640 150 1640 200 {lab=x_p}
N 1640 260 1640 600 {lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 -250 0 0 {name=MI1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {small, a few fF
on lat_n} 1915 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2060 -250 0 0 {name=MI2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {held off,
matches MI6} 2095 -155 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 -250 0 0 {name=l23 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 50 0 0 {name=MI3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {small, a few fF
on lat_n} 1915 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 250 0 0 {name=MI4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {held on,
matches MI8} 1920 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 250 0 0 {name=l24 lab=vdda}
N 1900 -280 1900 -300 {lab=vdda}
N 1900 -300 1900 -600 {lab=vdda}
N 1900 -250 1910 -250 {lab=vdda}
N 1910 -250 1910 -300 {lab=vdda}
N 1910 -300 1900 -300 {lab=vdda}
N 2080 -280 2080 -300 {lab=vdda}
N 2080 -300 2080 -600 {lab=vdda}
N 2080 -250 2090 -250 {lab=vdda}
N 2090 -250 2090 -300 {lab=vdda}
N 2090 -300 2080 -300 {lab=vdda}
N 1900 -220 1900 -170 {lab=set}
N 2080 -220 2080 -170 {lab=set}
N 1900 -170 2080 -170 {lab=set}
N 1900 -170 1900 -50 {lab=set}
N 1900 -50 1900 20 {lab=set}
N 1900 80 1900 220 {lab=stack_set}
N 1900 50 1910 50 {lab=vss}
N 1910 50 1910 110 {lab=vss}
C {lab_pin.sym} 1910 110 0 1 {name=l25 lab=vss}
N 1900 280 1900 300 {lab=vss}
N 1900 300 1900 600 {lab=vss}
N 1900 250 1910 250 {lab=vss}
N 1910 250 1910 300 {lab=vss}
N 1910 300 1900 300 {lab=vss}
N 1860 -250 1840 -250 {lab=lat_n}
N 1840 -250 1840 -100 {lab=lat_n}
N 1840 -100 1840 50 {lab=lat_n}
N 1840 50 1860 50 {lab=lat_n}
N 1840 -100 1780 -100 {lab=lat_n}
N 1780 -100 1740 -100 {lab=lat_n}
C {lab_pin.sym} 1740 -100 0 0 {name=l26 lab=lat_n}
C {capa.sym} 1780 -20 0 0 {name=CWLATN m=1 value=5f}
T {wire load
estimate} 1745 20 0 0 0.2 0.2 {}
N 1780 -100 1780 -50 {lab=lat_n}
N 1780 10 1780 600 {lab=vss}
N 1900 -50 2060 -50 {lab=set}
N 2060 -50 2140 -50 {lab=set}
C {lab_pin.sym} 2140 -50 0 1 {name=l27 lab=set}
C {capa.sym} 2060 30 0 0 {name=CWSET m=1 value=5f}
T {wire load
estimate} 2075 65 0 0 0.2 0.2 {}
N 2060 -50 2060 0 {lab=set}
N 2060 60 2060 600 {lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 -250 0 0 {name=MI5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {small, a few fF
on lat_p} 2415 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2560 -250 0 0 {name=MI6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {forces reset while en_hv
is low, so the latch has
one operating point} 2600 -215 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 -250 0 0 {name=l28 lab=en_hv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 50 0 0 {name=MI7 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {small, a few fF
on lat_p} 2415 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 250 0 0 {name=MI8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {opens the reset buffer
while en_hv is low} 2420 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 250 0 0 {name=l29 lab=en_hv}
N 2400 -280 2400 -300 {lab=vdda}
N 2400 -300 2400 -600 {lab=vdda}
N 2400 -250 2410 -250 {lab=vdda}
N 2410 -250 2410 -300 {lab=vdda}
N 2410 -300 2400 -300 {lab=vdda}
N 2580 -280 2580 -300 {lab=vdda}
N 2580 -300 2580 -600 {lab=vdda}
N 2580 -250 2590 -250 {lab=vdda}
N 2590 -250 2590 -300 {lab=vdda}
N 2590 -300 2580 -300 {lab=vdda}
N 2400 -220 2400 -170 {lab=reset}
N 2580 -220 2580 -170 {lab=reset}
N 2400 -170 2580 -170 {lab=reset}
N 2400 -170 2400 -50 {lab=reset}
N 2400 -50 2400 20 {lab=reset}
N 2400 80 2400 220 {lab=stack_reset}
N 2400 50 2410 50 {lab=vss}
N 2410 50 2410 110 {lab=vss}
C {lab_pin.sym} 2410 110 0 1 {name=l30 lab=vss}
N 2400 280 2400 300 {lab=vss}
N 2400 300 2400 600 {lab=vss}
N 2400 250 2410 250 {lab=vss}
N 2410 250 2410 300 {lab=vss}
N 2410 300 2400 300 {lab=vss}
N 2360 -250 2340 -250 {lab=lat_p}
N 2340 -250 2340 -100 {lab=lat_p}
N 2340 -100 2340 50 {lab=lat_p}
N 2340 50 2360 50 {lab=lat_p}
N 2340 -100 2280 -100 {lab=lat_p}
N 2280 -100 2240 -100 {lab=lat_p}
C {lab_pin.sym} 2240 -100 0 0 {name=l31 lab=lat_p}
C {capa.sym} 2280 -20 0 0 {name=CWLATP m=1 value=5f}
T {wire load
estimate} 2245 20 0 0 0.2 0.2 {}
N 2280 -100 2280 -50 {lab=lat_p}
N 2280 10 2280 600 {lab=vss}
N 2400 -50 2560 -50 {lab=reset}
N 2560 -50 2640 -50 {lab=reset}
C {lab_pin.sym} 2640 -50 0 1 {name=l32 lab=reset}
C {capa.sym} 2560 30 0 0 {name=CWRESET m=1 value=5f}
T {wire load
estimate} 2575 65 0 0 0.2 0.2 {}
N 2560 -50 2560 0 {lab=reset}
N 2560 60 2560 600 {lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2880 -350 0 0 {name=MS1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {NOR pull-up,
two in series} 2915 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 2860 -350 0 0 {name=l33 lab=reset}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2880 -150 0 0 {name=MS2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2860 -150 0 0 {name=l34 lab=q_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 100 0 0 {name=MS3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {NOR pull-down} 2915 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2860 100 0 0 {name=l35 lab=reset}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3120 100 0 1 {name=MS4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2900 -380 2900 -400 {lab=vdda}
N 2900 -400 2900 -600 {lab=vdda}
N 2900 -350 2910 -350 {lab=vdda}
N 2910 -350 2910 -400 {lab=vdda}
N 2910 -400 2900 -400 {lab=vdda}
N 2900 -150 2910 -150 {lab=vdda}
N 2910 -150 2910 -350 {lab=vdda}
N 2900 -320 2900 -180 {lab=stack_q}
N 2900 -120 2900 20 {lab=q}
N 2900 20 2900 70 {lab=q}
N 2900 20 3100 20 {lab=q}
N 3100 20 3100 70 {lab=q}
N 2900 130 2900 150 {lab=vss}
N 2900 150 2900 600 {lab=vss}
N 2900 100 2910 100 {lab=vss}
N 2910 100 2910 150 {lab=vss}
N 2910 150 2900 150 {lab=vss}
N 3100 130 3100 150 {lab=vss}
N 3100 150 3100 600 {lab=vss}
N 3100 100 3090 100 {lab=vss}
N 3090 100 3090 150 {lab=vss}
N 3090 150 3100 150 {lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 100 0 0 {name=MS8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3640 100 0 1 {name=MS7 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {NOR pull-down} 3520 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 3660 100 0 1 {name=l36 lab=set}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3640 -350 0 1 {name=MS5 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {NOR pull-up,
two in series} 3520 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 3660 -350 0 1 {name=l37 lab=set}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3640 -150 0 1 {name=MS6 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3660 -150 0 1 {name=l38 lab=q}
N 3620 -380 3620 -400 {lab=vdda}
N 3620 -400 3620 -600 {lab=vdda}
N 3620 -350 3610 -350 {lab=vdda}
N 3610 -350 3610 -400 {lab=vdda}
N 3610 -400 3620 -400 {lab=vdda}
N 3620 -150 3610 -150 {lab=vdda}
N 3610 -150 3610 -350 {lab=vdda}
N 3620 -320 3620 -180 {lab=stack_q_b}
N 3620 -120 3620 0 {lab=q_b}
N 3620 0 3620 20 {lab=q_b}
N 3620 20 3620 70 {lab=q_b}
N 3420 20 3620 20 {lab=q_b}
N 3420 20 3420 70 {lab=q_b}
N 3420 130 3420 150 {lab=vss}
N 3420 150 3420 600 {lab=vss}
N 3420 100 3430 100 {lab=vss}
N 3430 100 3430 150 {lab=vss}
N 3430 150 3420 150 {lab=vss}
N 3620 130 3620 150 {lab=vss}
N 3620 150 3620 600 {lab=vss}
N 3620 100 3610 100 {lab=vss}
N 3610 100 3610 150 {lab=vss}
N 3610 150 3620 150 {lab=vss}

N 3140 100 3220 100 {lab=q_b}
N 3220 100 3220 -20 {lab=q_b}
N 3220 -20 3420 -20 {lab=q_b}
C {lab_pin.sym} 3420 -20 0 1 {name=l44 lab=q_b}
N 3420 -20 3420 20 {lab=q_b}
N 3100 20 3100 -60 {lab=q}
N 3100 -60 3160 -60 {lab=q}
C {lab_pin.sym} 3100 -60 0 0 {name=l45 lab=q}
N 3160 -60 3300 -60 {lab=q}
N 3300 -60 3300 100 {lab=q}
N 3300 100 3380 100 {lab=q}
C {capa.sym} 3160 0 0 0 {name=CWQ m=1 value=5f}
T {wire load
estimate} 3105 -5 0 0 0.2 0.2 {}
N 3160 -60 3160 -30 {lab=q}
N 3160 30 3160 50 {lab=vss}
C {lab_pin.sym} 3160 50 0 0 {name=l39 lab=vss}
N 3620 0 3740 0 {lab=q_b}
N 3740 0 3840 0 {lab=q_b}
C {capa.sym} 3740 80 0 0 {name=CWQB m=1 value=5f}
T {wire load
estimate} 3755 115 0 0 0.2 0.2 {}
N 3740 0 3740 50 {lab=q_b}
N 3740 110 3740 600 {lab=vss}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3860 -250 0 0 {name=MO1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {wide pull-up, its gate
drive is only dvdd} 3895 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3860 250 0 0 {name=MO2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {narrow pull-down, its gate
sees the full vdda} 3895 310 0 0 0.2 0.2 {}
N 3840 -250 3840 0 {lab=q_b}
N 3840 0 3840 250 {lab=q_b}
N 3880 -220 3880 0 {lab=dec}
N 3880 0 3880 220 {lab=dec}
N 3880 0 3980 0 {lab=dec}
N 3980 0 4120 0 {lab=dec}
N 4120 0 4160 0 {lab=dec}
N 3880 -280 3880 -300 {lab=dvdd}
N 3880 -300 3880 -600 {lab=dvdd}
N 3880 -250 3890 -250 {lab=dvdd}
N 3890 -250 3890 -300 {lab=dvdd}
N 3890 -300 3880 -300 {lab=dvdd}
N 3880 280 3880 300 {lab=vss}
N 3880 300 3880 600 {lab=vss}
N 3880 250 3890 250 {lab=vss}
N 3890 250 3890 300 {lab=vss}
N 3890 300 3880 300 {lab=vss}
C {capa.sym} 3980 80 0 0 {name=CWDEC m=1 value=5f}
T {wire load
estimate} 3995 115 0 0 0.2 0.2 {}
N 3980 0 3980 50 {lab=dec}
N 3980 110 3980 600 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4120 80 0 0 {name=CDEC W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.2 pF holds the 5 V edge of
q_b, coupled through the gate-drain
capacitance of MO1 and MO2, to
under 0.1 V beyond the rails} 4135 115 0 0 0.2 0.2 {}
N 4120 0 4120 50 {lab=dec}
N 4120 110 4120 600 {lab=vss}
