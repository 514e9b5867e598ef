v {xschem version=3.4.5 file_version=1.2
* Typed out by xschem/leaf_sch.py: edit its tables and rerun it.
}
G {}
K {}
V {}
S {}
E {}
T {detector: header, follower rectifier, replica, filter, two-pair gain stage} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=det_en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {opin.sym} -400 160 0 0 {name=p5 lab=vdet}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {M1: enable inverter} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {M2: enable inverter} 460 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 860 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {M3: enable inverter} 880 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {M4: enable inverter} 1300 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M20 W=60 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {M20: header for every analog branch, about 50 ohm at 0.4 mA} 1720 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2120 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {M25: grounds vdd_sw when disabled, so no node is left charging through a follower in weak inversion} 2140 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=vss}
T {M5: cuts idet when disabled} 40 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l29 sig_type=std_logic lab=nb}
C {lab_pin.sym} 400 260 0 0 {name=l30 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 440 290 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 260 0 0 {name=l32 sig_type=std_logic lab=vss}
T {M6: grounds the mirror gate when disabled} 460 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=M7 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l33 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 260 0 0 {name=l34 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 290 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {M7: mirror diode for idet, 10 uA} 880 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=M8 W=9 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l37 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 1240 260 0 0 {name=l38 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 290 0 0 {name=l39 sig_type=std_logic lab=rect}
C {lab_pin.sym} 1280 260 0 0 {name=l40 sig_type=std_logic lab=vss}
T {M8: follower in weak inversion, about 9 fF on outp} 1300 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=M9 W=9 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l41 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 1660 260 0 0 {name=l42 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 290 0 0 {name=l43 sig_type=std_logic lab=rect}
C {lab_pin.sym} 1700 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {M9: as M8, on outn} 1720 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=M10 W=9 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l45 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 2080 260 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 290 0 0 {name=l47 sig_type=std_logic lab=repl}
C {lab_pin.sym} 2120 260 0 0 {name=l48 sig_type=std_logic lab=vss}
T {M10: replica of M8 with no RF, gate at the tank DC} 2140 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M11 W=9 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 550 0 0 {name=l51 sig_type=std_logic lab=repl}
C {lab_pin.sym} 20 520 0 0 {name=l52 sig_type=std_logic lab=vss}
T {M11: replica of M9} 40 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=M12 W=3 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l53 sig_type=std_logic lab=rect}
C {lab_pin.sym} 400 520 0 0 {name=l54 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 550 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 520 0 0 {name=l56 sig_type=std_logic lab=vss}
T {M12: 15 uA rectifier sink, sets the peak detector time constant at ss_cold} 460 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=M13 W=3 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l57 sig_type=std_logic lab=repl}
C {lab_pin.sym} 820 520 0 0 {name=l58 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 550 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 520 0 0 {name=l60 sig_type=std_logic lab=vss}
T {M13: 15 uA replica sink, same density} 880 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 520 0 0 {name=C1 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l61 sig_type=std_logic lab=rect}
C {lab_pin.sym} 1260 550 0 0 {name=l62 sig_type=std_logic lab=vss}
T {C1: 72 fF peak hold, the filter does the rest} 1300 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 520 0 0 {name=C2 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 490 0 0 {name=l63 sig_type=std_logic lab=repl}
C {lab_pin.sym} 1680 550 0 0 {name=l64 sig_type=std_logic lab=vss}
T {C2: matches C1} 1720 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2100 520 0 0 {name=R1 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 490 0 0 {name=l65 sig_type=std_logic lab=rect}
C {lab_pin.sym} 2100 550 0 0 {name=l66 sig_type=std_logic lab=filt}
C {lab_pin.sym} 2080 520 0 0 {name=l67 sig_type=std_logic lab=vss}
T {R1: about 3.9 kohm, with C3 and the pair gates a 2 ns pole} 2140 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R2 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 0 {name=l68 sig_type=std_logic lab=repl}
C {lab_pin.sym} 0 810 0 0 {name=l69 sig_type=std_logic lab=filt_r}
C {lab_pin.sym} -20 780 0 0 {name=l70 sig_type=std_logic lab=vss}
T {R2: matches R1} 40 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 780 0 0 {name=C3 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l71 sig_type=std_logic lab=filt}
C {lab_pin.sym} 420 810 0 0 {name=l72 sig_type=std_logic lab=vss}
T {C3: 72 fF} 460 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 780 0 0 {name=C4 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 750 0 0 {name=l73 sig_type=std_logic lab=filt_r}
C {lab_pin.sym} 840 810 0 0 {name=l74 sig_type=std_logic lab=vss}
T {C4: matches C3} 880 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1260 780 0 0 {name=R5 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 750 0 0 {name=l75 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 1260 810 0 0 {name=l76 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1240 780 0 0 {name=l77 sig_type=std_logic lab=vss}
T {R5: about 60 kohm, 20 uA at tt; more current at ss_cold than the constant-gm mirror gives} 1300 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 780 0 0 {name=M24 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 750 0 0 {name=l78 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1660 780 0 0 {name=l79 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1700 810 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 780 0 0 {name=l81 sig_type=std_logic lab=vss}
T {M24: tail mirror diode, same density as M7} 1720 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=M21 W=80 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l82 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 2080 780 0 0 {name=l83 sig_type=std_logic lab=filt}
C {lab_pin.sym} 2120 810 0 0 {name=l84 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 2120 780 0 0 {name=l85 sig_type=std_logic lab=vss}
T {M21: undegenerated pair, weak inversion for most gain per volt of load drop} 2140 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M22 W=80 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l86 sig_type=std_logic lab=gain}
C {lab_pin.sym} -20 1040 0 0 {name=l87 sig_type=std_logic lab=filt_r}
C {lab_pin.sym} 20 1070 0 0 {name=l88 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 20 1040 0 0 {name=l89 sig_type=std_logic lab=vss}
T {M22: matches M21} 40 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1040 0 0 {name=M23 W=24 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1010 0 0 {name=l90 sig_type=std_logic lab=tail3}
C {lab_pin.sym} 400 1040 0 0 {name=l91 sig_type=std_logic lab=nref}
C {lab_pin.sym} 440 1070 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1040 0 0 {name=l93 sig_type=std_logic lab=vss}
T {M23: 120 uA tail at tt} 460 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=M14 W=20 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1010 0 0 {name=l94 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 820 1040 0 0 {name=l95 sig_type=std_logic lab=filt}
C {lab_pin.sym} 860 1070 0 0 {name=l96 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 860 1040 0 0 {name=l97 sig_type=std_logic lab=vss}
T {M14: degenerated pair, keeps some gain once M21/M22 are fully steered} 880 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 0 {name=M15 W=20 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l98 sig_type=std_logic lab=gain}
C {lab_pin.sym} 1240 1040 0 0 {name=l99 sig_type=std_logic lab=filt_r}
C {lab_pin.sym} 1280 1070 0 0 {name=l100 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1280 1040 0 0 {name=l101 sig_type=std_logic lab=vss}
T {M15: matches M14} 1300 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1040 0 0 {name=R3 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1010 0 0 {name=l102 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 1680 1070 0 0 {name=l103 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1660 1040 0 0 {name=l104 sig_type=std_logic lab=vss}
T {R3: about 3.9 kohm, keeps M14/M15 linear to about 300 mV a side} 1720 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1040 0 0 {name=M16 W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l105 sig_type=std_logic lab=tail1}
C {lab_pin.sym} 2080 1040 0 0 {name=l106 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2120 1070 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1040 0 0 {name=l108 sig_type=std_logic lab=vss}
T {M16: 30 uA tail} 2140 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M17 W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l109 sig_type=std_logic lab=tail2}
C {lab_pin.sym} -20 1300 0 0 {name=l110 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 1330 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l112 sig_type=std_logic lab=vss}
T {M17: 30 uA tail} 40 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 420 1300 0 0 {name=R4 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1270 0 0 {name=l113 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 420 1330 0 0 {name=l114 sig_type=std_logic lab=gain}
C {lab_pin.sym} 400 1300 0 0 {name=l115 sig_type=std_logic lab=vss}
T {R4: about 15 kohm load shared by both pairs} 460 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1300 0 0 {name=M18 W=200 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l116 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 820 1300 0 0 {name=l117 sig_type=std_logic lab=gain}
C {lab_pin.sym} 860 1330 0 0 {name=l118 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 860 1300 0 0 {name=l119 sig_type=std_logic lab=vss}
T {M18: wide for low Vgs and 1/gm near 300 ohm into the hold capacitor} 880 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1300 0 0 {name=M19 W=30 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l120 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1240 1300 0 0 {name=l121 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1280 1330 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1300 0 0 {name=l123 sig_type=std_logic lab=vss}
T {M19: 150 uA follower sink} 1300 1340 0 0 0.15 0.15 {}
C {capa.sym} 1680 1300 0 0 {name=C5 m=1 value=20f}
C {lab_pin.sym} 1680 1270 0 0 {name=l124 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1680 1330 0 0 {name=l125 sig_type=std_logic lab=vss}
T {C5: wire estimate} 1720 1340 0 0 0.15 0.15 {}
C {capa.sym} 2100 1300 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 2100 1270 0 0 {name=l126 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2100 1330 0 0 {name=l127 sig_type=std_logic lab=vss}
T {C6: wire estimate} 2140 1340 0 0 0.15 0.15 {}
C {capa.sym} 0 1560 0 0 {name=C7 m=1 value=5f}
C {lab_pin.sym} 0 1530 0 0 {name=l128 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 1590 0 0 {name=l129 sig_type=std_logic lab=vss}
T {C7: wire estimate} 40 1600 0 0 0.15 0.15 {}
