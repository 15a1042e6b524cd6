v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lep_sf, input switches and PMOS source followers} -1100 -760 0 0 0.4 0.4 {}
N -1100 -640 1100 -640 {lab=vdda}
N -1100 0 1100 0 {lab=vss}
N 0 -640 0 -600 {lab=vdda}
N 0 -540 0 -500 {lab=ref1}
N 0 -440 0 -410 {lab=pb}
N -40 -470 -40 -410 {lab=pb}
N -40 -410 0 -410 {lab=pb}
N 0 -410 0 -380 {lab=pb}
N -500 -470 -500 -410 {lab=pb}
N -500 -410 -40 -410 {lab=pb}
N 0 -410 500 -410 {lab=pb}
N 500 -410 500 -470 {lab=pb}
N 0 -470 110 -470 {lab=vdda}
N 0 -320 0 -290 {lab=ib_sf}
N -500 -350 -500 -290 {lab=ib_sf}
N -500 -290 0 -290 {lab=ib_sf}
N 0 -290 500 -290 {lab=ib_sf}
N 500 -290 500 -350 {lab=ib_sf}
N 0 -290 0 -240 {lab=ib_sf}
N -540 -640 -540 -600 {lab=vdda}
N -540 -540 -540 -500 {lab=srcp1}
N -540 -440 -540 -380 {lab=srcp2}
N -540 -470 -660 -470 {lab=vdda}
N -540 -350 -660 -350 {lab=vdda}
N -540 -320 -540 -250 {lab=sfp}
N -540 -250 -540 -210 {lab=sfp}
N -540 -250 -530 -250 {lab=sfp}
N -530 -250 -360 -250 {lab=sfp}
N -540 -180 -530 -180 {lab=sfp}
N -530 -180 -530 -250 {lab=sfp}
N -360 -250 -200 -250 {lab=sfp}
N -540 -150 -540 0 {lab=vss}
N 540 -640 540 -600 {lab=vdda}
N 540 -540 540 -500 {lab=srcn1}
N 540 -440 540 -380 {lab=srcn2}
N 540 -470 660 -470 {lab=vdda}
N 540 -350 660 -350 {lab=vdda}
N 540 -320 540 -250 {lab=sfn}
N 540 -250 540 -210 {lab=sfn}
N 540 -250 530 -250 {lab=sfn}
N 530 -250 360 -250 {lab=sfn}
N 540 -180 530 -180 {lab=sfn}
N 530 -180 530 -250 {lab=sfn}
N 360 -250 200 -250 {lab=sfn}
N 540 -150 540 0 {lab=vss}
N -1060 -100 -960 -100 {lab=inp}
N -960 -100 -960 -120 {lab=inp}
N -960 -180 -950 -180 {lab=gp}
N -950 -180 -820 -180 {lab=gp}
N -820 -180 -640 -180 {lab=gp}
N -640 -180 -580 -180 {lab=gp}
N -960 -150 -950 -150 {lab=gp}
N -950 -150 -950 -180 {lab=gp}
N -820 -180 -820 -120 {lab=gp}
N -820 -90 -720 -90 {lab=vss}
N -820 -60 -900 -60 {lab=vcm}
N -1060 -150 -1000 -150 {lab=cal_hv}
N 1060 -100 960 -100 {lab=inn}
N 960 -100 960 -120 {lab=inn}
N 960 -180 950 -180 {lab=gn}
N 950 -180 820 -180 {lab=gn}
N 820 -180 640 -180 {lab=gn}
N 640 -180 580 -180 {lab=gn}
N 960 -150 950 -150 {lab=gn}
N 950 -150 950 -180 {lab=gn}
N 820 -180 820 -120 {lab=gn}
N 820 -90 720 -90 {lab=vss}
N 820 -60 900 -60 {lab=vcm}
C {ipin.sym} -1060 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} 1060 -100 0 1 {name=p2 lab=inn}
C {iopin.sym} -900 -60 0 1 {name=p3 lab=vcm}
C {ipin.sym} -1060 -150 0 0 {name=p4 lab=cal_hv}
C {opin.sym} -200 -250 0 0 {name=p6 lab=sfp}
C {opin.sym} 200 -250 0 1 {name=p7 lab=sfn}
C {iopin.sym} 0 -240 0 0 {name=p8 lab=ib_sf}
C {iopin.sym} -1100 -640 0 1 {name=p9 lab=vdda}
C {iopin.sym} -1100 0 0 1 {name=p10 lab=vss}

C {sky130_fd_pr/res_high_po_0p35.sym} 0 -570 0 0 {name=RREF1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -570 0 0 {name=l1 lab=vss}
T {reference, 10 uA at 0.2 V} 120 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -470 0 0 {name=MREF W=80 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 110 -470 0 1 {name=l2 lab=vdda}
T {diode, a quarter of each
source at the same density} 180 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -350 0 0 {name=RCAS1 L=38.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -350 0 0 {name=l3 lab=vss}
T {cascode bias sits 0.4 V under pb,
so the source keeps about 0.3 V of
VDS in the slow, hot, low-R corner} 120 -370 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} -540 -570 0 0 {name=RSP[4:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -560 -570 0 0 {name=l4 lab=vss}
T {5 kOhm, 0.2 V at 40 uA} -420 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -520 -470 0 1 {name=MSRCP W=320 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -660 -470 0 0 {name=l5 lab=vdda}
T {follower source, 40 uA,
W/L 80 for a low overdrive} -480 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -520 -350 0 1 {name=MCASP W=160 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -660 -350 0 0 {name=l6 lab=vdda}
T {cascode, 0.1 V overdrive} -480 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -560 -180 0 0 {name=MFP W=3200 L=1 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {follower, well on its source,
short for headroom at 4.5 V,
3200 um2 for flicker} -525 -130 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -980 -150 0 0 {name=MSWP W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {series switch, under 150 Ohm at 2.25 V
for low thermal noise} -1040 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -840 -90 0 0 {name=MSHP W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -860 -90 0 0 {name=l7 lab=cal_hv}
C {lab_pin.sym} -720 -90 0 1 {name=l8 lab=vss}
T {shunt to vcm
during calibration} -800 -45 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 540 -570 0 1 {name=RSN[4:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 560 -570 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -470 0 0 {name=MSRCN W=320 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -470 0 1 {name=l10 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -350 0 0 {name=MCASN W=160 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -350 0 1 {name=l11 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -180 0 1 {name=MFN W=3200 L=1 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 -150 0 1 {name=MSWN W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 -150 0 1 {name=l12 lab=cal_hv}
C {lab_pin.sym} 860 -90 0 1 {name=l13 lab=cal_hv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -90 0 1 {name=MSHN W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -90 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 900 -60 0 1 {name=l15 lab=vcm}
