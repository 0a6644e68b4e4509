v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_amp.sch : StrongARM comparator with NAND output latch} -300 -320 0 0 0.3 0.3 {}
T {tail} 160 680 0 0 0.2 0.2 {}
T {in} -120 480 0 0 0.2 0.2 {}
T {in} 440 480 0 0 0.2 0.2 {}
T {x} -120 280 0 0 0.2 0.2 {}
T {x} 440 280 0 0 0.2 0.2 {}
T {x} -120 60 0 0 0.2 0.2 {}
T {x} 440 60 0 0 0.2 0.2 {}
T {r} 160 -140 0 0 0.2 0.2 {}
T {r} 720 -140 0 0 0.2 0.2 {}
T {r} 160 280 0 0 0.2 0.2 {}
T {r} 720 280 0 0 0.2 0.2 {}
T {l} 1000 60 0 0 0.2 0.2 {}
T {l} 1280 60 0 0 0.2 0.2 {}
T {l} 1000 280 0 0 0.2 0.2 {}
T {l} 1000 480 0 0 0.2 0.2 {}
T {l} 1560 60 0 0 0.2 0.2 {}
T {l} 1840 60 0 0 0.2 0.2 {}
T {l} 1560 280 0 0 0.2 0.2 {}
T {l} 1560 480 0 0 0.2 0.2 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=SAE}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=RBL}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VREF}
C {iopin.sym} -300 -90 0 0 {name=p6 lab=DOUT}
C {sky130_fd_pr/nfet_01v8.sym} 280 620 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 590 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 260 620 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 300 650 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 300 620 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l5 lab=DIFF_N}
C {lab_pin.sym} -20 420 0 0 {name=l6 lab=RBL}
C {lab_pin.sym} 20 450 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 420 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 420 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 390 0 1 {name=l9 lab=DIFF_P}
C {lab_pin.sym} 540 420 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 580 450 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 580 420 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M4 L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=OUT_N}
C {lab_pin.sym} -20 220 0 0 {name=l14 lab=OUT_P}
C {lab_pin.sym} 20 250 0 1 {name=l15 lab=DIFF_N}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 220 0 0 {name=M5 L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 190 0 1 {name=l17 lab=OUT_P}
C {lab_pin.sym} 540 220 0 0 {name=l18 lab=OUT_N}
C {lab_pin.sym} 580 250 0 1 {name=l19 lab=DIFF_P}
C {lab_pin.sym} 580 220 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M6 L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=OUT_P}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=OUT_N}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=M7 L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l26 lab=OUT_N}
C {lab_pin.sym} 580 30 0 1 {name=l27 lab=OUT_P}
C {lab_pin.sym} 580 0 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 -200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 260 -200 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} 300 -170 0 1 {name=l31 lab=OUT_N}
C {lab_pin.sym} 300 -200 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 -200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 820 -200 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 860 -170 0 1 {name=l35 lab=OUT_P}
C {lab_pin.sym} 860 -200 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 220 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 190 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 260 220 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 300 250 0 1 {name=l39 lab=DIFF_N}
C {lab_pin.sym} 300 220 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 190 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 820 220 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 860 250 0 1 {name=l43 lab=DIFF_P}
C {lab_pin.sym} 860 220 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1100 0 0 0 {name=l46 lab=OUT_P}
C {lab_pin.sym} 1140 30 0 1 {name=l47 lab=DOUT}
C {lab_pin.sym} 1140 0 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l50 lab=DOUT_B}
C {lab_pin.sym} 1420 30 0 1 {name=l51 lab=DOUT}
C {lab_pin.sym} 1420 0 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 220 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 190 0 1 {name=l53 lab=DOUT}
C {lab_pin.sym} 1100 220 0 0 {name=l54 lab=OUT_P}
C {lab_pin.sym} 1140 250 0 1 {name=l55 lab=LATCH_P}
C {lab_pin.sym} 1140 220 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 420 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 390 0 1 {name=l57 lab=LATCH_P}
C {lab_pin.sym} 1100 420 0 0 {name=l58 lab=DOUT_B}
C {lab_pin.sym} 1140 450 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1140 420 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l62 lab=OUT_N}
C {lab_pin.sym} 1700 30 0 1 {name=l63 lab=DOUT_B}
C {lab_pin.sym} 1700 0 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1960 0 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1940 0 0 0 {name=l66 lab=DOUT}
C {lab_pin.sym} 1980 30 0 1 {name=l67 lab=DOUT_B}
C {lab_pin.sym} 1980 0 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l69 lab=DOUT_B}
C {lab_pin.sym} 1660 220 0 0 {name=l70 lab=OUT_N}
C {lab_pin.sym} 1700 250 0 1 {name=l71 lab=LATCH_N}
C {lab_pin.sym} 1700 220 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 420 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 390 0 1 {name=l73 lab=LATCH_N}
C {lab_pin.sym} 1660 420 0 0 {name=l74 lab=DOUT}
C {lab_pin.sym} 1700 450 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1700 420 0 1 {name=l76 lab=VSS}
