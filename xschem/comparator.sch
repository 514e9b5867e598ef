v {xschem version=3.4.5 file_version=1.2
* Typed out by xschem/comparator_sch.py; edit the script and run it again.
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p_vin lab=vin}
C {devices/ipin.sym} -400 40 0 0 {name=p_trk1 lab=trk1}
C {devices/ipin.sym} -400 80 0 0 {name=p_trk2 lab=trk2}
C {devices/ipin.sym} -400 120 0 0 {name=p_swap lab=swap}
C {devices/ipin.sym} -400 160 0 0 {name=p_strobe lab=strobe}
C {devices/opin.sym} -400 200 0 0 {name=p_cmp lab=cmp}
C {devices/iopin.sym} -400 240 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MPstrobe_late1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l1 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=strobe_late}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {local buffer, small first stage} 60 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -680 0 0 {name=MNstrobe_late1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l5 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} -20 -680 0 0 {name=l6 sig_type=std_logic lab=strobe_late}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l8 sig_type=std_logic lab=vss}
T {} 60 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=MPstrobe_late2 W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l10 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {drives the tail driver} 260 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -680 0 0 {name=MNstrobe_late2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -710 0 1 {name=l13 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 180 -680 0 0 {name=l14 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 220 -650 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -680 0 1 {name=l16 sig_type=std_logic lab=vss}
T {} 260 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -800 0 0 {name=MPtrk11 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -770 0 1 {name=l17 sig_type=std_logic lab=trk1_b}
C {devices/lab_pin.sym} 480 -800 0 0 {name=l18 sig_type=std_logic lab=trk1}
C {devices/lab_pin.sym} 520 -830 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -800 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {local buffer, small first stage} 560 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -680 0 0 {name=MNtrk11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -710 0 1 {name=l21 sig_type=std_logic lab=trk1_b}
C {devices/lab_pin.sym} 480 -680 0 0 {name=l22 sig_type=std_logic lab=trk1}
C {devices/lab_pin.sym} 520 -650 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -680 0 1 {name=l24 sig_type=std_logic lab=vss}
T {} 560 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=MPtrk12 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -770 0 1 {name=l25 sig_type=std_logic lab=trk1_on}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l26 sig_type=std_logic lab=trk1_b}
C {devices/lab_pin.sym} 720 -830 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -800 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {drives the switch gates} 760 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -680 0 0 {name=MNtrk12 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -710 0 1 {name=l29 sig_type=std_logic lab=trk1_on}
C {devices/lab_pin.sym} 680 -680 0 0 {name=l30 sig_type=std_logic lab=trk1_b}
C {devices/lab_pin.sym} 720 -650 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -680 0 1 {name=l32 sig_type=std_logic lab=vss}
T {} 760 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=MPtrk21 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -770 0 1 {name=l33 sig_type=std_logic lab=trk2_b}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l34 sig_type=std_logic lab=trk2}
C {devices/lab_pin.sym} 1020 -830 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -800 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {local buffer, small first stage} 1060 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -680 0 0 {name=MNtrk21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -710 0 1 {name=l37 sig_type=std_logic lab=trk2_b}
C {devices/lab_pin.sym} 980 -680 0 0 {name=l38 sig_type=std_logic lab=trk2}
C {devices/lab_pin.sym} 1020 -650 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -680 0 1 {name=l40 sig_type=std_logic lab=vss}
T {} 1060 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=MPtrk22 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l41 sig_type=std_logic lab=trk2_on}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l42 sig_type=std_logic lab=trk2_b}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {drives the switch gates} 1260 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -680 0 0 {name=MNtrk22 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -710 0 1 {name=l45 sig_type=std_logic lab=trk2_on}
C {devices/lab_pin.sym} 1180 -680 0 0 {name=l46 sig_type=std_logic lab=trk2_b}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -680 0 1 {name=l48 sig_type=std_logic lab=vss}
T {} 1260 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -800 0 0 {name=MPswap_late1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -770 0 1 {name=l49 sig_type=std_logic lab=swap_b}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l50 sig_type=std_logic lab=swap_late}
C {devices/lab_pin.sym} 1520 -830 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -800 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {local buffer, small first stage} 1560 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -680 0 0 {name=MNswap_late1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -710 0 1 {name=l53 sig_type=std_logic lab=swap_b}
C {devices/lab_pin.sym} 1480 -680 0 0 {name=l54 sig_type=std_logic lab=swap_late}
C {devices/lab_pin.sym} 1520 -650 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -680 0 1 {name=l56 sig_type=std_logic lab=vss}
T {} 1560 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -800 0 0 {name=MPswap_late2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -770 0 1 {name=l57 sig_type=std_logic lab=swap_on}
C {devices/lab_pin.sym} 1680 -800 0 0 {name=l58 sig_type=std_logic lab=swap_b}
C {devices/lab_pin.sym} 1720 -830 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -800 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {drives the switch gates} 1760 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -680 0 0 {name=MNswap_late2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -710 0 1 {name=l61 sig_type=std_logic lab=swap_on}
C {devices/lab_pin.sym} 1680 -680 0 0 {name=l62 sig_type=std_logic lab=swap_b}
C {devices/lab_pin.sym} 1720 -650 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -680 0 1 {name=l64 sig_type=std_logic lab=vss}
T {} 1760 -650 0 0 0.2 0.2 {}
T {trk and strobe change on one clock edge, so the StrongARM starts only once the track switch is open} 2000 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -800 0 0 {name=MPstrobed1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -770 0 1 {name=l65 sig_type=std_logic lab=strobe_d1}
C {devices/lab_pin.sym} 1980 -800 0 0 {name=l66 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 2020 -830 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -800 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {long L for delay} 2060 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -680 0 0 {name=MNstrobed1 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -710 0 1 {name=l69 sig_type=std_logic lab=strobe_d1}
C {devices/lab_pin.sym} 1980 -680 0 0 {name=l70 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 2020 -650 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -680 0 1 {name=l72 sig_type=std_logic lab=vss}
T {} 2060 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -800 0 0 {name=MPstrobed2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -770 0 1 {name=l73 sig_type=std_logic lab=strobe_late}
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l74 sig_type=std_logic lab=strobe_d1}
C {devices/lab_pin.sym} 2220 -830 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -800 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {as strobed1} 2260 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -680 0 0 {name=MNstrobed2 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -710 0 1 {name=l77 sig_type=std_logic lab=strobe_late}
C {devices/lab_pin.sym} 2180 -680 0 0 {name=l78 sig_type=std_logic lab=strobe_d1}
C {devices/lab_pin.sym} 2220 -650 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -680 0 1 {name=l80 sig_type=std_logic lab=vss}
T {} 2260 -650 0 0 0.2 0.2 {}
T {swap and strobe change on one clock edge, so the crossbar moves only once the StrongARM is back in reset} 2500 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -800 0 0 {name=MPswapd1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -770 0 1 {name=l81 sig_type=std_logic lab=swap_d1}
C {devices/lab_pin.sym} 2480 -800 0 0 {name=l82 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 2520 -830 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 -800 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {long L for delay} 2560 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -680 0 0 {name=MNswapd1 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -710 0 1 {name=l85 sig_type=std_logic lab=swap_d1}
C {devices/lab_pin.sym} 2480 -680 0 0 {name=l86 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 2520 -650 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -680 0 1 {name=l88 sig_type=std_logic lab=vss}
T {} 2560 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -800 0 0 {name=MPswapd2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -770 0 1 {name=l89 sig_type=std_logic lab=swap_d2}
C {devices/lab_pin.sym} 2680 -800 0 0 {name=l90 sig_type=std_logic lab=swap_d1}
C {devices/lab_pin.sym} 2720 -830 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -800 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {} 2760 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -680 0 0 {name=MNswapd2 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -710 0 1 {name=l93 sig_type=std_logic lab=swap_d2}
C {devices/lab_pin.sym} 2680 -680 0 0 {name=l94 sig_type=std_logic lab=swap_d1}
C {devices/lab_pin.sym} 2720 -650 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -680 0 1 {name=l96 sig_type=std_logic lab=vss}
T {} 2760 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -800 0 0 {name=MPswapd3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -770 0 1 {name=l97 sig_type=std_logic lab=swap_d3}
C {devices/lab_pin.sym} 2880 -800 0 0 {name=l98 sig_type=std_logic lab=swap_d2}
C {devices/lab_pin.sym} 2920 -830 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 -800 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {} 2960 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -680 0 0 {name=MNswapd3 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -710 0 1 {name=l101 sig_type=std_logic lab=swap_d3}
C {devices/lab_pin.sym} 2880 -680 0 0 {name=l102 sig_type=std_logic lab=swap_d2}
C {devices/lab_pin.sym} 2920 -650 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 -680 0 1 {name=l104 sig_type=std_logic lab=vss}
T {} 2960 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -800 0 0 {name=MPswapd4 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -770 0 1 {name=l105 sig_type=std_logic lab=swap_late}
C {devices/lab_pin.sym} 3080 -800 0 0 {name=l106 sig_type=std_logic lab=swap_d3}
C {devices/lab_pin.sym} 3120 -830 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 -800 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {} 3160 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -680 0 0 {name=MNswapd4 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -710 0 1 {name=l109 sig_type=std_logic lab=swap_late}
C {devices/lab_pin.sym} 3080 -680 0 0 {name=l110 sig_type=std_logic lab=swap_d3}
C {devices/lab_pin.sym} 3120 -650 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 -680 0 1 {name=l112 sig_type=std_logic lab=vss}
T {} 3160 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MNT1 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l113 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l114 sig_type=std_logic lab=trk1_on}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l115 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l116 sig_type=std_logic lab=vss}
T {track switch, complementary so it conducts from 0.3 V to vdd-0.4 V} 60 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPT1 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l117 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l118 sig_type=std_logic lab=trk1_b}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l119 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l120 sig_type=std_logic lab=hold1}
T {own n-well on the hold node, no body effect near mid-rail} 260 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MNT2 W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l121 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l122 sig_type=std_logic lab=trk2_on}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l123 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l124 sig_type=std_logic lab=vss}
T {same as T1, so injection is common to both holds} 560 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MPT2 W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l125 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l126 sig_type=std_logic lab=trk2_b}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l127 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l128 sig_type=std_logic lab=hold2}
T {own n-well on the hold node, no body effect near mid-rail} 760 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -400 0 0 {name=CH1a model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -430 0 0 {name=l129 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 1100 -370 0 0 {name=l130 sig_type=std_logic lab=vss}
T {hold 1, 50x the StrongARM input at least} 1140 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -400 0 0 {name=CH2a model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -430 0 0 {name=l131 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=l132 sig_type=std_logic lab=vss}
T {hold 2, same units as hold 1} 1540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -400 0 0 {name=CH1b model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -430 0 0 {name=l133 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 1300 -370 0 0 {name=l134 sig_type=std_logic lab=vss}
T {hold 1, 50x the StrongARM input at least} 1340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -400 0 0 {name=CH2b model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -430 0 0 {name=l135 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 1700 -370 0 0 {name=l136 sig_type=std_logic lab=vss}
T {hold 2, same units as hold 1} 1740 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNX1 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l137 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l138 sig_type=std_logic lab=swap_b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l139 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l140 sig_type=std_logic lab=vss}
T {crossbar, sized against its diffusion on the StrongARM input} 60 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPX1 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l141 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l142 sig_type=std_logic lab=swap_on}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l143 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 0 0 1 {name=l144 sig_type=std_logic lab=hold1}
T {own n-well on the hold node, no body effect near mid-rail} 260 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNX2 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l145 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l146 sig_type=std_logic lab=swap_b}
C {devices/lab_pin.sym} 520 30 0 1 {name=l147 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 0 0 1 {name=l148 sig_type=std_logic lab=vss}
T {as X1} 560 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPX2 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l149 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l150 sig_type=std_logic lab=swap_on}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l151 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 0 0 1 {name=l152 sig_type=std_logic lab=hold2}
T {own n-well on the hold node, no body effect near mid-rail} 760 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNX3 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l153 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l154 sig_type=std_logic lab=swap_on}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l155 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l156 sig_type=std_logic lab=vss}
T {as X1} 1060 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPX3 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l157 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l158 sig_type=std_logic lab=swap_b}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l159 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l160 sig_type=std_logic lab=hold1}
T {own n-well on the hold node, no body effect near mid-rail} 1260 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNX4 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l161 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l162 sig_type=std_logic lab=swap_on}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l163 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l164 sig_type=std_logic lab=vss}
T {as X1} 1560 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPX4 W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l165 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l166 sig_type=std_logic lab=swap_b}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l167 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l168 sig_type=std_logic lab=hold2}
T {own n-well on the hold node, no body effect near mid-rail} 1760 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=MPTAILDRV W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l169 sig_type=std_logic lab=tail_on_b}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l170 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {long-L pull-down, a slower tail edge kicks the held levels less} 1760 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 720 0 0 {name=MNTAILDRV W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 690 0 1 {name=l173 sig_type=std_logic lab=tail_on_b}
C {devices/lab_pin.sym} 1680 720 0 0 {name=l174 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 720 0 1 {name=l176 sig_type=std_logic lab=vss}
T {} 1760 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MTAIL W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l177 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 200 0 0 {name=l178 sig_type=std_logic lab=tail_on_b}
C {devices/lab_pin.sym} 620 170 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 200 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {tail, sets the evaluation speed} 660 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MINP W=10 L=1.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 1 {name=l181 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 380 400 0 0 {name=l182 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 370 0 1 {name=l183 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 400 0 1 {name=l184 sig_type=std_logic lab=tail}
T {input pair, 15 um2 for offset, well on tail for headroom} 460 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MINN W=10 L=1.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 1 {name=l185 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 780 400 0 0 {name=l186 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 820 370 0 1 {name=l187 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 400 0 1 {name=l188 sig_type=std_logic lab=tail}
T {as MINP} 860 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MLPP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=l189 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 380 600 0 0 {name=l190 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 420 570 0 1 {name=l191 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 420 600 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {latch pfet, minimum L, regenerates in time at ss_hot} 460 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MLPN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=l193 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 780 600 0 0 {name=l194 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 820 570 0 1 {name=l195 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 820 600 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {as MLPP} 860 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MLNP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l197 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 380 800 0 0 {name=l198 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 420 830 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 800 0 1 {name=l200 sig_type=std_logic lab=vss}
T {latch nfet, as MLPP} 460 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MLNN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l201 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 780 800 0 0 {name=l202 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 820 830 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 800 0 1 {name=l204 sig_type=std_logic lab=vss}
T {as MLNP} 860 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 800 0 0 {name=MRLP W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l205 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l206 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l208 sig_type=std_logic lab=vss}
T {reset, a full cycle is available} 1160 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MRLN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l209 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l210 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l212 sig_type=std_logic lab=vss}
T {as MRLP} 1360 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=MRDP W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l213 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l214 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l216 sig_type=std_logic lab=vss}
T {reset of the pair drains} 1160 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=MRDN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l217 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l218 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l220 sig_type=std_logic lab=vss}
T {as MRDP} 1360 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MPSET W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l221 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l222 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {isolates lp from the latch state} 1760 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 320 0 0 {name=MNSET W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l225 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l226 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l228 sig_type=std_logic lab=vss}
T {} 1760 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=MPRST W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l229 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l230 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {as SET, so ln and lp see equal loads} 1960 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 320 0 0 {name=MNRST W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 290 0 1 {name=l233 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1880 320 0 0 {name=l234 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 320 0 1 {name=l236 sig_type=std_logic lab=vss}
T {} 1960 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 200 0 0 {name=MPNQa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l237 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l238 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {SR latch, holds cmp while the StrongARM resets} 2160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 200 0 0 {name=MPNQb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l241 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l242 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {} 2360 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=MNNQa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l245 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l246 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l247 sig_type=std_logic lab=nq_mid}
C {devices/lab_pin.sym} 2120 320 0 1 {name=l248 sig_type=std_logic lab=vss}
T {} 2160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MNNQb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l249 sig_type=std_logic lab=nq_mid}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l250 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l252 sig_type=std_logic lab=vss}
T {} 2160 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 200 0 0 {name=MPNQBa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l253 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l254 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {as NQ} 2560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 200 0 0 {name=MPNQBb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l257 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l258 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {} 2760 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 320 0 0 {name=MNNQBa W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 290 0 1 {name=l261 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2480 320 0 0 {name=l262 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 2520 350 0 1 {name=l263 sig_type=std_logic lab=nqb_mid}
C {devices/lab_pin.sym} 2520 320 0 1 {name=l264 sig_type=std_logic lab=vss}
T {} 2560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 440 0 0 {name=MNNQBb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 410 0 1 {name=l265 sig_type=std_logic lab=nqb_mid}
C {devices/lab_pin.sym} 2480 440 0 0 {name=l266 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2520 470 0 1 {name=l267 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 440 0 1 {name=l268 sig_type=std_logic lab=vss}
T {} 2560 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 200 0 0 {name=MPOUT W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 230 0 1 {name=l269 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l270 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2920 170 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 200 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {output buffer} 2960 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 320 0 0 {name=MNOUT W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 290 0 1 {name=l273 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 2880 320 0 0 {name=l274 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2920 350 0 1 {name=l275 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 320 0 1 {name=l276 sig_type=std_logic lab=vss}
T {} 2960 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 200 0 0 {name=MPDUM W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 230 0 1 {name=l277 sig_type=std_logic lab=q_load}
C {devices/lab_pin.sym} 3080 200 0 0 {name=l278 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3120 170 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 200 0 1 {name=l280 sig_type=std_logic lab=vdd}
T {dummy load, keeps q and qb alike} 3160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 320 0 0 {name=MNDUM W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 290 0 1 {name=l281 sig_type=std_logic lab=q_load}
C {devices/lab_pin.sym} 3080 320 0 0 {name=l282 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3120 350 0 1 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 320 0 1 {name=l284 sig_type=std_logic lab=vss}
T {} 3160 350 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 0 0 0 {name=CW0 m=1 value=20f}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l285 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l286 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3620 0 0 0 {name=CW1 m=1 value=10f}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l287 sig_type=std_logic lab=hold1}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l288 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3740 0 0 0 {name=CW2 m=1 value=10f}
C {devices/lab_pin.sym} 3740 -30 0 0 {name=l289 sig_type=std_logic lab=hold2}
C {devices/lab_pin.sym} 3740 30 0 0 {name=l290 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3860 0 0 0 {name=CW3 m=1 value=2f}
C {devices/lab_pin.sym} 3860 -30 0 0 {name=l291 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 3860 30 0 0 {name=l292 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3980 0 0 0 {name=CW4 m=1 value=2f}
C {devices/lab_pin.sym} 3980 -30 0 0 {name=l293 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 3980 30 0 0 {name=l294 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4100 0 0 0 {name=CW5 m=1 value=5f}
C {devices/lab_pin.sym} 4100 -30 0 0 {name=l295 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 4100 30 0 0 {name=l296 sig_type=std_logic lab=vss}
T {wire estimates} 3500 80 0 0 0.2 0.2 {}
