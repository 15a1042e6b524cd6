v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {7-bit binary trim DAC} -700 -900 0 0 0.4 0.4 {}
C {ipin.sym} 120 -600 0 0 {name=p1 lab=trim0}
C {ipin.sym} 600 -600 0 0 {name=p2 lab=trim1}
C {ipin.sym} 1080 -600 0 0 {name=p3 lab=trim2}
C {ipin.sym} 1560 -600 0 0 {name=p4 lab=trim3}
C {ipin.sym} 2040 -600 0 0 {name=p5 lab=trim4}
C {ipin.sym} 2520 -600 0 0 {name=p6 lab=trim5}
C {ipin.sym} 3000 -600 0 0 {name=p7 lab=trim6}
C {ipin.sym} 3580 -600 0 0 {name=p8 lab=cal}
C {iopin.sym} -700 -200 0 0 {name=p9 lab=sump}
C {iopin.sym} -700 -160 0 0 {name=p10 lab=sumn}
C {iopin.sym} -700 -120 0 0 {name=p11 lab=ib_dac}
C {iopin.sym} 60 -720 0 1 {name=p12 lab=dvdd}
C {iopin.sym} -700 -80 0 0 {name=p13 lab=vdda}
C {iopin.sym} -700 280 0 1 {name=p14 lab=vss}

N 60 -720 220 -720 {lab=dvdd}
N 220 -720 700 -720 {lab=dvdd}
N 700 -720 1180 -720 {lab=dvdd}
N 1180 -720 1660 -720 {lab=dvdd}
N 1660 -720 2140 -720 {lab=dvdd}
N 2140 -720 2620 -720 {lab=dvdd}
N 2620 -720 3100 -720 {lab=dvdd}
N 3100 -720 3680 -720 {lab=dvdd}
N 220 -460 700 -460 {lab=vss}
N 700 -460 1180 -460 {lab=vss}
N 1180 -460 1660 -460 {lab=vss}
N 1660 -460 2140 -460 {lab=vss}
N 2140 -460 2620 -460 {lab=vss}
N 2620 -460 3100 -460 {lab=vss}
N 3100 -460 3680 -460 {lab=vss}
N 3680 -460 4020 -460 {lab=vss}
N 4020 -460 4020 280 {lab=vss}
N -700 280 -560 280 {lab=vss}
N -560 280 -420 280 {lab=vss}
N -420 280 -400 280 {lab=vss}
N -400 280 -390 280 {lab=vss}
N -390 280 220 280 {lab=vss}
N 220 280 240 280 {lab=vss}
N 240 280 250 280 {lab=vss}
N 250 280 420 280 {lab=vss}
N 420 280 700 280 {lab=vss}
N 700 280 720 280 {lab=vss}
N 720 280 730 280 {lab=vss}
N 730 280 900 280 {lab=vss}
N 900 280 1180 280 {lab=vss}
N 1180 280 1200 280 {lab=vss}
N 1200 280 1210 280 {lab=vss}
N 1210 280 1380 280 {lab=vss}
N 1380 280 1660 280 {lab=vss}
N 1660 280 1680 280 {lab=vss}
N 1680 280 1690 280 {lab=vss}
N 1690 280 1860 280 {lab=vss}
N 1860 280 2140 280 {lab=vss}
N 2140 280 2160 280 {lab=vss}
N 2160 280 2170 280 {lab=vss}
N 2170 280 2340 280 {lab=vss}
N 2340 280 2620 280 {lab=vss}
N 2620 280 2640 280 {lab=vss}
N 2640 280 2650 280 {lab=vss}
N 2650 280 2820 280 {lab=vss}
N 2820 280 3100 280 {lab=vss}
N 3100 280 3120 280 {lab=vss}
N 3120 280 3130 280 {lab=vss}
N 3130 280 3300 280 {lab=vss}
N 3300 280 3680 280 {lab=vss}
N 3680 280 3700 280 {lab=vss}
N 3700 280 3710 280 {lab=vss}
N 3710 280 3880 280 {lab=vss}
N 3880 280 4020 280 {lab=vss}

