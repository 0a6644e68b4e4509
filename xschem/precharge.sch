v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge.sch : read bitline pull-up while PRE_B is low} -300 -320 0 0 0.3 0.3 {}
T {M1: W 0.7, RBL within 20 mV in 2.9 ns at ss_cold} -120 60 0 0 0.2 0.2 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=PRE_B}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=RBL}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_B}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=RBL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
