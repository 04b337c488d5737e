v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -720 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 -680 0 0 {name=p4 lab=en}
C {devices/opin.sym} -400 -640 0 0 {name=p5 lab=nb}
C {devices/opin.sym} -400 -600 0 0 {name=p6 lab=nb2}
C {devices/opin.sym} -400 -560 0 0 {name=p7 lab=enb}
T {master, always on} -80 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MM
L=1.3
W=4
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
T {3/4 of a tail finger: 40x mirror, 2 mA tails} 60 -250 0 0 0.3 0.3 {}
T {tail rail filter, about 3 kohm and 51 pF: 150 ns, so an enable step is gone in the 400 ns start-up window} 320 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 400 -300 0 0 {name=RF
W=1.41
L=13.135
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 400 -270 0 1 {name=l6 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CF0 model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l8 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=CF1 model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l10 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=CF2 model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -330 0 1 {name=l12 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=CF3 model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l15 sig_type=std_logic lab=vss}
T {sink rail} -80 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MR
L=1.3
W=4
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l16 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPD
L=1
W=40
nf=1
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
C {devices/lab_pin.sym} 220 30 0 1 {name=l20 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l21 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPM
L=1
W=40
nf=1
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
C {devices/lab_pin.sym} 420 30 0 1 {name=l24 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l25 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MSD
L=0.5
W=1.5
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l28 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l29 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l31 sig_type=std_logic lab=vss}
T {one finger of a sink} 660 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MSB
L=0.15
W=2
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l60 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l61 sig_type=std_logic lab=enx}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l63 sig_type=std_logic lab=vss}
T {holds the sinks off while en is low} 1060 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CS model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l32 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 800 30 0 1 {name=l33 sig_type=std_logic lab=vss}
T {enable buffer} -80 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MEN1
L=0.15
W=1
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l34 sig_type=std_logic lab=enx}
C {devices/lab_pin.sym} -20 300 0 0 {name=l35 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 330 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MEP1
L=0.15
W=2
nf=1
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
C {devices/lab_pin.sym} 220 330 0 1 {name=l38 sig_type=std_logic lab=enx}
C {devices/lab_pin.sym} 180 300 0 0 {name=l39 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 270 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 300 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MEN2
L=0.15
W=4
nf=2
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
C {devices/lab_pin.sym} 420 270 0 1 {name=l42 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 380 300 0 0 {name=l43 sig_type=std_logic lab=enx}
C {devices/lab_pin.sym} 420 330 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MEP2
L=0.15
W=8
nf=2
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
C {devices/lab_pin.sym} 620 330 0 1 {name=l46 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 580 300 0 0 {name=l47 sig_type=std_logic lab=enx}
C {devices/lab_pin.sym} 620 270 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 300 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {bias-absent clamp} -80 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MDET
L=1.3
W=1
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
C {devices/lab_pin.sym} 20 570 0 1 {name=l70 sig_type=std_logic lab=boff}
C {devices/lab_pin.sym} -20 600 0 0 {name=l71 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 630 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPU
L=4
W=0.42
nf=1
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
C {devices/lab_pin.sym} 220 570 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 630 0 1 {name=l76 sig_type=std_logic lab=boff}
C {devices/lab_pin.sym} 220 600 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MCL
L=4
W=0.42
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
C {devices/lab_pin.sym} 420 570 0 1 {name=l78 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 380 600 0 0 {name=l79 sig_type=std_logic lab=boff}
C {devices/lab_pin.sym} 420 630 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l81 sig_type=std_logic lab=vss}