T {reference, 50 units from 10 uA at ib_dac: 200 nA a unit,
so that 64 units keep 16 mV at the input
with low poly R at -40 C} -700 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -620 -520 0 0 {name=RB[5:1] L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
T {5 x 5k, lifts the cascode gate
0.25 V above vg_sink} -605 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} -620 -550 0 0 {name=l1 lab=rb4,rb3,rb2,rb1,ib_dac}
C {lab_pin.sym} -620 -490 0 0 {name=l2 lab=vg_sink,rb4,rb3,rb2,rb1}
N -640 -520 -660 -520 {lab=vss}
C {lab_pin.sym} -660 -520 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -420 -300 0 0 {name=MCR W=50 L=1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {cascode, 1 um of W per unit
like every bit} -270 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -420 -150 0 0 {name=MSWR W=12.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {always-on copy of the bit
switches, same Ron per unit} -270 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -420 50 0 0 {name=MR[49:0] W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {unit sink 6/20, 120 um2 each
for 0.3 % current matching} -270 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 180 0 0 {name=RR[49:0] L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
T {0.7 MOhm unit, 0.14 V drop,
sets the noise floor} -270 165 0 0 0.2 0.2 {}
N -400 -330 -400 -400 {lab=vg_sink}
N -400 -400 -500 -400 {lab=vg_sink}
N -500 -400 -560 -400 {lab=vg_sink}
N -500 -400 -500 50 {lab=vg_sink}
N -500 50 -440 50 {lab=vg_sink}
C {lab_pin.sym} -400 -400 0 1 {name=l4 lab=vg_sink}
C {capa.sym} -560 -340 0 0 {name=C1 m=1 value=20f}
T {wire-load estimate,
vg_sink} -690 -360 0 0 0.2 0.2 {}
N -560 -400 -560 -370 {lab=vg_sink}
N -560 -310 -560 280 {lab=vss}
C {lab_pin.sym} -440 -300 0 0 {name=l5 lab=ib_dac}
C {lab_pin.sym} -440 -150 0 0 {name=l6 lab=dvdd}
N -400 -270 -400 -180 {lab=ref_casc}
N -400 -300 -390 -300 {lab=vss}
N -390 -300 -390 -150 {lab=vss}
N -400 -150 -390 -150 {lab=vss}
N -390 -150 -390 -100 {lab=vss}
C {lab_pin.sym} -390 -100 0 1 {name=l7 lab=vss}
N -400 -120 -400 -80 {lab=ref_drain}
N -400 -80 -400 -40 {lab=ref_drain}
N -400 -40 -400 20 {lab=ref_drain}
C {lab_pin.sym} -400 -40 0 0 {name=l8 lab=ref_drain}
N -400 -80 -320 -80 {lab=ref_drain}
C {capa.sym} -320 -50 0 0 {name=C2 m=1 value=10f}
T {wire-load estimate,
ref_drain} -270 -70 0 0 0.2 0.2 {}
N -320 -20 -320 0 {lab=vss}
C {lab_pin.sym} -320 0 0 0 {name=l9 lab=vss}
N -400 80 -400 115 {lab=ref_source}
N -400 115 -400 150 {lab=ref_source}
C {lab_pin.sym} -400 115 0 0 {name=l10 lab=ref_source}
N -400 50 -390 50 {lab=vss}
N -390 50 -390 280 {lab=vss}
N -400 210 -400 280 {lab=vss}
N -420 180 -420 280 {lab=vss}

T {bit 0, 1 unit} 100 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -660 0 0 {name=MIP0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.8 V inverter
for the complement} 235 -505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -540 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 -600 180 -600 {lab=trim0}
N 180 -660 180 -600 {lab=trim0}
N 180 -600 180 -540 {lab=trim0}
N 220 -630 220 -600 {lab=trim0_b}
N 220 -600 220 -570 {lab=trim0_b}
N 220 -600 300 -600 {lab=trim0_b}
C {lab_pin.sym} 300 -600 0 1 {name=l0_1 lab=trim0_b}
N 220 -690 220 -700 {lab=dvdd}
N 220 -700 220 -720 {lab=dvdd}
N 220 -660 230 -660 {lab=dvdd}
N 230 -660 230 -700 {lab=dvdd}
N 230 -700 220 -700 {lab=dvdd}
N 220 -510 220 -490 {lab=vss}
N 220 -490 220 -460 {lab=vss}
N 220 -540 230 -540 {lab=vss}
N 230 -540 230 -490 {lab=vss}
N 230 -490 220 -490 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -300 0 0 {name=MCP0 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {cascode to sump} 135 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -300 0 1 {name=MCN0 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {cascode to sumn} 375 -350 0 0 0.2 0.2 {}
N 120 -330 120 -370 {lab=sump}
C {lab_pin.sym} 120 -370 0 0 {name=l0_2 lab=sump}
N 360 -330 360 -370 {lab=sumn}
C {lab_pin.sym} 360 -370 0 1 {name=l0_3 lab=sumn}
C {lab_pin.sym} 80 -300 0 0 {name=l0_4 lab=ib_dac}
N 400 -300 500 -300 {lab=ib_dac}
N 500 -300 560 -300 {lab=ib_dac}
C {lab_pin.sym} 500 -300 0 0 {name=l0_5 lab=ib_dac}
N 120 -270 120 -180 {lab=casp0}
N 360 -270 360 -180 {lab=casn0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 -150 0 0 {name=MSWP0 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {Switch W is 0.25 um per
unit. Sitting on the sink
drain (0.37 V), it keeps
1.25 V of VGS at dvdd
1.62 V, ss_cold.} 145 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -150 0 1 {name=MSWN0 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 80 -150 0 0 {name=l0_6 lab=trim0}
N 400 -150 400 -110 {lab=trim0_b}
C {lab_pin.sym} 400 -110 0 1 {name=l0_7 lab=trim0_b}
N 120 -300 130 -300 {lab=vss}
N 130 -300 130 -150 {lab=vss}
N 120 -150 130 -150 {lab=vss}
N 130 -150 130 -100 {lab=vss}
C {lab_pin.sym} 130 -100 0 1 {name=l0_8 lab=vss}
N 360 -300 350 -300 {lab=vss}
N 350 -300 350 -150 {lab=vss}
N 360 -150 350 -150 {lab=vss}
N 350 -150 350 -100 {lab=vss}
C {lab_pin.sym} 350 -100 0 0 {name=l0_9 lab=vss}
N 120 -120 120 -80 {lab=drain0}
N 360 -120 360 -80 {lab=drain0}
N 120 -80 240 -80 {lab=drain0}
N 240 -80 360 -80 {lab=drain0}
N 360 -80 420 -80 {lab=drain0}
N 420 -80 420 -50 {lab=drain0}
N 240 -80 240 -40 {lab=drain0}
N 240 -40 240 20 {lab=drain0}
C {lab_pin.sym} 240 -40 0 0 {name=l0_10 lab=drain0}
C {capa.sym} 420 -20 0 0 {name=C9 m=1 value=2f}
T {wire-load
estimate, drain0} 435 15 0 0 0.2 0.2 {}
N 420 10 420 280 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 50 0 0 {name=MS0 W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 200 50 0 0 {name=l0_11 lab=vg_sink}
N 240 80 240 115 {lab=source0}
N 240 115 240 150 {lab=source0}
C {lab_pin.sym} 240 115 0 0 {name=l0_12 lab=source0}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 180 0 0 {name=RS0 L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
N 240 210 240 280 {lab=vss}
N 220 180 220 280 {lab=vss}
N 240 50 250 50 {lab=vss}
N 250 50 250 280 {lab=vss}

T {bit 1, 2 units} 580 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -660 0 0 {name=MIP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 -540 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 600 -600 660 -600 {lab=trim1}
N 660 -660 660 -600 {lab=trim1}
N 660 -600 660 -540 {lab=trim1}
N 700 -630 700 -600 {lab=trim1_b}
N 700 -600 700 -570 {lab=trim1_b}
N 700 -600 780 -600 {lab=trim1_b}
C {lab_pin.sym} 780 -600 0 1 {name=l1_1 lab=trim1_b}
N 700 -690 700 -700 {lab=dvdd}
N 700 -700 700 -720 {lab=dvdd}
N 700 -660 710 -660 {lab=dvdd}
N 710 -660 710 -700 {lab=dvdd}
N 710 -700 700 -700 {lab=dvdd}
N 700 -510 700 -490 {lab=vss}
N 700 -490 700 -460 {lab=vss}
N 700 -540 710 -540 {lab=vss}
N 710 -540 710 -490 {lab=vss}
N 710 -490 700 -490 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 -300 0 0 {name=MCP1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 -300 0 1 {name=MCN1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 600 -330 600 -370 {lab=sump}
C {lab_pin.sym} 600 -370 0 0 {name=l1_2 lab=sump}
N 840 -330 840 -370 {lab=sumn}
C {lab_pin.sym} 840 -370 0 1 {name=l1_3 lab=sumn}
N 880 -300 980 -300 {lab=ib_dac}
N 980 -300 1040 -300 {lab=ib_dac}
C {lab_pin.sym} 980 -300 0 0 {name=l1_5 lab=ib_dac}
N 600 -270 600 -180 {lab=casp1}
N 840 -270 840 -180 {lab=casn1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 -150 0 0 {name=MSWP1 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 -150 0 1 {name=MSWN1 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 -150 0 0 {name=l1_6 lab=trim1}
N 880 -150 880 -110 {lab=trim1_b}
C {lab_pin.sym} 880 -110 0 1 {name=l1_7 lab=trim1_b}
N 600 -300 610 -300 {lab=vss}
N 610 -300 610 -150 {lab=vss}
N 600 -150 610 -150 {lab=vss}
N 610 -150 610 -100 {lab=vss}
C {lab_pin.sym} 610 -100 0 1 {name=l1_8 lab=vss}
N 840 -300 830 -300 {lab=vss}
N 830 -300 830 -150 {lab=vss}
N 840 -150 830 -150 {lab=vss}
N 830 -150 830 -100 {lab=vss}
C {lab_pin.sym} 830 -100 0 0 {name=l1_9 lab=vss}
N 600 -120 600 -80 {lab=drain1}
N 840 -120 840 -80 {lab=drain1}
N 600 -80 720 -80 {lab=drain1}
N 720 -80 840 -80 {lab=drain1}
N 840 -80 900 -80 {lab=drain1}
N 900 -80 900 -50 {lab=drain1}
N 720 -80 720 -40 {lab=drain1}
N 720 -40 720 20 {lab=drain1}
C {lab_pin.sym} 720 -40 0 0 {name=l1_10 lab=drain1}
C {capa.sym} 900 -20 0 0 {name=C8 m=1 value=2f}
T {wire-load
estimate, drain1} 915 15 0 0 0.2 0.2 {}
N 900 10 900 280 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 50 0 0 {name=MS1[1:0] W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 50 0 0 {name=l1_11 lab=vg_sink}
N 720 80 720 115 {lab=source1}
N 720 115 720 150 {lab=source1}
C {lab_pin.sym} 720 115 0 0 {name=l1_12 lab=source1}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 180 0 0 {name=RS1[1:0] L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
N 720 210 720 280 {lab=vss}
N 700 180 700 280 {lab=vss}
N 720 50 730 50 {lab=vss}
N 730 50 730 280 {lab=vss}

T {bit 2, 4 units} 1060 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -660 0 0 {name=MIP2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -540 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1080 -600 1140 -600 {lab=trim2}
N 1140 -660 1140 -600 {lab=trim2}
N 1140 -600 1140 -540 {lab=trim2}
N 1180 -630 1180 -600 {lab=trim2_b}
N 1180 -600 1180 -570 {lab=trim2_b}
N 1180 -600 1260 -600 {lab=trim2_b}
C {lab_pin.sym} 1260 -600 0 1 {name=l2_1 lab=trim2_b}
N 1180 -690 1180 -700 {lab=dvdd}
N 1180 -700 1180 -720 {lab=dvdd}
N 1180 -660 1190 -660 {lab=dvdd}
N 1190 -660 1190 -700 {lab=dvdd}
N 1190 -700 1180 -700 {lab=dvdd}
N 1180 -510 1180 -490 {lab=vss}
N 1180 -490 1180 -460 {lab=vss}
N 1180 -540 1190 -540 {lab=vss}
N 1190 -540 1190 -490 {lab=vss}
N 1190 -490 1180 -490 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 -300 0 0 {name=MCP2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 -300 0 1 {name=MCN2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1080 -330 1080 -370 {lab=sump}
C {lab_pin.sym} 1080 -370 0 0 {name=l2_2 lab=sump}
N 1320 -330 1320 -370 {lab=sumn}
C {lab_pin.sym} 1320 -370 0 1 {name=l2_3 lab=sumn}
N 1360 -300 1460 -300 {lab=ib_dac}
N 1460 -300 1520 -300 {lab=ib_dac}
C {lab_pin.sym} 1460 -300 0 0 {name=l2_5 lab=ib_dac}
N 1080 -270 1080 -180 {lab=casp2}
N 1320 -270 1320 -180 {lab=casn2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1060 -150 0 0 {name=MSWP2 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 -150 0 1 {name=MSWN2 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1040 -150 0 0 {name=l2_6 lab=trim2}
N 1360 -150 1360 -110 {lab=trim2_b}
C {lab_pin.sym} 1360 -110 0 1 {name=l2_7 lab=trim2_b}
N 1080 -300 1090 -300 {lab=vss}
N 1090 -300 1090 -150 {lab=vss}
N 1080 -150 1090 -150 {lab=vss}
N 1090 -150 1090 -100 {lab=vss}
C {lab_pin.sym} 1090 -100 0 1 {name=l2_8 lab=vss}
N 1320 -300 1310 -300 {lab=vss}
N 1310 -300 1310 -150 {lab=vss}
N 1320 -150 1310 -150 {lab=vss}
N 1310 -150 1310 -100 {lab=vss}
C {lab_pin.sym} 1310 -100 0 0 {name=l2_9 lab=vss}
N 1080 -120 1080 -80 {lab=drain2}
N 1320 -120 1320 -80 {lab=drain2}
N 1080 -80 1200 -80 {lab=drain2}
N 1200 -80 1320 -80 {lab=drain2}
N 1320 -80 1380 -80 {lab=drain2}
N 1380 -80 1380 -50 {lab=drain2}
N 1200 -80 1200 -40 {lab=drain2}
N 1200 -40 1200 20 {lab=drain2}
C {lab_pin.sym} 1200 -40 0 0 {name=l2_10 lab=drain2}
C {capa.sym} 1380 -20 0 0 {name=C7 m=1 value=2f}
T {wire-load
estimate, drain2} 1395 15 0 0 0.2 0.2 {}
N 1380 10 1380 280 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 50 0 0 {name=MS2[3:0] W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1160 50 0 0 {name=l2_11 lab=vg_sink}
N 1200 80 1200 115 {lab=source2}
N 1200 115 1200 150 {lab=source2}
C {lab_pin.sym} 1200 115 0 0 {name=l2_12 lab=source2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 180 0 0 {name=RS2[3:0] L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1200 210 1200 280 {lab=vss}
N 1180 180 1180 280 {lab=vss}
N 1200 50 1210 50 {lab=vss}
N 1210 50 1210 280 {lab=vss}

T {bit 3, 8 units} 1540 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -660 0 0 {name=MIP3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -540 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1560 -600 1620 -600 {lab=trim3}
N 1620 -660 1620 -600 {lab=trim3}
N 1620 -600 1620 -540 {lab=trim3}
N 1660 -630 1660 -600 {lab=trim3_b}
N 1660 -600 1660 -570 {lab=trim3_b}
N 1660 -600 1740 -600 {lab=trim3_b}
C {lab_pin.sym} 1740 -600 0 1 {name=l3_1 lab=trim3_b}
N 1660 -690 1660 -700 {lab=dvdd}
N 1660 -700 1660 -720 {lab=dvdd}
N 1660 -660 1670 -660 {lab=dvdd}
N 1670 -660 1670 -700 {lab=dvdd}
N 1670 -700 1660 -700 {lab=dvdd}
N 1660 -510 1660 -490 {lab=vss}
N 1660 -490 1660 -460 {lab=vss}
N 1660 -540 1670 -540 {lab=vss}
N 1670 -540 1670 -490 {lab=vss}
N 1670 -490 1660 -490 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 -300 0 0 {name=MCP3 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 -300 0 1 {name=MCN3 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1560 -330 1560 -370 {lab=sump}
C {lab_pin.sym} 1560 -370 0 0 {name=l3_2 lab=sump}
N 1800 -330 1800 -370 {lab=sumn}
C {lab_pin.sym} 1800 -370 0 1 {name=l3_3 lab=sumn}
N 1840 -300 1940 -300 {lab=ib_dac}
N 1940 -300 2000 -300 {lab=ib_dac}
C {lab_pin.sym} 1940 -300 0 0 {name=l3_5 lab=ib_dac}
N 1560 -270 1560 -180 {lab=casp3}
N 1800 -270 1800 -180 {lab=casn3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 -150 0 0 {name=MSWP3 W=2.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 -150 0 1 {name=MSWN3 W=2.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -150 0 0 {name=l3_6 lab=trim3}
N 1840 -150 1840 -110 {lab=trim3_b}
C {lab_pin.sym} 1840 -110 0 1 {name=l3_7 lab=trim3_b}
N 1560 -300 1570 -300 {lab=vss}
N 1570 -300 1570 -150 {lab=vss}
N 1560 -150 1570 -150 {lab=vss}
N 1570 -150 1570 -100 {lab=vss}
C {lab_pin.sym} 1570 -100 0 1 {name=l3_8 lab=vss}
N 1800 -300 1790 -300 {lab=vss}
N 1790 -300 1790 -150 {lab=vss}
N 1800 -150 1790 -150 {lab=vss}
N 1790 -150 1790 -100 {lab=vss}
C {lab_pin.sym} 1790 -100 0 0 {name=l3_9 lab=vss}
N 1560 -120 1560 -80 {lab=drain3}
N 1800 -120 1800 -80 {lab=drain3}
N 1560 -80 1680 -80 {lab=drain3}
N 1680 -80 1800 -80 {lab=drain3}
N 1800 -80 1860 -80 {lab=drain3}
N 1860 -80 1860 -50 {lab=drain3}
N 1680 -80 1680 -40 {lab=drain3}
N 1680 -40 1680 20 {lab=drain3}
C {lab_pin.sym} 1680 -40 0 0 {name=l3_10 lab=drain3}
C {capa.sym} 1860 -20 0 0 {name=C6 m=1 value=2f}
T {wire-load
estimate, drain3} 1875 15 0 0 0.2 0.2 {}
N 1860 10 1860 280 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 50 0 0 {name=MS3[7:0] W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1640 50 0 0 {name=l3_11 lab=vg_sink}
N 1680 80 1680 115 {lab=source3}
N 1680 115 1680 150 {lab=source3}
C {lab_pin.sym} 1680 115 0 0 {name=l3_12 lab=source3}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 180 0 0 {name=RS3[7:0] L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1680 210 1680 280 {lab=vss}
N 1660 180 1660 280 {lab=vss}
N 1680 50 1690 50 {lab=vss}
N 1690 50 1690 280 {lab=vss}

T {bit 4, 16 units} 2020 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -660 0 0 {name=MIP4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -540 0 0 {name=MIN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2040 -600 2100 -600 {lab=trim4}
N 2100 -660 2100 -600 {lab=trim4}
N 2100 -600 2100 -540 {lab=trim4}
N 2140 -630 2140 -600 {lab=trim4_b}
N 2140 -600 2140 -570 {lab=trim4_b}
N 2140 -600 2220 -600 {lab=trim4_b}
C {lab_pin.sym} 2220 -600 0 1 {name=l4_1 lab=trim4_b}
N 2140 -690 2140 -700 {lab=dvdd}
N 2140 -700 2140 -720 {lab=dvdd}
N 2140 -660 2150 -660 {lab=dvdd}
N 2150 -660 2150 -700 {lab=dvdd}
N 2150 -700 2140 -700 {lab=dvdd}
N 2140 -510 2140 -490 {lab=vss}
N 2140 -490 2140 -460 {lab=vss}
N 2140 -540 2150 -540 {lab=vss}
N 2150 -540 2150 -490 {lab=vss}
N 2150 -490 2140 -490 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 -300 0 0 {name=MCP4 W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -300 0 1 {name=MCN4 W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2040 -330 2040 -370 {lab=sump}
C {lab_pin.sym} 2040 -370 0 0 {name=l4_2 lab=sump}
N 2280 -330 2280 -370 {lab=sumn}
C {lab_pin.sym} 2280 -370 0 1 {name=l4_3 lab=sumn}
N 2320 -300 2420 -300 {lab=ib_dac}
N 2420 -300 2480 -300 {lab=ib_dac}
C {lab_pin.sym} 2420 -300 0 0 {name=l4_5 lab=ib_dac}
N 2040 -270 2040 -180 {lab=casp4}
N 2280 -270 2280 -180 {lab=casn4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 -150 0 0 {name=MSWP4 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 -150 0 1 {name=MSWN4 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2000 -150 0 0 {name=l4_6 lab=trim4}
N 2320 -150 2320 -110 {lab=trim4_b}
C {lab_pin.sym} 2320 -110 0 1 {name=l4_7 lab=trim4_b}
N 2040 -300 2050 -300 {lab=vss}
N 2050 -300 2050 -150 {lab=vss}
N 2040 -150 2050 -150 {lab=vss}
N 2050 -150 2050 -100 {lab=vss}
C {lab_pin.sym} 2050 -100 0 1 {name=l4_8 lab=vss}
N 2280 -300 2270 -300 {lab=vss}
N 2270 -300 2270 -150 {lab=vss}
N 2280 -150 2270 -150 {lab=vss}
N 2270 -150 2270 -100 {lab=vss}
C {lab_pin.sym} 2270 -100 0 0 {name=l4_9 lab=vss}
N 2040 -120 2040 -80 {lab=drain4}
N 2280 -120 2280 -80 {lab=drain4}
N 2040 -80 2160 -80 {lab=drain4}
N 2160 -80 2280 -80 {lab=drain4}
N 2280 -80 2340 -80 {lab=drain4}
N 2340 -80 2340 -50 {lab=drain4}
N 2160 -80 2160 -40 {lab=drain4}
N 2160 -40 2160 20 {lab=drain4}
C {lab_pin.sym} 2160 -40 0 0 {name=l4_10 lab=drain4}
C {capa.sym} 2340 -20 0 0 {name=C5 m=1 value=5f}
T {wire-load
estimate, drain4} 2355 15 0 0 0.2 0.2 {}
N 2340 10 2340 280 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2140 50 0 0 {name=MS4[15:0] W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 50 0 0 {name=l4_11 lab=vg_sink}
N 2160 80 2160 115 {lab=source4}
N 2160 115 2160 150 {lab=source4}
C {lab_pin.sym} 2160 115 0 0 {name=l4_12 lab=source4}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 180 0 0 {name=RS4[15:0] L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
N 2160 210 2160 280 {lab=vss}
N 2140 180 2140 280 {lab=vss}
N 2160 50 2170 50 {lab=vss}
N 2170 50 2170 280 {lab=vss}

T {bit 5, 32 units} 2500 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -660 0 0 {name=MIP5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -540 0 0 {name=MIN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2520 -600 2580 -600 {lab=trim5}
N 2580 -660 2580 -600 {lab=trim5}
N 2580 -600 2580 -540 {lab=trim5}
N 2620 -630 2620 -600 {lab=trim5_b}
N 2620 -600 2620 -570 {lab=trim5_b}
N 2620 -600 2700 -600 {lab=trim5_b}
C {lab_pin.sym} 2700 -600 0 1 {name=l5_1 lab=trim5_b}
N 2620 -690 2620 -700 {lab=dvdd}
N 2620 -700 2620 -720 {lab=dvdd}
N 2620 -660 2630 -660 {lab=dvdd}
N 2630 -660 2630 -700 {lab=dvdd}
N 2630 -700 2620 -700 {lab=dvdd}
N 2620 -510 2620 -490 {lab=vss}
N 2620 -490 2620 -460 {lab=vss}
N 2620 -540 2630 -540 {lab=vss}
N 2630 -540 2630 -490 {lab=vss}
N 2630 -490 2620 -490 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -300 0 0 {name=MCP5 W=32 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2780 -300 0 1 {name=MCN5 W=32 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2520 -330 2520 -370 {lab=sump}
C {lab_pin.sym} 2520 -370 0 0 {name=l5_2 lab=sump}
N 2760 -330 2760 -370 {lab=sumn}
C {lab_pin.sym} 2760 -370 0 1 {name=l5_3 lab=sumn}
N 2800 -300 2900 -300 {lab=ib_dac}
N 2900 -300 2960 -300 {lab=ib_dac}
C {lab_pin.sym} 2900 -300 0 0 {name=l5_5 lab=ib_dac}
N 2520 -270 2520 -180 {lab=casp5}
N 2760 -270 2760 -180 {lab=casn5}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 -150 0 0 {name=MSWP5 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2780 -150 0 1 {name=MSWN5 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2480 -150 0 0 {name=l5_6 lab=trim5}
N 2800 -150 2800 -110 {lab=trim5_b}
C {lab_pin.sym} 2800 -110 0 1 {name=l5_7 lab=trim5_b}
N 2520 -300 2530 -300 {lab=vss}
N 2530 -300 2530 -150 {lab=vss}
N 2520 -150 2530 -150 {lab=vss}
N 2530 -150 2530 -100 {lab=vss}
C {lab_pin.sym} 2530 -100 0 1 {name=l5_8 lab=vss}
N 2760 -300 2750 -300 {lab=vss}
N 2750 -300 2750 -150 {lab=vss}
N 2760 -150 2750 -150 {lab=vss}
N 2750 -150 2750 -100 {lab=vss}
C {lab_pin.sym} 2750 -100 0 0 {name=l5_9 lab=vss}
N 2520 -120 2520 -80 {lab=drain5}
N 2760 -120 2760 -80 {lab=drain5}
N 2520 -80 2640 -80 {lab=drain5}
N 2640 -80 2760 -80 {lab=drain5}
N 2760 -80 2820 -80 {lab=drain5}
N 2820 -80 2820 -50 {lab=drain5}
N 2640 -80 2640 -40 {lab=drain5}
N 2640 -40 2640 20 {lab=drain5}
C {lab_pin.sym} 2640 -40 0 0 {name=l5_10 lab=drain5}
C {capa.sym} 2820 -20 0 0 {name=C4 m=1 value=5f}
T {wire-load
estimate, drain5} 2835 15 0 0 0.2 0.2 {}
N 2820 10 2820 280 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2620 50 0 0 {name=MS5[31:0] W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2600 50 0 0 {name=l5_11 lab=vg_sink}
N 2640 80 2640 115 {lab=source5}
N 2640 115 2640 150 {lab=source5}
C {lab_pin.sym} 2640 115 0 0 {name=l5_12 lab=source5}
C {sky130_fd_pr/res_high_po_0p35.sym} 2640 180 0 0 {name=RS5[31:0] L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
N 2640 210 2640 280 {lab=vss}
N 2620 180 2620 280 {lab=vss}
N 2640 50 2650 50 {lab=vss}
N 2650 50 2650 280 {lab=vss}

T {bit 6, 64 units} 2980 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 -660 0 0 {name=MIP6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 -540 0 0 {name=MIN6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3000 -600 3060 -600 {lab=trim6}
N 3060 -660 3060 -600 {lab=trim6}
N 3060 -600 3060 -540 {lab=trim6}
N 3100 -630 3100 -600 {lab=trim6_b}
N 3100 -600 3100 -570 {lab=trim6_b}
N 3100 -600 3180 -600 {lab=trim6_b}
C {lab_pin.sym} 3180 -600 0 1 {name=l6_1 lab=trim6_b}
N 3100 -690 3100 -700 {lab=dvdd}
N 3100 -700 3100 -720 {lab=dvdd}
N 3100 -660 3110 -660 {lab=dvdd}
N 3110 -660 3110 -700 {lab=dvdd}
N 3110 -700 3100 -700 {lab=dvdd}
N 3100 -510 3100 -490 {lab=vss}
N 3100 -490 3100 -460 {lab=vss}
N 3100 -540 3110 -540 {lab=vss}
N 3110 -540 3110 -490 {lab=vss}
N 3110 -490 3100 -490 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2980 -300 0 0 {name=MCP6 W=64 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3260 -300 0 1 {name=MCN6 W=64 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3000 -330 3000 -370 {lab=sump}
C {lab_pin.sym} 3000 -370 0 0 {name=l6_2 lab=sump}
N 3240 -330 3240 -370 {lab=sumn}
C {lab_pin.sym} 3240 -370 0 1 {name=l6_3 lab=sumn}
N 3280 -300 3440 -300 {lab=ib_dac}
N 3440 -300 3540 -300 {lab=ib_dac}
C {lab_pin.sym} 3440 -300 0 0 {name=l6_5 lab=ib_dac}
N 3000 -270 3000 -225 {lab=casp6}
N 3000 -225 3000 -180 {lab=casp6}
N 3240 -270 3240 -225 {lab=casn6}
N 3240 -225 3240 -180 {lab=casn6}
N 3000 -225 2900 -225 {lab=casp6}
C {capa.sym} 2900 -195 0 0 {name=C11 m=1 value=5f}
T {wire-load
estimate, casp6} 2790 -265 0 0 0.2 0.2 {}
N 2900 -165 2900 -140 {lab=vss}
C {lab_pin.sym} 2900 -140 0 0 {name=l6_13 lab=vss}
N 3240 -225 3340 -225 {lab=casn6}
C {capa.sym} 3340 -195 0 0 {name=C12 m=1 value=5f}
T {wire-load
estimate, casn6} 3390 -215 0 0 0.2 0.2 {}
N 3340 -165 3340 -140 {lab=vss}
C {lab_pin.sym} 3340 -140 0 1 {name=l6_14 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2980 -150 0 0 {name=MSWP6 W=16.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3260 -150 0 1 {name=MSWN6 W=16.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2960 -150 0 0 {name=l6_6 lab=trim6}
N 3280 -150 3280 -110 {lab=trim6_b}
C {lab_pin.sym} 3280 -110 0 1 {name=l6_7 lab=trim6_b}
N 3000 -300 3010 -300 {lab=vss}
N 3010 -300 3010 -150 {lab=vss}
N 3000 -150 3010 -150 {lab=vss}
N 3010 -150 3010 -100 {lab=vss}
C {lab_pin.sym} 3010 -100 0 1 {name=l6_8 lab=vss}
N 3240 -300 3230 -300 {lab=vss}
N 3230 -300 3230 -150 {lab=vss}
N 3240 -150 3230 -150 {lab=vss}
N 3230 -150 3230 -100 {lab=vss}
C {lab_pin.sym} 3230 -100 0 0 {name=l6_9 lab=vss}
N 3000 -120 3000 -80 {lab=drain6}
N 3240 -120 3240 -80 {lab=drain6}
N 3000 -80 3120 -80 {lab=drain6}
N 3120 -80 3240 -80 {lab=drain6}
N 3240 -80 3300 -80 {lab=drain6}
N 3300 -80 3300 -50 {lab=drain6}
N 3120 -80 3120 -40 {lab=drain6}
N 3120 -40 3120 20 {lab=drain6}
C {lab_pin.sym} 3120 -40 0 0 {name=l6_10 lab=drain6}
C {capa.sym} 3300 -20 0 0 {name=C3 m=1 value=10f}
T {wire-load
estimate, drain6} 3315 15 0 0 0.2 0.2 {}
N 3300 10 3300 280 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 50 0 0 {name=MS6[63:0] W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3080 50 0 0 {name=l6_11 lab=vg_sink}
N 3120 80 3120 115 {lab=source6}
N 3120 115 3120 150 {lab=source6}
C {lab_pin.sym} 3120 115 0 0 {name=l6_12 lab=source6}
C {sky130_fd_pr/res_high_po_0p35.sym} 3120 180 0 0 {name=RS6[63:0] L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3120 210 3120 280 {lab=vss}
N 3100 180 3100 280 {lab=vss}
N 3120 50 3130 50 {lab=vss}
N 3130 50 3130 280 {lab=vss}

T {cal unit, to sumn while cal is high, else parked on vdda} 3560 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3660 -660 0 0 {name=MIPC W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3660 -540 0 0 {name=MINC W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3580 -600 3640 -600 {lab=cal}
N 3640 -660 3640 -600 {lab=cal}
N 3640 -600 3640 -540 {lab=cal}
N 3680 -630 3680 -600 {lab=cal_b}
N 3680 -600 3680 -570 {lab=cal_b}
N 3680 -600 3760 -600 {lab=cal_b}
C {lab_pin.sym} 3760 -600 0 1 {name=lc_1 lab=cal_b}
N 3680 -690 3680 -700 {lab=dvdd}
N 3680 -700 3680 -720 {lab=dvdd}
N 3680 -660 3690 -660 {lab=dvdd}
N 3690 -660 3690 -700 {lab=dvdd}
N 3690 -700 3680 -700 {lab=dvdd}
N 3680 -510 3680 -490 {lab=vss}
N 3680 -490 3680 -460 {lab=vss}
N 3680 -540 3690 -540 {lab=vss}
N 3690 -540 3690 -490 {lab=vss}
N 3690 -490 3680 -490 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3560 -300 0 0 {name=MCC W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3580 -330 3580 -370 {lab=sumn}
C {lab_pin.sym} 3580 -370 0 0 {name=lc_2 lab=sumn}
N 3580 -270 3580 -180 {lab=casn_cal}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3560 -150 0 0 {name=MSWC W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3540 -150 0 0 {name=lc_4 lab=cal}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3840 -150 0 1 {name=MSWK W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {park switch keeps the
unit drawing current,
which holds the load on
vg_sink constant} 3870 -265 0 0 0.2 0.2 {}
N 3860 -150 3860 -110 {lab=cal_b}
C {lab_pin.sym} 3860 -110 0 1 {name=lc_5 lab=cal_b}
N 3820 -180 3820 -370 {lab=vdda}
C {lab_pin.sym} 3820 -370 0 1 {name=lc_6 lab=vdda}
N 3580 -300 3590 -300 {lab=vss}
N 3590 -300 3590 -150 {lab=vss}
N 3580 -150 3590 -150 {lab=vss}
N 3590 -150 3590 -100 {lab=vss}
C {lab_pin.sym} 3590 -100 0 1 {name=lc_7 lab=vss}
N 3820 -150 3810 -150 {lab=vss}
N 3810 -150 3810 -100 {lab=vss}
C {lab_pin.sym} 3810 -100 0 0 {name=lc_8 lab=vss}
N 3580 -120 3580 -80 {lab=drain_cal}
N 3820 -120 3820 -80 {lab=drain_cal}
N 3580 -80 3700 -80 {lab=drain_cal}
N 3700 -80 3820 -80 {lab=drain_cal}
N 3820 -80 3880 -80 {lab=drain_cal}
N 3880 -80 3880 -50 {lab=drain_cal}
N 3700 -80 3700 -40 {lab=drain_cal}
N 3700 -40 3700 20 {lab=drain_cal}
C {lab_pin.sym} 3700 -40 0 0 {name=lc_9 lab=drain_cal}
C {capa.sym} 3880 -20 0 0 {name=C10 m=1 value=2f}
T {wire-load
estimate, drain_cal} 3895 15 0 0 0.2 0.2 {}
N 3880 10 3880 280 {lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3680 50 0 0 {name=MSC W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3660 50 0 0 {name=lc_10 lab=vg_sink}
N 3700 80 3700 150 {lab=source_cal}
C {sky130_fd_pr/res_high_po_0p35.sym} 3700 180 0 0 {name=RSC L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3700 210 3700 280 {lab=vss}
N 3680 180 3680 280 {lab=vss}
N 3700 50 3710 50 {lab=vss}
N 3710 50 3710 280 {lab=vss}
