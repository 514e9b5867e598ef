v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DUBLA LNA core: inductively degenerated cascode pair, switched bias mirror, DC blocks and decoupling} -120 -640 0 0 0.4 0.4 {}
T {The two halves mirror each other about the middle column, which holds the cascode divider
and the gate bias. Bulks and the lower plates to ground are joined by vss labels.
With en low the mirror node is grounded, and the divider loses its supply.} -120 -590 0 0 0.25 0.25 {}

C {devices/ipin.sym} -120 480 0 0 {name=p1 lab=rfp}
C {devices/ipin.sym} 720 480 0 1 {name=p2 lab=rfn}
C {devices/opin.sym} -120 -300 0 1 {name=p3 lab=outp}
C {devices/opin.sym} 720 -300 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -120 200 0 1 {name=p5 lab=sp}
C {devices/iopin.sym} 720 200 0 0 {name=p6 lab=sn}
C {devices/ipin.sym} 300 420 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} 800 -10 0 0 {name=p10 lab=en}
C {devices/iopin.sym} -120 -500 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -120 560 0 1 {name=p9 lab=vss}

C {devices/lab_pin.sym} -40 560 0 1 {name=l1 sig_type=std_logic lab=vss}
N -120 -500 300 -500 {lab=vdd}
N 300 -500 800 -500 {lab=vdd}
N -120 560 -40 560 {lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=CDEC model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -370 0 0 {name=l2 sig_type=std_logic lab=vss}
N 800 -500 800 -430 {lab=vdd}
T {9.9 pF supply decoupling beside the core} 840 -440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 280 -440 0 0 {name=M5 W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -440 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 -440 0 0 {name=l22 sig_type=std_logic lab=en_b}
N 300 -500 300 -470 {lab=vdd}
N 300 -410 300 -360 {lab=vhead}
T {divider header, four 5 um fingers: about 0.2 kohm
against RC1 moves vcas by 2 mV} 340 -490 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 300 -330 0 0 {name=RC1 L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l3 sig_type=std_logic lab=vss}
N 300 -300 300 -200 {lab=vcas}
T {about 18 kohm over 132 kohm puts vcas near 0.88 vdd, so M1
sees about the Vds of M3 and the 1/20 ratio holds (11 uA)} 320 -350 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 200 -130 0 0 {name=RC2 L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -130 0 0 {name=l5 sig_type=std_logic lab=vss}
N 200 -200 200 -160 {lab=vcas}
T {lower leg of the
vcas divider} 90 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -130 0 0 {name=CCAS model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l6 sig_type=std_logic lab=vss}
N 400 -200 400 -160 {lab=vcas}
T {1.85 pF holds both cascode gates
at RF ground, in differential
and in common mode} 420 -90 0 0 0.2 0.2 {}

N 20 -200 200 -200 {lab=vcas}
N 200 -200 300 -200 {lab=vcas}
N 300 -200 400 -200 {lab=vcas}
N 400 -200 560 -200 {lab=vcas}
N 560 -200 580 -200 {lab=vcas}
N 560 -200 560 -160 {lab=vcas}
C {sky130_fd_pr/nfet_01v8.sym} 540 -130 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l34 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 560 -130 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {grounds vcas with en low, so the
cascodes are off within ns and the
stack leaks nA, not 0.2 uA; small,
it only discharges CCAS} 640 -160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l7 sig_type=std_logic lab=vcas}

C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 1 {name=M2p W=150 L=0.15 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {half of M1: less drain capacitance on the tank,
Vdsat still under 0.2 V} -420 -250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M2n W=150 L=0.15 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l9 sig_type=std_logic lab=vss}
T {same as M2p} 660 -250 0 0 0.2 0.2 {}

N -20 -230 -20 -300 {lab=outp}
N -20 -300 -120 -300 {lab=outp}
N 620 -230 620 -300 {lab=outn}
N 620 -300 720 -300 {lab=outn}

N -20 -170 -20 -50 {lab=dp}
N -20 -50 -20 70 {lab=dp}
C {devices/lab_pin.sym} -20 -50 0 1 {name=l10 sig_type=std_logic lab=dp}
N 620 -170 620 -50 {lab=dn}
N 620 -50 620 70 {lab=dn}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l11 sig_type=std_logic lab=dn}

C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 1 {name=M1p W=300 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {300 um in 5 um fingers: 8 uA/um keeps fT high
and Cgs near 0.2 pF, so the board Lg stays near 20 nH} -470 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M1n W=300 L=0.15 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 100 0 0 {name=l13 sig_type=std_logic lab=vss}
T {same as M1p} 660 30 0 0 0.2 0.2 {}

N -20 130 -20 200 {lab=sp}
N -20 200 -120 200 {lab=sp}
N 620 130 620 200 {lab=sn}
N 620 200 720 200 {lab=sn}

N 20 100 60 100 {lab=gp}
N 60 100 150 100 {lab=gp}
C {devices/lab_pin.sym} 60 100 0 0 {name=l14 sig_type=std_logic lab=gp}
N 450 100 540 100 {lab=gn}
N 540 100 580 100 {lab=gn}
C {devices/lab_pin.sym} 540 100 0 1 {name=l15 sig_type=std_logic lab=gn}

C {sky130_fd_pr/res_high_po_0p35.sym} 150 30 0 0 {name=RGp L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 130 30 0 0 {name=l16 sig_type=std_logic lab=vss}
N 150 60 150 100 {lab=gp}
T {about 18 kohm: its noise
current is small against the
50 ohm source at the gate} 170 30 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 450 30 0 0 {name=RGn L=17.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 430 30 0 0 {name=l17 sig_type=std_logic lab=vss}
N 450 60 450 100 {lab=gn}
T {same as RGp} 470 30 0 0 0.15 0.15 {}

N 150 0 300 0 {lab=ibias}
N 300 0 450 0 {lab=ibias}
N 300 0 300 220 {lab=ibias}
N 300 220 300 300 {lab=ibias}
N 300 300 300 400 {lab=ibias}
N 300 400 300 420 {lab=ibias}
N 300 220 340 220 {lab=ibias}
N 340 220 340 270 {lab=ibias}
N 340 220 440 220 {lab=ibias}
N 440 220 440 270 {lab=ibias}

C {sky130_fd_pr/nfet_01v8.sym} 220 430 0 1 {name=M4 W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 430 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 460 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 430 0 1 {name=l28 sig_type=std_logic lab=en_b}
N 300 400 200 400 {lab=ibias}
T {one 5 um finger grounds the
mirror and, through RGp and
RGn, both gates with en low;
it takes all of ibias at
under 35 mV if the bias runs} 180 300 0 1 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=M3 W=15 L=0.15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 330 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 300 0 0 {name=l19 sig_type=std_logic lab=vss}
T {three of the 5 um fingers of M1,
exactly 1/20: 133 uA in gives
2.67 mA a side} 330 350 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 440 300 0 0 {name=CVB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 330 0 0 {name=l20 sig_type=std_logic lab=vss}
T {1.85 pF shunts the noise of M3
and of the bias mirror before
the gate resistors} 460 240 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 60 170 0 0 {name=CDp model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 60 100 60 140 {lab=gp}
N 60 200 60 480 {lab=rfp}
N 60 480 -120 480 {lab=rfp}
T {1.85 pF DC block, about 9 times Cgs,
so it barely moves the input match. Top plate
on the gate: the m3 bottom plate's 15 fF to
the substrate then loads the board side} -250 250 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 540 170 0 0 {name=CDn model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 540 100 540 140 {lab=gn}
N 540 200 540 480 {lab=rfn}
N 540 480 720 480 {lab=rfn}
T {same as CDp} 560 380 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 40 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 40 0 1 {name=l32 sig_type=std_logic lab=vss}
N 800 -10 880 -10 {lab=en}
N 880 -60 880 -10 {lab=en}
N 880 -10 880 40 {lab=en}
N 920 -30 920 -10 {lab=en_b}
N 920 -10 920 10 {lab=en_b}
N 920 -10 980 -10 {lab=en_b}
C {devices/lab_pin.sym} 980 -10 0 1 {name=l33 sig_type=std_logic lab=en_b}
T {en inverter, minimum size:
it drives only the gates
of M4, M5 and M8} 960 90 0 0 0.15 0.15 {}
