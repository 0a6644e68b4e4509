v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_flop.sch : positive-edge static master-slave flip-flop} -300 -420 0 0 0.3 0.3 {}
T {M1, M2: minimum, D sees about 1 fF} 0 260 0 0 0.2 0.2 {}
T {M3, M4: drives four pass-gate and feedback gates} 300 260 0 0 0.2 0.2 {}
T {M5, M6: matches M3, M4 to align the phases} 600 260 0 0 0.2 0.2 {}
T {M7, M8: minimum, 5 ns of setup to spare} 900 260 0 0 0.2 0.2 {}
T {M9, M10: charges the slave through M15, M16} 1200 260 0 0 0.2 0.2 {}
T {M11, M12: minimum, master feedback} 1500 260 0 0 0.2 0.2 {}
T {M13, M14: clocked, hold the master while CLK is high} 0 960 0 0 0.2 0.2 {}
T {M15, M16: set clock to QB} 300 960 0 0 0.2 0.2 {}
T {M17, M18: drive the Q stage} 600 960 0 0 0.2 0.2 {}
T {M19, M20: minimum, slave feedback} 900 960 0 0 0.2 0.2 {}
T {M21, M22: clocked, hold the slave while CLK is low} 1200 960 0 0 0.2 0.2 {}
T {M23, M24: 10 fF on Q 0.30 ns after CLK at ss_cold} 1500 960 0 0 0.2 0.2 {}
T {M25, M26: 10 fF on QB 0.27 ns after CLK at ss_cold} 0 1660 0 0 0.2 0.2 {}
T {Both feedback paths are clocked, so neither latch fights its driver. The master stays small,} -300 1760 0 0 0.2 0.2 {}
T {and a change of D while CLK is low costs about 16 fJ at tt.} -300 1790 0 0 0.2 0.2 {}
C {iopin.sym} -300 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -310 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -280 0 0 {name=p3 lab=CLK}
C {iopin.sym} -300 -250 0 0 {name=p4 lab=D}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=Q}
C {iopin.sym} -300 -190 0 0 {name=p6 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 40 60 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l2 lab=D}
C {lab_pin.sym} 60 90 0 1 {name=l3 lab=DB}
C {lab_pin.sym} 60 60 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 170 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 140 0 1 {name=l5 lab=DB}
C {lab_pin.sym} 20 170 0 0 {name=l6 lab=D}
C {lab_pin.sym} 60 200 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 60 170 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 60 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 320 60 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 360 90 0 1 {name=l11 lab=CLKB}
C {lab_pin.sym} 360 60 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 170 0 0 {name=M4 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 140 0 1 {name=l13 lab=CLKB}
C {lab_pin.sym} 320 170 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 360 200 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 360 170 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 60 0 0 {name=M5 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 60 0 0 {name=l18 lab=CLKB}
C {lab_pin.sym} 660 90 0 1 {name=l19 lab=CLKP}
C {lab_pin.sym} 660 60 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 170 0 0 {name=M6 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 140 0 1 {name=l21 lab=CLKP}
C {lab_pin.sym} 620 170 0 0 {name=l22 lab=CLKB}
C {lab_pin.sym} 660 200 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 660 170 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 60 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 30 0 1 {name=l25 lab=DB}
C {lab_pin.sym} 920 60 0 0 {name=l26 lab=CLKP}
C {lab_pin.sym} 960 90 0 1 {name=l27 lab=MASTER}
C {lab_pin.sym} 960 60 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 170 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 140 0 1 {name=l29 lab=MASTER}
C {lab_pin.sym} 920 170 0 0 {name=l30 lab=CLKB}
C {lab_pin.sym} 960 200 0 1 {name=l31 lab=DB}
C {lab_pin.sym} 960 170 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 60 0 0 {name=M9 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1220 60 0 0 {name=l34 lab=MASTER}
C {lab_pin.sym} 1260 90 0 1 {name=l35 lab=MASTER_B}
C {lab_pin.sym} 1260 60 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 170 0 0 {name=M10 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 140 0 1 {name=l37 lab=MASTER_B}
C {lab_pin.sym} 1220 170 0 0 {name=l38 lab=MASTER}
C {lab_pin.sym} 1260 200 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1260 170 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1540 60 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1520 60 0 0 {name=l42 lab=MASTER_B}
C {lab_pin.sym} 1560 90 0 1 {name=l43 lab=MASTER_KP}
C {lab_pin.sym} 1560 60 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 170 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 140 0 1 {name=l45 lab=MASTER_KN}
C {lab_pin.sym} 1520 170 0 0 {name=l46 lab=MASTER_B}
C {lab_pin.sym} 1560 200 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1560 170 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 760 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 730 0 1 {name=l49 lab=MASTER_KP}
C {lab_pin.sym} 20 760 0 0 {name=l50 lab=CLKB}
C {lab_pin.sym} 60 790 0 1 {name=l51 lab=MASTER}
C {lab_pin.sym} 60 760 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 870 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 840 0 1 {name=l53 lab=MASTER}
C {lab_pin.sym} 20 870 0 0 {name=l54 lab=CLKP}
C {lab_pin.sym} 60 900 0 1 {name=l55 lab=MASTER_KN}
C {lab_pin.sym} 60 870 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 760 0 0 {name=M15 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 730 0 1 {name=l57 lab=MASTER_B}
C {lab_pin.sym} 320 760 0 0 {name=l58 lab=CLKB}
C {lab_pin.sym} 360 790 0 1 {name=l59 lab=SLAVE}
C {lab_pin.sym} 360 760 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 870 0 0 {name=M16 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 840 0 1 {name=l61 lab=SLAVE}
C {lab_pin.sym} 320 870 0 0 {name=l62 lab=CLKP}
C {lab_pin.sym} 360 900 0 1 {name=l63 lab=MASTER_B}
C {lab_pin.sym} 360 870 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 760 0 0 {name=M17 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 730 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 620 760 0 0 {name=l66 lab=SLAVE}
C {lab_pin.sym} 660 790 0 1 {name=l67 lab=SLAVE_B}
C {lab_pin.sym} 660 760 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 870 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 840 0 1 {name=l69 lab=SLAVE_B}
C {lab_pin.sym} 620 870 0 0 {name=l70 lab=SLAVE}
C {lab_pin.sym} 660 900 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 660 870 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 760 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 730 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 920 760 0 0 {name=l74 lab=SLAVE_B}
C {lab_pin.sym} 960 790 0 1 {name=l75 lab=SLAVE_KP}
C {lab_pin.sym} 960 760 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 870 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 840 0 1 {name=l77 lab=SLAVE_KN}
C {lab_pin.sym} 920 870 0 0 {name=l78 lab=SLAVE_B}
C {lab_pin.sym} 960 900 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 960 870 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 760 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 730 0 1 {name=l81 lab=SLAVE_KP}
C {lab_pin.sym} 1220 760 0 0 {name=l82 lab=CLKP}
C {lab_pin.sym} 1260 790 0 1 {name=l83 lab=SLAVE}
C {lab_pin.sym} 1260 760 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 870 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 840 0 1 {name=l85 lab=SLAVE}
C {lab_pin.sym} 1220 870 0 0 {name=l86 lab=CLKB}
C {lab_pin.sym} 1260 900 0 1 {name=l87 lab=SLAVE_KN}
C {lab_pin.sym} 1260 870 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1540 760 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 730 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1520 760 0 0 {name=l90 lab=SLAVE_B}
C {lab_pin.sym} 1560 790 0 1 {name=l91 lab=Q}
C {lab_pin.sym} 1560 760 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 870 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 840 0 1 {name=l93 lab=Q}
C {lab_pin.sym} 1520 870 0 0 {name=l94 lab=SLAVE_B}
C {lab_pin.sym} 1560 900 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1560 870 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 1460 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1430 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 20 1460 0 0 {name=l98 lab=SLAVE}
C {lab_pin.sym} 60 1490 0 1 {name=l99 lab=QB}
C {lab_pin.sym} 60 1460 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 1570 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1540 0 1 {name=l101 lab=QB}
C {lab_pin.sym} 20 1570 0 0 {name=l102 lab=SLAVE}
C {lab_pin.sym} 60 1600 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 60 1570 0 1 {name=l104 lab=VSS}
