v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_amp.sch : StrongARM comparator with NAND output latch} -300 -320 0 0 0.3 0.3 {}
T {VREF is sampled onto M2 while SAE is low. Both inputs then see} -300 1220 0 0 0.2 0.2 {}
T {the same kickback when the tail switches, because M2 matches the} -300 1250 0 0 0.2 0.2 {}
T {RBL capacitance. M2 must follow the extracted RBL load.} -300 1280 0 0 0.2 0.2 {}
T {SET and CLEAR isolate OUT_P and OUT_N from the latch state,} 1400 1220 0 0 0.2 0.2 {}
T {which otherwise loads them unequally and gives hysteresis.} 1400 1250 0 0 0.2 0.2 {}
T {M1: minimum size, little feedthrough onto VREF_IN} 1000 480 0 0 0.2 0.2 {}
T {M2: 2.25 um2, VREF_IN node 27 fF like the extracted RBL} 1000 680 0 0 0.2 0.2 {}
T {M3: W 1 keeps the input overdrive low for gain} 160 880 0 0 0.2 0.2 {}
T {M4: 1.4 um2, sigma(VT) near 3.6 mV} -120 680 0 0 0.2 0.2 {}
T {M5: matches M4} 440 680 0 0 0.2 0.2 {}
T {M6: 0.6 um2, offset weight 0.5 to 0.65} -120 480 0 0 0.2 0.2 {}
T {M7: matches M6} 440 480 0 0 0.2 0.2 {}
T {M8: offset weight near zero, sized for speed} -120 280 0 0 0.2 0.2 {}
T {M9: matches M8} 440 280 0 0 0.2 0.2 {}
T {M10: minimum, least feedthrough above VDD} -120 60 0 0 0.2 0.2 {}
T {M11: matches M10} 440 60 0 0 0.2 0.2 {}
T {M12: minimum, least feedthrough above VDD} 160 480 0 0 0.2 0.2 {}
T {M13: matches M12} 720 480 0 0 0.2 0.2 {}
T {M14: drives M18, M19 and M31} 1280 60 0 0 0.2 0.2 {}
T {M15: small load on OUT_P} 1280 280 0 0 0.2 0.2 {}
T {M16: matches M14} 1560 60 0 0 0.2 0.2 {}
T {M17: matches M15} 1560 280 0 0 0.2 0.2 {}
T {M18: drives the M22 pull-up} 1840 60 0 0 0.2 0.2 {}
T {M19: drives M25} 1840 280 0 0 0.2 0.2 {}
T {M20: matches M18} 2120 60 0 0 0.2 0.2 {}
T {M21: matches M19} 2120 280 0 0 0.2 0.2 {}
T {M22: DOUT rise into 15 fF} 1280 680 0 0 0.2 0.2 {}
T {M23: keeper, loses to M30} 1560 680 0 0 0.2 0.2 {}
T {M24: holds DOUT low} 1280 880 0 0 0.2 0.2 {}
T {M25: holds DOUT low} 1280 1080 0 0 0.2 0.2 {}
T {M26: matches M22} 1840 680 0 0 0.2 0.2 {}
T {M27: keeper, loses to M31} 2120 680 0 0 0.2 0.2 {}
T {M28: matches M24} 1840 880 0 0 0.2 0.2 {}
T {M29: matches M25} 1840 1080 0 0 0.2 0.2 {}
T {M30: clears DOUT one stage after OUT_N} 1560 880 0 0 0.2 0.2 {}
T {M31: matches M30} 2120 880 0 0 0.2 0.2 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -210 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=SAE}
C {iopin.sym} -300 -150 0 0 {name=p4 lab=RBL}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=VREF}
C {iopin.sym} -300 -90 0 0 {name=p6 lab=DOUT}
C {sky130_fd_pr/pfet_01v8.sym} 1120 420 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 390 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} 1100 420 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 1140 450 0 1 {name=l3 lab=VREF_IN}
C {lab_pin.sym} 1140 420 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 620 0 0 {name=M2 L=1.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 590 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 1100 620 0 0 {name=l6 lab=VREF_IN}
C {lab_pin.sym} 1140 650 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1140 620 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 820 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 790 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 260 820 0 0 {name=l10 lab=SAE}
C {lab_pin.sym} 300 850 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 300 820 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=M4 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l13 lab=DIFF_N}
C {lab_pin.sym} -20 620 0 0 {name=l14 lab=RBL}
C {lab_pin.sym} 20 650 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 20 620 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 620 0 0 {name=M5 L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 590 0 1 {name=l17 lab=DIFF_P}
C {lab_pin.sym} 540 620 0 0 {name=l18 lab=VREF_IN}
C {lab_pin.sym} 580 650 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 580 620 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M6 L=0.3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l21 lab=OUT_N}
C {lab_pin.sym} -20 420 0 0 {name=l22 lab=OUT_P}
C {lab_pin.sym} 20 450 0 1 {name=l23 lab=DIFF_N}
C {lab_pin.sym} 20 420 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 420 0 0 {name=M7 L=0.3 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 390 0 1 {name=l25 lab=OUT_P}
C {lab_pin.sym} 540 420 0 0 {name=l26 lab=OUT_N}
C {lab_pin.sym} 580 450 0 1 {name=l27 lab=DIFF_P}
C {lab_pin.sym} 580 420 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 220 0 0 {name=l30 lab=OUT_P}
C {lab_pin.sym} 20 250 0 1 {name=l31 lab=OUT_N}
C {lab_pin.sym} 20 220 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 560 220 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 190 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 540 220 0 0 {name=l34 lab=OUT_N}
C {lab_pin.sym} 580 250 0 1 {name=l35 lab=OUT_P}
C {lab_pin.sym} 580 220 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 20 30 0 1 {name=l39 lab=OUT_N}
C {lab_pin.sym} 20 0 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 580 30 0 1 {name=l43 lab=OUT_P}
C {lab_pin.sym} 580 0 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 420 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 390 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 260 420 0 0 {name=l46 lab=SAE}
C {lab_pin.sym} 300 450 0 1 {name=l47 lab=DIFF_N}
C {lab_pin.sym} 300 420 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 420 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 390 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 820 420 0 0 {name=l50 lab=SAE}
C {lab_pin.sym} 860 450 0 1 {name=l51 lab=DIFF_P}
C {lab_pin.sym} 860 420 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l54 lab=OUT_P}
C {lab_pin.sym} 1420 30 0 1 {name=l55 lab=SET}
C {lab_pin.sym} 1420 0 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 0 {name=M15 L=0.15 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l57 lab=SET}
C {lab_pin.sym} 1380 220 0 0 {name=l58 lab=OUT_P}
C {lab_pin.sym} 1420 250 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 220 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l62 lab=OUT_N}
C {lab_pin.sym} 1700 30 0 1 {name=l63 lab=CLEAR}
C {lab_pin.sym} 1700 0 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=M17 L=0.15 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l65 lab=CLEAR}
C {lab_pin.sym} 1660 220 0 0 {name=l66 lab=OUT_N}
C {lab_pin.sym} 1700 250 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1700 220 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1960 0 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1940 0 0 0 {name=l70 lab=SET}
C {lab_pin.sym} 1980 30 0 1 {name=l71 lab=SET_B}
C {lab_pin.sym} 1980 0 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1960 220 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 190 0 1 {name=l73 lab=SET_B}
C {lab_pin.sym} 1940 220 0 0 {name=l74 lab=SET}
C {lab_pin.sym} 1980 250 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1980 220 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 2220 0 0 0 {name=l78 lab=CLEAR}
C {lab_pin.sym} 2260 30 0 1 {name=l79 lab=CLEAR_B}
C {lab_pin.sym} 2260 0 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 220 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 190 0 1 {name=l81 lab=CLEAR_B}
C {lab_pin.sym} 2220 220 0 0 {name=l82 lab=CLEAR}
C {lab_pin.sym} 2260 250 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2260 220 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 620 0 0 {name=M22 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 590 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1380 620 0 0 {name=l86 lab=SET_B}
C {lab_pin.sym} 1420 650 0 1 {name=l87 lab=DOUT}
C {lab_pin.sym} 1420 620 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 620 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 590 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1660 620 0 0 {name=l90 lab=DOUT_B}
C {lab_pin.sym} 1700 650 0 1 {name=l91 lab=DOUT}
C {lab_pin.sym} 1700 620 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 820 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 790 0 1 {name=l93 lab=DOUT}
C {lab_pin.sym} 1380 820 0 0 {name=l94 lab=DOUT_B}
C {lab_pin.sym} 1420 850 0 1 {name=l95 lab=LATCH_P}
C {lab_pin.sym} 1420 820 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1020 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 990 0 1 {name=l97 lab=LATCH_P}
C {lab_pin.sym} 1380 1020 0 0 {name=l98 lab=SET_B}
C {lab_pin.sym} 1420 1050 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1420 1020 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1960 620 0 0 {name=M26 L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 590 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1940 620 0 0 {name=l102 lab=CLEAR_B}
C {lab_pin.sym} 1980 650 0 1 {name=l103 lab=DOUT_B}
C {lab_pin.sym} 1980 620 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2240 620 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 590 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2220 620 0 0 {name=l106 lab=DOUT}
C {lab_pin.sym} 2260 650 0 1 {name=l107 lab=DOUT_B}
C {lab_pin.sym} 2260 620 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1960 820 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 790 0 1 {name=l109 lab=DOUT_B}
C {lab_pin.sym} 1940 820 0 0 {name=l110 lab=DOUT}
C {lab_pin.sym} 1980 850 0 1 {name=l111 lab=LATCH_N}
C {lab_pin.sym} 1980 820 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1020 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 990 0 1 {name=l113 lab=LATCH_N}
C {lab_pin.sym} 1940 1020 0 0 {name=l114 lab=CLEAR_B}
C {lab_pin.sym} 1980 1050 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1980 1020 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 820 0 0 {name=M30 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 790 0 1 {name=l117 lab=DOUT}
C {lab_pin.sym} 1660 820 0 0 {name=l118 lab=CLEAR}
C {lab_pin.sym} 1700 850 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1700 820 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2240 820 0 0 {name=M31 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 790 0 1 {name=l121 lab=DOUT_B}
C {lab_pin.sym} 2220 820 0 0 {name=l122 lab=SET}
C {lab_pin.sym} 2260 850 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2260 820 0 1 {name=l124 lab=VSS}
