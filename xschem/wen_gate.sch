v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wen_gate.sch : write enable ended after the wordline closes} -300 -420 0 0 0.3 0.3 {}
T {M1, M2: WEN_IN sees about 3 fF} 0 260 0 0 0.2 0.2 {}
T {M3, M4: DATA_CLK opens the write with CLK} 300 260 0 0 0.2 0.2 {}
T {M5, M6: minimum, least load on the SAE chain} 600 260 0 0 0.2 0.2 {}
T {M7, M8: 50 fF of write drivers and wire} 900 260 0 0 0.2 0.2 {}
T {WEN follows WEN_IN from the rise of the data flops' clock until CLK_SAE falls, 3 to 4 ns} -300 760 0 0 0.2 0.2 {}
T {after CLK falls, when the write wordline is off. WBL is then low before the next cycle begins.} -300 790 0 0 0.2 0.2 {}
T {DATA_CLK stays low in a read, so a read after a write sees no WEN pulse while WEN_IN falls.} -300 820 0 0 0.2 0.2 {}
C {iopin.sym} -300 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -310 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -280 0 0 {name=p3 lab=WEN_IN}
C {iopin.sym} -300 -250 0 0 {name=p4 lab=DATA_CLK}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=CLK_SAE}
C {iopin.sym} -300 -190 0 0 {name=p6 lab=WEN}
C {sky130_fd_pr/pfet_01v8.sym} 40 60 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l2 lab=WEN_IN}
C {lab_pin.sym} 60 90 0 1 {name=l3 lab=WEN_B}
C {lab_pin.sym} 60 60 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 40 170 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 140 0 1 {name=l5 lab=WEN_B}
C {lab_pin.sym} 20 170 0 0 {name=l6 lab=WEN_IN}
C {lab_pin.sym} 60 200 0 1 {name=l7 lab=STACK}
C {lab_pin.sym} 60 170 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 60 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 30 0 1 {name=l9 lab=SERIES}
C {lab_pin.sym} 320 60 0 0 {name=l10 lab=DATA_CLK}
C {lab_pin.sym} 360 90 0 1 {name=l11 lab=WEN_B}
C {lab_pin.sym} 360 60 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 170 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 140 0 1 {name=l13 lab=STACK}
C {lab_pin.sym} 320 170 0 0 {name=l14 lab=DATA_CLK}
C {lab_pin.sym} 360 200 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 360 170 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 640 60 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 60 0 0 {name=l18 lab=CLK_SAE}
C {lab_pin.sym} 660 90 0 1 {name=l19 lab=SERIES}
C {lab_pin.sym} 660 60 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 170 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 140 0 1 {name=l21 lab=STACK}
C {lab_pin.sym} 620 170 0 0 {name=l22 lab=CLK_SAE}
C {lab_pin.sym} 660 200 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 660 170 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 940 60 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 920 60 0 0 {name=l26 lab=WEN_B}
C {lab_pin.sym} 960 90 0 1 {name=l27 lab=WEN}
C {lab_pin.sym} 960 60 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 170 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 140 0 1 {name=l29 lab=WEN}
C {lab_pin.sym} 920 170 0 0 {name=l30 lab=WEN_B}
C {lab_pin.sym} 960 200 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 960 170 0 1 {name=l32 lab=VSS}
