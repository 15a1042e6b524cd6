v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lep_bias, bias distribution with vcm and vocm} -1700 -1120 0 0 0.4 0.4 {}
N -1700 -1000 1800 -1000 {lab=vdda}
N -1700 0 1800 0 {lab=vss}

N -1500 -310 -1500 -330 {lab=ngate}
N -1500 -330 -1620 -330 {lab=ngate}
N -1500 -250 -1500 -230 {lab=nmid_ref}
N -1500 -230 -1500 -210 {lab=nmid_ref}
N -1500 -230 -1680 -230 {lab=nmid_ref}
N -1680 -170 -1680 0 {lab=vss}
N -1500 -150 -1500 -120 {lab=nsrc_ref}
N -1500 -60 -1500 0 {lab=vss}
N -1500 -280 -1400 -280 {lab=vss}
N -1500 -180 -1400 -180 {lab=vss}

N -1200 -410 -1200 -470 {lab=ib_sf}
N -1200 -470 -1160 -470 {lab=ib_sf}
N -1200 -350 -1200 -310 {lab=nhv_sf}
N -1200 -250 -1200 -210 {lab=nmid_sf}
N -1200 -150 -1200 -120 {lab=nsrc_sf}
N -1200 -60 -1200 0 {lab=vss}
N -1200 -380 -1100 -380 {lab=vss}
N -1200 -280 -1100 -280 {lab=vss}
N -1200 -180 -1100 -180 {lab=vss}

N -900 -410 -900 -470 {lab=ibp_core}
N -900 -470 -860 -470 {lab=ibp_core}
N -900 -350 -900 -310 {lab=nhv_core}
N -900 -250 -900 -210 {lab=nmid_core}
N -900 -150 -900 -120 {lab=nsrc_core}
N -900 -60 -900 0 {lab=vss}
N -900 -380 -800 -380 {lab=vss}
N -900 -280 -800 -280 {lab=vss}
N -900 -180 -800 -180 {lab=vss}

N -600 -410 -600 -470 {lab=ibp_omir}
N -600 -470 -560 -470 {lab=ibp_omir}
N -600 -350 -600 -310 {lab=nhv_omir}
N -600 -250 -600 -210 {lab=nmid_omir}
N -600 -150 -600 -120 {lab=nsrc_omir}
N -600 -60 -600 0 {lab=vss}
N -600 -380 -500 -380 {lab=vss}
N -600 -280 -500 -280 {lab=vss}
N -600 -180 -500 -180 {lab=vss}

N -300 -410 -300 -470 {lab=pcas}
N -300 -470 -100 -470 {lab=pcas}
N -300 -350 -300 -310 {lab=nhv_pref}
N -300 -250 -300 -210 {lab=nmid_pref}
N -300 -150 -300 -120 {lab=nsrc_pref}
N -300 -60 -300 0 {lab=vss}
N -300 -380 -200 -380 {lab=vss}
N -300 -280 -200 -280 {lab=vss}
N -300 -180 -200 -180 {lab=vss}

N -300 -1000 -300 -960 {lab=vdda}
N -300 -900 -300 -870 {lab=psrc_ref}
N -300 -810 -300 -790 {lab=pmid_ref}
N -300 -790 -300 -770 {lab=pmid_ref}
N -300 -790 -460 -790 {lab=pmid_ref}
N -300 -840 -200 -840 {lab=vdda}
N -300 -740 -200 -740 {lab=vdda}
N -300 -710 -300 -670 {lab=pgate}
N -300 -670 -160 -670 {lab=pgate}

N 0 -1000 0 -960 {lab=vdda}
N 0 -900 0 -870 {lab=psrc_core}
N 0 -810 0 -770 {lab=pmid_core}
N 0 -710 0 -650 {lab=ibn_core}
N 0 -650 40 -650 {lab=ibn_core}
N 0 -840 100 -840 {lab=vdda}
N 0 -740 100 -740 {lab=vdda}

N 300 -1000 300 -960 {lab=vdda}
N 300 -900 300 -870 {lab=psrc_omir}
N 300 -810 300 -770 {lab=pmid_omir}
N 300 -710 300 -650 {lab=ibn_omir}
N 300 -650 340 -650 {lab=ibn_omir}
N 300 -840 400 -840 {lab=vdda}
N 300 -740 400 -740 {lab=vdda}

