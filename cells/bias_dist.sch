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
C {lab_pin.sym} -180 420 0 0 {name=l26 lab=nm}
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
C {lab_pin.sym} 160 -70 0 1 {name=l35 lab=nm}
C {lab_pin.sym} 160 -100 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 140 20 0 0 {name=MN W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {master unit, the common 16/0.5 device and 14.56 um resistor at 200 uA} 180 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 160 -10 0 1 {name=l37 lab=nm}
C {lab_pin.sym} 120 20 0 0 {name=l38 lab=nm}
C {lab_pin.sym} 160 50 0 1 {name=l39 lab=sm}
C {lab_pin.sym} 160 20 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 160 110 0 0 {name=RN L=14.56 model=res_high_po_2p85 spiceprefix=X mult=1}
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
C {iopin.sym} -400 -70 0 1 {name=p7 lab=core_en}
C {iopin.sym} -400 -65 0 1 {name=p8 lab=acquire}
C {iopin.sym} -400 -60 0 1 {name=p4 lab=ngate}
C {iopin.sym} -400 -40 0 1 {name=p5 lab=vdd}
C {iopin.sym} -400 -20 0 1 {name=p6 lab=vss}
T {Gate-line filter} 700 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 -300 0 0 {name=RF L=540 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -330 0 1 {name=l57 lab=nm}
C {lab_pin.sym} 720 -270 0 1 {name=l58 lab=ngate}
C {lab_pin.sym} 700 -300 0 0 {name=l59 lab=vss}
T {540/0.35, about 500 kohm: with the line's own gate
capacitance of about 2.7 pF the corner is near 120 kHz} 760 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -160 0 0 {name=MBC W=20 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -190 0 1 {name=l60 lab=nm}
C {lab_pin.sym} 680 -160 0 0 {name=l61 lab=core_en}
C {lab_pin.sym} 720 -130 0 1 {name=l62 lab=ngate}
C {lab_pin.sym} 720 -160 0 1 {name=l63 lab=vdd}
T {bypass while core_en is low. lvt, because a standard pfet
and nfet both turn off near 1.1 V at ss_cold} 740 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=MBN W=20 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -70 0 1 {name=l64 lab=nm}
C {lab_pin.sym} 680 -40 0 0 {name=l65 lab=core_off}
C {lab_pin.sym} 720 -10 0 1 {name=l66 lab=ngate}
C {lab_pin.sym} 720 -40 0 1 {name=l67 lab=vss}
T {carries the line up from vss, where the pfet is off} 740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 80 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 50 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 680 80 0 0 {name=l69 lab=core_en}
C {lab_pin.sym} 720 110 0 1 {name=l70 lab=core_off}
C {lab_pin.sym} 720 80 0 1 {name=l71 lab=vdd}
T {core_en inverter} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 180 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 150 0 1 {name=l72 lab=core_off}
C {lab_pin.sym} 680 180 0 0 {name=l73 lab=core_en}
C {lab_pin.sym} 720 210 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 720 180 0 1 {name=l75 lab=vss}
T {0.5/0.15: drives only the 20 um gate of MBN} 740 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -160 0 0 {name=MBA W=20 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -190 0 1 {name=l76 lab=nm}
C {lab_pin.sym} 980 -160 0 0 {name=l77 lab=hold}
C {lab_pin.sym} 1020 -130 0 1 {name=l78 lab=ngate}
C {lab_pin.sym} 1020 -160 0 1 {name=l79 lab=vdd}
T {bypass while acquire is high and for about 50 ns after,
so the line first recovers from the code change} 1040 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -40 0 0 {name=MHN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -70 0 1 {name=l80 lab=hold}
C {lab_pin.sym} 980 -40 0 0 {name=l81 lab=acquire}
C {lab_pin.sym} 1020 -10 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1020 -40 0 1 {name=l83 lab=vss}
T {closes the bypass at once} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 80 0 0 {name=MHP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 50 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 980 80 0 0 {name=l85 lab=acquire}
C {lab_pin.sym} 1020 110 0 1 {name=l86 lab=hr}
C {lab_pin.sym} 1020 80 0 1 {name=l87 lab=vdd}
T {1/0.15: RH, not the device, sets the ramp} 1040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 200 0 0 {name=RH L=215 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 1 {name=l88 lab=hr}
C {lab_pin.sym} 1000 230 0 1 {name=l89 lab=hold}
C {lab_pin.sym} 980 200 0 0 {name=l90 lab=vss}
T {200 kohm into CH: the slow ramp opens MBA gradually, so its
channel charge leaves through the master side} 1040 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 320 0 0 {name=CH model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 290 0 1 {name=l91 lab=hold}
C {lab_pin.sym} 1000 350 0 1 {name=l92 lab=vss}
T {20 x 20 um, about 0.8 pF} 1040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MDM W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 110 0 1 {name=l93 lab=nm}
C {lab_pin.sym} 380 140 0 0 {name=l94 lab=bias_off}
C {lab_pin.sym} 420 170 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 420 140 0 1 {name=l96 lab=vss}
T {master pull-down, 2/0.15 as MDN} 440 120 0 0 0.2 0.2 {}
T {Wire estimates, 0.085 fF/um for a 0.14 um metal1 track over field
(kit: 25.78 aF/um2 area, 40.57 aF/um each edge)} 400 300 0 0 0.2 0.2 {}
C {capa.sym} 420 380 0 0 {name=CWPG m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 420 350 0 1 {name=l97 lab=pg}
C {lab_pin.sym} 420 410 0 1 {name=l98 lab=vss}
T {pg across MP1 and the four legs, about 60 um} 460 360 0 0 0.2 0.2 {}
C {capa.sym} 420 480 0 0 {name=CWPC m=1 value=5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 420 450 0 1 {name=l99 lab=pc}
C {lab_pin.sym} 420 510 0 1 {name=l100 lab=vss}
T {pc across the five cascodes, about 60 um} 460 460 0 0 0.2 0.2 {}
C {capa.sym} 420 580 0 0 {name=CWNM m=1 value=3.4f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 420 550 0 1 {name=l101 lab=nm}
C {lab_pin.sym} 420 610 0 1 {name=l102 lab=vss}
T {master node to the legs and bypass, about 40 um} 460 560 0 0 0.2 0.2 {}
C {capa.sym} 420 680 0 0 {name=CWIB m=1 value=4.3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 420 650 0 1 {name=l103 lab=ibias}
C {lab_pin.sym} 420 710 0 1 {name=l104 lab=vss}
T {pin to MSW and MCL, about 50 um} 460 660 0 0 0.2 0.2 {}
C {capa.sym} 420 780 0 0 {name=CWHD m=1 value=1.7f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 420 750 0 1 {name=l105 lab=hold}
C {lab_pin.sym} 420 810 0 1 {name=l106 lab=vss}
T {hold to MBA, about 20 um} 460 760 0 0 0.2 0.2 {}
