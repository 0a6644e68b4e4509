v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {din_gate.sch : DIN held off the data flop outside writes} -300 -320 0 0 0.3 0.3 {}
T {M1, M2: minimum, the flop input is about 2 fF} -120 60 0 0 0.2 0.2 {}
T {M3: WE on top, so DIN alone moves only STACK} -120 280 0 0 0.2 0.2 {}
T {M4: matches M3} -120 480 0 0 0.2 0.2 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=DIN}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=WE}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=DIN_B}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DIN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=DIN_B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=WE}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=DIN_B}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l9 lab=DIN_B}
C {lab_pin.sym} -20 220 0 0 {name=l10 lab=WE}
C {lab_pin.sym} 20 250 0 1 {name=l11 lab=STACK}
C {lab_pin.sym} 20 220 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l13 lab=STACK}
C {lab_pin.sym} -20 420 0 0 {name=l14 lab=DIN}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l16 lab=VSS}