N 600 -1000 600 -960 {lab=vdda}
N 600 -900 600 -870 {lab=psrc_dac}
N 600 -810 600 -770 {lab=pmid_dac}
N 600 -710 600 -650 {lab=ib_dac}
N 600 -650 640 -650 {lab=ib_dac}
N 600 -840 700 -840 {lab=vdda}
N 600 -740 700 -740 {lab=vdda}

N 900 -1000 900 -960 {lab=vdda}
N 900 -900 900 -870 {lab=psrc_comp}
N 900 -810 900 -770 {lab=pmid_comp}
N 900 -710 900 -650 {lab=ib_comp}
N 900 -650 940 -650 {lab=ib_comp}
N 900 -840 1000 -840 {lab=vdda}
N 900 -740 1000 -740 {lab=vdda}

N 1250 -1000 1250 -930 {lab=vdda}
N 1250 -930 1250 -910 {lab=vdda}
N 1250 -880 1260 -880 {lab=vdda}
N 1260 -880 1260 -930 {lab=vdda}
N 1260 -930 1250 -930 {lab=vdda}
N 1130 -880 1210 -880 {lab=cal_hv_b}
N 1250 -850 1250 -830 {lab=vcm_top}
N 1250 -470 1250 -500 {lab=vcm_bottom}
N 1130 -440 1210 -440 {lab=cal_hv}
N 1250 -410 1250 -390 {lab=vss}
N 1250 -390 1250 0 {lab=vss}
N 1250 -440 1260 -440 {lab=vss}
N 1260 -440 1260 -390 {lab=vss}
N 1260 -390 1250 -390 {lab=vss}

C {ipin.sym} -1650 -470 0 0 {name=p1 lab=ibias}
C {ipin.sym} 1130 -440 0 0 {name=p2 lab=cal_hv}
C {ipin.sym} 1130 -880 0 0 {name=p3 lab=cal_hv_b}
C {iopin.sym} -1160 -470 0 0 {name=p4 lab=ib_sf}
C {iopin.sym} -860 -470 0 0 {name=p5 lab=ibp_core}
C {iopin.sym} 40 -650 0 0 {name=p6 lab=ibn_core}
C {iopin.sym} -560 -470 0 0 {name=p7 lab=ibp_omir}
C {iopin.sym} 340 -650 0 0 {name=p8 lab=ibn_omir}
C {iopin.sym} 640 -650 0 0 {name=p9 lab=ib_dac}
C {iopin.sym} 940 -650 0 0 {name=p10 lab=ib_comp}
C {iopin.sym} 1100 -670 0 1 {name=p11 lab=vcm}
C {iopin.sym} 1760 -520 0 0 {name=p12 lab=vocm}
C {iopin.sym} -1700 -1000 0 1 {name=p13 lab=vdda}
C {iopin.sym} -1700 0 0 1 {name=p14 lab=vss}

