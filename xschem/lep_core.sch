v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input cell: follower 20 uA, shunt 10 uA, tail 60 uA. Feedback cell: follower 10 uA, shunt 10 uA, tails 20 uA.} -100 -1120 0 0 0.4 0.4 {}
T {bias references} 100 -1000 0 0 0.3 0.3 {}
T {input cell} 3200 -1000 0 0 0.3 0.3 {}
T {feedback cell} 8000 -1000 0 0 0.3 0.3 {}
C {iopin.sym} 900 -250 0 1 {name=p1 lab=sfp}
C {iopin.sym} 5700 -250 0 0 {name=p2 lab=sfn}
C {iopin.sym} 6100 -250 0 1 {name=p3 lab=outp}
C {iopin.sym} 10100 -250 0 0 {name=p4 lab=outn}
C {iopin.sym} 10500 -560 0 0 {name=p5 lab=sump}
C {iopin.sym} 10500 -360 0 0 {name=p6 lab=sumn}
C {iopin.sym} 8000 70 0 1 {name=p7 lab=rfmid}
C {iopin.sym} 150 -385 0 1 {name=p8 lab=ibp_core}
C {iopin.sym} 150 -225 0 1 {name=p9 lab=ibn_core}
C {iopin.sym} -100 -900 0 1 {name=p10 lab=vdda}
C {iopin.sym} -100 440 0 1 {name=p11 lab=vss}

N -100 -900 10500 -900 {lab=vdda}
N -100 440 10500 440 {lab=vss}
C {lab_wire.sym} 5900 -900 0 0 {name=l1 lab=vdda}
C {lab_wire.sym} 5900 440 0 0 {name=l2 lab=vss}

