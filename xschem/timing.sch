v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {timing.sch : clock buffer, enable gating and strobe delays} -300 -620 0 0 0.3 0.3 {}
C {iopin.sym} -300 -540 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -510 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -480 0 0 {name=p3 lab=CLK}
C {iopin.sym} -300 -450 0 0 {name=p4 lab=WE_Q}
C {iopin.sym} -300 -420 0 0 {name=p5 lab=RE_Q}
C {iopin.sym} -300 -390 0 0 {name=p6 lab=CLKD}
C {iopin.sym} -300 -360 0 0 {name=p7 lab=WEN}
C {iopin.sym} -300 -330 0 0 {name=p8 lab=WWLEN}
C {iopin.sym} -300 -300 0 0 {name=p9 lab=RWLEN}
C {iopin.sym} -300 -270 0 0 {name=p10 lab=PRE_B}
C {iopin.sym} -300 -240 0 0 {name=p11 lab=SAE}
T {Clock buffer} -300 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l1 lab=CLK_B}
C {lab_pin.sym} -20 320 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 350 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l4 lab=VSS}
T {M1: fanout 4 into M3, M4} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 320 0 0 {name=M2 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 290 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 340 320 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 380 350 0 1 {name=l7 lab=CLK_B}
C {lab_pin.sym} 380 320 0 1 {name=l8 lab=VDD}
T {M2: 2.4x NMOS, equal edges} 300 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 320 0 0 {name=M3 L=0.15 W=5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 290 0 1 {name=l9 lab=CLKD}
C {lab_pin.sym} 700 320 0 0 {name=l10 lab=CLK_B}
C {lab_pin.sym} 740 350 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 740 320 0 1 {name=l12 lab=VSS}
T {M3: 160 fF with the strobe gates} 660 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 320 0 0 {name=M4 L=0.15 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1060 320 0 0 {name=l14 lab=CLK_B}
C {lab_pin.sym} 1100 350 0 1 {name=l15 lab=CLKD}
C {lab_pin.sym} 1100 320 0 1 {name=l16 lab=VDD}
T {M4: CLKD rise 0.26 ns at ss_cold} 1020 370 0 0 0.2 0.2 {}
T {Enable decode} -300 600 0 0 0.3 0.3 {}
T {WWLEN takes its enable from WRITE, a lightly loaded copy of WEN, because the} 0 640 0 0 0.2 0.2 {}
T {50 fF write driver load makes WEN too late at ff for the wordline tap.} 0 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=WE_B}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=WE_Q}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {M5: one gate input} -60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 800 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 340 800 0 0 {name=l22 lab=WE_Q}
C {lab_pin.sym} 380 830 0 1 {name=l23 lab=WE_B}
C {lab_pin.sym} 380 800 0 1 {name=l24 lab=VDD}
T {M6: twice NMOS} 300 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l25 lab=RE_B}
C {lab_pin.sym} 700 800 0 0 {name=l26 lab=RE_Q}
C {lab_pin.sym} 740 830 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 740 800 0 1 {name=l28 lab=VSS}
T {M7: one gate input} 660 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 800 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1060 800 0 0 {name=l30 lab=RE_Q}
C {lab_pin.sym} 1100 830 0 1 {name=l31 lab=RE_B}
C {lab_pin.sym} 1100 800 0 1 {name=l32 lab=VDD}
T {M8: twice NMOS} 1020 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M9 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l33 lab=WEN_B}
C {lab_pin.sym} -20 1000 0 0 {name=l34 lab=WE_Q}
C {lab_pin.sym} 20 1030 0 1 {name=l35 lab=WEN_STACK1}
C {lab_pin.sym} 20 1000 0 1 {name=l36 lab=VSS}
T {M9: stack of two} -60 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1000 0 0 {name=M10 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 970 0 1 {name=l37 lab=WEN_STACK1}
C {lab_pin.sym} 340 1000 0 0 {name=l38 lab=RE_B}
C {lab_pin.sym} 380 1030 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 380 1000 0 1 {name=l40 lab=VSS}
T {M10: stack of two} 300 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 700 1000 0 0 {name=l42 lab=WE_Q}
C {lab_pin.sym} 740 1030 0 1 {name=l43 lab=WEN_B}
C {lab_pin.sym} 740 1000 0 1 {name=l44 lab=VDD}
T {M11: fast WEN_B rise} 660 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1000 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1060 1000 0 0 {name=l46 lab=RE_B}
C {lab_pin.sym} 1100 1030 0 1 {name=l47 lab=WEN_B}
C {lab_pin.sym} 1100 1000 0 1 {name=l48 lab=VDD}
T {M12: fast WEN_B rise} 1020 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1000 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 970 0 1 {name=l49 lab=WEN}
C {lab_pin.sym} 1420 1000 0 0 {name=l50 lab=WEN_B}
C {lab_pin.sym} 1460 1030 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1460 1000 0 1 {name=l52 lab=VSS}
T {M13: 50 fF write drivers} 1380 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1780 1000 0 0 {name=l54 lab=WEN_B}
C {lab_pin.sym} 1820 1030 0 1 {name=l55 lab=WEN}
C {lab_pin.sym} 1820 1000 0 1 {name=l56 lab=VDD}
T {M14: twice NMOS} 1740 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1000 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 970 0 1 {name=l57 lab=WRITE}
C {lab_pin.sym} 2140 1000 0 0 {name=l58 lab=WEN_B}
C {lab_pin.sym} 2180 1030 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2180 1000 0 1 {name=l60 lab=VSS}
T {M15: one strobe gate} 2100 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1000 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 970 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2500 1000 0 0 {name=l62 lab=WEN_B}
C {lab_pin.sym} 2540 1030 0 1 {name=l63 lab=WRITE}
C {lab_pin.sym} 2540 1000 0 1 {name=l64 lab=VDD}
T {M16: twice NMOS} 2460 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M17 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l65 lab=READ_B}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=RE_Q}
C {lab_pin.sym} 20 1230 0 1 {name=l67 lab=READ_STACK1}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=VSS}
T {M17: stack of two} -60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1200 0 0 {name=M18 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1170 0 1 {name=l69 lab=READ_STACK1}
C {lab_pin.sym} 340 1200 0 0 {name=l70 lab=WE_B}
C {lab_pin.sym} 380 1230 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 380 1200 0 1 {name=l72 lab=VSS}
T {M18: stack of two} 300 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 700 1200 0 0 {name=l74 lab=RE_Q}
C {lab_pin.sym} 740 1230 0 1 {name=l75 lab=READ_B}
C {lab_pin.sym} 740 1200 0 1 {name=l76 lab=VDD}
T {M19: fast READ fall} 660 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1200 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1060 1200 0 0 {name=l78 lab=WE_B}
C {lab_pin.sym} 1100 1230 0 1 {name=l79 lab=READ_B}
C {lab_pin.sym} 1100 1200 0 1 {name=l80 lab=VDD}
T {M20: fast READ fall} 1020 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1200 0 0 {name=M21 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l81 lab=READ}
C {lab_pin.sym} 1420 1200 0 0 {name=l82 lab=READ_B}
C {lab_pin.sym} 1460 1230 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1460 1200 0 1 {name=l84 lab=VSS}
T {M21: three strobe gates} 1380 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=M22 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1780 1200 0 0 {name=l86 lab=READ_B}
C {lab_pin.sym} 1820 1230 0 1 {name=l87 lab=READ}
C {lab_pin.sym} 1820 1200 0 1 {name=l88 lab=VDD}
T {M22: 1.6x NMOS} 1740 1250 0 0 0.2 0.2 {}
T {Wordline delay} -300 1480 0 0 0.3 0.3 {}
T {LVT long-channel stages slow down about 1.4x from ff to ss_cold, against 2x for standard} 0 1520 0 0 0.2 0.2 {}
T {devices. CLK_PRE then rises about 90 ps after READ settles at ff with enables changing} 0 1550 0 0 0.2 0.2 {}
T {0.3 ns after CLKD. A shorter chain lets PRE_B pulse high in a cycle that follows a read.} 0 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1710 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1680 0 1 {name=l89 lab=CHAIN1}
C {lab_pin.sym} -20 1710 0 0 {name=l90 lab=CLKD}
C {lab_pin.sym} 20 1740 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 20 1710 0 1 {name=l92 lab=VSS}
T {M23: minimum load on CLKD} -60 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1710 0 0 {name=M24 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1680 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 340 1710 0 0 {name=l94 lab=CLKD}
C {lab_pin.sym} 380 1740 0 1 {name=l95 lab=CHAIN1}
C {lab_pin.sym} 380 1710 0 1 {name=l96 lab=VDD}
T {M24: LVT minimum L} 300 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1710 0 0 {name=M25 L=0.9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1680 0 1 {name=l97 lab=CHAIN2}
C {lab_pin.sym} 700 1710 0 0 {name=l98 lab=CHAIN1}
C {lab_pin.sym} 740 1740 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 740 1710 0 1 {name=l100 lab=VSS}
T {M25: L 0.9 sets the tap} 660 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1710 0 0 {name=M26 L=0.9 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 1680 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1060 1710 0 0 {name=l102 lab=CHAIN1}
C {lab_pin.sym} 1100 1740 0 1 {name=l103 lab=CHAIN2}
C {lab_pin.sym} 1100 1710 0 1 {name=l104 lab=VDD}
T {M26: L 0.9 sets the tap} 1020 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1910 0 0 {name=M27 L=0.9 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1880 0 1 {name=l105 lab=CHAIN3}
C {lab_pin.sym} -20 1910 0 0 {name=l106 lab=CHAIN2}
C {lab_pin.sym} 20 1940 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 20 1910 0 1 {name=l108 lab=VSS}
T {M27: L 0.9 sets the tap} -60 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1910 0 0 {name=M28 L=0.9 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1880 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 340 1910 0 0 {name=l110 lab=CHAIN2}
C {lab_pin.sym} 380 1940 0 1 {name=l111 lab=CHAIN3}
C {lab_pin.sym} 380 1910 0 1 {name=l112 lab=VDD}
T {M28: L 0.9 sets the tap} 300 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1910 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1880 0 1 {name=l113 lab=CLK_PRE}
C {lab_pin.sym} 700 1910 0 0 {name=l114 lab=CHAIN3}
C {lab_pin.sym} 740 1940 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 740 1910 0 1 {name=l116 lab=VSS}
T {M29: sharpens the slow edge} 660 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1910 0 0 {name=M30 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 1880 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1060 1910 0 0 {name=l118 lab=CHAIN3}
C {lab_pin.sym} 1100 1940 0 1 {name=l119 lab=CLK_PRE}
C {lab_pin.sym} 1100 1910 0 1 {name=l120 lab=VDD}
T {M30: LVT minimum L} 1020 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2110 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2080 0 1 {name=l121 lab=LEAD}
C {lab_pin.sym} -20 2110 0 0 {name=l122 lab=CLK_PRE}
C {lab_pin.sym} 20 2140 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 2110 0 1 {name=l124 lab=VSS}
T {M31: minimum} -60 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2110 0 0 {name=M32 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2080 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 340 2110 0 0 {name=l126 lab=CLK_PRE}
C {lab_pin.sym} 380 2140 0 1 {name=l127 lab=LEAD}
C {lab_pin.sym} 380 2110 0 1 {name=l128 lab=VDD}
T {M32: LVT minimum L} 300 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2110 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2080 0 1 {name=l129 lab=CLK_WL}
C {lab_pin.sym} 700 2110 0 0 {name=l130 lab=LEAD}
C {lab_pin.sym} 740 2140 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 740 2110 0 1 {name=l132 lab=VSS}
T {M33: two gates and the SAE chain} 660 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 2110 0 0 {name=M34 L=0.35 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 2080 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1060 2110 0 0 {name=l134 lab=LEAD}
C {lab_pin.sym} 1100 2140 0 1 {name=l135 lab=CLK_WL}
C {lab_pin.sym} 1100 2110 0 1 {name=l136 lab=VDD}
T {M34: twice NMOS} 1020 2160 0 0 0.2 0.2 {}
T {SAE delay, 4 stages} -300 2390 0 0 0.3 0.3 {}
T {Each stage adds about 0.33 ns at ss_cold. Stages are added or removed in pairs to keep} 0 2430 0 0 0.2 0.2 {}
T {the polarity, and the last SAE_DELAY net drives M43 and M44.} 0 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2590 0 0 {name=M35 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2560 0 1 {name=l137 lab=SAE_DELAY1}
C {lab_pin.sym} -20 2590 0 0 {name=l138 lab=CLK_WL}
C {lab_pin.sym} 20 2620 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 20 2590 0 1 {name=l140 lab=VSS}
T {M35: stage 1, L 1 sets the delay} -60 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2590 0 0 {name=M36 L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2560 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 340 2590 0 0 {name=l142 lab=CLK_WL}
C {lab_pin.sym} 380 2620 0 1 {name=l143 lab=SAE_DELAY1}
C {lab_pin.sym} 380 2590 0 1 {name=l144 lab=VDD}
T {M36: stage 1, L 1 sets the delay} 300 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2590 0 0 {name=M37 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2560 0 1 {name=l145 lab=SAE_DELAY2}
C {lab_pin.sym} 700 2590 0 0 {name=l146 lab=SAE_DELAY1}
C {lab_pin.sym} 740 2620 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 740 2590 0 1 {name=l148 lab=VSS}
T {M37: stage 2, L 1 sets the delay} 660 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 2590 0 0 {name=M38 L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 2560 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1060 2590 0 0 {name=l150 lab=SAE_DELAY1}
C {lab_pin.sym} 1100 2620 0 1 {name=l151 lab=SAE_DELAY2}
C {lab_pin.sym} 1100 2590 0 1 {name=l152 lab=VDD}
T {M38: stage 2, L 1 sets the delay} 1020 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2790 0 0 {name=M39 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2760 0 1 {name=l153 lab=SAE_DELAY3}
C {lab_pin.sym} -20 2790 0 0 {name=l154 lab=SAE_DELAY2}
C {lab_pin.sym} 20 2820 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 20 2790 0 1 {name=l156 lab=VSS}
T {M39: stage 3, L 1 sets the delay} -60 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2790 0 0 {name=M40 L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2760 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 340 2790 0 0 {name=l158 lab=SAE_DELAY2}
C {lab_pin.sym} 380 2820 0 1 {name=l159 lab=SAE_DELAY3}
C {lab_pin.sym} 380 2790 0 1 {name=l160 lab=VDD}
T {M40: stage 3, L 1 sets the delay} 300 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2790 0 0 {name=M41 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2760 0 1 {name=l161 lab=SAE_DELAY4}
C {lab_pin.sym} 700 2790 0 0 {name=l162 lab=SAE_DELAY3}
C {lab_pin.sym} 740 2820 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 740 2790 0 1 {name=l164 lab=VSS}
T {M41: stage 4, L 1 sets the delay} 660 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 2790 0 0 {name=M42 L=1 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 2760 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 1060 2790 0 0 {name=l166 lab=SAE_DELAY3}
C {lab_pin.sym} 1100 2820 0 1 {name=l167 lab=SAE_DELAY4}
C {lab_pin.sym} 1100 2790 0 1 {name=l168 lab=VDD}
T {M42: stage 4, L 1 sets the delay} 1020 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2990 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2960 0 1 {name=l169 lab=CHAIN_SAE}
C {lab_pin.sym} -20 2990 0 0 {name=l170 lab=SAE_DELAY4}
C {lab_pin.sym} 20 3020 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 20 2990 0 1 {name=l172 lab=VSS}
T {M43: sharpens the slow edge} -60 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2990 0 0 {name=M44 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2960 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 340 2990 0 0 {name=l174 lab=SAE_DELAY4}
C {lab_pin.sym} 380 3020 0 1 {name=l175 lab=CHAIN_SAE}
C {lab_pin.sym} 380 2990 0 1 {name=l176 lab=VDD}
T {M44: LVT minimum L} 300 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2990 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2960 0 1 {name=l177 lab=CLK_SAE}
C {lab_pin.sym} 700 2990 0 0 {name=l178 lab=CHAIN_SAE}
C {lab_pin.sym} 740 3020 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 740 2990 0 1 {name=l180 lab=VSS}
T {M45: minimum} 660 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 2990 0 0 {name=M46 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 2960 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 1060 2990 0 0 {name=l182 lab=CHAIN_SAE}
C {lab_pin.sym} 1100 3020 0 1 {name=l183 lab=CLK_SAE}
C {lab_pin.sym} 1100 2990 0 1 {name=l184 lab=VDD}
T {M46: LVT minimum L} 1020 3040 0 0 0.2 0.2 {}
T {Strobe gates} -300 3270 0 0 0.3 0.3 {}
T {The delayed clock sits at the top of each stack and CLKD at the bottom. The strobe rises} 0 3310 0 0 0.2 0.2 {}
T {with the tap and falls with CLKD through the wide CLKD PMOS.} 0 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3670 0 0 {name=M47 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3640 0 1 {name=l185 lab=WWLEN_B}
C {lab_pin.sym} -20 3670 0 0 {name=l186 lab=CLK_WL}
C {lab_pin.sym} 20 3700 0 1 {name=l187 lab=WWLEN_STACK1}
C {lab_pin.sym} 20 3670 0 1 {name=l188 lab=VSS}
T {M47: stack of three} -60 3720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 3670 0 0 {name=M48 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 3640 0 1 {name=l189 lab=WWLEN_STACK1}
C {lab_pin.sym} 340 3670 0 0 {name=l190 lab=WRITE}
C {lab_pin.sym} 380 3700 0 1 {name=l191 lab=WWLEN_STACK2}
C {lab_pin.sym} 380 3670 0 1 {name=l192 lab=VSS}
T {M48: stack of three} 300 3720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3670 0 0 {name=M49 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3640 0 1 {name=l193 lab=WWLEN_STACK2}
C {lab_pin.sym} 700 3670 0 0 {name=l194 lab=CLKD}
C {lab_pin.sym} 740 3700 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 740 3670 0 1 {name=l196 lab=VSS}
T {M49: stack of three} 660 3720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 3670 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 3640 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1060 3670 0 0 {name=l198 lab=CLK_WL}
C {lab_pin.sym} 1100 3700 0 1 {name=l199 lab=WWLEN_B}
C {lab_pin.sym} 1100 3670 0 1 {name=l200 lab=VDD}
T {M50: rise is not critical} 1020 3720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3670 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3640 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1420 3670 0 0 {name=l202 lab=WRITE}
C {lab_pin.sym} 1460 3700 0 1 {name=l203 lab=WWLEN_B}
C {lab_pin.sym} 1460 3670 0 1 {name=l204 lab=VDD}
T {M51: rise is not critical} 1380 3720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3670 0 0 {name=M52 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3640 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 1780 3670 0 0 {name=l206 lab=CLKD}
C {lab_pin.sym} 1820 3700 0 1 {name=l207 lab=WWLEN_B}
C {lab_pin.sym} 1820 3670 0 1 {name=l208 lab=VDD}
T {M52: fast strobe fall} 1740 3720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 3670 0 0 {name=M53 L=0.15 W=3.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 3640 0 1 {name=l209 lab=WWLEN}
C {lab_pin.sym} 2140 3670 0 0 {name=l210 lab=WWLEN_B}
C {lab_pin.sym} 2180 3700 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 2180 3670 0 1 {name=l212 lab=VSS}
T {M53: 60 fF row driver inputs} 2100 3720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 3670 0 0 {name=M54 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 3640 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 2500 3670 0 0 {name=l214 lab=WWLEN_B}
C {lab_pin.sym} 2540 3700 0 1 {name=l215 lab=WWLEN}
C {lab_pin.sym} 2540 3670 0 1 {name=l216 lab=VDD}
T {M54: rise edge 0.21 ns} 2460 3720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3870 0 0 {name=M55 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3840 0 1 {name=l217 lab=RWLEN_B}
C {lab_pin.sym} -20 3870 0 0 {name=l218 lab=CLK_WL}
C {lab_pin.sym} 20 3900 0 1 {name=l219 lab=RWLEN_STACK1}
C {lab_pin.sym} 20 3870 0 1 {name=l220 lab=VSS}
T {M55: stack of three} -60 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 3870 0 0 {name=M56 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 3840 0 1 {name=l221 lab=RWLEN_STACK1}
C {lab_pin.sym} 340 3870 0 0 {name=l222 lab=READ}
C {lab_pin.sym} 380 3900 0 1 {name=l223 lab=RWLEN_STACK2}
C {lab_pin.sym} 380 3870 0 1 {name=l224 lab=VSS}
T {M56: stack of three} 300 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3870 0 0 {name=M57 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3840 0 1 {name=l225 lab=RWLEN_STACK2}
C {lab_pin.sym} 700 3870 0 0 {name=l226 lab=CLKD}
C {lab_pin.sym} 740 3900 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 740 3870 0 1 {name=l228 lab=VSS}
T {M57: stack of three} 660 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 3870 0 0 {name=M58 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 3840 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 1060 3870 0 0 {name=l230 lab=CLK_WL}
C {lab_pin.sym} 1100 3900 0 1 {name=l231 lab=RWLEN_B}
C {lab_pin.sym} 1100 3870 0 1 {name=l232 lab=VDD}
T {M58: rise is not critical} 1020 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3870 0 0 {name=M59 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3840 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 1420 3870 0 0 {name=l234 lab=READ}
C {lab_pin.sym} 1460 3900 0 1 {name=l235 lab=RWLEN_B}
C {lab_pin.sym} 1460 3870 0 1 {name=l236 lab=VDD}
T {M59: rise is not critical} 1380 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3870 0 0 {name=M60 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3840 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 1780 3870 0 0 {name=l238 lab=CLKD}
C {lab_pin.sym} 1820 3900 0 1 {name=l239 lab=RWLEN_B}
C {lab_pin.sym} 1820 3870 0 1 {name=l240 lab=VDD}
T {M60: fast strobe fall} 1740 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 3870 0 0 {name=M61 L=0.15 W=3.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 3840 0 1 {name=l241 lab=RWLEN}
C {lab_pin.sym} 2140 3870 0 0 {name=l242 lab=RWLEN_B}
C {lab_pin.sym} 2180 3900 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 2180 3870 0 1 {name=l244 lab=VSS}
T {M61: 60 fF row driver inputs} 2100 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 3870 0 0 {name=M62 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 3840 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 2500 3870 0 0 {name=l246 lab=RWLEN_B}
C {lab_pin.sym} 2540 3900 0 1 {name=l247 lab=RWLEN}
C {lab_pin.sym} 2540 3870 0 1 {name=l248 lab=VDD}
T {M62: rise edge 0.21 ns} 2460 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4070 0 0 {name=M63 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4040 0 1 {name=l249 lab=PRE}
C {lab_pin.sym} -20 4070 0 0 {name=l250 lab=CLK_PRE}
C {lab_pin.sym} 20 4100 0 1 {name=l251 lab=PRE_STACK1}
C {lab_pin.sym} 20 4070 0 1 {name=l252 lab=VSS}
T {M63: stack of three} -60 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 4070 0 0 {name=M64 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 4040 0 1 {name=l253 lab=PRE_STACK1}
C {lab_pin.sym} 340 4070 0 0 {name=l254 lab=READ}
C {lab_pin.sym} 380 4100 0 1 {name=l255 lab=PRE_STACK2}
C {lab_pin.sym} 380 4070 0 1 {name=l256 lab=VSS}
T {M64: stack of three} 300 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 4070 0 0 {name=M65 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4040 0 1 {name=l257 lab=PRE_STACK2}
C {lab_pin.sym} 700 4070 0 0 {name=l258 lab=CLKD}
C {lab_pin.sym} 740 4100 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 740 4070 0 1 {name=l260 lab=VSS}
T {M65: stack of three} 660 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 4070 0 0 {name=M66 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 4040 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 1060 4070 0 0 {name=l262 lab=CLK_PRE}
C {lab_pin.sym} 1100 4100 0 1 {name=l263 lab=PRE}
C {lab_pin.sym} 1100 4070 0 1 {name=l264 lab=VDD}
T {M66: rise is not critical} 1020 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 4070 0 0 {name=M67 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 4040 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 1420 4070 0 0 {name=l266 lab=READ}
C {lab_pin.sym} 1460 4100 0 1 {name=l267 lab=PRE}
C {lab_pin.sym} 1460 4070 0 1 {name=l268 lab=VDD}
T {M67: rise is not critical} 1380 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4070 0 0 {name=M68 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4040 0 1 {name=l269 lab=VDD}
C {lab_pin.sym} 1780 4070 0 0 {name=l270 lab=CLKD}
C {lab_pin.sym} 1820 4100 0 1 {name=l271 lab=PRE}
C {lab_pin.sym} 1820 4070 0 1 {name=l272 lab=VDD}
T {M68: fast strobe fall} 1740 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 4070 0 0 {name=M69 L=0.15 W=3.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 4040 0 1 {name=l273 lab=PRE_B}
C {lab_pin.sym} 2140 4070 0 0 {name=l274 lab=PRE}
C {lab_pin.sym} 2180 4100 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 2180 4070 0 1 {name=l276 lab=VSS}
T {M69: 60 fF precharge gates} 2100 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 4070 0 0 {name=M70 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 4040 0 1 {name=l277 lab=VDD}
C {lab_pin.sym} 2500 4070 0 0 {name=l278 lab=PRE}
C {lab_pin.sym} 2540 4100 0 1 {name=l279 lab=PRE_B}
C {lab_pin.sym} 2540 4070 0 1 {name=l280 lab=VDD}
T {M70: rise edge 0.21 ns} 2460 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4270 0 0 {name=M71 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4240 0 1 {name=l281 lab=SAE_B}
C {lab_pin.sym} -20 4270 0 0 {name=l282 lab=CLK_SAE}
C {lab_pin.sym} 20 4300 0 1 {name=l283 lab=SAE_STACK1}
C {lab_pin.sym} 20 4270 0 1 {name=l284 lab=VSS}
T {M71: stack of three} -60 4320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 4270 0 0 {name=M72 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 4240 0 1 {name=l285 lab=SAE_STACK1}
C {lab_pin.sym} 340 4270 0 0 {name=l286 lab=READ}
C {lab_pin.sym} 380 4300 0 1 {name=l287 lab=SAE_STACK2}
C {lab_pin.sym} 380 4270 0 1 {name=l288 lab=VSS}
T {M72: stack of three} 300 4320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 4270 0 0 {name=M73 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 4240 0 1 {name=l289 lab=SAE_STACK2}
C {lab_pin.sym} 700 4270 0 0 {name=l290 lab=CLKD}
C {lab_pin.sym} 740 4300 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 740 4270 0 1 {name=l292 lab=VSS}
T {M73: stack of three} 660 4320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 4270 0 0 {name=M74 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 4240 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 1060 4270 0 0 {name=l294 lab=CLK_SAE}
C {lab_pin.sym} 1100 4300 0 1 {name=l295 lab=SAE_B}
C {lab_pin.sym} 1100 4270 0 1 {name=l296 lab=VDD}
T {M74: rise is not critical} 1020 4320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 4270 0 0 {name=M75 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 4240 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 1420 4270 0 0 {name=l298 lab=READ}
C {lab_pin.sym} 1460 4300 0 1 {name=l299 lab=SAE_B}
C {lab_pin.sym} 1460 4270 0 1 {name=l300 lab=VDD}
T {M75: rise is not critical} 1380 4320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4270 0 0 {name=M76 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4240 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 1780 4270 0 0 {name=l302 lab=CLKD}
C {lab_pin.sym} 1820 4300 0 1 {name=l303 lab=SAE_B}
C {lab_pin.sym} 1820 4270 0 1 {name=l304 lab=VDD}
T {M76: fast strobe fall} 1740 4320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 4270 0 0 {name=M77 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 4240 0 1 {name=l305 lab=SAE}
C {lab_pin.sym} 2140 4270 0 0 {name=l306 lab=SAE_B}
C {lab_pin.sym} 2180 4300 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 2180 4270 0 1 {name=l308 lab=VSS}
T {M77: 80 fF StrongARM tails, falls before RWLEN} 2100 4320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 4270 0 0 {name=M78 L=0.15 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 4240 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 2500 4270 0 0 {name=l310 lab=SAE_B}
C {lab_pin.sym} 2540 4300 0 1 {name=l311 lab=SAE}
C {lab_pin.sym} 2540 4270 0 1 {name=l312 lab=VDD}
T {M78: rise set by the chain} 2460 4320 0 0 0.2 0.2 {}