T {NMOS reference, ibias is the cascode gate} -1650 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -1500 -400 0 0 {name=RBN[3:1] L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -1500 -430 0 0 {name=l1 lab=rbn[2:1],ibias}
C {lab_pin.sym} -1500 -370 0 0 {name=l2 lab=ngate,rbn[2:1]}
C {lab_pin.sym} -1520 -400 0 0 {name=l3 lab=vss}
T {3 x 5k, 0.15 V
of cascode bias} -1370 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1520 -280 0 0 {name=MNC_ref W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1500 -330 0 1 {name=l4 lab=ngate}
C {lab_pin.sym} -1540 -280 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} -1400 -280 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1520 -180 0 0 {name=MN_ref W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1540 -180 0 0 {name=l7 lab=ngate}
C {lab_pin.sym} -1400 -180 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -1500 -90 0 0 {name=RN_ref L=64 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -1520 -90 0 0 {name=l9 lab=vss}
C {capa.sym} -1620 -300 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} -1620 -270 0 0 {name=l10 lab=vss}
C {capa.sym} -1680 -200 0 0 {name=C5 m=1 value=2f}
T {wire load estimate} -1690 -140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1220 -380 0 0 {name=MNH_sf W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1240 -380 0 0 {name=l11 lab=vcas_hv}
C {lab_pin.sym} -1100 -380 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1220 -280 0 0 {name=MNC_sf W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1240 -280 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} -1100 -280 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1220 -180 0 0 {name=MN_sf W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1240 -180 0 0 {name=l15 lab=ngate}
C {lab_pin.sym} -1100 -180 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -1200 -90 0 0 {name=RN_sf L=64 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -1220 -90 0 0 {name=l17 lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} -920 -380 0 0 {name=MNH_core W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -940 -380 0 0 {name=l18 lab=vcas_hv}
C {lab_pin.sym} -800 -380 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -920 -280 0 0 {name=MNC_core W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -940 -280 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} -800 -280 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -920 -180 0 0 {name=MN_core W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -940 -180 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} -800 -180 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -900 -90 0 0 {name=RN_core L=64 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -920 -90 0 0 {name=l24 lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} -620 -380 0 0 {name=MNH_omir W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -640 -380 0 0 {name=l25 lab=vcas_hv}
C {lab_pin.sym} -500 -380 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -620 -280 0 0 {name=MNC_omir W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -640 -280 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} -500 -280 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -620 -180 0 0 {name=MN_omir W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -640 -180 0 0 {name=l29 lab=ngate}
C {lab_pin.sym} -500 -180 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -600 -90 0 0 {name=RN_omir L=64 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -620 -90 0 0 {name=l31 lab=vss}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} -320 -380 0 0 {name=MNH_pref W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -340 -380 0 0 {name=l32 lab=vcas_hv}
C {lab_pin.sym} -200 -380 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -300 -470 0 0 {name=l34 lab=pcas}
T {Second cascode on vcas_hv splits the drain voltage.
One cascode alone gains 3 % from impact
ionization at 5.5 V, 125 C.} -140 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -320 -280 0 0 {name=MNC_pref W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -340 -280 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} -200 -280 0 1 {name=l36 lab=vss}
T {wide cascode, low VGS} -140 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -320 -180 0 0 {name=MN_pref W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -340 -180 0 0 {name=l37 lab=ngate}
C {lab_pin.sym} -200 -180 0 1 {name=l38 lab=vss}
T {40/4 mirror, 160 um2 for matching} -140 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 -90 0 0 {name=RN_pref L=64 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -320 -90 0 0 {name=l39 lab=vss}
T {15 kOhm, 0.15 V, wide poly matches to 0.2 %} -170 -100 0 0 0.2 0.2 {}
C {capa.sym} -100 -440 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} -100 -410 0 1 {name=l40 lab=vss}
T {wire load estimate} -50 -450 0 0 0.2 0.2 {}

T {PMOS reference, fed by MN_pref} -640 -980 0 0 0.25 0.25 {}
T {30 kOhm, 0.3 V} -640 -940 0 0 0.2 0.2 {}
T {20/8 mirror} -640 -850 0 0 0.2 0.2 {}
T {wide cascode} -640 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 -930 0 0 {name=RP_ref L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -320 -930 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -320 -840 0 0 {name=MP_ref W=20 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -340 -840 0 0 {name=l42 lab=pgate}
C {lab_pin.sym} -200 -840 0 1 {name=l43 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -320 -740 0 0 {name=MPC_ref W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -340 -740 0 0 {name=l44 lab=pcas}
C {lab_pin.sym} -200 -740 0 1 {name=l45 lab=vdda}
C {capa.sym} -460 -760 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} -460 -730 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -300 -670 0 0 {name=l47 lab=pgate}
C {capa.sym} -160 -640 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} -160 -610 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 -570 0 0 {name=RBP[4:1] L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -300 -600 0 0 {name=l49 lab=rbp[3:1],pgate}
C {lab_pin.sym} -300 -540 0 0 {name=l50 lab=pcas,rbp[3:1]}
C {lab_pin.sym} -320 -570 0 0 {name=l51 lab=vss}
T {4 x 5k, 0.2 V of cascode bias} -170 -580 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_1p41.sym} 0 -930 0 0 {name=RP_core L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -930 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -840 0 0 {name=MP_core W=20 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -40 -840 0 0 {name=l53 lab=pgate}
C {lab_pin.sym} 100 -840 0 1 {name=l54 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -740 0 0 {name=MPC_core W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -40 -740 0 0 {name=l55 lab=pcas}
C {lab_pin.sym} 100 -740 0 1 {name=l56 lab=vdda}

C {sky130_fd_pr/res_high_po_1p41.sym} 300 -930 0 0 {name=RP_omir L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 280 -930 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -840 0 0 {name=MP_omir W=20 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 260 -840 0 0 {name=l58 lab=pgate}
C {lab_pin.sym} 400 -840 0 1 {name=l59 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -740 0 0 {name=MPC_omir W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 260 -740 0 0 {name=l60 lab=pcas}
C {lab_pin.sym} 400 -740 0 1 {name=l61 lab=vdda}

C {sky130_fd_pr/res_high_po_1p41.sym} 600 -930 0 0 {name=RP_dac L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 580 -930 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -840 0 0 {name=MP_dac W=20 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 -840 0 0 {name=l63 lab=pgate}
C {lab_pin.sym} 700 -840 0 1 {name=l64 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -740 0 0 {name=MPC_dac W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 -740 0 0 {name=l65 lab=pcas}
C {lab_pin.sym} 700 -740 0 1 {name=l66 lab=vdda}

C {sky130_fd_pr/res_high_po_1p41.sym} 900 -930 0 0 {name=RP_comp L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 880 -930 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -840 0 0 {name=MP_comp W=20 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -840 0 0 {name=l68 lab=pgate}
C {lab_pin.sym} 1000 -840 0 1 {name=l69 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -740 0 0 {name=MPC_comp W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 860 -740 0 0 {name=l70 lab=pcas}
C {lab_pin.sym} 1000 -740 0 1 {name=l71 lab=vdda}

T {vcm, on only while cal_hv is high} 1270 -975 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1230 -880 0 0 {name=MVP W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {twice the W of MVN
for a similar Ron} 1360 -900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1250 -830 0 1 {name=l72 lab=vcm_top}
C {sky130_fd_pr/res_high_po_0p69.sym} 1250 -740 0 0 {name=RVT[14:1] L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1250 -770 0 0 {name=l73 lab=vcmt[13:1],vcm_top}
C {lab_pin.sym} 1250 -710 0 0 {name=l74 lab=vcm,vcmt[13:1]}
C {lab_pin.sym} 1230 -740 0 0 {name=l75 lab=vss}
T {14 x 5k per half,
35 kOhm at vcm} 1380 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1250 -600 0 0 {name=RVB[14:1] L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1250 -630 0 0 {name=l76 lab=vcmb[13:1],vcm}
C {lab_pin.sym} 1250 -570 0 0 {name=l77 lab=vcm_bottom,vcmb[13:1]}
C {lab_pin.sym} 1230 -600 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1250 -500 0 1 {name=l79 lab=vcm_bottom}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1230 -440 0 0 {name=MVN W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}

T {vocm at 10 of 25 units,
vcas_hv at 16 of 25} 1560 -990 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1650 -880 0 0 {name=ROT[9:1] L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1650 -910 0 0 {name=l80 lab=vot[8:1],vdda}
C {lab_pin.sym} 1650 -850 0 0 {name=l81 lab=vcas_hv,vot[8:1]}
C {lab_pin.sym} 1630 -880 0 0 {name=l82 lab=vss}
T {20k units, about
0.5 MOhm, always on} 1790 -900 0 0 0.2 0.2 {}
C {capa.sym} 1780 -760 0 0 {name=C4 m=1 value=10f}
C {lab_pin.sym} 1780 -790 0 1 {name=l83 lab=vcas_hv}
C {lab_pin.sym} 1780 -730 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1650 -640 0 0 {name=ROM[6:1] L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1650 -670 0 0 {name=l85 lab=vom[5:1],vcas_hv}
C {lab_pin.sym} 1650 -610 0 0 {name=l86 lab=vocm,vom[5:1]}
C {lab_pin.sym} 1630 -640 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1650 -400 0 0 {name=ROB[10:1] L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1650 -430 0 0 {name=l88 lab=vob[9:1],vocm}
C {lab_pin.sym} 1650 -370 0 0 {name=l89 lab=vss,vob[9:1]}
C {lab_pin.sym} 1630 -400 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 -560 0 0 {name=MVZ W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {parks the divider at vss
while cal is low, so vcm
never floats} 1470 -495 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 -620 0 1 {name=l200 lab=vcm}
N 1440 -620 1440 -590 {lab=vcm}
C {lab_pin.sym} 1400 -560 0 0 {name=l201 lab=cal_hv_b}
N 1440 -530 1440 -510 {lab=vss}
C {lab_pin.sym} 1440 -510 0 1 {name=l202 lab=vss}
N 1440 -560 1450 -560 {lab=vss}
N 1450 -560 1450 -530 {lab=vss}
N 1450 -530 1440 -530 {lab=vss}
