v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_gate.sch : latch-based clock gate with three enables} -300 -420 0 0 0.3 0.3 {}
T {GCLK follows CLK in a cycle whose enable was high before CLK rose. The latch} -300 1400 0 0 0.2 0.2 {}
T {is open while CLK is low, so GCLK never carries a partial pulse.} -300 1430 0 0 0.2 0.2 {}
C {iopin.sym} -300 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -310 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -280 0 0 {name=p3 lab=CLK}
C {iopin.sym} -300 -250 0 0 {name=p4 lab=EN0}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=EN1}
C {iopin.sym} -300 -190 0 0 {name=p6 lab=EN2}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=GCLK}
T {M1: stack of three, three times NMOS} -60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=M1 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=NOR_S1}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=EN0}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=VDD}
T {M2: stack of three, three times NMOS} 240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 60 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=NOR_S2}
C {lab_pin.sym} 280 60 0 0 {name=l6 lab=EN1}
C {lab_pin.sym} 320 90 0 1 {name=l7 lab=NOR_S1}
C {lab_pin.sym} 320 60 0 1 {name=l8 lab=VDD}
T {M3: stack of three, three times NMOS} 540 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 60 0 0 {name=M3 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=ENABLE_B}
C {lab_pin.sym} 580 60 0 0 {name=l10 lab=EN2}
C {lab_pin.sym} 620 90 0 1 {name=l11 lab=NOR_S2}
C {lab_pin.sym} 620 60 0 1 {name=l12 lab=VDD}
T {M4: minimum load on EN0} 840 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=ENABLE_B}
C {lab_pin.sym} 880 60 0 0 {name=l14 lab=EN0}
C {lab_pin.sym} 920 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 60 0 1 {name=l16 lab=VSS}
T {M5: minimum load on EN1} 1140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=ENABLE_B}
C {lab_pin.sym} 1180 60 0 0 {name=l18 lab=EN1}
C {lab_pin.sym} 1220 90 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 60 0 1 {name=l20 lab=VSS}
T {M6: minimum load on EN2} 1440 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=ENABLE_B}
C {lab_pin.sym} 1480 60 0 0 {name=l22 lab=EN2}
C {lab_pin.sym} 1520 90 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 60 0 1 {name=l24 lab=VSS}
T {M7: two pass-gate gates} -60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=CLK_B}
C {lab_pin.sym} -20 280 0 0 {name=l26 lab=CLK}
C {lab_pin.sym} 20 310 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 280 0 1 {name=l28 lab=VDD}
T {M8: two pass-gate gates} 240 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 280 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 250 0 1 {name=l29 lab=CLK_B}
C {lab_pin.sym} 280 280 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 320 310 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 280 0 1 {name=l32 lab=VSS}
T {M9: minimum, open while CLK is low} 540 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 280 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l33 lab=HOLD_B}
C {lab_pin.sym} 580 280 0 0 {name=l34 lab=CLK_B}
C {lab_pin.sym} 620 310 0 1 {name=l35 lab=ENABLE_B}
C {lab_pin.sym} 620 280 0 1 {name=l36 lab=VSS}
T {M10: minimum, open while CLK is low} 840 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 280 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 250 0 1 {name=l37 lab=HOLD_B}
C {lab_pin.sym} 880 280 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 920 310 0 1 {name=l39 lab=ENABLE_B}
C {lab_pin.sym} 920 280 0 1 {name=l40 lab=VDD}
T {M11: NAND and keeper gates} 1140 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 280 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=l41 lab=HOLD}
C {lab_pin.sym} 1180 280 0 0 {name=l42 lab=HOLD_B}
C {lab_pin.sym} 1220 310 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 280 0 1 {name=l44 lab=VDD}
T {M12: NAND and keeper gates} 1440 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 280 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 250 0 1 {name=l45 lab=HOLD}
C {lab_pin.sym} 1480 280 0 0 {name=l46 lab=HOLD_B}
C {lab_pin.sym} 1520 310 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 280 0 1 {name=l48 lab=VSS}
T {M13: weak keeper} -60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l49 lab=KEEP_P}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=HOLD}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l52 lab=VDD}
T {M14: keeper on while CLK is high} 240 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l53 lab=HOLD_B}
C {lab_pin.sym} 280 500 0 0 {name=l54 lab=CLK_B}
C {lab_pin.sym} 320 530 0 1 {name=l55 lab=KEEP_P}
C {lab_pin.sym} 320 500 0 1 {name=l56 lab=VDD}
T {M15: keeper on while CLK is high} 540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l57 lab=HOLD_B}
C {lab_pin.sym} 580 500 0 0 {name=l58 lab=CLK}
C {lab_pin.sym} 620 530 0 1 {name=l59 lab=KEEP_N}
C {lab_pin.sym} 620 500 0 1 {name=l60 lab=VSS}
T {M16: weak keeper} 840 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l61 lab=KEEP_N}
C {lab_pin.sym} 880 500 0 0 {name=l62 lab=HOLD}
C {lab_pin.sym} 920 530 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l64 lab=VSS}
T {M17: 17 fF of output gates} 1140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l65 lab=GATED_B}
C {lab_pin.sym} 1180 500 0 0 {name=l66 lab=CLK}
C {lab_pin.sym} 1220 530 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1220 500 0 1 {name=l68 lab=VDD}
T {M18: 17 fF of output gates} 1440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l69 lab=GATED_B}
C {lab_pin.sym} 1480 500 0 0 {name=l70 lab=HOLD}
C {lab_pin.sym} 1520 530 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1520 500 0 1 {name=l72 lab=VDD}
T {M19: stack of two, CLK nearest the output} -60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l73 lab=GATED_B}
C {lab_pin.sym} -20 720 0 0 {name=l74 lab=CLK}
C {lab_pin.sym} 20 750 0 1 {name=l75 lab=NAND_S}
C {lab_pin.sym} 20 720 0 1 {name=l76 lab=VSS}
T {M20: stack of two} 240 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 720 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l77 lab=NAND_S}
C {lab_pin.sym} 280 720 0 0 {name=l78 lab=HOLD}
C {lab_pin.sym} 320 750 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 320 720 0 1 {name=l80 lab=VSS}
T {M21: 16 data flops and wire, 110 fF} 540 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 720 0 0 {name=M21 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l81 lab=GCLK}
C {lab_pin.sym} 580 720 0 0 {name=l82 lab=GATED_B}
C {lab_pin.sym} 620 750 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 620 720 0 1 {name=l84 lab=VDD}
T {M22: 16 data flops and wire, 110 fF} 840 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=M22 L=0.15 W=3.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l85 lab=GCLK}
C {lab_pin.sym} 880 720 0 0 {name=l86 lab=GATED_B}
C {lab_pin.sym} 920 750 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 920 720 0 1 {name=l88 lab=VSS}
