v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predecoder.sch : two-to-four static CMOS address predecoder} -300 -420 0 0 0.3 0.3 {}
T {M1 to M4: each address line sees two, about 4 fF} 0 480 0 0 0.2 0.2 {}
T {M5, M6: 48 fF of row drivers and wire in 0.22 ns} 300 260 0 0 0.2 0.2 {}
T {M7 to M10: each address line sees two, about 4 fF} 600 480 0 0 0.2 0.2 {}
T {M11, M12: 48 fF of row drivers and wire in 0.22 ns} 900 260 0 0 0.2 0.2 {}
T {M13 to M16: each address line sees two, about 4 fF} 1200 480 0 0 0.2 0.2 {}
T {M17, M18: 48 fF of row drivers and wire in 0.22 ns} 1500 260 0 0 0.2 0.2 {}
T {M19 to M22: each address line sees two, about 4 fF} 0 1180 0 0 0.2 0.2 {}
T {M23, M24: 48 fF of row drivers and wire in 0.22 ns} 300 960 0 0 0.2 0.2 {}
C {iopin.sym} -300 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -310 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -280 0 0 {name=p3 lab=A0}
C {iopin.sym} -300 -250 0 0 {name=p4 lab=A0B}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=A1}
C {iopin.sym} -300 -190 0 0 {name=p6 lab=A1B}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=P0}
C {iopin.sym} -300 -130 0 0 {name=p8 lab=P1}
C {iopin.sym} -300 -100 0 0 {name=p9 lab=P2}
C {iopin.sym} -300 -70 0 0 {name=p10 lab=P3}
C {sky130_fd_pr/pfet_01v8.sym} 40 60 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 40 170 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 280 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 390 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 60 0 0 {name=M5 L=0.15 W=4.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 170 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 60 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 170 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 280 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 390 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 60 0 0 {name=M11 L=0.15 W=4.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 170 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 60 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 170 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 280 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 390 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 60 0 0 {name=M17 L=0.15 W=4.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 170 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 40 760 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 40 870 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 980 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 40 1090 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 760 0 0 {name=M23 L=0.15 W=4.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 870 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l2 lab=A0B}
C {lab_pin.sym} 60 90 0 1 {name=l3 lab=P0_B}
C {lab_pin.sym} 60 60 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 60 140 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 170 0 0 {name=l6 lab=A1B}
C {lab_pin.sym} 60 200 0 1 {name=l7 lab=P0_B}
C {lab_pin.sym} 60 170 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 60 250 0 1 {name=l9 lab=P0_B}
C {lab_pin.sym} 20 280 0 0 {name=l10 lab=A0B}
C {lab_pin.sym} 60 310 0 1 {name=l11 lab=P0_STACK}
C {lab_pin.sym} 60 280 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 60 360 0 1 {name=l13 lab=P0_STACK}
C {lab_pin.sym} 20 390 0 0 {name=l14 lab=A1B}
C {lab_pin.sym} 60 420 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 60 390 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 360 30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 320 60 0 0 {name=l18 lab=P0_B}
C {lab_pin.sym} 360 90 0 1 {name=l19 lab=P0}
C {lab_pin.sym} 360 60 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 360 140 0 1 {name=l21 lab=P0}
C {lab_pin.sym} 320 170 0 0 {name=l22 lab=P0_B}
C {lab_pin.sym} 360 200 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 360 170 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 660 30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 620 60 0 0 {name=l26 lab=A0}
C {lab_pin.sym} 660 90 0 1 {name=l27 lab=P1_B}
C {lab_pin.sym} 660 60 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 660 140 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 620 170 0 0 {name=l30 lab=A1B}
C {lab_pin.sym} 660 200 0 1 {name=l31 lab=P1_B}
C {lab_pin.sym} 660 170 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 660 250 0 1 {name=l33 lab=P1_B}
C {lab_pin.sym} 620 280 0 0 {name=l34 lab=A0}
C {lab_pin.sym} 660 310 0 1 {name=l35 lab=P1_STACK}
C {lab_pin.sym} 660 280 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 660 360 0 1 {name=l37 lab=P1_STACK}
C {lab_pin.sym} 620 390 0 0 {name=l38 lab=A1B}
C {lab_pin.sym} 660 420 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 660 390 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 960 30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 920 60 0 0 {name=l42 lab=P1_B}
C {lab_pin.sym} 960 90 0 1 {name=l43 lab=P1}
C {lab_pin.sym} 960 60 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 960 140 0 1 {name=l45 lab=P1}
C {lab_pin.sym} 920 170 0 0 {name=l46 lab=P1_B}
C {lab_pin.sym} 960 200 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 960 170 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1260 30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1220 60 0 0 {name=l50 lab=A0B}
C {lab_pin.sym} 1260 90 0 1 {name=l51 lab=P2_B}
C {lab_pin.sym} 1260 60 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1260 140 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1220 170 0 0 {name=l54 lab=A1}
C {lab_pin.sym} 1260 200 0 1 {name=l55 lab=P2_B}
C {lab_pin.sym} 1260 170 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1260 250 0 1 {name=l57 lab=P2_B}
C {lab_pin.sym} 1220 280 0 0 {name=l58 lab=A0B}
C {lab_pin.sym} 1260 310 0 1 {name=l59 lab=P2_STACK}
C {lab_pin.sym} 1260 280 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1260 360 0 1 {name=l61 lab=P2_STACK}
C {lab_pin.sym} 1220 390 0 0 {name=l62 lab=A1}
C {lab_pin.sym} 1260 420 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1260 390 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1560 30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1520 60 0 0 {name=l66 lab=P2_B}
C {lab_pin.sym} 1560 90 0 1 {name=l67 lab=P2}
C {lab_pin.sym} 1560 60 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1560 140 0 1 {name=l69 lab=P2}
C {lab_pin.sym} 1520 170 0 0 {name=l70 lab=P2_B}
C {lab_pin.sym} 1560 200 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1560 170 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 60 730 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 20 760 0 0 {name=l74 lab=A0}
C {lab_pin.sym} 60 790 0 1 {name=l75 lab=P3_B}
C {lab_pin.sym} 60 760 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 60 840 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 20 870 0 0 {name=l78 lab=A1}
C {lab_pin.sym} 60 900 0 1 {name=l79 lab=P3_B}
C {lab_pin.sym} 60 870 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 60 950 0 1 {name=l81 lab=P3_B}
C {lab_pin.sym} 20 980 0 0 {name=l82 lab=A0}
C {lab_pin.sym} 60 1010 0 1 {name=l83 lab=P3_STACK}
C {lab_pin.sym} 60 980 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 60 1060 0 1 {name=l85 lab=P3_STACK}
C {lab_pin.sym} 20 1090 0 0 {name=l86 lab=A1}
C {lab_pin.sym} 60 1120 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 60 1090 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 360 730 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 320 760 0 0 {name=l90 lab=P3_B}
C {lab_pin.sym} 360 790 0 1 {name=l91 lab=P3}
C {lab_pin.sym} 360 760 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 360 840 0 1 {name=l93 lab=P3}
C {lab_pin.sym} 320 870 0 0 {name=l94 lab=P3_B}
C {lab_pin.sym} 360 900 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 360 870 0 1 {name=l96 lab=VSS}
