v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1000 0 0 {name=p1 lab=sfp}
C {iopin.sym} -600 -970 0 0 {name=p2 lab=sfn}
C {iopin.sym} -600 -940 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -910 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -880 0 0 {name=p5 lab=sump}
C {iopin.sym} -600 -850 0 0 {name=p6 lab=sumn}
C {iopin.sym} -600 -820 0 0 {name=p7 lab=rfmid}
C {iopin.sym} -600 -790 0 0 {name=p8 lab=ibp_core}
C {iopin.sym} -600 -760 0 0 {name=p9 lab=ibn_core}
C {iopin.sym} -600 -730 0 0 {name=p10 lab=vdda}
C {iopin.sym} -600 -700 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RPREF1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=rpref_1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {40 kOhm, 0.4 V at 10 uA} 60 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RPREF2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l4 lab=rpref_1}
C {lab_pin.sym} 400 30 0 0 {name=l5 lab=pref1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPREF W=30 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l7 lab=pb}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=pb}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=pref1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vdda}
T {PMOS reference diode} 860 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RPCAS1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=ibp_core}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vss}
T {cascode gates 0.2 V under pb} 1260 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=RNREF1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l14 lab=nref1}
C {lab_pin.sym} 1600 30 0 0 {name=l15 lab=rnref_1}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
T {40 kOhm, 0.4 V at 10 uA} 1660 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=RNREF2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 lab=rnref_1}
C {lab_pin.sym} 2000 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=MNREF W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l20 lab=nb}
C {lab_pin.sym} -20 250 0 0 {name=l21 lab=nb}
C {lab_pin.sym} 20 280 0 0 {name=l22 lab=nref1}
C {lab_pin.sym} 20 250 0 0 {name=l23 lab=vss}
T {NMOS reference diode} 60 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 250 0 0 {name=RNCAS1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 220 0 0 {name=l24 lab=ibn_core}
C {lab_pin.sym} 400 280 0 0 {name=l25 lab=rncas_1}
C {lab_pin.sym} 380 250 0 0 {name=l26 lab=vss}
T {cascode gates 0.4 V over nb} 460 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 250 0 0 {name=RNCAS2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 220 0 0 {name=l27 lab=rncas_1}
C {lab_pin.sym} 800 280 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 780 250 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 250 0 0 {name=M1P W=500 L=10 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l30 lab=yp}
C {lab_pin.sym} 1180 250 0 0 {name=l31 lab=sfp}
C {lab_pin.sym} 1220 280 0 0 {name=l32 lab=xp}
C {lab_pin.sym} 1220 250 0 0 {name=l33 lab=xp}
T {input follower, 5000 um2 for flicker} 1260 225 0 0 0.18 0.18 {}
C {capa.sym} 1600 250 0 0 {name=CWP m=1 value=1p}
C {lab_pin.sym} 1600 220 0 0 {name=l34 lab=xp}
C {lab_pin.sym} 1600 280 0 0 {name=l35 lab=vdda}
T {p-well to deep n-well estimate} 1660 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 250 0 0 {name=RIBP_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 220 0 0 {name=l36 lab=vdda}
C {lab_pin.sym} 2000 280 0 0 {name=l37 lab=ribp__1}
C {lab_pin.sym} 1980 250 0 0 {name=l38 lab=vss}
T {40 kOhm, 0.4 V at 10 uA} 2060 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 500 0 0 {name=RIBP_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l39 lab=ribp__1}
C {lab_pin.sym} 0 530 0 0 {name=l40 lab=ibp1}
C {lab_pin.sym} -20 500 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 500 0 0 {name=MIBP W=30 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l42 lab=ibp2}
C {lab_pin.sym} 380 500 0 0 {name=l43 lab=pb}
C {lab_pin.sym} 420 470 0 0 {name=l44 lab=ibp1}
C {lab_pin.sym} 420 500 0 0 {name=l45 lab=vdda}
T {follower current, 10 uA} 460 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 500 0 0 {name=MIBCP W=40 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l46 lab=yp}
C {lab_pin.sym} 780 500 0 0 {name=l47 lab=ibp_core}
C {lab_pin.sym} 820 470 0 0 {name=l48 lab=ibp2}
C {lab_pin.sym} 820 500 0 0 {name=l49 lab=vdda}
T {cascode raises the loop gain at yp} 860 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 500 0 0 {name=R2P_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 470 0 0 {name=l50 lab=vdda}
C {lab_pin.sym} 1200 530 0 0 {name=l51 lab=s2p}
C {lab_pin.sym} 1180 500 0 0 {name=l52 lab=vss}
T {20 kOhm, 0.2 V at 10 uA} 1260 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 500 0 0 {name=M2P W=40 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 0 {name=l53 lab=c2p}
C {lab_pin.sym} 1580 500 0 0 {name=l54 lab=yp}
C {lab_pin.sym} 1620 470 0 0 {name=l55 lab=s2p}
C {lab_pin.sym} 1620 500 0 0 {name=l56 lab=vdda}
T {shunt, 10 uA} 1660 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 500 0 0 {name=M2CP W=40 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 530 0 0 {name=l57 lab=xp}
C {lab_pin.sym} 1980 500 0 0 {name=l58 lab=ibp_core}
C {lab_pin.sym} 2020 470 0 0 {name=l59 lab=c2p}
C {lab_pin.sym} 2020 500 0 0 {name=l60 lab=vdda}
T {cascode matches its drain to the copies} 2060 475 0 0 0.18 0.18 {}
C {capa.sym} 0 750 0 0 {name=CYP m=1 value=20f}
C {lab_pin.sym} 0 720 0 0 {name=l61 lab=yp}
C {lab_pin.sym} 0 780 0 0 {name=l62 lab=vss}
T {wire load estimate} 60 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 750 0 0 {name=M1N W=500 L=10 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l63 lab=yn}
C {lab_pin.sym} 380 750 0 0 {name=l64 lab=sfn}
C {lab_pin.sym} 420 780 0 0 {name=l65 lab=xn}
C {lab_pin.sym} 420 750 0 0 {name=l66 lab=xn}
T {input follower, 5000 um2 for flicker} 460 725 0 0 0.18 0.18 {}
C {capa.sym} 800 750 0 0 {name=CWN m=1 value=1p}
C {lab_pin.sym} 800 720 0 0 {name=l67 lab=xn}
C {lab_pin.sym} 800 780 0 0 {name=l68 lab=vdda}
T {p-well to deep n-well estimate} 860 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 750 0 0 {name=RIBN_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 720 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 1200 780 0 0 {name=l70 lab=ribn__1}
C {lab_pin.sym} 1180 750 0 0 {name=l71 lab=vss}
T {40 kOhm, 0.4 V at 10 uA} 1260 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 750 0 0 {name=RIBN_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 720 0 0 {name=l72 lab=ribn__1}
C {lab_pin.sym} 1600 780 0 0 {name=l73 lab=ibn1}
C {lab_pin.sym} 1580 750 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 750 0 0 {name=MIBN W=30 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 780 0 0 {name=l75 lab=ibn2}
C {lab_pin.sym} 1980 750 0 0 {name=l76 lab=pb}
C {lab_pin.sym} 2020 720 0 0 {name=l77 lab=ibn1}
C {lab_pin.sym} 2020 750 0 0 {name=l78 lab=vdda}
T {follower current, 10 uA} 2060 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=MIBCN W=40 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l79 lab=yn}
C {lab_pin.sym} -20 1000 0 0 {name=l80 lab=ibp_core}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=ibn2}
C {lab_pin.sym} 20 1000 0 0 {name=l82 lab=vdda}
T {cascode raises the loop gain at yn} 60 975 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1000 0 0 {name=R2N_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 970 0 0 {name=l83 lab=vdda}
C {lab_pin.sym} 400 1030 0 0 {name=l84 lab=s2n}
C {lab_pin.sym} 380 1000 0 0 {name=l85 lab=vss}
T {20 kOhm, 0.2 V at 10 uA} 460 975 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1000 0 0 {name=M2N W=40 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l86 lab=c2n}
C {lab_pin.sym} 780 1000 0 0 {name=l87 lab=yn}
C {lab_pin.sym} 820 970 0 0 {name=l88 lab=s2n}
C {lab_pin.sym} 820 1000 0 0 {name=l89 lab=vdda}
T {shunt, 10 uA} 860 975 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1000 0 0 {name=M2CN W=40 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l90 lab=xn}
C {lab_pin.sym} 1180 1000 0 0 {name=l91 lab=ibp_core}
C {lab_pin.sym} 1220 970 0 0 {name=l92 lab=c2n}
C {lab_pin.sym} 1220 1000 0 0 {name=l93 lab=vdda}
T {cascode matches its drain to the copies} 1260 975 0 0 0.18 0.18 {}
C {capa.sym} 1600 1000 0 0 {name=CYN m=1 value=20f}
C {lab_pin.sym} 1600 970 0 0 {name=l94 lab=yn}
C {lab_pin.sym} 1600 1030 0 0 {name=l95 lab=vss}
T {wire load estimate} 1660 975 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1000 0 0 {name=RS1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 970 0 0 {name=l96 lab=xp}
C {lab_pin.sym} 2000 1030 0 0 {name=l97 lab=tap}
C {lab_pin.sym} 1980 1000 0 0 {name=l98 lab=vss}
T {RS, two 5 kOhm units} 2060 975 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1250 0 0 {name=RS2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1220 0 0 {name=l99 lab=tap}
C {lab_pin.sym} 0 1280 0 0 {name=l100 lab=xn}
C {lab_pin.sym} -20 1250 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1250 0 0 {name=MTC W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1220 0 0 {name=l102 lab=tap}
C {lab_pin.sym} 380 1250 0 0 {name=l103 lab=ibn_core}
C {lab_pin.sym} 420 1280 0 0 {name=l104 lab=tail1}
C {lab_pin.sym} 420 1250 0 0 {name=l105 lab=vss}
T {input tail cascode} 460 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1250 0 0 {name=MT W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1220 0 0 {name=l106 lab=tail1}
C {lab_pin.sym} 780 1250 0 0 {name=l107 lab=nb}
C {lab_pin.sym} 820 1280 0 0 {name=l108 lab=tail2}
C {lab_pin.sym} 820 1250 0 0 {name=l109 lab=vss}
T {input tail, 40 uA, common mode at the tap} 860 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1250 0 0 {name=RT1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1220 0 0 {name=l110 lab=tail2}
C {lab_pin.sym} 1200 1280 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1180 1250 0 0 {name=l112 lab=vss}
T {10 kOhm, 0.4 V at 40 uA} 1260 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1250 0 0 {name=RT2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1220 0 0 {name=l113 lab=tail2}
C {lab_pin.sym} 1600 1280 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1580 1250 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1250 0 0 {name=R3P_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1220 0 0 {name=l116 lab=vdda}
C {lab_pin.sym} 2000 1280 0 0 {name=l117 lab=s3p}
C {lab_pin.sym} 1980 1250 0 0 {name=l118 lab=vss}
T {six in parallel, a sixth of the shunt} 2060 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1500 0 0 {name=R3P_4 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 0 {name=l119 lab=vdda}
C {lab_pin.sym} 0 1530 0 0 {name=l120 lab=s3p}
C {lab_pin.sym} -20 1500 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1500 0 0 {name=R3P_5 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1470 0 0 {name=l122 lab=vdda}
C {lab_pin.sym} 400 1530 0 0 {name=l123 lab=s3p}
C {lab_pin.sym} 380 1500 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1500 0 0 {name=R3P_6 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1470 0 0 {name=l125 lab=vdda}
C {lab_pin.sym} 800 1530 0 0 {name=l126 lab=s3p}
C {lab_pin.sym} 780 1500 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1500 0 0 {name=R3P_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l128 lab=vdda}
C {lab_pin.sym} 1200 1530 0 0 {name=l129 lab=s3p}
C {lab_pin.sym} 1180 1500 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1500 0 0 {name=R3P_3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l131 lab=vdda}
C {lab_pin.sym} 1600 1530 0 0 {name=l132 lab=s3p}
C {lab_pin.sym} 1580 1500 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1500 0 0 {name=M3P W=240 L=4 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l134 lab=c3p}
C {lab_pin.sym} 1980 1500 0 0 {name=l135 lab=yp}
C {lab_pin.sym} 2020 1470 0 0 {name=l136 lab=s3p}
C {lab_pin.sym} 2020 1500 0 0 {name=l137 lab=vdda}
T {copy, N = 6} 2060 1475 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1750 0 0 {name=M3CP W=240 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1780 0 0 {name=l138 lab=sump}
C {lab_pin.sym} -20 1750 0 0 {name=l139 lab=ibp_core}
C {lab_pin.sym} 20 1720 0 0 {name=l140 lab=c3p}
C {lab_pin.sym} 20 1750 0 0 {name=l141 lab=vdda}
T {copy cascode} 60 1725 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1750 0 0 {name=R3N_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1720 0 0 {name=l142 lab=vdda}
C {lab_pin.sym} 400 1780 0 0 {name=l143 lab=s3n}
C {lab_pin.sym} 380 1750 0 0 {name=l144 lab=vss}
T {six in parallel, a sixth of the shunt} 460 1725 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1750 0 0 {name=R3N_4 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1720 0 0 {name=l145 lab=vdda}
C {lab_pin.sym} 800 1780 0 0 {name=l146 lab=s3n}
C {lab_pin.sym} 780 1750 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1750 0 0 {name=R3N_5 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1720 0 0 {name=l148 lab=vdda}
C {lab_pin.sym} 1200 1780 0 0 {name=l149 lab=s3n}
C {lab_pin.sym} 1180 1750 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1750 0 0 {name=R3N_6 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1720 0 0 {name=l151 lab=vdda}
C {lab_pin.sym} 1600 1780 0 0 {name=l152 lab=s3n}
C {lab_pin.sym} 1580 1750 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1750 0 0 {name=R3N_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1720 0 0 {name=l154 lab=vdda}
C {lab_pin.sym} 2000 1780 0 0 {name=l155 lab=s3n}
C {lab_pin.sym} 1980 1750 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2000 0 0 {name=R3N_3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1970 0 0 {name=l157 lab=vdda}
C {lab_pin.sym} 0 2030 0 0 {name=l158 lab=s3n}
C {lab_pin.sym} -20 2000 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2000 0 0 {name=M3N W=240 L=4 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2030 0 0 {name=l160 lab=c3n}
C {lab_pin.sym} 380 2000 0 0 {name=l161 lab=yn}
C {lab_pin.sym} 420 1970 0 0 {name=l162 lab=s3n}
C {lab_pin.sym} 420 2000 0 0 {name=l163 lab=vdda}
T {copy, N = 6} 460 1975 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2000 0 0 {name=M3CN W=240 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2030 0 0 {name=l164 lab=sumn}
C {lab_pin.sym} 780 2000 0 0 {name=l165 lab=ibp_core}
C {lab_pin.sym} 820 1970 0 0 {name=l166 lab=c3n}
C {lab_pin.sym} 820 2000 0 0 {name=l167 lab=vdda}
T {copy cascode} 860 1975 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2000 0 0 {name=M1FP W=40 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l168 lab=yfp}
C {lab_pin.sym} 1180 2000 0 0 {name=l169 lab=outp}
C {lab_pin.sym} 1220 2030 0 0 {name=l170 lab=xfp}
C {lab_pin.sym} 1220 2000 0 0 {name=l171 lab=xfp}
T {feedback follower, noise refers through RS/RF} 1260 1975 0 0 0.18 0.18 {}
C {capa.sym} 1600 2000 0 0 {name=CWFP m=1 value=0.1p}
C {lab_pin.sym} 1600 1970 0 0 {name=l172 lab=xfp}
C {lab_pin.sym} 1600 2030 0 0 {name=l173 lab=vdda}
T {p-well to deep n-well estimate} 1660 1975 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 2000 0 0 {name=RIBFP_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1970 0 0 {name=l174 lab=vdda}
C {lab_pin.sym} 2000 2030 0 0 {name=l175 lab=ribfp__1}
C {lab_pin.sym} 1980 2000 0 0 {name=l176 lab=vss}
T {40 kOhm, 0.4 V at 10 uA} 2060 1975 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2250 0 0 {name=RIBFP_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2220 0 0 {name=l177 lab=ribfp__1}
C {lab_pin.sym} 0 2280 0 0 {name=l178 lab=ibfp1}
C {lab_pin.sym} -20 2250 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2250 0 0 {name=MIBFP W=30 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2280 0 0 {name=l180 lab=ibfp2}
C {lab_pin.sym} 380 2250 0 0 {name=l181 lab=pb}
C {lab_pin.sym} 420 2220 0 0 {name=l182 lab=ibfp1}
C {lab_pin.sym} 420 2250 0 0 {name=l183 lab=vdda}
T {follower current, 10 uA} 460 2225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2250 0 0 {name=MIBCFP W=40 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2280 0 0 {name=l184 lab=yfp}
C {lab_pin.sym} 780 2250 0 0 {name=l185 lab=ibp_core}
C {lab_pin.sym} 820 2220 0 0 {name=l186 lab=ibfp2}
C {lab_pin.sym} 820 2250 0 0 {name=l187 lab=vdda}
T {cascode raises the loop gain at yfp} 860 2225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2250 0 0 {name=R2FP_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2220 0 0 {name=l188 lab=vdda}
C {lab_pin.sym} 1200 2280 0 0 {name=l189 lab=s2fp}
C {lab_pin.sym} 1180 2250 0 0 {name=l190 lab=vss}
T {20 kOhm, 0.2 V at 10 uA} 1260 2225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2250 0 0 {name=M2FP W=40 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2280 0 0 {name=l191 lab=c2fp}
C {lab_pin.sym} 1580 2250 0 0 {name=l192 lab=yfp}
C {lab_pin.sym} 1620 2220 0 0 {name=l193 lab=s2fp}
C {lab_pin.sym} 1620 2250 0 0 {name=l194 lab=vdda}
T {shunt, 10 uA} 1660 2225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2250 0 0 {name=M2CFP W=40 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2280 0 0 {name=l195 lab=xfp}
C {lab_pin.sym} 1980 2250 0 0 {name=l196 lab=ibp_core}
C {lab_pin.sym} 2020 2220 0 0 {name=l197 lab=c2fp}
C {lab_pin.sym} 2020 2250 0 0 {name=l198 lab=vdda}
T {cascode matches its drain to the copies} 2060 2225 0 0 0.18 0.18 {}
C {capa.sym} 0 2500 0 0 {name=CYFP m=1 value=20f}
C {lab_pin.sym} 0 2470 0 0 {name=l199 lab=yfp}
C {lab_pin.sym} 0 2530 0 0 {name=l200 lab=vss}
T {wire load estimate} 60 2475 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2500 0 0 {name=M1FN W=40 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2470 0 0 {name=l201 lab=yfn}
C {lab_pin.sym} 380 2500 0 0 {name=l202 lab=outn}
C {lab_pin.sym} 420 2530 0 0 {name=l203 lab=xfn}
C {lab_pin.sym} 420 2500 0 0 {name=l204 lab=xfn}
T {feedback follower, noise refers through RS/RF} 460 2475 0 0 0.18 0.18 {}
C {capa.sym} 800 2500 0 0 {name=CWFN m=1 value=0.1p}
C {lab_pin.sym} 800 2470 0 0 {name=l205 lab=xfn}
C {lab_pin.sym} 800 2530 0 0 {name=l206 lab=vdda}
T {p-well to deep n-well estimate} 860 2475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2500 0 0 {name=RIBFN_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2470 0 0 {name=l207 lab=vdda}
C {lab_pin.sym} 1200 2530 0 0 {name=l208 lab=ribfn__1}
C {lab_pin.sym} 1180 2500 0 0 {name=l209 lab=vss}
T {40 kOhm, 0.4 V at 10 uA} 1260 2475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 2500 0 0 {name=RIBFN_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2470 0 0 {name=l210 lab=ribfn__1}
C {lab_pin.sym} 1600 2530 0 0 {name=l211 lab=ibfn1}
C {lab_pin.sym} 1580 2500 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2500 0 0 {name=MIBFN W=30 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2530 0 0 {name=l213 lab=ibfn2}
C {lab_pin.sym} 1980 2500 0 0 {name=l214 lab=pb}
C {lab_pin.sym} 2020 2470 0 0 {name=l215 lab=ibfn1}
C {lab_pin.sym} 2020 2500 0 0 {name=l216 lab=vdda}
T {follower current, 10 uA} 2060 2475 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2750 0 0 {name=MIBCFN W=40 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2780 0 0 {name=l217 lab=yfn}
C {lab_pin.sym} -20 2750 0 0 {name=l218 lab=ibp_core}
C {lab_pin.sym} 20 2720 0 0 {name=l219 lab=ibfn2}
C {lab_pin.sym} 20 2750 0 0 {name=l220 lab=vdda}
T {cascode raises the loop gain at yfn} 60 2725 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2750 0 0 {name=R2FN_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2720 0 0 {name=l221 lab=vdda}
C {lab_pin.sym} 400 2780 0 0 {name=l222 lab=s2fn}
C {lab_pin.sym} 380 2750 0 0 {name=l223 lab=vss}
T {20 kOhm, 0.2 V at 10 uA} 460 2725 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2750 0 0 {name=M2FN W=40 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2780 0 0 {name=l224 lab=c2fn}
C {lab_pin.sym} 780 2750 0 0 {name=l225 lab=yfn}
C {lab_pin.sym} 820 2720 0 0 {name=l226 lab=s2fn}
C {lab_pin.sym} 820 2750 0 0 {name=l227 lab=vdda}
T {shunt, 10 uA} 860 2725 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2750 0 0 {name=M2CFN W=40 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2780 0 0 {name=l228 lab=xfn}
C {lab_pin.sym} 1180 2750 0 0 {name=l229 lab=ibp_core}
C {lab_pin.sym} 1220 2720 0 0 {name=l230 lab=c2fn}
C {lab_pin.sym} 1220 2750 0 0 {name=l231 lab=vdda}
T {cascode matches its drain to the copies} 1260 2725 0 0 0.18 0.18 {}
C {capa.sym} 1600 2750 0 0 {name=CYFN m=1 value=20f}
C {lab_pin.sym} 1600 2720 0 0 {name=l232 lab=yfn}
C {lab_pin.sym} 1600 2780 0 0 {name=l233 lab=vss}
T {wire load estimate} 1660 2725 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2750 0 0 {name=MTCFP W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2720 0 0 {name=l234 lab=xfp}
C {lab_pin.sym} 1980 2750 0 0 {name=l235 lab=ibn_core}
C {lab_pin.sym} 2020 2780 0 0 {name=l236 lab=tailfp1}
C {lab_pin.sym} 2020 2750 0 0 {name=l237 lab=vss}
T {feedback tail cascode} 2060 2725 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3000 0 0 {name=MTFP W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l238 lab=tailfp1}
C {lab_pin.sym} -20 3000 0 0 {name=l239 lab=nb}
C {lab_pin.sym} 20 3030 0 0 {name=l240 lab=tailfp2}
C {lab_pin.sym} 20 3000 0 0 {name=l241 lab=vss}
T {feedback tail, 20 uA} 60 2975 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 3000 0 0 {name=RTFP_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2970 0 0 {name=l242 lab=tailfp2}
C {lab_pin.sym} 400 3030 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 380 3000 0 0 {name=l244 lab=vss}
T {20 kOhm, 0.4 V at 20 uA} 460 2975 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 3000 0 0 {name=MTCFN W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=l245 lab=xfn}
C {lab_pin.sym} 780 3000 0 0 {name=l246 lab=ibn_core}
C {lab_pin.sym} 820 3030 0 0 {name=l247 lab=tailfn1}
C {lab_pin.sym} 820 3000 0 0 {name=l248 lab=vss}
T {feedback tail cascode} 860 2975 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 3000 0 0 {name=MTFN W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=l249 lab=tailfn1}
C {lab_pin.sym} 1180 3000 0 0 {name=l250 lab=nb}
C {lab_pin.sym} 1220 3030 0 0 {name=l251 lab=tailfn2}
C {lab_pin.sym} 1220 3000 0 0 {name=l252 lab=vss}
T {feedback tail, 20 uA} 1260 2975 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 3000 0 0 {name=RTFN_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2970 0 0 {name=l253 lab=tailfn2}
C {lab_pin.sym} 1600 3030 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 1580 3000 0 0 {name=l255 lab=vss}
T {20 kOhm, 0.4 V at 20 uA} 1660 2975 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 3000 0 0 {name=R3FP_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2970 0 0 {name=l256 lab=vdda}
C {lab_pin.sym} 2000 3030 0 0 {name=l257 lab=s3fp}
C {lab_pin.sym} 1980 3000 0 0 {name=l258 lab=vss}
T {six in parallel, a sixth of the shunt} 2060 2975 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3250 0 0 {name=R3FP_4 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 3220 0 0 {name=l259 lab=vdda}
C {lab_pin.sym} 0 3280 0 0 {name=l260 lab=s3fp}
C {lab_pin.sym} -20 3250 0 0 {name=l261 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 3250 0 0 {name=R3FP_5 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 3220 0 0 {name=l262 lab=vdda}
C {lab_pin.sym} 400 3280 0 0 {name=l263 lab=s3fp}
C {lab_pin.sym} 380 3250 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 3250 0 0 {name=R3FP_6 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 3220 0 0 {name=l265 lab=vdda}
C {lab_pin.sym} 800 3280 0 0 {name=l266 lab=s3fp}
C {lab_pin.sym} 780 3250 0 0 {name=l267 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 3250 0 0 {name=R3FP_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3220 0 0 {name=l268 lab=vdda}
C {lab_pin.sym} 1200 3280 0 0 {name=l269 lab=s3fp}
C {lab_pin.sym} 1180 3250 0 0 {name=l270 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 3250 0 0 {name=R3FP_3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 3220 0 0 {name=l271 lab=vdda}
C {lab_pin.sym} 1600 3280 0 0 {name=l272 lab=s3fp}
C {lab_pin.sym} 1580 3250 0 0 {name=l273 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 3250 0 0 {name=M3FP W=240 L=4 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 3280 0 0 {name=l274 lab=c3fp}
C {lab_pin.sym} 1980 3250 0 0 {name=l275 lab=yfp}
C {lab_pin.sym} 2020 3220 0 0 {name=l276 lab=s3fp}
C {lab_pin.sym} 2020 3250 0 0 {name=l277 lab=vdda}
T {copy, N = 6} 2060 3225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3500 0 0 {name=M3CFP W=240 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3530 0 0 {name=l278 lab=sumn}
C {lab_pin.sym} -20 3500 0 0 {name=l279 lab=ibp_core}
C {lab_pin.sym} 20 3470 0 0 {name=l280 lab=c3fp}
C {lab_pin.sym} 20 3500 0 0 {name=l281 lab=vdda}
T {copy cascode} 60 3475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 3500 0 0 {name=R3FN_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 3470 0 0 {name=l282 lab=vdda}
C {lab_pin.sym} 400 3530 0 0 {name=l283 lab=s3fn}
C {lab_pin.sym} 380 3500 0 0 {name=l284 lab=vss}
T {six in parallel, a sixth of the shunt} 460 3475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 3500 0 0 {name=R3FN_4 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 3470 0 0 {name=l285 lab=vdda}
C {lab_pin.sym} 800 3530 0 0 {name=l286 lab=s3fn}
C {lab_pin.sym} 780 3500 0 0 {name=l287 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 3500 0 0 {name=R3FN_5 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3470 0 0 {name=l288 lab=vdda}
C {lab_pin.sym} 1200 3530 0 0 {name=l289 lab=s3fn}
C {lab_pin.sym} 1180 3500 0 0 {name=l290 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 3500 0 0 {name=R3FN_6 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 3470 0 0 {name=l291 lab=vdda}
C {lab_pin.sym} 1600 3530 0 0 {name=l292 lab=s3fn}
C {lab_pin.sym} 1580 3500 0 0 {name=l293 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 3500 0 0 {name=R3FN_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 3470 0 0 {name=l294 lab=vdda}
C {lab_pin.sym} 2000 3530 0 0 {name=l295 lab=s3fn}
C {lab_pin.sym} 1980 3500 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3750 0 0 {name=R3FN_3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 3720 0 0 {name=l297 lab=vdda}
C {lab_pin.sym} 0 3780 0 0 {name=l298 lab=s3fn}
C {lab_pin.sym} -20 3750 0 0 {name=l299 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3750 0 0 {name=M3FN W=240 L=4 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 3780 0 0 {name=l300 lab=c3fn}
C {lab_pin.sym} 380 3750 0 0 {name=l301 lab=yfn}
C {lab_pin.sym} 420 3720 0 0 {name=l302 lab=s3fn}
C {lab_pin.sym} 420 3750 0 0 {name=l303 lab=vdda}
T {copy, N = 6} 460 3725 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 3750 0 0 {name=M3CFN W=240 L=1 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 3780 0 0 {name=l304 lab=sump}
C {lab_pin.sym} 780 3750 0 0 {name=l305 lab=ibp_core}
C {lab_pin.sym} 820 3720 0 0 {name=l306 lab=c3fn}
C {lab_pin.sym} 820 3750 0 0 {name=l307 lab=vdda}
T {copy cascode} 860 3725 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 3750 0 0 {name=RF1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3720 0 0 {name=l308 lab=xfp}
C {lab_pin.sym} 1200 3780 0 0 {name=l309 lab=rf1}
C {lab_pin.sym} 1180 3750 0 0 {name=l310 lab=vss}
T {RF, forty 5 kOhm units, centre tap at unit 20} 1260 3725 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 3750 0 0 {name=RF2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 3720 0 0 {name=l311 lab=rf1}
C {lab_pin.sym} 1600 3780 0 0 {name=l312 lab=rf2}
C {lab_pin.sym} 1580 3750 0 0 {name=l313 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 3750 0 0 {name=RF3 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 3720 0 0 {name=l314 lab=rf2}
C {lab_pin.sym} 2000 3780 0 0 {name=l315 lab=rf3}
C {lab_pin.sym} 1980 3750 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 4000 0 0 {name=RF4 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 3970 0 0 {name=l317 lab=rf3}
C {lab_pin.sym} 0 4030 0 0 {name=l318 lab=rf4}
C {lab_pin.sym} -20 4000 0 0 {name=l319 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 4000 0 0 {name=RF5 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 3970 0 0 {name=l320 lab=rf4}
C {lab_pin.sym} 400 4030 0 0 {name=l321 lab=rf5}
C {lab_pin.sym} 380 4000 0 0 {name=l322 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 4000 0 0 {name=RF6 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 3970 0 0 {name=l323 lab=rf5}
C {lab_pin.sym} 800 4030 0 0 {name=l324 lab=rf6}
C {lab_pin.sym} 780 4000 0 0 {name=l325 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 4000 0 0 {name=RF7 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3970 0 0 {name=l326 lab=rf6}
C {lab_pin.sym} 1200 4030 0 0 {name=l327 lab=rf7}
C {lab_pin.sym} 1180 4000 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 4000 0 0 {name=RF8 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 3970 0 0 {name=l329 lab=rf7}
C {lab_pin.sym} 1600 4030 0 0 {name=l330 lab=rf8}
C {lab_pin.sym} 1580 4000 0 0 {name=l331 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 4000 0 0 {name=RF9 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 3970 0 0 {name=l332 lab=rf8}
C {lab_pin.sym} 2000 4030 0 0 {name=l333 lab=rf9}
C {lab_pin.sym} 1980 4000 0 0 {name=l334 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 4250 0 0 {name=RF10 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 4220 0 0 {name=l335 lab=rf9}
C {lab_pin.sym} 0 4280 0 0 {name=l336 lab=rf10}
C {lab_pin.sym} -20 4250 0 0 {name=l337 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 4250 0 0 {name=RF11 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 4220 0 0 {name=l338 lab=rf10}
C {lab_pin.sym} 400 4280 0 0 {name=l339 lab=rf11}
C {lab_pin.sym} 380 4250 0 0 {name=l340 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 4250 0 0 {name=RF12 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 4220 0 0 {name=l341 lab=rf11}
C {lab_pin.sym} 800 4280 0 0 {name=l342 lab=rf12}
C {lab_pin.sym} 780 4250 0 0 {name=l343 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 4250 0 0 {name=RF13 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4220 0 0 {name=l344 lab=rf12}
C {lab_pin.sym} 1200 4280 0 0 {name=l345 lab=rf13}
C {lab_pin.sym} 1180 4250 0 0 {name=l346 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 4250 0 0 {name=RF14 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 4220 0 0 {name=l347 lab=rf13}
C {lab_pin.sym} 1600 4280 0 0 {name=l348 lab=rf14}
C {lab_pin.sym} 1580 4250 0 0 {name=l349 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 4250 0 0 {name=RF15 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 4220 0 0 {name=l350 lab=rf14}
C {lab_pin.sym} 2000 4280 0 0 {name=l351 lab=rf15}
C {lab_pin.sym} 1980 4250 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 4500 0 0 {name=RF16 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 4470 0 0 {name=l353 lab=rf15}
C {lab_pin.sym} 0 4530 0 0 {name=l354 lab=rf16}
C {lab_pin.sym} -20 4500 0 0 {name=l355 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 4500 0 0 {name=RF17 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 4470 0 0 {name=l356 lab=rf16}
C {lab_pin.sym} 400 4530 0 0 {name=l357 lab=rf17}
C {lab_pin.sym} 380 4500 0 0 {name=l358 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 4500 0 0 {name=RF18 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 4470 0 0 {name=l359 lab=rf17}
C {lab_pin.sym} 800 4530 0 0 {name=l360 lab=rf18}
C {lab_pin.sym} 780 4500 0 0 {name=l361 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 4500 0 0 {name=RF19 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4470 0 0 {name=l362 lab=rf18}
C {lab_pin.sym} 1200 4530 0 0 {name=l363 lab=rf19}
C {lab_pin.sym} 1180 4500 0 0 {name=l364 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 4500 0 0 {name=RF20 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 4470 0 0 {name=l365 lab=rf19}
C {lab_pin.sym} 1600 4530 0 0 {name=l366 lab=rfmid}
C {lab_pin.sym} 1580 4500 0 0 {name=l367 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 4500 0 0 {name=RF21 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 4470 0 0 {name=l368 lab=rfmid}
C {lab_pin.sym} 2000 4530 0 0 {name=l369 lab=rf21}
C {lab_pin.sym} 1980 4500 0 0 {name=l370 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 4750 0 0 {name=RF22 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 4720 0 0 {name=l371 lab=rf21}
C {lab_pin.sym} 0 4780 0 0 {name=l372 lab=rf22}
C {lab_pin.sym} -20 4750 0 0 {name=l373 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 4750 0 0 {name=RF23 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 4720 0 0 {name=l374 lab=rf22}
C {lab_pin.sym} 400 4780 0 0 {name=l375 lab=rf23}
C {lab_pin.sym} 380 4750 0 0 {name=l376 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 4750 0 0 {name=RF24 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 4720 0 0 {name=l377 lab=rf23}
C {lab_pin.sym} 800 4780 0 0 {name=l378 lab=rf24}
C {lab_pin.sym} 780 4750 0 0 {name=l379 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 4750 0 0 {name=RF25 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4720 0 0 {name=l380 lab=rf24}
C {lab_pin.sym} 1200 4780 0 0 {name=l381 lab=rf25}
C {lab_pin.sym} 1180 4750 0 0 {name=l382 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 4750 0 0 {name=RF26 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 4720 0 0 {name=l383 lab=rf25}
C {lab_pin.sym} 1600 4780 0 0 {name=l384 lab=rf26}
C {lab_pin.sym} 1580 4750 0 0 {name=l385 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 4750 0 0 {name=RF27 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 4720 0 0 {name=l386 lab=rf26}
C {lab_pin.sym} 2000 4780 0 0 {name=l387 lab=rf27}
C {lab_pin.sym} 1980 4750 0 0 {name=l388 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 5000 0 0 {name=RF28 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 4970 0 0 {name=l389 lab=rf27}
C {lab_pin.sym} 0 5030 0 0 {name=l390 lab=rf28}
C {lab_pin.sym} -20 5000 0 0 {name=l391 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 5000 0 0 {name=RF29 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 4970 0 0 {name=l392 lab=rf28}
C {lab_pin.sym} 400 5030 0 0 {name=l393 lab=rf29}
C {lab_pin.sym} 380 5000 0 0 {name=l394 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 5000 0 0 {name=RF30 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 4970 0 0 {name=l395 lab=rf29}
C {lab_pin.sym} 800 5030 0 0 {name=l396 lab=rf30}
C {lab_pin.sym} 780 5000 0 0 {name=l397 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 5000 0 0 {name=RF31 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 4970 0 0 {name=l398 lab=rf30}
C {lab_pin.sym} 1200 5030 0 0 {name=l399 lab=rf31}
C {lab_pin.sym} 1180 5000 0 0 {name=l400 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 5000 0 0 {name=RF32 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 4970 0 0 {name=l401 lab=rf31}
C {lab_pin.sym} 1600 5030 0 0 {name=l402 lab=rf32}
C {lab_pin.sym} 1580 5000 0 0 {name=l403 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 5000 0 0 {name=RF33 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 4970 0 0 {name=l404 lab=rf32}
C {lab_pin.sym} 2000 5030 0 0 {name=l405 lab=rf33}
C {lab_pin.sym} 1980 5000 0 0 {name=l406 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 5250 0 0 {name=RF34 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 5220 0 0 {name=l407 lab=rf33}
C {lab_pin.sym} 0 5280 0 0 {name=l408 lab=rf34}
C {lab_pin.sym} -20 5250 0 0 {name=l409 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 5250 0 0 {name=RF35 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 5220 0 0 {name=l410 lab=rf34}
C {lab_pin.sym} 400 5280 0 0 {name=l411 lab=rf35}
C {lab_pin.sym} 380 5250 0 0 {name=l412 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 5250 0 0 {name=RF36 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 5220 0 0 {name=l413 lab=rf35}
C {lab_pin.sym} 800 5280 0 0 {name=l414 lab=rf36}
C {lab_pin.sym} 780 5250 0 0 {name=l415 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 5250 0 0 {name=RF37 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 5220 0 0 {name=l416 lab=rf36}
C {lab_pin.sym} 1200 5280 0 0 {name=l417 lab=rf37}
C {lab_pin.sym} 1180 5250 0 0 {name=l418 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 5250 0 0 {name=RF38 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 5220 0 0 {name=l419 lab=rf37}
C {lab_pin.sym} 1600 5280 0 0 {name=l420 lab=rf38}
C {lab_pin.sym} 1580 5250 0 0 {name=l421 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 5250 0 0 {name=RF39 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 5220 0 0 {name=l422 lab=rf38}
C {lab_pin.sym} 2000 5280 0 0 {name=l423 lab=rf39}
C {lab_pin.sym} 1980 5250 0 0 {name=l424 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 5500 0 0 {name=RF40 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 5470 0 0 {name=l425 lab=rf39}
C {lab_pin.sym} 0 5530 0 0 {name=l426 lab=xfn}
C {lab_pin.sym} -20 5500 0 0 {name=l427 lab=vss}
C {capa.sym} 400 5500 0 0 {name=CSP m=1 value=30f}
C {lab_pin.sym} 400 5470 0 0 {name=l428 lab=sump}
C {lab_pin.sym} 400 5530 0 0 {name=l429 lab=vss}
T {wire load estimate} 460 5475 0 0 0.18 0.18 {}
C {capa.sym} 800 5500 0 0 {name=CSN m=1 value=30f}
C {lab_pin.sym} 800 5470 0 0 {name=l430 lab=sumn}
C {lab_pin.sym} 800 5530 0 0 {name=l431 lab=vss}
T {wire load estimate} 860 5475 0 0 0.18 0.18 {}
C {capa.sym} 1200 5500 0 0 {name=CMID m=1 value=10f}
C {lab_pin.sym} 1200 5470 0 0 {name=l432 lab=rfmid}
C {lab_pin.sym} 1200 5530 0 0 {name=l433 lab=vss}
T {wire load estimate} 1260 5475 0 0 0.18 0.18 {}
T {Typed out by xschem/gen/sch.py from xschem/gen/lep_core.dev. Edit the list and type it out again.} -600 -1200 0 0 0.3 0.3 {}
