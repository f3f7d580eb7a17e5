v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tune_dac  4-bit tuning current DAC, I and Q outputs} -400 -620 0 0 0.3 0.3 {}
T {Each output carries four floor units while core_en is high, plus 1, 2,
4 and 8 code units for tune0 to tune3, so 0.8 mA to 4.18 mA in 0.225 mA
steps. The floor units are the degenerated 16/0.5 device of the tail
mirrors and the code units the same device scaled by 1.125 in width and
conductance, all on the same gate line ngate, so the noise of the
reference cancels in the ratio of tuning to core current. Every unit has its own switch of one size, so
all units see the same drop and the binary weights hold. An unselected
unit is dumped to vdd, which keeps the supply current independent of the
code. core_en is merged into the switch gates rather than added as a
series switch, because at 1.62 V and -40 C the tuning pair leaves its
tail only about 0.5 V at code 15, which the unit needs almost entirely.} -400 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -60 0 0 0 {name=MFI[3:0] W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -40 -30 0 1 {name=l1 lab=dfi[3:0]}
C {lab_pin.sym} -80 0 0 0 {name=l2 lab=ngate}
C {lab_pin.sym} -40 30 0 1 {name=l3 lab=sfi[3:0]}
C {lab_pin.sym} -40 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} -40 100 0 0 {name=RFI[3:0] L=14.56 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} -40 70 0 1 {name=l5 lab=sfi[3:0]}
C {lab_pin.sym} -40 130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -60 100 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -60 -160 0 0 {name=MFSI[3:0] W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -40 -190 0 1 {name=l8 lab=outi}
C {lab_pin.sym} -80 -160 0 0 {name=l9 lab=core_en}
C {lab_pin.sym} -40 -130 0 1 {name=l10 lab=dfi[3:0]}
C {lab_pin.sym} -40 -160 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MUI[14:0] W=18 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 -30 0 1 {name=l12 lab=di[14:0]}
C {lab_pin.sym} 220 0 0 0 {name=l13 lab=ngate}
C {lab_pin.sym} 260 30 0 1 {name=l14 lab=sui[14:0]}
C {lab_pin.sym} 260 0 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 260 100 0 0 {name=RUI[14:0] L=12.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 260 70 0 1 {name=l16 lab=sui[14:0]}
C {lab_pin.sym} 260 130 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 240 100 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 -160 0 0 {name=MOI[14:0] W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -190 0 1 {name=l19 lab=outi}
C {lab_pin.sym} 140 -160 0 0 {name=l20 lab=steer3*8,steer2*4,steer1*2,steer0}
C {lab_pin.sym} 180 -130 0 1 {name=l21 lab=di[14:0]}
C {lab_pin.sym} 180 -160 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=MDI[14:0] W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -190 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 380 -160 0 0 {name=l24 lab=dump3*8,dump2*4,dump1*2,dump0}
C {lab_pin.sym} 420 -130 0 1 {name=l25 lab=di[14:0]}
C {lab_pin.sym} 420 -160 0 1 {name=l26 lab=vss}
T {floor units, 4 x 200 uA for the 0.8 mA floor} -260 40 0 0 0.2 0.2 {}
T {floor switches, as the output switches} -240 -230 0 0 0.2 0.2 {}
T {code unit 18/0.5: 1.125 tail units, sets the top of the band} 100 40 0 0 0.2 0.2 {}
T {degeneration 12.2 um, about 1.5 kohm: 4 % under the tail unit's 1.8 kohm times 16/18, for the 3 % of code current that the code units lose at ss_hot to the tail units; 2.85 um wide so the heads match} 100 140 0 0 0.2 0.2 {}
T {output switch 10/0.15: about 35 mV at 200 uA, 1.62 V} 60 -250 0 0 0.2 0.2 {}
T {dump switch 4/0.15: drain at vdd,
the unit stays saturated at any size} 360 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 0 0 0 {name=MFQ[3:0] W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 -30 0 1 {name=l27 lab=dfq[3:0]}
C {lab_pin.sym} 720 0 0 0 {name=l28 lab=ngate}
C {lab_pin.sym} 760 30 0 1 {name=l29 lab=sfq[3:0]}
C {lab_pin.sym} 760 0 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 760 100 0 0 {name=RFQ[3:0] L=14.56 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 760 70 0 1 {name=l31 lab=sfq[3:0]}
C {lab_pin.sym} 760 130 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 740 100 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 -160 0 0 {name=MFSQ[3:0] W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 -190 0 1 {name=l34 lab=outq}
C {lab_pin.sym} 720 -160 0 0 {name=l35 lab=core_en}
C {lab_pin.sym} 760 -130 0 1 {name=l36 lab=dfq[3:0]}
C {lab_pin.sym} 760 -160 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MUQ[14:0] W=18 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 0 1 {name=l38 lab=dq[14:0]}
C {lab_pin.sym} 1020 0 0 0 {name=l39 lab=ngate}
C {lab_pin.sym} 1060 30 0 1 {name=l40 lab=suq[14:0]}
C {lab_pin.sym} 1060 0 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 100 0 0 {name=RUQ[14:0] L=12.2 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1060 70 0 1 {name=l42 lab=suq[14:0]}
C {lab_pin.sym} 1060 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1040 100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -160 0 0 {name=MOQ[14:0] W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -190 0 1 {name=l45 lab=outq}
C {lab_pin.sym} 940 -160 0 0 {name=l46 lab=steer3*8,steer2*4,steer1*2,steer0}
C {lab_pin.sym} 980 -130 0 1 {name=l47 lab=dq[14:0]}
C {lab_pin.sym} 980 -160 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -160 0 0 {name=MDQ[14:0] W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -190 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1180 -160 0 0 {name=l50 lab=dump3*8,dump2*4,dump1*2,dump0}
C {lab_pin.sym} 1220 -130 0 1 {name=l51 lab=dq[14:0]}
C {lab_pin.sym} 1220 -160 0 1 {name=l52 lab=vss}
T {Q side, same devices as the I side} 600 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -440 0 0 {name=MCP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -470 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1680 -440 0 0 {name=l54 lab=core_en}
C {lab_pin.sym} 1720 -410 0 1 {name=l55 lab=core_enb}
C {lab_pin.sym} 1720 -440 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -360 0 0 {name=MCN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -390 0 1 {name=l57 lab=core_enb}
C {lab_pin.sym} 1680 -360 0 0 {name=l58 lab=core_en}
C {lab_pin.sym} 1720 -330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1720 -360 0 1 {name=l60 lab=vss}
T {enable inverter 2/0.15, 1/0.15: drives only 16 small logic gates} 1760 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -240 0 0 {name=MIP[3:0] W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -270 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1680 -240 0 0 {name=l62 lab=tune_slow3,tune_slow2,tune_slow1,tune_slow0}
C {lab_pin.sym} 1720 -210 0 1 {name=l63 lab=tuneb3,tuneb2,tuneb1,tuneb0}
C {lab_pin.sym} 1720 -240 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -160 0 0 {name=MIN[3:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -190 0 1 {name=l65 lab=tuneb3,tuneb2,tuneb1,tuneb0}
C {lab_pin.sym} 1680 -160 0 0 {name=l66 lab=tune_slow3,tune_slow2,tune_slow1,tune_slow0}
C {lab_pin.sym} 1720 -130 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1720 -160 0 1 {name=l68 lab=vss}
T {code inverters 2/0.15, 1/0.15: static code, small load} 1760 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MSPA[3:0] W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l70 lab=core_enb}
C {lab_pin.sym} 1720 30 0 1 {name=l71 lab=steer_mid[3:0]}
C {lab_pin.sym} 1720 0 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 80 0 0 {name=MSPB[3:0] W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 50 0 1 {name=l73 lab=steer_mid[3:0]}
C {lab_pin.sym} 1680 80 0 0 {name=l74 lab=tuneb3,tuneb2,tuneb1,tuneb0}
C {lab_pin.sym} 1720 110 0 1 {name=l75 lab=steer3,steer2,steer1,steer0}
C {lab_pin.sym} 1720 80 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MSNA[3:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 170 0 1 {name=l77 lab=steer3,steer2,steer1,steer0}
C {lab_pin.sym} 1680 200 0 0 {name=l78 lab=core_enb}
C {lab_pin.sym} 1720 230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1720 200 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1860 200 0 0 {name=MSNB[3:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1880 170 0 1 {name=l81 lab=steer3,steer2,steer1,steer0}
C {lab_pin.sym} 1840 200 0 0 {name=l82 lab=tuneb3,tuneb2,tuneb1,tuneb0}
C {lab_pin.sym} 1880 230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1880 200 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MDPA[3:0] W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l86 lab=core_enb}
C {lab_pin.sym} 2120 30 0 1 {name=l87 lab=dump_mid[3:0]}
C {lab_pin.sym} 2120 0 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 80 0 0 {name=MDPB[3:0] W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 50 0 1 {name=l89 lab=dump_mid[3:0]}
C {lab_pin.sym} 2080 80 0 0 {name=l90 lab=tune_slow3,tune_slow2,tune_slow1,tune_slow0}
C {lab_pin.sym} 2120 110 0 1 {name=l91 lab=dump3,dump2,dump1,dump0}
C {lab_pin.sym} 2120 80 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MDNA[3:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 170 0 1 {name=l93 lab=dump3,dump2,dump1,dump0}
C {lab_pin.sym} 2080 200 0 0 {name=l94 lab=core_enb}
C {lab_pin.sym} 2120 230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2120 200 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 200 0 0 {name=MDNB[3:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2280 170 0 1 {name=l97 lab=dump3,dump2,dump1,dump0}
C {lab_pin.sym} 2240 200 0 0 {name=l98 lab=tune_slow3,tune_slow2,tune_slow1,tune_slow0}
C {lab_pin.sym} 2280 230 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2280 200 0 1 {name=l100 lab=vss}
T {steerK = tuneK and core_en, dumpK = not tuneK and core_en.
Series pfets 4/0.15 charge 16 switch gates in about 2 ns.} 1640 -80 0 0 0.2 0.2 {}
C {iopin.sym} -500 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -500 -280 0 1 {name=p2 lab=vss}
C {iopin.sym} -500 -260 0 1 {name=p3 lab=ngate}
C {iopin.sym} -500 -240 0 1 {name=p4 lab=core_en}
C {iopin.sym} -500 -220 0 1 {name=p5 lab=tune0}
C {iopin.sym} -500 -200 0 1 {name=p6 lab=tune1}
C {iopin.sym} -500 -180 0 1 {name=p7 lab=tune2}
C {iopin.sym} -500 -160 0 1 {name=p8 lab=tune3}
C {iopin.sym} -500 -140 0 1 {name=p9 lab=outi}
C {iopin.sym} -500 -120 0 1 {name=p10 lab=outq}
T {Code edges} -400 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -380 700 0 0 {name=RT[3:0] L=31 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -380 670 0 1 {name=ledge1 lab=tune3,tune2,tune1,tune0}
C {lab_pin.sym} -380 730 0 1 {name=ledge2 lab=tune_slow3,tune_slow2,tune_slow1,tune_slow0}
C {lab_pin.sym} -400 700 0 0 {name=ledge3 lab=vss}
T {about 29 kohm into the code gates: the kit buffers' fast edges
would couple through the gates and carry the code nets 0.1 V past the rails} -340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 820 0 0 {name=CS0 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -380 790 0 1 {name=ledge4 lab=steer0}
C {lab_pin.sym} -380 850 0 1 {name=ledge5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 920 0 0 {name=CS1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -380 890 0 1 {name=ledge6 lab=steer1}
C {lab_pin.sym} -380 950 0 1 {name=ledge7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 1020 0 0 {name=CS2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} -380 990 0 1 {name=ledge8 lab=steer2}
C {lab_pin.sym} -380 1050 0 1 {name=ledge9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 1120 0 0 {name=CS3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} -380 1090 0 1 {name=ledge10 lab=steer3}
C {lab_pin.sym} -380 1150 0 1 {name=ledge11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 1220 0 0 {name=CD0 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -380 1190 0 1 {name=ledge12 lab=dump0}
C {lab_pin.sym} -380 1250 0 1 {name=ledge13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 1320 0 0 {name=CD1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -380 1290 0 1 {name=ledge14 lab=dump1}
C {lab_pin.sym} -380 1350 0 1 {name=ledge15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 1420 0 0 {name=CD2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -380 1390 0 1 {name=ledge16 lab=dump2}
C {lab_pin.sym} -380 1450 0 1 {name=ledge17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 1520 0 0 {name=CD3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -380 1490 0 1 {name=ledge18 lab=dump3}
C {lab_pin.sym} -380 1550 0 1 {name=ledge19 lab=vss}
T {decoupling of the switch gate nets, sized with the number of switches:
the output switches' gate capacitance kicks the lightly driven nets
past the rails when the outputs move} -340 800 0 0 0.2 0.2 {}
T {Wire estimates, 0.085 fF/um for a 0.14 um metal1 track over field
(kit: 25.78 aF/um2 area, 40.57 aF/um each edge)} 0 820 0 0 0.2 0.2 {}
C {capa.sym} 20 880 0 0 {name=CWNG m=1 value=17f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 20 850 0 1 {name=ledge20 lab=ngate}
C {lab_pin.sym} 20 910 0 1 {name=ledge21 lab=vss}
T {gate line across the 38 units, about 200 um} 60 860 0 0 0.2 0.2 {}
C {capa.sym} 20 980 0 0 {name=CWOI m=1 value=13f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 20 950 0 1 {name=ledge22 lab=outi}
C {lab_pin.sym} 20 1010 0 1 {name=ledge23 lab=vss}
T {outi bus across 19 output switches, about 150 um} 60 960 0 0 0.2 0.2 {}
C {capa.sym} 20 1080 0 0 {name=CWOQ m=1 value=13f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 20 1050 0 1 {name=ledge24 lab=outq}
C {lab_pin.sym} 20 1110 0 1 {name=ledge25 lab=vss}
T {outq bus, as outi} 60 1060 0 0 0.2 0.2 {}
C {capa.sym} 20 1180 0 0 {name=CWS3 m=1 value=8.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 20 1150 0 1 {name=ledge26 lab=steer3}
C {lab_pin.sym} 20 1210 0 1 {name=ledge27 lab=vss}
T {steer3 to 16 switches, about 100 um} 60 1160 0 0 0.2 0.2 {}
C {capa.sym} 20 1280 0 0 {name=CWD3 m=1 value=8.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 20 1250 0 1 {name=ledge28 lab=dump3}
C {lab_pin.sym} 20 1310 0 1 {name=ledge29 lab=vss}
T {dump3 to 16 switches, about 100 um} 60 1260 0 0 0.2 0.2 {}
C {capa.sym} 20 1380 0 0 {name=CWCE m=1 value=8.5f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 20 1350 0 1 {name=ledge30 lab=core_en}
C {lab_pin.sym} 20 1410 0 1 {name=ledge31 lab=vss}
T {core_en to the floor switches and gates, about 100 um} 60 1360 0 0 0.2 0.2 {}
