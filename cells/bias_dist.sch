v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_dist  power-gated bias from the ibias reference} -300 -420 0 0 0.3 0.3 {}
T {The 50 uA reference sunk at ibias flows through a low-voltage cascode
pfet pair. RC drops 0.3 V between the two gate lines, which holds MP1
at the edge of saturation without a separate cascode bias leg. Four
unit legs mirror 200 uA into MN, the diode unit that sets ngate for
every tail, DAC and buffer unit. With bias_en low the pfet gates are
pulled to vdd, ngate to vss, and ibias is clamped to vss so that the
reference sink draws nothing from vdd.} -300 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -200 0 0 {name=MP1 W=16 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {16/0.5: about 0.23 V saturation voltage at 50 uA} -300 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -180 -200 0 0 {name=l2 lab=pg}
C {lab_pin.sym} -140 -170 0 1 {name=l3 lab=a1}
C {lab_pin.sym} -140 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -160 -100 0 0 {name=MP1C W=16 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -140 -130 0 1 {name=l5 lab=a1}
C {lab_pin.sym} -180 -100 0 0 {name=l6 lab=pc}
C {lab_pin.sym} -140 -70 0 1 {name=l7 lab=pg}
C {lab_pin.sym} -140 -100 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} -140 0 0 0 {name=RC L=11.5 model=res_high_po_0p69 spiceprefix=X mult=1}
T {about 6 kohm: 0.3 V at 50 uA} -110 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 -30 0 1 {name=l9 lab=pg}
C {lab_pin.sym} -140 30 0 1 {name=l10 lab=pc}
C {lab_pin.sym} -160 0 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -160 100 0 0 {name=MSW W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input switch} -110 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 70 0 1 {name=l12 lab=pc}
C {lab_pin.sym} -180 100 0 0 {name=l13 lab=bias_en}
C {lab_pin.sym} -140 130 0 1 {name=l14 lab=ibias}
C {lab_pin.sym} -140 100 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -160 200 0 0 {name=MCL W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ibias clamp: holds the pin within tens of mV of vss at 50 uA} -110 200 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 170 0 1 {name=l16 lab=ibias}
C {lab_pin.sym} -180 200 0 0 {name=l17 lab=bias_off}
C {lab_pin.sym} -140 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -140 200 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 140 -200 0 0 {name=MP2[3:0] W=16 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {four unit legs, 4 x 50 uA} 180 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 120 -200 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 160 -170 0 1 {name=l23 lab=a2[3:0]}
C {lab_pin.sym} 160 -200 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 140 -100 0 0 {name=MP2C[3:0] W=16 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 -130 0 1 {name=l25 lab=a2[3:0]}
C {lab_pin.sym} 120 -100 0 0 {name=l26 lab=pc}
C {lab_pin.sym} 160 -70 0 1 {name=l27 lab=ngate}
C {lab_pin.sym} 160 -100 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 140 20 0 0 {name=MN W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {master unit, the common 16/0.5 device and 2.85 um resistor at 200 uA} 180 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -10 0 1 {name=l31 lab=ngate}
C {lab_pin.sym} 120 20 0 0 {name=l32 lab=ngate}
C {lab_pin.sym} 160 50 0 1 {name=l33 lab=sm}
C {lab_pin.sym} 160 20 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 160 110 0 0 {name=RN L=6.66 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 160 80 0 1 {name=l35 lab=sm}
C {lab_pin.sym} 160 140 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 140 110 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MUG W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {power-down pull-ups} 440 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l42 lab=bias_en}
C {lab_pin.sym} 420 -170 0 1 {name=l43 lab=pg}
C {lab_pin.sym} 420 -200 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MUC W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -130 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l46 lab=bias_en}
C {lab_pin.sym} 420 -70 0 1 {name=l47 lab=pc}
C {lab_pin.sym} 420 -100 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 20 0 0 {name=MDN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ngate pull-down} 440 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -10 0 1 {name=l51 lab=ngate}
C {lab_pin.sym} 380 20 0 0 {name=l52 lab=bias_off}
C {lab_pin.sym} 420 50 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 420 20 0 1 {name=l54 lab=vss}
C {iopin.sym} -400 -120 0 1 {name=p1 lab=ibias}
C {iopin.sym} -400 -100 0 1 {name=p2 lab=bias_en}
C {iopin.sym} -400 -80 0 1 {name=p3 lab=bias_off}
C {iopin.sym} -400 -60 0 1 {name=p4 lab=ngate}
C {iopin.sym} -400 -40 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 -20 0 1 {name=p6 lab=vss}