C {sky130_fd_pr/res_high_po_0p35.sym} 300 -770 0 0 {name=RPREF[3:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
N 300 -800 300 -830 {lab=rpref_2,rpref_1,vdda}
C {lab_pin.sym} 300 -830 0 1 {name=l3 lab=rpref_2,rpref_1,vdda}
N 300 -740 300 -715 {lab=pref1,rpref_2,rpref_1}
C {lab_pin.sym} 300 -715 0 1 {name=l4 lab=pref1,rpref_2,rpref_1}
N 280 -770 260 -770 {lab=vss}
C {lab_pin.sym} 260 -770 0 0 {name=l5 lab=vss}
T {60 kOhm, 0.6 V at 10 uA} 460 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -620 0 0 {name=MPREF W=240 L=3 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 300 -650 300 -675 {lab=pref1}
C {lab_pin.sym} 300 -675 0 1 {name=l6 lab=pref1}
N 300 -620 330 -620 {lab=vdda}
C {lab_pin.sym} 330 -620 0 1 {name=l7 lab=vdda}
N 260 -620 240 -620 {lab=pb}
N 240 -620 240 -560 {lab=pb}
N 240 -560 300 -560 {lab=pb}
N 300 -590 300 -560 {lab=pb}
C {lab_wire.sym} 270 -560 0 0 {name=l8 lab=pb}
T {PMOS reference diode,
one source unit, W/L 80
for half the overdrive} 460 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -440 0 0 {name=RPCAS[2:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
N 300 -470 300 -495 {lab=rpcas_1,pb}
C {lab_pin.sym} 300 -495 0 1 {name=l9 lab=rpcas_1,pb}
N 300 -410 300 -385 {lab=ibp_core,rpcas_1}
C {lab_pin.sym} 300 -385 0 1 {name=l10 lab=ibp_core,rpcas_1}
N 280 -440 260 -440 {lab=vss}
C {lab_pin.sym} 260 -440 0 0 {name=l11 lab=vss}
T {cascode gates 0.4 V under pb} 460 -460 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 300 -170 0 0 {name=RNCAS[2:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
N 300 -200 300 -225 {lab=rncas_1,ibn_core}
C {lab_pin.sym} 300 -225 0 1 {name=l12 lab=rncas_1,ibn_core}
N 300 -140 300 -115 {lab=nb,rncas_1}
C {lab_pin.sym} 300 -115 0 1 {name=l13 lab=nb,rncas_1}
N 280 -170 260 -170 {lab=vss}
C {lab_pin.sym} 260 -170 0 0 {name=l14 lab=vss}
T {cascode gates 0.4 V over nb} 460 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 20 0 0 {name=MNREF W=80 L=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 300 -10 300 -50 {lab=nb}
N 240 -50 300 -50 {lab=nb}
N 240 -50 240 20 {lab=nb}
N 240 20 260 20 {lab=nb}
C {lab_wire.sym} 270 -50 0 0 {name=l15 lab=nb}
N 300 20 330 20 {lab=vss}
C {lab_pin.sym} 330 20 0 1 {name=l16 lab=vss}
N 300 50 300 75 {lab=nref1}
C {lab_pin.sym} 300 75 0 1 {name=l17 lab=nref1}
T {NMOS reference diode,
one tail unit, W/L 10 for
a low overdrive, which
brings nb and ibn_core down} 460 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 180 0 0 {name=RNREF[3:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
N 300 150 300 125 {lab=rnref_2,rnref_1,nref1}
C {lab_pin.sym} 300 125 0 1 {name=l18 lab=rnref_2,rnref_1,nref1}
N 300 210 300 235 {lab=vss,rnref_2,rnref_1}
C {lab_pin.sym} 300 235 0 1 {name=l19 lab=vss,rnref_2,rnref_1}
N 280 180 260 180 {lab=vss}
C {lab_pin.sym} 260 180 0 0 {name=l20 lab=vss}
T {60 kOhm, 0.6 V at 10 uA} 460 160 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -250 0 0 {name=M1P W=1000 L=14 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 900 -250 960 -250 {lab=sfp}
N 1000 -380 1000 -280 {lab=yp}
N 1000 -220 1000 -190 {lab=xp}
N 1000 -190 1000 -120 {lab=xp}
N 1000 -250 1030 -250 {lab=xp}
N 1030 -250 1030 -190 {lab=xp}
N 1000 -190 1030 -190 {lab=xp}
T {input follower,
20 uA, 14000 um2
for flicker, long
channel for CMRR} 1160 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -320 0 0 {name=CCP W=42 L=42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1660 -380 1660 -350 {lab=yp}
N 1660 -290 1660 -270 {lab=vdda}
C {lab_pin.sym} 1660 -270 0 1 {name=l23 lab=vdda}
T {3.5 pF with the copy gates keeps
the loop 60 deg under the pole of
the 14000 um2 follower source,
small so the copies follow a swap} 1800 -340 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 1440 -770 0 0 {name=RIBP1[3:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1440 -800 1440 -830 {lab=ribp1__2,ribp1__1,vdda}
C {lab_pin.sym} 1440 -830 0 1 {name=l24 lab=ribp1__2,ribp1__1,vdda}
N 1440 -740 1440 -715 {lab=ibp1,ribp1__2,ribp1__1}
C {lab_pin.sym} 1440 -715 0 1 {name=l25 lab=ibp1,ribp1__2,ribp1__1}
N 1420 -770 1400 -770 {lab=vss}
C {lab_pin.sym} 1400 -770 0 0 {name=l26 lab=vss}
T {60 kOhm, 0.6 V at 10 uA} 1600 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1420 -620 0 0 {name=MIBP1 W=240 L=3 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1440 -650 1440 -675 {lab=ibp1}
C {lab_pin.sym} 1440 -675 0 1 {name=l27 lab=ibp1}
N 1400 -620 1380 -620 {lab=pb}
C {lab_pin.sym} 1380 -620 0 0 {name=l28 lab=pb}
N 1440 -620 1470 -620 {lab=vdda}
C {lab_pin.sym} 1470 -620 0 1 {name=l29 lab=vdda}
N 1440 -590 1440 -380 {lab=yp}
T {follower current
unit, 10 uA, W/L 80 for
half the overdrive, stays
saturated slow and hot} 1600 -650 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 1880 -770 0 0 {name=RIBP2[3:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1880 -800 1880 -830 {lab=ribp2__2,ribp2__1,vdda}
C {lab_pin.sym} 1880 -830 0 1 {name=l30 lab=ribp2__2,ribp2__1,vdda}
N 1880 -740 1880 -715 {lab=ibp2,ribp2__2,ribp2__1}
C {lab_pin.sym} 1880 -715 0 1 {name=l31 lab=ibp2,ribp2__2,ribp2__1}
N 1860 -770 1840 -770 {lab=vss}
C {lab_pin.sym} 1840 -770 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1860 -620 0 0 {name=MIBP2 W=240 L=3 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1880 -650 1880 -675 {lab=ibp2}
C {lab_pin.sym} 1880 -675 0 1 {name=l33 lab=ibp2}
N 1840 -620 1820 -620 {lab=pb}
C {lab_pin.sym} 1820 -620 0 0 {name=l34 lab=pb}
N 1880 -620 1910 -620 {lab=vdda}
C {lab_pin.sym} 1910 -620 0 1 {name=l35 lab=vdda}
N 1880 -590 1880 -380 {lab=yp}

C {sky130_fd_pr/res_high_po_2p85.sym} 2320 -770 0 0 {name=R3P[6:1] L=42.6 model=res_high_po_2p85 spiceprefix=X mult=1}
N 2320 -900 2320 -800 {lab=vdda}
N 2320 -740 2320 -650 {lab=s3p}
N 2300 -770 2280 -770 {lab=vss}
C {lab_pin.sym} 2280 -770 0 0 {name=l36 lab=vss}
T {six in parallel,
a sixth of the shunt,
2.85 um wide units
for the copy ratio} 2510 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2340 -620 0 1 {name=M3P W=2400 L=4 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2320 -620 2290 -620 {lab=vdda}
C {lab_pin.sym} 2290 -620 0 0 {name=l37 lab=vdda}
N 2320 -590 2320 -530 {lab=c3p}
T {copy, N = 6} 2380 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 -500 0 0 {name=M3CP W=240 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2280 -500 2260 -500 {lab=ibp_core}
C {lab_pin.sym} 2260 -500 0 0 {name=l38 lab=ibp_core}
N 2320 -500 2350 -500 {lab=vdda}
C {lab_pin.sym} 2350 -500 0 1 {name=l39 lab=vdda}
N 2320 -470 2320 -440 {lab=sump}
C {lab_pin.sym} 2320 -440 0 1 {name=l40 lab=sump}
T {copy cascode} 2400 -458 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_2p85.sym} 2760 -770 0 0 {name=R2P_1 L=42.6 model=res_high_po_2p85 spiceprefix=X mult=1}
N 2760 -900 2760 -800 {lab=vdda}
N 2760 -740 2760 -650 {lab=s2p}
N 2740 -770 2720 -770 {lab=vss}
C {lab_pin.sym} 2720 -770 0 0 {name=l41 lab=vss}
T {5 kOhm, 0.05 V, keeps the
follower drain above its
source at 4.5 V, 2.85 um
wide like the copy units} 2920 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 -620 0 0 {name=M2P W=400 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2760 -620 2790 -620 {lab=vdda}
C {lab_pin.sym} 2790 -620 0 1 {name=l42 lab=vdda}
N 2760 -590 2760 -530 {lab=c2p}
T {shunt, 10 uA, wide for a
low VSG, 1600 um2 for flicker} 2920 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2780 -500 0 1 {name=M2CP W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2800 -500 2820 -500 {lab=ibp_core}
C {lab_pin.sym} 2820 -500 0 1 {name=l43 lab=ibp_core}
N 2760 -500 2730 -500 {lab=vdda}
C {lab_pin.sym} 2730 -500 0 0 {name=l44 lab=vdda}
N 2760 -470 2760 -120 {lab=xp}
T {cascode matches its drain
to the copies} 2920 -510 0 0 0.2 0.2 {}

N 2360 -620 2540 -620 {lab=yp}
N 2540 -620 2720 -620 {lab=yp}
N 2540 -620 2540 -380 {lab=yp}
N 1000 -380 2540 -380 {lab=yp}
C {lab_wire.sym} 1200 -380 0 0 {name=l45 lab=yp}
N 1000 -120 3070 -120 {lab=xp}
C {lab_wire.sym} 2100 -120 0 0 {name=l46 lab=xp}

C {sky130_fd_pr/res_high_po_2p85.sym} 3100 -120 3 1 {name=RS1 L=42.6 model=res_high_po_2p85 spiceprefix=X mult=1}
N 3100 -140 3100 -160 {lab=vss}
C {lab_pin.sym} 3100 -160 0 0 {name=l47 lab=vss}
T {RS, two 5 kOhm units,
2.85 um wide like RF} 3220 -200 0 0 0.2 0.2 {}
N 3130 -120 3300 -120 {lab=tap}
N 3300 -120 3470 -120 {lab=tap}
N 3300 -120 3300 -30 {lab=tap}
C {lab_wire.sym} 3300 -70 0 0 {name=l48 lab=tap}
C {sky130_fd_pr/res_high_po_2p85.sym} 3500 -120 3 1 {name=RS2 L=42.6 model=res_high_po_2p85 spiceprefix=X mult=1}
N 3500 -140 3500 -160 {lab=vss}
C {lab_pin.sym} 3500 -160 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3280 0 0 0 {name=MTC W=120 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3260 0 3240 0 {lab=ibn_core}
C {lab_pin.sym} 3240 0 0 0 {name=l50 lab=ibn_core}
N 3300 0 3330 0 {lab=vss}
C {lab_pin.sym} 3330 0 0 1 {name=l51 lab=vss}
N 3300 30 3300 90 {lab=tail1}
T {input tail cascode} 3580 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3280 120 0 0 {name=MT W=120 L=2 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3260 120 3240 120 {lab=nb}
C {lab_pin.sym} 3240 120 0 0 {name=l52 lab=nb}
N 3300 120 3330 120 {lab=vss}
C {lab_pin.sym} 3330 120 0 1 {name=l53 lab=vss}
N 3300 150 3300 250 {lab=tail2}
T {input tail, 60 uA, six tail units,
common mode at the tap, so short} 3580 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 280 0 0 {name=RT[2:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3300 310 3300 440 {lab=vss}
N 3280 280 3260 280 {lab=vss}
C {lab_pin.sym} 3260 280 0 0 {name=l54 lab=vss}
T {10 kOhm, 0.6 V at 60 uA} 3460 260 0 0 0.2 0.2 {}

N 3530 -120 5600 -120 {lab=xn}
C {lab_wire.sym} 4500 -120 0 0 {name=l55 lab=xn}
N 3880 -620 4060 -620 {lab=yn}
N 4060 -620 4240 -620 {lab=yn}
N 4060 -620 4060 -380 {lab=yn}
N 4060 -380 5600 -380 {lab=yn}
C {lab_wire.sym} 5400 -380 0 0 {name=l56 lab=yn}

C {sky130_fd_pr/res_high_po_2p85.sym} 3840 -770 0 1 {name=R2N_1 L=42.6 model=res_high_po_2p85 spiceprefix=X mult=1}
N 3840 -900 3840 -800 {lab=vdda}
N 3840 -740 3840 -650 {lab=s2n}
N 3860 -770 3880 -770 {lab=vss}
C {lab_pin.sym} 3880 -770 0 1 {name=l57 lab=vss}
T {5 kOhm, 0.05 V, keeps the
follower drain above its
source at 4.5 V, 2.85 um
wide like the copy units} 3680 -800 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3860 -620 0 1 {name=M2N W=400 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 3840 -620 3810 -620 {lab=vdda}
C {lab_pin.sym} 3810 -620 0 0 {name=l58 lab=vdda}
N 3840 -590 3840 -530 {lab=c2n}
T {shunt, 10 uA, wide for a
low VSG, 1600 um2 for flicker} 3680 -650 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3820 -500 0 0 {name=M2CN W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 3800 -500 3780 -500 {lab=ibp_core}
C {lab_pin.sym} 3780 -500 0 0 {name=l59 lab=ibp_core}
N 3840 -500 3870 -500 {lab=vdda}
C {lab_pin.sym} 3870 -500 0 1 {name=l60 lab=vdda}
N 3840 -470 3840 -120 {lab=xn}
T {cascode matches its drain
to the copies} 3700 -510 0 1 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_2p85.sym} 4280 -770 0 1 {name=R3N[6:1] L=42.6 model=res_high_po_2p85 spiceprefix=X mult=1}
N 4280 -900 4280 -800 {lab=vdda}
N 4280 -740 4280 -650 {lab=s3n}
N 4300 -770 4320 -770 {lab=vss}
C {lab_pin.sym} 4320 -770 0 1 {name=l61 lab=vss}
T {six in parallel,
a sixth of the shunt,
2.85 um wide units
for the copy ratio} 4090 -790 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4260 -620 0 0 {name=M3N W=2400 L=4 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 4280 -620 4310 -620 {lab=vdda}
C {lab_pin.sym} 4310 -620 0 1 {name=l62 lab=vdda}
N 4280 -590 4280 -530 {lab=c3n}
T {copy, N = 6} 4220 -700 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 -500 0 1 {name=M3CN W=240 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 4320 -500 4340 -500 {lab=ibp_core}
C {lab_pin.sym} 4340 -500 0 1 {name=l63 lab=ibp_core}
N 4280 -500 4250 -500 {lab=vdda}
C {lab_pin.sym} 4250 -500 0 0 {name=l64 lab=vdda}
N 4280 -470 4280 -440 {lab=sumn}
C {lab_pin.sym} 4280 -440 0 0 {name=l65 lab=sumn}
T {copy cascode} 4200 -458 0 1 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 4720 -770 0 1 {name=RIBN2[3:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
N 4720 -800 4720 -830 {lab=ribn2__2,ribn2__1,vdda}
C {lab_pin.sym} 4720 -830 0 0 {name=l66 lab=ribn2__2,ribn2__1,vdda}
N 4720 -740 4720 -715 {lab=ibn2,ribn2__2,ribn2__1}
C {lab_pin.sym} 4720 -715 0 0 {name=l67 lab=ibn2,ribn2__2,ribn2__1}
N 4740 -770 4760 -770 {lab=vss}
C {lab_pin.sym} 4760 -770 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4740 -620 0 1 {name=MIBN2 W=240 L=3 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 4720 -650 4720 -675 {lab=ibn2}
C {lab_pin.sym} 4720 -675 0 0 {name=l69 lab=ibn2}
N 4760 -620 4780 -620 {lab=pb}
C {lab_pin.sym} 4780 -620 0 1 {name=l70 lab=pb}
N 4720 -620 4690 -620 {lab=vdda}
C {lab_pin.sym} 4690 -620 0 0 {name=l71 lab=vdda}
N 4720 -590 4720 -380 {lab=yn}

C {sky130_fd_pr/res_high_po_0p35.sym} 5160 -770 0 1 {name=RIBN1[3:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
N 5160 -800 5160 -830 {lab=ribn1__2,ribn1__1,vdda}
C {lab_pin.sym} 5160 -830 0 0 {name=l72 lab=ribn1__2,ribn1__1,vdda}
N 5160 -740 5160 -715 {lab=ibn1,ribn1__2,ribn1__1}
C {lab_pin.sym} 5160 -715 0 0 {name=l73 lab=ibn1,ribn1__2,ribn1__1}
N 5180 -770 5200 -770 {lab=vss}
C {lab_pin.sym} 5200 -770 0 1 {name=l74 lab=vss}
T {60 kOhm, 0.6 V at 10 uA} 5000 -790 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5180 -620 0 1 {name=MIBN1 W=240 L=3 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 5160 -650 5160 -675 {lab=ibn1}
C {lab_pin.sym} 5160 -675 0 0 {name=l75 lab=ibn1}
N 5200 -620 5220 -620 {lab=pb}
C {lab_pin.sym} 5220 -620 0 1 {name=l76 lab=pb}
N 5160 -620 5130 -620 {lab=vdda}
C {lab_pin.sym} 5130 -620 0 0 {name=l77 lab=vdda}
N 5160 -590 5160 -380 {lab=yn}
T {follower current
unit, 10 uA, W/L 80 for
half the overdrive, stays
saturated slow and hot} 5000 -650 0 1 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 4940 -320 0 1 {name=CCN W=42 L=42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 4940 -380 4940 -350 {lab=yn}
N 4940 -290 4940 -270 {lab=vdda}
C {lab_pin.sym} 4940 -270 0 0 {name=l78 lab=vdda}
T {3.5 pF with the copy gates keeps
the loop 60 deg under the pole of
the 14000 um2 follower source,
small so the copies follow a swap} 4800 -340 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5620 -250 0 1 {name=M1N W=1000 L=14 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 5640 -250 5700 -250 {lab=sfn}
N 5600 -380 5600 -280 {lab=yn}
N 5600 -220 5600 -190 {lab=xn}
N 5600 -190 5600 -120 {lab=xn}
N 5570 -250 5600 -250 {lab=xn}
N 5570 -250 5570 -190 {lab=xn}
N 5570 -190 5600 -190 {lab=xn}
T {input follower,
20 uA, 14000 um2
for flicker, long
channel for CMRR} 5440 -295 0 1 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6180 -250 0 0 {name=M1FP W=40 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 6100 -250 6160 -250 {lab=outp}
N 6200 -380 6200 -280 {lab=yfp}
N 6200 -220 6200 -190 {lab=xfp}
N 6200 -190 6200 -120 {lab=xfp}
N 6200 -250 6230 -250 {lab=xfp}
N 6230 -250 6230 -190 {lab=xfp}
N 6200 -190 6230 -190 {lab=xfp}
T {feedback follower,
noise refers
through RS/RF} 6360 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 6640 -770 0 0 {name=RIBFP1[3:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
N 6640 -800 6640 -830 {lab=ribfp1__2,ribfp1__1,vdda}
C {lab_pin.sym} 6640 -830 0 1 {name=l83 lab=ribfp1__2,ribfp1__1,vdda}
N 6640 -740 6640 -715 {lab=ibfp1,ribfp1__2,ribfp1__1}
C {lab_pin.sym} 6640 -715 0 1 {name=l84 lab=ibfp1,ribfp1__2,ribfp1__1}
N 6620 -770 6600 -770 {lab=vss}
C {lab_pin.sym} 6600 -770 0 0 {name=l85 lab=vss}
T {60 kOhm, 0.6 V at 10 uA} 6800 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6620 -620 0 0 {name=MIBFP1 W=240 L=3 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 6640 -650 6640 -675 {lab=ibfp1}
C {lab_pin.sym} 6640 -675 0 1 {name=l86 lab=ibfp1}
N 6600 -620 6580 -620 {lab=pb}
C {lab_pin.sym} 6580 -620 0 0 {name=l87 lab=pb}
N 6640 -620 6670 -620 {lab=vdda}
C {lab_pin.sym} 6670 -620 0 1 {name=l88 lab=vdda}
N 6640 -590 6640 -380 {lab=yfp}
T {follower current
unit, 10 uA, W/L 80 for
half the overdrive, stays
saturated slow and hot} 6540 -650 0 1 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_1p41.sym} 7080 -770 0 0 {name=R3FP[6:1] L=86 model=res_high_po_1p41 spiceprefix=X mult=1}
N 7080 -900 7080 -800 {lab=vdda}
N 7080 -740 7080 -650 {lab=s3fp}
N 7060 -770 7040 -770 {lab=vss}
C {lab_pin.sym} 7040 -770 0 0 {name=l89 lab=vss}
T {six in parallel,
a sixth of the shunt,
1.41 um wide units
for the copy ratio} 7270 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7100 -620 0 1 {name=M3FP W=480 L=8 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 7080 -620 7050 -620 {lab=vdda}
C {lab_pin.sym} 7050 -620 0 0 {name=l90 lab=vdda}
N 7080 -590 7080 -530 {lab=c3fp}
T {copy, N = 6, 3840 um2,
the ratio sets the gain} 7140 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7060 -500 0 0 {name=M3CFP W=240 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 7040 -500 7020 -500 {lab=ibp_core}
C {lab_pin.sym} 7020 -500 0 0 {name=l91 lab=ibp_core}
N 7080 -500 7110 -500 {lab=vdda}
C {lab_pin.sym} 7110 -500 0 1 {name=l92 lab=vdda}
N 7080 -470 7080 -440 {lab=sumn}
C {lab_pin.sym} 7080 -440 0 1 {name=l93 lab=sumn}
T {copy cascode} 7160 -458 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_1p41.sym} 7520 -770 0 0 {name=R2FP_1 L=86 model=res_high_po_1p41 spiceprefix=X mult=1}
N 7520 -900 7520 -800 {lab=vdda}
N 7520 -740 7520 -650 {lab=s2fp}
N 7500 -770 7480 -770 {lab=vss}
C {lab_pin.sym} 7480 -770 0 0 {name=l94 lab=vss}
T {20 kOhm, 0.2 V at 10 uA,
1.41 um wide like the copy} 7680 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7500 -620 0 0 {name=M2FP W=80 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 7520 -620 7550 -620 {lab=vdda}
C {lab_pin.sym} 7550 -620 0 1 {name=l95 lab=vdda}
N 7520 -590 7520 -530 {lab=c2fp}
T {shunt, 10 uA, 640 um2
to match the copy} 7680 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7540 -500 0 1 {name=M2CFP W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 7560 -500 7580 -500 {lab=ibp_core}
C {lab_pin.sym} 7580 -500 0 1 {name=l96 lab=ibp_core}
N 7520 -500 7490 -500 {lab=vdda}
C {lab_pin.sym} 7490 -500 0 0 {name=l97 lab=vdda}
N 7520 -470 7520 -120 {lab=xfp}
T {cascode matches its drain
to the copies} 7680 -510 0 0 0.2 0.2 {}

N 7120 -620 7300 -620 {lab=yfp}
N 7300 -620 7480 -620 {lab=yfp}
N 7300 -620 7300 -380 {lab=yfp}
N 6200 -380 7300 -380 {lab=yfp}
C {lab_wire.sym} 6400 -380 0 0 {name=l98 lab=yfp}
N 6200 -120 7520 -120 {lab=xfp}
C {lab_wire.sym} 7400 -120 0 0 {name=l99 lab=xfp}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6680 0 0 0 {name=MTCFP1 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 6700 -120 6700 -30 {lab=xfp}
N 6660 0 6640 0 {lab=ibn_core}
C {lab_pin.sym} 6640 0 0 0 {name=l100 lab=ibn_core}
N 6700 0 6730 0 {lab=vss}
C {lab_pin.sym} 6730 0 0 1 {name=l101 lab=vss}
N 6700 30 6700 90 {lab=tailfp1a}
T {feedback tail cascode} 6860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6680 120 0 0 {name=MTFP1 W=80 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 6660 120 6640 120 {lab=nb}
C {lab_pin.sym} 6640 120 0 0 {name=l102 lab=nb}
N 6700 120 6730 120 {lab=vss}
C {lab_pin.sym} 6730 120 0 1 {name=l103 lab=vss}
N 6700 150 6700 175 {lab=tailfp1b}
C {lab_pin.sym} 6700 175 0 1 {name=l104 lab=tailfp1b}
T {feedback tail unit, 10 uA,
two per side, low overdrive so
the cascode above stays
saturated at -0.5 V per side} 6860 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 6700 280 0 0 {name=RTFP1[3:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
N 6700 250 6700 220 {lab=rtfp1__2,rtfp1__1,tailfp1b}
C {lab_pin.sym} 6700 220 0 1 {name=l105 lab=rtfp1__2,rtfp1__1,tailfp1b}
N 6700 310 6700 340 {lab=vss,rtfp1__2,rtfp1__1}
C {lab_pin.sym} 6700 340 0 1 {name=l106 lab=vss,rtfp1__2,rtfp1__1}
N 6680 280 6660 280 {lab=vss}
C {lab_pin.sym} 6660 280 0 0 {name=l107 lab=vss}
T {60 kOhm, 0.6 V at 10 uA} 6885 260 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7180 0 0 0 {name=MTCFP2 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 7200 -120 7200 -30 {lab=xfp}
N 7160 0 7140 0 {lab=ibn_core}
C {lab_pin.sym} 7140 0 0 0 {name=l108 lab=ibn_core}
N 7200 0 7230 0 {lab=vss}
C {lab_pin.sym} 7230 0 0 1 {name=l109 lab=vss}
N 7200 30 7200 90 {lab=tailfp2a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7180 120 0 0 {name=MTFP2 W=80 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 7160 120 7140 120 {lab=nb}
C {lab_pin.sym} 7140 120 0 0 {name=l110 lab=nb}
N 7200 120 7230 120 {lab=vss}
C {lab_pin.sym} 7230 120 0 1 {name=l111 lab=vss}
N 7200 150 7200 175 {lab=tailfp2b}
C {lab_pin.sym} 7200 175 0 1 {name=l112 lab=tailfp2b}
C {sky130_fd_pr/res_high_po_0p35.sym} 7200 280 0 0 {name=RTFP2[3:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
N 7200 250 7200 220 {lab=rtfp2__2,rtfp2__1,tailfp2b}
C {lab_pin.sym} 7200 220 0 1 {name=l113 lab=rtfp2__2,rtfp2__1,tailfp2b}
N 7200 310 7200 340 {lab=vss,rtfp2__2,rtfp2__1}
C {lab_pin.sym} 7200 340 0 1 {name=l114 lab=vss,rtfp2__2,rtfp2__1}
N 7180 280 7160 280 {lab=vss}
C {lab_pin.sym} 7160 280 0 0 {name=l115 lab=vss}

C {sky130_fd_pr/res_high_po_2p85.sym} 8100 -120 3 0 {name=RF[40:1] L=42.6 model=res_high_po_2p85 spiceprefix=X mult=1}
N 8070 -120 8040 -120 {lab=rf[39:21],rfmid,rf[19:1],xfp}
C {lab_pin.sym} 8040 -120 0 0 {name=l116 lab=rf[39:21],rfmid,rf[19:1],xfp}
N 8130 -120 8160 -120 {lab=xfn,rf[39:21],rfmid,rf[19:1]}
C {lab_pin.sym} 8160 -120 0 1 {name=l117 lab=xfn,rf[39:21],rfmid,rf[19:1]}
N 8100 -100 8100 -80 {lab=vss}
C {lab_pin.sym} 8100 -80 0 1 {name=l118 lab=vss}
T {RF, forty 5 kOhm units,
centre tap at unit 20, 2.85 um
wide for the RF/RS ratio} 8020 -230 0 0 0.2 0.2 {}

N 8680 -120 10000 -120 {lab=xfn}
C {lab_wire.sym} 8850 -120 0 0 {name=l119 lab=xfn}
N 8720 -620 8900 -620 {lab=yfn}
N 8900 -620 9080 -620 {lab=yfn}
N 8900 -620 8900 -380 {lab=yfn}
N 8900 -380 10000 -380 {lab=yfn}
C {lab_wire.sym} 9800 -380 0 0 {name=l120 lab=yfn}

C {sky130_fd_pr/res_high_po_1p41.sym} 8680 -770 0 1 {name=R2FN_1 L=86 model=res_high_po_1p41 spiceprefix=X mult=1}
N 8680 -900 8680 -800 {lab=vdda}
N 8680 -740 8680 -650 {lab=s2fn}
N 8700 -770 8720 -770 {lab=vss}
C {lab_pin.sym} 8720 -770 0 1 {name=l121 lab=vss}
T {20 kOhm, 0.2 V at 10 uA,
1.41 um wide like the copy} 8520 -790 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8700 -620 0 1 {name=M2FN W=80 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 8680 -620 8650 -620 {lab=vdda}
C {lab_pin.sym} 8650 -620 0 0 {name=l122 lab=vdda}
N 8680 -590 8680 -530 {lab=c2fn}
T {shunt, 10 uA, 640 um2
to match the copy} 8520 -650 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 8660 -500 0 0 {name=M2CFN W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 8640 -500 8620 -500 {lab=ibp_core}
C {lab_pin.sym} 8620 -500 0 0 {name=l123 lab=ibp_core}
N 8680 -500 8710 -500 {lab=vdda}
C {lab_pin.sym} 8710 -500 0 1 {name=l124 lab=vdda}
N 8680 -470 8680 -120 {lab=xfn}
T {cascode matches its drain
to the copies} 8540 -510 0 1 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_1p41.sym} 9120 -770 0 1 {name=R3FN[6:1] L=86 model=res_high_po_1p41 spiceprefix=X mult=1}
N 9120 -900 9120 -800 {lab=vdda}
N 9120 -740 9120 -650 {lab=s3fn}
N 9140 -770 9160 -770 {lab=vss}
C {lab_pin.sym} 9160 -770 0 1 {name=l125 lab=vss}
T {six in parallel,
a sixth of the shunt,
1.41 um wide units
for the copy ratio} 8930 -790 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9100 -620 0 0 {name=M3FN W=480 L=8 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 9120 -620 9150 -620 {lab=vdda}
C {lab_pin.sym} 9150 -620 0 1 {name=l126 lab=vdda}
N 9120 -590 9120 -530 {lab=c3fn}
T {copy, N = 6, 3840 um2,
the ratio sets the gain} 9060 -700 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9140 -500 0 1 {name=M3CFN W=240 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 9160 -500 9180 -500 {lab=ibp_core}
C {lab_pin.sym} 9180 -500 0 1 {name=l127 lab=ibp_core}
N 9120 -500 9090 -500 {lab=vdda}
C {lab_pin.sym} 9090 -500 0 0 {name=l128 lab=vdda}
N 9120 -470 9120 -440 {lab=sump}
C {lab_pin.sym} 9120 -440 0 0 {name=l129 lab=sump}
T {copy cascode} 9040 -458 0 1 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 9560 -770 0 1 {name=RIBFN1[3:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
N 9560 -800 9560 -830 {lab=ribfn1__2,ribfn1__1,vdda}
C {lab_pin.sym} 9560 -830 0 0 {name=l130 lab=ribfn1__2,ribfn1__1,vdda}
N 9560 -740 9560 -715 {lab=ibfn1,ribfn1__2,ribfn1__1}
C {lab_pin.sym} 9560 -715 0 0 {name=l131 lab=ibfn1,ribfn1__2,ribfn1__1}
N 9580 -770 9600 -770 {lab=vss}
C {lab_pin.sym} 9600 -770 0 1 {name=l132 lab=vss}
T {60 kOhm, 0.6 V at 10 uA} 9400 -790 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9580 -620 0 1 {name=MIBFN1 W=240 L=3 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 9560 -650 9560 -675 {lab=ibfn1}
C {lab_pin.sym} 9560 -675 0 0 {name=l133 lab=ibfn1}
N 9600 -620 9620 -620 {lab=pb}
C {lab_pin.sym} 9620 -620 0 1 {name=l134 lab=pb}
N 9560 -620 9530 -620 {lab=vdda}
C {lab_pin.sym} 9530 -620 0 0 {name=l135 lab=vdda}
N 9560 -590 9560 -380 {lab=yfn}
T {follower current
unit, 10 uA, W/L 80 for
half the overdrive, stays
saturated slow and hot} 9660 -650 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 10020 -250 0 1 {name=M1FN W=40 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 10040 -250 10100 -250 {lab=outn}
N 10000 -380 10000 -280 {lab=yfn}
N 10000 -220 10000 -190 {lab=xfn}
N 10000 -190 10000 -120 {lab=xfn}
N 9970 -250 10000 -250 {lab=xfn}
N 9970 -250 9970 -190 {lab=xfn}
N 9970 -190 10000 -190 {lab=xfn}
T {feedback follower,
noise refers
through RS/RF} 9840 -290 0 1 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9520 0 0 1 {name=MTCFN1 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 9500 -120 9500 -30 {lab=xfn}
N 9540 0 9560 0 {lab=ibn_core}
C {lab_pin.sym} 9560 0 0 1 {name=l138 lab=ibn_core}
N 9500 0 9470 0 {lab=vss}
C {lab_pin.sym} 9470 0 0 0 {name=l139 lab=vss}
N 9500 30 9500 90 {lab=tailfn1a}
T {feedback tail cascode} 9340 -10 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9520 120 0 1 {name=MTFN1 W=80 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 9540 120 9560 120 {lab=nb}
C {lab_pin.sym} 9560 120 0 1 {name=l140 lab=nb}
N 9500 120 9470 120 {lab=vss}
C {lab_pin.sym} 9470 120 0 0 {name=l141 lab=vss}
N 9500 150 9500 175 {lab=tailfn1b}
C {lab_pin.sym} 9500 175 0 0 {name=l142 lab=tailfn1b}
T {feedback tail unit, 10 uA,
two per side, low overdrive so
the cascode above stays
saturated at -0.5 V per side} 9340 110 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 9500 280 0 1 {name=RTFN1[3:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
N 9500 250 9500 220 {lab=rtfn1__2,rtfn1__1,tailfn1b}
C {lab_pin.sym} 9500 220 0 0 {name=l143 lab=rtfn1__2,rtfn1__1,tailfn1b}
N 9500 310 9500 340 {lab=vss,rtfn1__2,rtfn1__1}
C {lab_pin.sym} 9500 340 0 0 {name=l144 lab=vss,rtfn1__2,rtfn1__1}
N 9520 280 9540 280 {lab=vss}
C {lab_pin.sym} 9540 280 0 1 {name=l145 lab=vss}
T {60 kOhm, 0.6 V at 10 uA} 9315 260 0 1 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9020 0 0 1 {name=MTCFN2 W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 9000 -120 9000 -30 {lab=xfn}
N 9040 0 9060 0 {lab=ibn_core}
C {lab_pin.sym} 9060 0 0 1 {name=l146 lab=ibn_core}
N 9000 0 8970 0 {lab=vss}
C {lab_pin.sym} 8970 0 0 0 {name=l147 lab=vss}
N 9000 30 9000 90 {lab=tailfn2a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9020 120 0 1 {name=MTFN2 W=80 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 9040 120 9060 120 {lab=nb}
C {lab_pin.sym} 9060 120 0 1 {name=l148 lab=nb}
N 9000 120 8970 120 {lab=vss}
C {lab_pin.sym} 8970 120 0 0 {name=l149 lab=vss}
N 9000 150 9000 175 {lab=tailfn2b}
C {lab_pin.sym} 9000 175 0 0 {name=l150 lab=tailfn2b}
C {sky130_fd_pr/res_high_po_0p35.sym} 9000 280 0 1 {name=RTFN2[3:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
N 9000 250 9000 220 {lab=rtfn2__2,rtfn2__1,tailfn2b}
C {lab_pin.sym} 9000 220 0 0 {name=l151 lab=rtfn2__2,rtfn2__1,tailfn2b}
N 9000 310 9000 340 {lab=vss,rtfn2__2,rtfn2__1}
C {lab_pin.sym} 9000 340 0 0 {name=l152 lab=vss,rtfn2__2,rtfn2__1}
N 9020 280 9040 280 {lab=vss}
C {lab_pin.sym} 9040 280 0 1 {name=l153 lab=vss}

