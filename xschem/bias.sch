v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bias: constant-gm reference, start-up, mirror outputs, bias_ok, sleep header} -1160 -900 0 0 0.4 0.4 {}
C {opin.sym} 900 -260 0 0 {name=p1 lab=ilna}
C {opin.sym} 1200 -260 0 0 {name=p2 lab=idet}
C {opin.sym} 2160 -300 0 0 {name=p3 lab=bias_ok}
C {ipin.sym} -1160 -300 0 0 {name=p6 lab=en}
C {iopin.sym} -1160 -760 0 1 {name=p4 lab=vdd}
C {iopin.sym} -1160 60 0 1 {name=p5 lab=vss}
T {start-up} -700 -680 0 0 0.3 0.3 {}
T {beta multiplier} 40 -680 0 0 0.3 0.3 {}
T {mirror outputs} 760 -680 0 0 0.3 0.3 {}
T {bias_ok} 1360 -680 0 0 0.3 0.3 {}
N -860 -560 -400 -560 {lab=vdd_sw}
N -400 -560 80 -560 {lab=vdd_sw}
N 80 -560 380 -560 {lab=vdd_sw}
N 380 -560 500 -560 {lab=vdd_sw}
N 500 -560 820 -560 {lab=vdd_sw}
N 820 -560 1120 -560 {lab=vdd_sw}
N 1120 -560 1420 -560 {lab=vdd_sw}
N 1420 -560 1660 -560 {lab=vdd_sw}
N 1660 -560 1780 -560 {lab=vdd_sw}
N 1780 -560 1920 -560 {lab=vdd_sw}
N -1160 60 -1020 60 {lab=vss}
N -1020 60 -860 60 {lab=vss}
N -860 60 -640 60 {lab=vss}
N -640 60 -400 60 {lab=vss}
N -400 60 -20 60 {lab=vss}
N -20 60 80 60 {lab=vss}
N 80 60 380 60 {lab=vss}
N 380 60 620 60 {lab=vss}
N 620 60 820 60 {lab=vss}
N 820 60 1420 60 {lab=vss}
N 1420 60 1660 60 {lab=vss}
N 1660 60 1920 60 {lab=vss}
N 1920 60 2100 60 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 1 {name=M1 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=l1 sig_type=std_logic lab=vss}
T {loop diode, L 1 keeps
the square law, 40 uA} 60 -160 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -200 0 0 {name=M2 W=32 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 1 {name=l2 sig_type=std_logic lab=vss}
T {4x M1 (K=4),
same finger as M1} 400 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 380 -60 0 0 {name=R1 W=0.69 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 -60 0 0 {name=l3 sig_type=std_logic lab=vss}
T {about 2.6 kohm, sets
40 uA a branch at tt} 400 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 1 {name=M3 W=48 L=2 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {loop mirror, L 2 for
supply rejection} 60 -530 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -400 0 0 {name=M4 W=48 L=2 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -400 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {loop mirror diode,
same unit as M3} 250 -530 0 0 0.2 0.2 {}
N 80 -430 80 -560 {lab=vdd_sw}
N 380 -430 380 -560 {lab=vdd_sw}
N 120 -400 240 -400 {lab=vgp}
N 240 -400 340 -400 {lab=vgp}
N 240 -400 240 -340 {lab=vgp}
N 240 -340 380 -340 {lab=vgp}
N 380 -370 380 -340 {lab=vgp}
N 380 -340 380 -230 {lab=vgp}
N 80 -370 80 -260 {lab=vgn}
N 80 -260 80 -230 {lab=vgn}
N 80 -260 240 -260 {lab=vgn}
N 240 -260 240 -200 {lab=vgn}
N 120 -200 240 -200 {lab=vgn}
N 240 -200 340 -200 {lab=vgn}
N 80 -170 80 60 {lab=vss}
N 380 -170 380 -130 {lab=vr}
N 380 -130 380 -90 {lab=vr}
N 380 -30 380 60 {lab=vss}
C {lab_pin.sym} 380 -130 0 1 {name=l6 sig_type=std_logic lab=vr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -460 2 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.8 pF holds vgp to vdd on
supply steps, so the loop
stays off until started} 520 -530 0 0 0.2 0.2 {}
N 500 -490 500 -560 {lab=vdd_sw}
N 500 -430 500 -340 {lab=vgp}
N 380 -340 500 -340 {lab=vgp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -20 -60 0 0 {name=C2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.8 pF filters vgn} -40 -20 0 1 0.2 0.2 {}
N 80 -260 -20 -260 {lab=vgn}
N -20 -260 -20 -90 {lab=vgn}
N -20 -30 -20 60 {lab=vss}
N 500 -340 620 -340 {lab=vgp}
C {lab_pin.sym} 240 -340 0 0 {name=l7 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 80 -260 0 0 {name=l8 sig_type=std_logic lab=vgn}
C {sky130_fd_pr/pfet_01v8.sym} -420 -400 0 0 {name=M5 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -440 -400 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 -400 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {weak pull-up, about 1 uA, the
only static start-up current} -380 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -380 -200 0 1 {name=M6 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 -200 0 0 {name=l11 sig_type=std_logic lab=vss}
T {strong against M5, pulls kick
to ground once vgn conducts} -380 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -620 -200 0 1 {name=M7 W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -640 -200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {weak pull-down on vgp while
the loop is dead, Vgs=0 after} -620 -60 0 0 0.2 0.2 {}
N -400 -430 -400 -560 {lab=vdd_sw}
N -400 -370 -400 -300 {lab=kick}
N -400 -300 -400 -230 {lab=kick}
N -400 -300 -600 -300 {lab=kick}
N -600 -300 -600 -200 {lab=kick}
C {lab_pin.sym} -400 -300 0 1 {name=l13 sig_type=std_logic lab=kick}
N -400 -170 -400 60 {lab=vss}
N -640 -170 -640 60 {lab=vss}
N -640 -230 -640 -300 {lab=vgp}
C {lab_pin.sym} -640 -300 0 0 {name=l14 sig_type=std_logic lab=vgp}
N -360 -200 -300 -200 {lab=vgn}
N -300 -200 -300 -260 {lab=vgn}
N -300 -260 -20 -260 {lab=vgn}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M8 W=160 L=2 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -400 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {10/3 of the loop unit, 133 uA
to the core mirror for gain at
ss_cold, L 2 for supply rejection} 840 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=M9 W=12 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {1/4 unit, 10 uA to
the detector diode} 1140 -530 0 0 0.2 0.2 {}
N 820 -430 820 -560 {lab=vdd_sw}
N 1120 -430 1120 -560 {lab=vdd_sw}
N 620 -340 780 -340 {lab=vgp}
N 780 -340 780 -400 {lab=vgp}
N 780 -340 1080 -340 {lab=vgp}
N 1080 -340 1080 -400 {lab=vgp}
N 1080 -340 1380 -340 {lab=vgp}
N 1380 -340 1380 -400 {lab=vgp}
N 820 -370 820 -260 {lab=ilna}
N 820 -260 900 -260 {lab=ilna}
N 1120 -370 1120 -260 {lab=idet}
N 1120 -260 1200 -260 {lab=idet}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M10 W=48 L=2 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -400 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {one unit,
40 uA into R2} 1440 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -200 0 0 {name=R2 W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {about 51 kohm, flag
crosses 0.55 V at 11 uA
(27% of tt)} 1440 -150 0 0 0.2 0.2 {}
N 1420 -430 1420 -560 {lab=vdd_sw}
N 1420 -370 1420 -300 {lab=flag}
N 1420 -300 1420 -230 {lab=flag}
N 1420 -170 1420 60 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -400 0 0 {name=M11 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -400 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {weak pull-up, trip near
the nfet threshold} 1560 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -200 0 0 {name=M12 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {L 0.5 to keep its
leakage below M11
during the ramp} 1680 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 -460 2 0 {name=C3 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {50 fF holds flag_b high
while vdd ramps, no
bias_ok glitch} 1800 -660 0 0 0.2 0.2 {}
N 1420 -300 1520 -300 {lab=flag}
N 1520 -300 1620 -300 {lab=flag}
N 1620 -300 1620 -400 {lab=flag}
N 1620 -300 1620 -200 {lab=flag}
C {lab_pin.sym} 1520 -300 0 0 {name=l21 sig_type=std_logic lab=flag}
N 1660 -430 1660 -560 {lab=vdd_sw}
N 1660 -370 1660 -300 {lab=flag_b}
N 1660 -300 1660 -230 {lab=flag_b}
N 1660 -300 1780 -300 {lab=flag_b}
N 1780 -300 1880 -300 {lab=flag_b}
N 1780 -430 1780 -300 {lab=flag_b}
N 1780 -490 1780 -560 {lab=vdd_sw}
C {lab_pin.sym} 1780 -300 0 1 {name=l24 sig_type=std_logic lab=flag_b}
N 1660 -170 1660 60 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -400 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -200 0 1 {name=l23 sig_type=std_logic lab=vss}
T {output inverter} 1940 -150 0 0 0.2 0.2 {}
N 1880 -300 1880 -400 {lab=flag_b}
N 1880 -300 1880 -200 {lab=flag_b}
N 1920 -430 1920 -560 {lab=vdd_sw}
N 1920 -370 1920 -300 {lab=bias_ok}
N 1920 -300 1920 -230 {lab=bias_ok}
N 1920 -300 2100 -300 {lab=bias_ok}
N 2100 -300 2160 -300 {lab=bias_ok}
N 1920 -170 1920 60 {lab=vss}
T {enable and header} -1140 -680 0 0 0.3 0.3 {}
C {lab_pin.sym} -700 -560 0 0 {name=l25 sig_type=std_logic lab=vdd_sw}
N -1160 -760 -1020 -760 {lab=vdd}
N -1020 -760 -860 -760 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1040 -420 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1040 -260 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1020 -420 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1020 -260 0 1 {name=l27 sig_type=std_logic lab=vss}
N -1020 -450 -1020 -760 {lab=vdd}
N -1020 -230 -1020 60 {lab=vss}
N -1160 -300 -1060 -300 {lab=en}
N -1060 -420 -1060 -300 {lab=en}
N -1060 -300 -1060 -260 {lab=en}
N -1020 -390 -1020 -340 {lab=en_b}
N -1020 -340 -1020 -290 {lab=en_b}
N -1020 -340 -960 -340 {lab=en_b}
C {lab_pin.sym} -960 -340 0 1 {name=l28 sig_type=std_logic lab=en_b}
T {en inverter from vdd,
minimum size} -1150 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -880 -640 0 0 {name=M15 W=80 L=0.15 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -900 -640 0 0 {name=l29 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -860 -640 0 1 {name=l30 sig_type=std_logic lab=vdd}
N -860 -670 -860 -760 {lab=vdd}
N -860 -610 -860 -560 {lab=vdd_sw}
T {header for the whole cell, about
50 ohm: 12 mV at the 0.25 mA it draws} -830 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -880 -460 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -900 -460 0 0 {name=l31 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -860 -460 0 1 {name=l32 sig_type=std_logic lab=vss}
N -860 -560 -860 -490 {lab=vdd_sw}
N -860 -430 -860 60 {lab=vss}
T {grounds vdd_sw in sleep; small,
it only discharges the rail. A
floating rail keeps charge on C3
and bias_ok pulses on wake} -840 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -200 0 0 {name=M17 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 -200 0 0 {name=l33 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2100 -200 0 1 {name=l34 sig_type=std_logic lab=vss}
N 2100 -300 2100 -230 {lab=bias_ok}
N 2100 -170 2100 60 {lab=vss}
T {holds bias_ok low in
sleep, when M13 has
no supply; minimum size} 2120 -150 0 0 0.2 0.2 {}
