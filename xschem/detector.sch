v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {detector: header, follower rectifier, replica, filter, two-pair gain stage} -1040 -1000 0 0 0.4 0.4 {}
C {ipin.sym} 300 -500 0 0 {name=p1 lab=outp}
C {ipin.sym} 700 -500 0 1 {name=p2 lab=outn}
C {ipin.sym} -980 -620 0 0 {name=p3 lab=det_en}
C {ipin.sym} -260 -520 0 0 {name=p4 lab=ibias}
C {opin.sym} 2800 -300 0 0 {name=p5 lab=vdet}
C {iopin.sym} -1040 -780 0 1 {name=p6 lab=vdd}
C {iopin.sym} -1040 100 0 1 {name=p7 lab=vss}
T {enable and header} -980 -920 0 0 0.3 0.3 {}
T {idet mirror} -260 -920 0 0 0.3 0.3 {}
T {rectifier} 360 -920 0 0 0.3 0.3 {}
T {replica} 960 -920 0 0 0.3 0.3 {}
T {tail reference} 1540 -920 0 0 0.3 0.3 {}
T {gain stage} 1800 -920 0 0 0.3 0.3 {}
T {output follower} 2540 -920 0 0 0.3 0.3 {}
N -1040 -780 -880 -780 {lab=vdd}
N -880 -780 -740 -780 {lab=vdd}
N -740 -780 -540 -780 {lab=vdd}
N -540 -620 420 -620 {lab=vdd_sw}
N 420 -620 580 -620 {lab=vdd_sw}
N 580 -620 1020 -620 {lab=vdd_sw}
N 1020 -620 1180 -620 {lab=vdd_sw}
N 1180 -620 1640 -620 {lab=vdd_sw}
N 1640 -620 1820 -620 {lab=vdd_sw}
N 1820 -620 2100 -620 {lab=vdd_sw}
N 2100 -620 2380 -620 {lab=vdd_sw}
N 2380 -620 2620 -620 {lab=vdd_sw}
C {lab_pin.sym} -540 -620 0 0 {name=l1 sig_type=std_logic lab=vdd_sw}
N -1040 100 -880 100 {lab=vss}
N -880 100 -740 100 {lab=vss}
N -740 100 -540 100 {lab=vss}
N -540 100 -160 100 {lab=vss}
N -160 100 20 100 {lab=vss}
N 20 100 300 100 {lab=vss}
N 300 100 380 100 {lab=vss}
N 380 100 500 100 {lab=vss}
N 500 100 600 100 {lab=vss}
N 600 100 800 100 {lab=vss}
N 800 100 1100 100 {lab=vss}
N 1100 100 1200 100 {lab=vss}
N 1200 100 1400 100 {lab=vss}
N 1400 100 1640 100 {lab=vss}
N 1640 100 1820 100 {lab=vss}
N 1820 100 1980 100 {lab=vss}
N 1980 100 2300 100 {lab=vss}
N 2300 100 2620 100 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -900 -700 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -900 -540 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -760 -700 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -760 -540 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -560 -700 0 0 {name=M20 W=60 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -560 -540 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -180 -420 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 -200 0 1 {name=M6 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -180 -200 0 0 {name=M7 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=M8 W=9 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 1 {name=M9 W=9 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=M10 W=9 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 1 {name=M11 W=9 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -200 0 0 {name=M12 W=3 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -200 0 0 {name=M13 W=3 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -280 0 0 {name=C1 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -280 0 0 {name=C2 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 710 -330 3 0 {name=R1 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1310 -330 3 0 {name=R2 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -280 0 0 {name=C3 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -280 0 0 {name=C4 W=6 L=6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1640 -500 0 0 {name=R5 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -200 0 0 {name=M24 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -420 0 1 {name=M21 W=160 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -420 0 0 {name=M22 W=60 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -200 0 0 {name=M23 W=48 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -420 0 0 {name=M14 W=20 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -420 0 1 {name=M15 W=20 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1900 -340 3 0 {name=R3 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M16 W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 1 {name=M17 W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2100 -570 0 0 {name=R4 W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -420 0 0 {name=M18 W=200 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=M19 W=30 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -700 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 -540 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -740 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -740 -540 0 1 {name=l5 sig_type=std_logic lab=vss}
T {M1 to M4: enable inverters} -960 -460 0 0 0.2 0.2 {}
N -880 -730 -880 -780 {lab=vdd}
N -740 -730 -740 -780 {lab=vdd}
N -880 -510 -880 100 {lab=vss}
N -740 -510 -740 100 {lab=vss}
N -980 -620 -920 -620 {lab=det_en}
N -920 -620 -920 -700 {lab=det_en}
N -920 -620 -920 -540 {lab=det_en}
N -880 -670 -880 -620 {lab=en_b}
N -880 -620 -880 -570 {lab=en_b}
N -880 -620 -830 -620 {lab=en_b}
N -830 -620 -780 -620 {lab=en_b}
N -780 -620 -780 -700 {lab=en_b}
N -780 -620 -780 -540 {lab=en_b}
C {lab_pin.sym} -830 -620 0 0 {name=l6 sig_type=std_logic lab=en_b}
N -740 -670 -740 -620 {lab=en}
N -740 -620 -740 -570 {lab=en}
N -740 -620 -680 -620 {lab=en}
C {lab_pin.sym} -680 -620 0 1 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} -580 -700 0 0 {name=l8 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -540 -700 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {header for every analog branch,
about 50 ohm at 0.4 mA} -500 -760 0 0 0.2 0.2 {}
C {lab_pin.sym} -580 -540 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -540 -540 0 1 {name=l11 sig_type=std_logic lab=vss}
T {grounds vdd_sw when disabled,
so no node is left charging
through a follower in weak
inversion} -520 -470 0 0 0.2 0.2 {}
N -540 -730 -540 -780 {lab=vdd}
N -540 -670 -540 -620 {lab=vdd_sw}
N -540 -620 -540 -570 {lab=vdd_sw}
N -540 -510 -540 100 {lab=vss}
C {lab_pin.sym} -200 -420 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} -160 -420 0 1 {name=l13 sig_type=std_logic lab=vss}
T {cuts idet when disabled} -140 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 -200 0 1 {name=l14 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 -200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {grounds the mirror
gate when disabled} 60 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} -160 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {mirror diode
for idet, 10 uA} -300 -140 0 0 0.2 0.2 {}
N -260 -520 -160 -520 {lab=ibias}
N -160 -520 -160 -450 {lab=ibias}
N -160 -390 -160 -330 {lab=nb}
N -160 -330 -160 -260 {lab=nb}
N -160 -260 -160 -230 {lab=nb}
N -200 -200 -200 -260 {lab=nb}
N -200 -260 -160 -260 {lab=nb}
N -160 -330 20 -330 {lab=nb}
N 20 -330 20 -230 {lab=nb}
C {lab_pin.sym} 20 -330 0 1 {name=l17 sig_type=std_logic lab=nb}
N -160 -170 -160 100 {lab=vss}
N 20 -170 20 100 {lab=vss}
C {lab_pin.sym} 420 -500 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -500 0 0 {name=l19 sig_type=std_logic lab=vss}
T {M8, M9: followers in weak
inversion, about 9 fF a side} 340 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -200 0 0 {name=l20 sig_type=std_logic lab=nb}
C {lab_pin.sym} 500 -200 0 1 {name=l21 sig_type=std_logic lab=vss}
T {15 uA rectifier sink, sets
the peak detector time
constant at ss_cold} 520 -140 0 0 0.2 0.2 {}
T {72 fF peak hold,
the filter does the rest} 620 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 710 -310 0 0 {name=l22 sig_type=std_logic lab=vss}
T {about 3.9 kohm, with C3 and
the pair gates a 2 ns pole} 640 -420 0 0 0.2 0.2 {}
T {72 fF} 820 -230 0 0 0.2 0.2 {}
N 300 -500 380 -500 {lab=outp}
N 700 -500 620 -500 {lab=outn}
N 420 -530 420 -620 {lab=vdd_sw}
N 580 -530 580 -620 {lab=vdd_sw}
N 420 -470 420 -420 {lab=rect}
N 580 -470 580 -420 {lab=rect}
N 420 -420 500 -420 {lab=rect}
N 500 -420 580 -420 {lab=rect}
N 500 -420 500 -330 {lab=rect}
N 500 -330 500 -230 {lab=rect}
N 500 -330 600 -330 {lab=rect}
N 600 -330 600 -310 {lab=rect}
N 600 -330 680 -330 {lab=rect}
C {lab_pin.sym} 500 -420 0 0 {name=l23 sig_type=std_logic lab=rect}
N 500 -170 500 100 {lab=vss}
N 600 -250 600 100 {lab=vss}
N 740 -330 800 -330 {lab=filt}
N 800 -330 800 -310 {lab=filt}
N 800 -330 860 -330 {lab=filt}
N 800 -250 800 100 {lab=vss}
C {lab_pin.sym} 860 -330 0 1 {name=l24 sig_type=std_logic lab=filt}
C {lab_pin.sym} 980 -500 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -500 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -500 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -500 0 0 {name=l28 sig_type=std_logic lab=vss}
T {M10, M11: replica of M8, M9 with
no RF, gates at the tank DC} 940 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -200 0 0 {name=l29 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1100 -200 0 1 {name=l30 sig_type=std_logic lab=vss}
T {15 uA replica sink,
same density} 1120 -140 0 0 0.2 0.2 {}
T {matches C1} 1220 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1310 -310 0 0 {name=l31 sig_type=std_logic lab=vss}
T {matches R1} 1280 -420 0 0 0.2 0.2 {}
T {matches C3} 1420 -230 0 0 0.2 0.2 {}
N 1020 -530 1020 -620 {lab=vdd_sw}
N 1180 -530 1180 -620 {lab=vdd_sw}
N 1020 -470 1020 -420 {lab=repl}
N 1180 -470 1180 -420 {lab=repl}
N 1020 -420 1100 -420 {lab=repl}
N 1100 -420 1180 -420 {lab=repl}
N 1100 -420 1100 -330 {lab=repl}
N 1100 -330 1100 -230 {lab=repl}
N 1100 -330 1200 -330 {lab=repl}
N 1200 -330 1200 -310 {lab=repl}
N 1200 -330 1280 -330 {lab=repl}
C {lab_pin.sym} 1100 -420 0 0 {name=l32 sig_type=std_logic lab=repl}
N 1100 -170 1100 100 {lab=vss}
N 1200 -250 1200 100 {lab=vss}
N 1340 -330 1400 -330 {lab=filt_r}
N 1400 -330 1400 -310 {lab=filt_r}
N 1400 -330 1460 -330 {lab=filt_r}
N 1400 -250 1400 100 {lab=vss}
C {lab_pin.sym} 1460 -330 0 1 {name=l33 sig_type=std_logic lab=filt_r}
C {lab_pin.sym} 1620 -500 0 0 {name=l34 sig_type=std_logic lab=vss}
T {about 60 kohm, 20 uA at tt,
more current at ss_cold than
the constant-gm mirror gives} 1540 -860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1640 -200 0 1 {name=l35 sig_type=std_logic lab=vss}
T {tail mirror diode,
same density as M7} 1560 -140 0 0 0.2 0.2 {}
N 1640 -530 1640 -620 {lab=vdd_sw}
N 1640 -470 1640 -260 {lab=nref}
N 1640 -260 1640 -230 {lab=nref}
N 1600 -200 1600 -260 {lab=nref}
N 1600 -260 1640 -260 {lab=nref}
N 1640 -260 1780 -260 {lab=nref}
N 1780 -260 1780 -200 {lab=nref}
C {lab_pin.sym} 1780 -260 0 0 {name=l36 sig_type=std_logic lab=nref}
N 1640 -170 1640 100 {lab=vss}
C {lab_pin.sym} 1780 -420 0 0 {name=l37 sig_type=std_logic lab=filt}
C {lab_pin.sym} 1820 -420 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -420 0 1 {name=l39 sig_type=std_logic lab=filt_r}
C {lab_pin.sym} 1980 -420 0 0 {name=l40 sig_type=std_logic lab=vss}
T {M14, M15: degenerated pair, keeps
some gain once M21, M22 are fully
steered} 1760 -860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -320 0 0 {name=l41 sig_type=std_logic lab=vss}
T {about 3.9 kohm, keeps
M14, M15 linear to about
300 mV a side} 1840 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -200 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -200 0 1 {name=l43 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1980 -200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {M16, M17: 30 uA tails} 1820 -120 0 0 0.2 0.2 {}
N 1820 -450 1820 -620 {lab=vdd_sw}
N 1820 -390 1820 -340 {lab=tail1}
N 1820 -340 1820 -230 {lab=tail1}
N 1820 -340 1870 -340 {lab=tail1}
C {lab_pin.sym} 1820 -340 0 0 {name=l45 sig_type=std_logic lab=tail1}
N 1930 -340 1980 -340 {lab=tail2}
N 1980 -390 1980 -340 {lab=tail2}
N 1980 -340 1980 -230 {lab=tail2}
C {lab_pin.sym} 1980 -340 0 1 {name=l46 sig_type=std_logic lab=tail2}
N 1820 -170 1820 100 {lab=vss}
N 1980 -170 1980 100 {lab=vss}
N 1980 -450 1980 -520 {lab=gain}
C {lab_pin.sym} 2080 -570 0 0 {name=l47 sig_type=std_logic lab=vss}
T {about 15 kohm load
shared by both pairs} 2180 -600 0 0 0.2 0.2 {}
N 2100 -600 2100 -620 {lab=vdd_sw}
N 2100 -540 2100 -520 {lab=gain}
N 1980 -520 2100 -520 {lab=gain}
N 2100 -520 2220 -520 {lab=gain}
C {lab_pin.sym} 2100 -520 0 1 {name=l48 sig_type=std_logic lab=gain}
C {lab_pin.sym} 2180 -420 0 0 {name=l49 sig_type=std_logic lab=filt_r}
C {lab_pin.sym} 2220 -420 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -420 0 1 {name=l51 sig_type=std_logic lab=filt}
C {lab_pin.sym} 2380 -420 0 0 {name=l52 sig_type=std_logic lab=vss}
T {M21, M22: undegenerated pair,
weak inversion for most gain
per volt of load drop} 2200 -860 0 0 0.2 0.2 {}
T {M21 160/0.5 against M22 60/0.5:
at the lowest held level most of the
tail flows in M21, which gives more
gain for the same drop in R4, so the
slope holds 30 mV/dB at ss_hot} 2200 -790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 -200 0 0 {name=l53 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2300 -200 0 1 {name=l54 sig_type=std_logic lab=vss}
T {240 uA tail at tt: M22's share
of it sets the drop in R4 and so
the DC level} 2320 -140 0 0 0.2 0.2 {}
N 2220 -450 2220 -520 {lab=gain}
N 2380 -450 2380 -620 {lab=vdd_sw}
N 2220 -390 2220 -340 {lab=tail3}
N 2220 -340 2300 -340 {lab=tail3}
N 2380 -390 2380 -340 {lab=tail3}
N 2380 -340 2300 -340 {lab=tail3}
N 2300 -340 2300 -230 {lab=tail3}
C {lab_pin.sym} 2300 -340 0 1 {name=l55 sig_type=std_logic lab=tail3}
N 2300 -170 2300 100 {lab=vss}
C {lab_pin.sym} 2580 -420 0 0 {name=l56 sig_type=std_logic lab=gain}
C {lab_pin.sym} 2620 -420 0 1 {name=l57 sig_type=std_logic lab=vss}
T {wide for low Vgs and 1/gm
near 300 ohm into the
hold capacitor} 2640 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2580 -200 0 0 {name=l58 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2620 -200 0 1 {name=l59 sig_type=std_logic lab=vss}
T {150 uA follower sink} 2640 -140 0 0 0.2 0.2 {}
N 2620 -450 2620 -620 {lab=vdd_sw}
N 2620 -390 2620 -300 {lab=vdet}
N 2620 -300 2620 -230 {lab=vdet}
N 2620 -300 2720 -300 {lab=vdet}
N 2720 -300 2800 -300 {lab=vdet}
N 2620 -170 2620 100 {lab=vss}
