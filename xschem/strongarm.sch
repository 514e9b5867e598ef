v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch with an nfet and a pfet input pair, and its SR latch} -260 -480 0 0 0.4 0.4 {}
C {ipin.sym} -180 -40 0 0 {name=p1 lab=inp}
C {ipin.sym} 180 -40 0 1 {name=p2 lab=inn}
C {ipin.sym} -160 0 0 0 {name=p3 lab=clk}
C {ipin.sym} 380 -340 0 0 {name=p4 lab=clk_b}
C {opin.sym} 1000 210 0 0 {name=p5 lab=cmp}
C {iopin.sym} -260 -380 0 1 {name=p6 lab=vdd}
C {iopin.sym} -260 60 0 1 {name=p7 lab=vss}
N -260 -380 -200 -380 {lab=vdd}
N -200 -380 -100 -380 {lab=vdd}
N -100 -380 100 -380 {lab=vdd}
N 100 -380 200 -380 {lab=vdd}
N -260 60 0 60 {lab=vss}
N 0 30 0 60 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -120 -300 0 0 {name=MLP1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 -300 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -100 -330 -100 -380 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 -300 0 1 {name=MLP2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -300 0 0 {name=l2 sig_type=std_logic lab=vdd}
N 100 -330 100 -380 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -220 -300 0 0 {name=MC1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -300 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 -300 0 0 {name=l4 sig_type=std_logic lab=clk}
N -200 -330 -200 -380 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 -300 0 1 {name=MC2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -300 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -300 0 1 {name=l6 sig_type=std_logic lab=clk}
N 200 -330 200 -380 {lab=vdd}
N -200 -270 -100 -270 {lab=lp}
N 200 -270 100 -270 {lab=ln}
C {sky130_fd_pr/nfet_01v8.sym} -120 -200 0 0 {name=MLN1 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 -200 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 -200 0 1 {name=MLN2 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
N -100 -270 -100 -260 {lab=lp}
N -100 -260 -100 -230 {lab=lp}
N 100 -270 100 -240 {lab=ln}
N 100 -240 100 -230 {lab=ln}
N -140 -300 -140 -240 {lab=ln}
N -140 -240 -140 -200 {lab=ln}
N 140 -300 140 -260 {lab=lp}
N 140 -260 140 -200 {lab=lp}
N 100 -240 -140 -240 {lab=ln}
N -100 -260 140 -260 {lab=lp}
C {lab_pin.sym} -200 -270 0 0 {name=l9 sig_type=std_logic lab=lp}
C {lab_pin.sym} 200 -270 0 1 {name=l10 sig_type=std_logic lab=ln}
C {sky130_fd_pr/pfet_01v8.sym} -220 -200 0 0 {name=MC3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -200 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 -200 0 0 {name=l12 sig_type=std_logic lab=clk}
C {lab_pin.sym} -200 -230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 -200 0 1 {name=MC4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -200 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -200 0 1 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 200 -230 0 0 {name=l16 sig_type=std_logic lab=vdd}
N -200 -170 -100 -170 {lab=dp}
N 200 -170 100 -170 {lab=dn}
N -100 -170 -100 -130 {lab=dp}
N 100 -170 100 -130 {lab=dn}
C {lab_pin.sym} -200 -170 0 0 {name=l17 sig_type=std_logic lab=dp}
C {lab_pin.sym} 200 -170 0 1 {name=l18 sig_type=std_logic lab=dn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 -100 0 0 {name=MN1 W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -100 -100 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 -100 0 1 {name=MN2 W=16 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 -100 0 0 {name=l20 sig_type=std_logic lab=vss}
N -140 -100 -140 -40 {lab=inp}
N -140 -40 -180 -40 {lab=inp}
N 140 -100 140 -40 {lab=inn}
N 140 -40 180 -40 {lab=inn}
N -100 -70 0 -70 {lab=tn}
N 0 -70 100 -70 {lab=tn}
N 0 -70 0 -30 {lab=tn}
C {lab_pin.sym} 0 -70 0 0 {name=l21 sig_type=std_logic lab=tn}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=MTN W=2 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 0 0 1 {name=l22 sig_type=std_logic lab=vss}
N -40 0 -160 0 {lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} -220 -100 0 0 {name=MF2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -100 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 -100 0 0 {name=l24 sig_type=std_logic lab=fn}
C {lab_pin.sym} -200 -70 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 -100 0 1 {name=MF1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -100 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -100 0 1 {name=l27 sig_type=std_logic lab=fp}
C {lab_pin.sym} 200 -70 0 0 {name=l28 sig_type=std_logic lab=vss}
N -200 -130 -100 -130 {lab=dp}
N 200 -130 100 -130 {lab=dn}
C {sky130_fd_pr/pfet_01v8.sym} 520 -340 0 0 {name=MTP W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -340 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -370 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 500 -340 380 -340 {lab=clk_b}
N 540 -310 540 -290 {lab=tp}
N 440 -290 540 -290 {lab=tp}
N 540 -290 640 -290 {lab=tp}
N 440 -290 440 -270 {lab=tp}
N 640 -290 640 -270 {lab=tp}
C {lab_pin.sym} 540 -290 0 1 {name=l31 sig_type=std_logic lab=tp}
C {sky130_fd_pr/pfet_01v8.sym} 420 -240 0 0 {name=MP1 W=48 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -240 0 1 {name=l32 sig_type=std_logic lab=tp}
C {lab_pin.sym} 400 -240 0 0 {name=l33 sig_type=std_logic lab=inp}
C {sky130_fd_pr/pfet_01v8.sym} 660 -240 0 1 {name=MP2 W=48 L=0.35 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -240 0 0 {name=l34 sig_type=std_logic lab=tp}
C {lab_pin.sym} 680 -240 0 1 {name=l35 sig_type=std_logic lab=inn}
N 440 -210 440 -180 {lab=fp}
N 440 -180 440 -150 {lab=fp}
N 440 -180 480 -180 {lab=fp}
C {lab_pin.sym} 480 -180 0 1 {name=l36 sig_type=std_logic lab=fp}
N 640 -210 640 -180 {lab=fn}
N 640 -180 640 -150 {lab=fn}
N 640 -180 600 -180 {lab=fn}
C {lab_pin.sym} 600 -180 0 0 {name=l37 sig_type=std_logic lab=fn}
C {sky130_fd_pr/nfet_01v8.sym} 420 -120 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -120 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -120 0 0 {name=l39 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 440 -90 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 -120 0 1 {name=MR2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -120 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -120 0 1 {name=l42 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 640 -90 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -120 160 0 0 {name=MPS W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 160 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 130 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -120 260 0 0 {name=MNS W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -100 260 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 290 0 1 {name=l47 sig_type=std_logic lab=vss}
N -140 160 -140 210 {lab=lp}
N -140 210 -140 260 {lab=lp}
N -180 210 -140 210 {lab=lp}
C {lab_pin.sym} -180 210 0 0 {name=l48 sig_type=std_logic lab=lp}
N -100 190 -100 210 {lab=set}
N -100 210 -100 230 {lab=set}
N -100 210 -60 210 {lab=set}
C {lab_pin.sym} -60 210 0 1 {name=l49 sig_type=std_logic lab=set}
C {sky130_fd_pr/pfet_01v8.sym} 120 160 0 1 {name=MPR W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 160 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 130 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 260 0 1 {name=MNR W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 260 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 290 0 0 {name=l53 sig_type=std_logic lab=vss}
N 140 160 140 210 {lab=ln}
N 140 210 140 260 {lab=ln}
N 180 210 140 210 {lab=ln}
C {lab_pin.sym} 180 210 0 1 {name=l54 sig_type=std_logic lab=ln}
N 100 190 100 210 {lab=rst}
N 100 210 100 230 {lab=rst}
N 100 210 60 210 {lab=rst}
C {lab_pin.sym} 60 210 0 0 {name=l55 sig_type=std_logic lab=rst}
C {sky130_fd_pr/pfet_01v8.sym} 420 130 0 0 {name=MPQa W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 130 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 100 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 130 0 0 {name=l58 sig_type=std_logic lab=rst}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=MPQb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 200 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 200 0 0 {name=l60 sig_type=std_logic lab=qb}
N 440 160 440 170 {lab=q_mid}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=MNQa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 300 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 330 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 300 0 0 {name=l63 sig_type=std_logic lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MNQb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 300 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 330 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 300 0 0 {name=l66 sig_type=std_logic lab=qb}
N 440 230 440 250 {lab=q}
N 440 250 440 270 {lab=q}
N 440 250 520 250 {lab=q}
N 520 250 520 270 {lab=q}
N 520 250 560 250 {lab=q}
C {lab_pin.sym} 560 250 0 1 {name=l67 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 660 130 0 0 {name=MPBa W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 130 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 100 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 130 0 0 {name=l70 sig_type=std_logic lab=set}
C {sky130_fd_pr/pfet_01v8.sym} 660 200 0 0 {name=MPBb W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 200 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 200 0 0 {name=l72 sig_type=std_logic lab=q}
N 680 160 680 170 {lab=qb_mid}
C {sky130_fd_pr/nfet_01v8.sym} 660 300 0 0 {name=MNBa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 300 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 330 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 300 0 0 {name=l75 sig_type=std_logic lab=set}
C {sky130_fd_pr/nfet_01v8.sym} 740 300 0 0 {name=MNBb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 300 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 330 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 300 0 0 {name=l78 sig_type=std_logic lab=q}
N 680 230 680 250 {lab=qb}
N 680 250 680 270 {lab=qb}
N 680 250 760 250 {lab=qb}
N 760 250 760 270 {lab=qb}
N 760 250 800 250 {lab=qb}
C {lab_pin.sym} 800 250 0 1 {name=l79 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 920 160 0 0 {name=MPO W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 160 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 130 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 260 0 0 {name=MNO W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 260 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 290 0 1 {name=l83 sig_type=std_logic lab=vss}
N 900 160 900 210 {lab=qb}
N 900 210 900 260 {lab=qb}
N 860 210 900 210 {lab=qb}
C {lab_pin.sym} 860 210 0 0 {name=l84 sig_type=std_logic lab=qb}
N 940 190 940 210 {lab=cmp}
N 940 210 940 230 {lab=cmp}
N 940 210 1000 210 {lab=cmp}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=MPD W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 160 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 130 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MND W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 260 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 290 0 1 {name=l88 sig_type=std_logic lab=vss}
N 1180 160 1180 210 {lab=q}
N 1180 210 1180 260 {lab=q}
N 1140 210 1180 210 {lab=q}
C {lab_pin.sym} 1140 210 0 0 {name=l89 sig_type=std_logic lab=q}
N 1220 190 1220 210 {lab=q_load}
N 1220 210 1220 230 {lab=q_load}
N 1220 210 1260 210 {lab=q_load}
C {lab_pin.sym} 1260 210 0 1 {name=l90 sig_type=std_logic lab=q_load}
T {MN1, MN2: low-Vt, so the pair works from 0.55 V up at ss_cold; 8 um2 each, L 0.5 for matching} -300 -60 0 0 0.2 0.2 {}
T {MTN: long and narrow, so the pair keeps its gain with 1.25 V on its gates; two fingers, one each side of the drawn axis} 20 20 0 0 0.2 0.2 {}
T {MLN1, MLN2: L 0.3, their mismatch is divided by the pair's gain} -420 -250 0 0 0.2 0.2 {}
T {MLP1, MLP2: minimum L for regeneration speed} -420 -350 0 0 0.2 0.2 {}
T {MC1 to MC4: precharge, minimum size, a whole cycle is available} -460 -210 0 0 0.2 0.2 {}
T {MF1, MF2: fold the pfet pair onto dp and dn with the same sign; L 0.5 for matching} -60 -160 0 0 0.2 0.2 {}
T {MP1, MP2: 17 um2 each, about 2 mV of pair offset; L 0.35 doubles W/L, so the pair is still fast at 0.55 V at ss_cold} 700 -250 0 0 0.2 0.2 {}
T {MP1, MP2 wells on tp: no body effect, more headroom below vdd} 700 -220 0 0 0.2 0.2 {}
T {MTP: long L limits the current, so the pair stays near weak inversion at 0.2 V; two fingers, as MTN} 580 -360 0 0 0.2 0.2 {}
T {MR1, MR2: discharge fp and fn in reset} 700 -110 0 0 0.2 0.2 {}
T {MPS/MNS, MPR/MNR: lp and ln always see equal loads, whatever the SR state} -320 320 0 0 0.2 0.2 {}
T {NOR latch: holds cmp while the StrongARM resets} 420 360 0 0 0.2 0.2 {}
T {MPD/MND: dummy, keeps q and qb loaded alike} 1120 320 0 0 0.2 0.2 {}
T {MPO/MNO: output buffer, minimum size} 880 320 0 0 0.2 0.2 {}
