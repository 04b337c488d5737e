v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -720 0 0 {name=p3 lab=tp}
C {devices/iopin.sym} -400 -680 0 0 {name=p4 lab=tn}
C {devices/ipin.sym} -400 -640 0 0 {name=p5 lab=vtune}
C {devices/ipin.sym} -400 -600 0 0 {name=p6 lab=vda}
C {devices/ipin.sym} -400 -560 0 0 {name=p7 lab=vdb}
C {devices/ipin.sym} -400 -520 0 0 {name=p8 lab=nb}
C {devices/ipin.sym} -400 -480 0 0 {name=p9 lab=en}
C {devices/iopin.sym} -400 -440 0 0 {name=p10 lab=lp}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=ln}
C {devices/iopin.sym} -400 -360 0 0 {name=p12 lab=rp}
C {devices/iopin.sym} -400 -320 0 0 {name=p13 lab=rn}
T {cross-coupled pair} -80 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MP_A
L=0.15
W=100
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MP_B
L=0.15
W=100
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l5 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {tail} -80 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT
L=1.3
W=160
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {area sets the mirror match} 60 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MD
L=0.15
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {carries the tail current while en is low} 660 60 0 0 0.3 0.3 {}
T {main varactor} 920 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MV_P
L=0.5
W=275
nf=25
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l19 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l20 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l21 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MV_N
L=0.5
W=275
nf=25
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l23 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l24 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l25 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l26 sig_type=std_logic lab=vss}
T {split detune varactor, shares set by ksplit} 920 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MDA_P
L=0.5
W="'166*(1+ksplit)/2'"
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l27 sig_type=std_logic lab=vda}
C {devices/lab_pin.sym} 980 0 0 0 {name=l28 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l29 sig_type=std_logic lab=vda}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MDA_N
L=0.5
W="'166*(1+ksplit)/2'"
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l31 sig_type=std_logic lab=vda}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l32 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l33 sig_type=std_logic lab=vda}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MDB_P
L=0.5
W="'166*(1-ksplit)/2'"
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l35 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l36 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l37 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MDB_N
L=0.5
W="'166*(1-ksplit)/2'"
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l39 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l40 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l41 sig_type=std_logic lab=vdb}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l42 sig_type=std_logic lab=vss}
T {fixed tank capacitance, less the cross capacitors of the links} 1320 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -300 0 0 {name=CF model=cap_mim_m3_1 W=11.3 L=11.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l43 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l44 sig_type=std_logic lab=tn}
T {coupling resistor halves} -80 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RC0
W=2.85
L=1.325
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l45 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 0 330 0 1 {name=l46 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=RC1
W=2.85
L=1.325
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 270 0 1 {name=l48 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 200 330 0 1 {name=l49 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 180 300 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RC2
W=2.85
L=1.325
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 270 0 1 {name=l51 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 400 330 0 1 {name=l52 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=RC3
W=2.85
L=1.325
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 270 0 1 {name=l54 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 600 330 0 1 {name=l55 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 580 300 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -600 0 0 {name=CCP model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -630 0 1 {name=l60 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 800 -570 0 1 {name=l61 sig_type=std_logic lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -600 0 0 {name=CCN model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -630 0 1 {name=l62 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1000 -570 0 1 {name=l63 sig_type=std_logic lab=gn}
C {sky130_fd_pr/res_high_po.sym} 1200 -600 0 0 {name=RGP
W=0.35
L=540
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -630 0 1 {name=l64 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1200 -570 0 1 {name=l65 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -600 0 0 {name=RGN
W=0.35
L=540
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -630 0 1 {name=l67 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1400 -570 0 1 {name=l68 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -600 0 0 {name=RB
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -630 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 -570 0 1 {name=l71 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -600 0 0 {name=MB
L=1.3
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l73 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l74 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l76 sig_type=std_logic lab=vss}
