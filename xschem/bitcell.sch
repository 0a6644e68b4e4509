v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell.sch : 3T1D gain cell with large-area write device} -300 -320 0 0 0.3 0.3 {}
T {T1: 1 x 1 um gate, sigma(VT) near 3.4 mV} -120 60 0 0 0.2 0.2 {}
T {T2: L 0.3 adds storage capacitance, W 1.5 for read current} 160 60 0 0 0.2 0.2 {}
T {T3: minimum length, same drive as T2} 420 60 0 0 0.2 0.2 {}
T {D1: long and narrow, alpha near 0.38 and a small zero bump} 160 260 0 0 0.2 0.2 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=WWL}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=RWL}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=WBL}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=RBL}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=T1 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=WBL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WWL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=T2 L=0.3 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=X}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=SN}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 540 0 0 0 {name=T3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l9 lab=RBL}
C {lab_pin.sym} 520 0 0 0 {name=l10 lab=RWL}
C {lab_pin.sym} 560 30 0 1 {name=l11 lab=X}
C {lab_pin.sym} 560 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 200 0 0 {name=D1 L=0.8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l13 lab=RWL}
C {lab_pin.sym} 260 200 0 0 {name=l14 lab=SN}
C {lab_pin.sym} 300 230 0 1 {name=l15 lab=RWL}
C {lab_pin.sym} 300 200 0 1 {name=l16 lab=VSS}
