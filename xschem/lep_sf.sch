v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1000 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 -970 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 -940 0 0 {name=p3 lab=vcm}
C {iopin.sym} -600 -910 0 0 {name=p4 lab=cal_hv}
C {iopin.sym} -600 -880 0 0 {name=p5 lab=cal_hv_b}
C {iopin.sym} -600 -850 0 0 {name=p6 lab=sfp}
C {iopin.sym} -600 -820 0 0 {name=p7 lab=sfn}
C {iopin.sym} -600 -790 0 0 {name=p8 lab=ib_sf}
C {iopin.sym} -600 -760 0 0 {name=p9 lab=vdda}
C {iopin.sym} -600 -730 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RREF1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ref1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {reference, 10 uA at 0.2 V} 60 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MREF W=40 L=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=pb}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=ref1}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=vdda}
T {diode, a quarter of each source} 460 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=RCAS1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l8 lab=pb}
C {lab_pin.sym} 800 30 0 0 {name=l9 lab=ib_sf}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vss}
T {cascode bias sits 0.2 V under pb} 860 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MSWP W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=cal_hv}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=gp}
T {series switch, under 300 Ohm at 2.25 V} 1260 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MSHP W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l15 lab=gp}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=cal_hv}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=vcm}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vss}
T {shunt to vcm during calibration} 1660 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=RSP_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=srcp1}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=vss}
T {5 kOhm, 0.2 V at 40 uA} 2060 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=RSP_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 0 {name=l22 lab=vdda}
C {lab_pin.sym} 0 280 0 0 {name=l23 lab=srcp1}
C {lab_pin.sym} -20 250 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 250 0 0 {name=RSP_3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 220 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 400 280 0 0 {name=l26 lab=srcp1}
C {lab_pin.sym} 380 250 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 250 0 0 {name=RSP_4 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 220 0 0 {name=l28 lab=vdda}
C {lab_pin.sym} 800 280 0 0 {name=l29 lab=srcp1}
C {lab_pin.sym} 780 250 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 250 0 0 {name=MSRCP W=160 L=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 280 0 0 {name=l31 lab=srcp2}
C {lab_pin.sym} 1180 250 0 0 {name=l32 lab=pb}
C {lab_pin.sym} 1220 220 0 0 {name=l33 lab=srcp1}
C {lab_pin.sym} 1220 250 0 0 {name=l34 lab=vdda}
T {follower source, 40 uA} 1260 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 250 0 0 {name=MCASP W=160 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 280 0 0 {name=l35 lab=sfp}
C {lab_pin.sym} 1580 250 0 0 {name=l36 lab=ib_sf}
C {lab_pin.sym} 1620 220 0 0 {name=l37 lab=srcp2}
C {lab_pin.sym} 1620 250 0 0 {name=l38 lab=vdda}
T {cascode, 0.1 V overdrive} 1660 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 250 0 0 {name=MFP W=1600 L=1 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 280 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1980 250 0 0 {name=l40 lab=gp}
C {lab_pin.sym} 2020 220 0 0 {name=l41 lab=sfp}
C {lab_pin.sym} 2020 250 0 0 {name=l42 lab=sfp}
T {follower, well on its source, short for headroom at 4.5 V} 2060 225 0 0 0.18 0.18 {}
C {capa.sym} 0 500 0 0 {name=CWP m=1 value=15f}
C {lab_pin.sym} 0 470 0 0 {name=l43 lab=sfp}
C {lab_pin.sym} 0 530 0 0 {name=l44 lab=vss}
T {wire load estimate} 60 475 0 0 0.18 0.18 {}
C {capa.sym} 400 500 0 0 {name=CGP m=1 value=10f}
C {lab_pin.sym} 400 470 0 0 {name=l45 lab=gp}
C {lab_pin.sym} 400 530 0 0 {name=l46 lab=vss}
T {wire load estimate} 460 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 500 0 0 {name=MSWN W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l47 lab=inn}
C {lab_pin.sym} 780 500 0 0 {name=l48 lab=cal_hv}
C {lab_pin.sym} 820 470 0 0 {name=l49 lab=gn}
C {lab_pin.sym} 820 500 0 0 {name=l50 lab=gn}
T {series switch, under 300 Ohm at 2.25 V} 860 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 500 0 0 {name=MSHN W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l51 lab=gn}
C {lab_pin.sym} 1180 500 0 0 {name=l52 lab=cal_hv}
C {lab_pin.sym} 1220 530 0 0 {name=l53 lab=vcm}
C {lab_pin.sym} 1220 500 0 0 {name=l54 lab=vss}
T {shunt to vcm during calibration} 1260 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 500 0 0 {name=RSN_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 470 0 0 {name=l55 lab=vdda}
C {lab_pin.sym} 1600 530 0 0 {name=l56 lab=srcn1}
C {lab_pin.sym} 1580 500 0 0 {name=l57 lab=vss}
T {5 kOhm, 0.2 V at 40 uA} 1660 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 500 0 0 {name=RSN_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 470 0 0 {name=l58 lab=vdda}
C {lab_pin.sym} 2000 530 0 0 {name=l59 lab=srcn1}
C {lab_pin.sym} 1980 500 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 750 0 0 {name=RSN_3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 720 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 0 780 0 0 {name=l62 lab=srcn1}
C {lab_pin.sym} -20 750 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 750 0 0 {name=RSN_4 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 720 0 0 {name=l64 lab=vdda}
C {lab_pin.sym} 400 780 0 0 {name=l65 lab=srcn1}
C {lab_pin.sym} 380 750 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 750 0 0 {name=MSRCN W=160 L=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 780 0 0 {name=l67 lab=srcn2}
C {lab_pin.sym} 780 750 0 0 {name=l68 lab=pb}
C {lab_pin.sym} 820 720 0 0 {name=l69 lab=srcn1}
C {lab_pin.sym} 820 750 0 0 {name=l70 lab=vdda}
T {follower source, 40 uA} 860 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 750 0 0 {name=MCASN W=160 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 780 0 0 {name=l71 lab=sfn}
C {lab_pin.sym} 1180 750 0 0 {name=l72 lab=ib_sf}
C {lab_pin.sym} 1220 720 0 0 {name=l73 lab=srcn2}
C {lab_pin.sym} 1220 750 0 0 {name=l74 lab=vdda}
T {cascode, 0.1 V overdrive} 1260 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 750 0 0 {name=MFN W=1600 L=1 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 780 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1580 750 0 0 {name=l76 lab=gn}
C {lab_pin.sym} 1620 720 0 0 {name=l77 lab=sfn}
C {lab_pin.sym} 1620 750 0 0 {name=l78 lab=sfn}
T {follower, well on its source, short for headroom at 4.5 V} 1660 725 0 0 0.18 0.18 {}
C {capa.sym} 2000 750 0 0 {name=CWN m=1 value=15f}
C {lab_pin.sym} 2000 720 0 0 {name=l79 lab=sfn}
C {lab_pin.sym} 2000 780 0 0 {name=l80 lab=vss}
T {wire load estimate} 2060 725 0 0 0.18 0.18 {}
C {capa.sym} 0 1000 0 0 {name=CGN m=1 value=10f}
C {lab_pin.sym} 0 970 0 0 {name=l81 lab=gn}
C {lab_pin.sym} 0 1030 0 0 {name=l82 lab=vss}
T {wire load estimate} 60 975 0 0 0.18 0.18 {}
T {Typed out by xschem/gen/sch.py from xschem/gen/lep_sf.dev. Edit the list and type it out again.} -600 -1200 0 0 0.3 0.3 {}
