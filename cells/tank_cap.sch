v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tank_cap  differential MIM capacitor of one tank} -200 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=11.15 L=11.15 MF=1 spiceprefix=X}
T {11.15 x 11.15 um, about 255 fF, half of the tank: centres the
band between the code 0 and code 15 limits over the corners} 40 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=n}
C {iopin.sym} -150 -120 0 1 {name=p1 lab=p}
C {iopin.sym} -150 -100 0 1 {name=p2 lab=n}
