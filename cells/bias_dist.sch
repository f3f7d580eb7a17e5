v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_dist  power-gated bias from the ibias reference} -300 -420 0 0 0.3 0.3 {}
T {The 50 uA reference sunk at ibias flows through MSW into pg, the
drain of the input cascode MP1C and the gate of every mirror device, so the
pin sits one source-gate drop of the wide MP1 under vdd. A separate leg, MPB
fed from ngate through MNB, holds the cascode gate line pc. Four unit legs
mirror 200 uA into MN, the diode unit that sets ngate for every tail, DAC
and buffer unit. With bias_en low pg is pulled to vdd, pc and ngate to vss,
the pc leg is cut at MSB, and ibias is clamped to vss so that the reference
sink draws nothing from vdd.} -300 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -200 0 0 {name=MP1 W=40 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {40/0.5: wide for a small source-gate drop, which holds ibias near
0.4 V at ss_cold. No wider, because the sink must slew pg onto its
final value within about 25 ns of enable. A wider MP1 starts the legs
too late for the oscillator to settle in the band bench's window} -300 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -180 -200 0 0 {name=l2 lab=pg}
C {lab_pin.sym} -140 -170 0 1 {name=l3 lab=a1}
C {lab_pin.sym} -140 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -160 -100 0 0 {name=MP1C W=96 L=0.25 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {96/0.25: wide for a small saturation voltage, short to keep pc light} -110 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 -130 0 1 {name=l5 lab=a1}
C {lab_pin.sym} -180 -100 0 0 {name=l6 lab=pc}
C {lab_pin.sym} -140 -70 0 1 {name=l7 lab=pg}
C {lab_pin.sym} -140 -100 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -160 0 0 0 {name=MSW W=16 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input switch: drops about 5 mV at ss_cold} -110 0 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 -30 0 1 {name=l9 lab=pg}
C {lab_pin.sym} -180 0 0 0 {name=l10 lab=bias_en}
C {lab_pin.sym} -140 30 0 1 {name=l11 lab=ibias}
C {lab_pin.sym} -140 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -160 100 0 0 {name=MCL W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ibias clamp: holds the pin within tens of mV of vss at 50 uA} -110 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 70 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} -180 100 0 0 {name=l14 lab=bias_off}
C {lab_pin.sym} -140 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -140 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -160 220 0 0 {name=MSB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cuts the pc leg in power-down} -110 220 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -180 220 0 0 {name=l18 lab=bias_off}
C {lab_pin.sym} -140 250 0 1 {name=l19 lab=sb}
C {lab_pin.sym} -140 220 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -160 320 0 0 {name=MPB W=1.5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1.5/1 at about 6 uA: pc sits low enough for MP1 and MP2 and high
enough for MP2C at ss_hot. A wider MPB charges pc past its final
value before ngate rises, and the cascodes then stall the start-up} -110 300 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 290 0 1 {name=l21 lab=sb}
C {lab_pin.sym} -180 320 0 0 {name=l22 lab=pc}
C {lab_pin.sym} -140 350 0 1 {name=l23 lab=pc}
C {lab_pin.sym} -140 320 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -160 420 0 0 {name=MNB W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1/4: 6 to 7 uA from ngate, so pc follows the reference} -110 420 0 0 0.2 0.2 {}
C {lab_pin.sym} -140 390 0 1 {name=l25 lab=pc}
C {lab_pin.sym} -180 420 0 0 {name=l26 lab=ngate}
C {lab_pin.sym} -140 450 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -140 420 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 140 -200 0 0 {name=MP2[3:0] W=40 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {four unit legs, 4 x 50 uA, matched to MP1 and MP1C} 180 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 120 -200 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 160 -170 0 1 {name=l31 lab=a2[3:0]}
C {lab_pin.sym} 160 -200 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 140 -100 0 0 {name=MP2C[3:0] W=96 L=0.25 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 -130 0 1 {name=l33 lab=a2[3:0]}
C {lab_pin.sym} 120 -100 0 0 {name=l34 lab=pc}
C {lab_pin.sym} 160 -70 0 1 {name=l35 lab=ngate}
C {lab_pin.sym} 160 -100 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 140 20 0 0 {name=MN W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {master unit, the common 16/0.5 device and 2.85 um resistor at 200 uA} 180 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -10 0 1 {name=l37 lab=ngate}
C {lab_pin.sym} 120 20 0 0 {name=l38 lab=ngate}
C {lab_pin.sym} 160 50 0 1 {name=l39 lab=sm}
C {lab_pin.sym} 160 20 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 160 110 0 0 {name=RN L=6.66 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 160 80 0 1 {name=l41 lab=sm}
C {lab_pin.sym} 160 140 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 140 110 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MUG W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pg pull-up} 440 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -230 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l45 lab=bias_en}
C {lab_pin.sym} 420 -170 0 1 {name=l46 lab=pg}
C {lab_pin.sym} 420 -200 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MDC W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pc pull-down: the cascodes start on, so pg and ngate need no start-up path} 440 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 1 {name=l48 lab=pc}
C {lab_pin.sym} 380 -100 0 0 {name=l49 lab=bias_off}
C {lab_pin.sym} 420 -70 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 20 0 0 {name=MDN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ngate pull-down} 440 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -10 0 1 {name=l52 lab=ngate}
C {lab_pin.sym} 380 20 0 0 {name=l53 lab=bias_off}
C {lab_pin.sym} 420 50 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 420 20 0 1 {name=l55 lab=vss}
C {iopin.sym} -400 -120 0 1 {name=p1 lab=ibias}
C {iopin.sym} -400 -100 0 1 {name=p2 lab=bias_en}
C {iopin.sym} -400 -80 0 1 {name=p3 lab=bias_off}
C {iopin.sym} -400 -60 0 1 {name=p4 lab=ngate}
C {iopin.sym} -400 -40 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 -20 0 1 {name=p6 lab=vss}
