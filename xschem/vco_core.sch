v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tank: the inductor sits outside, across tp and tn} -160 -640 0 0 0.3 0.3 {}
T {fixed tank MIM: 2.44 GHz falls where
steering reaches furthest at all corners} -150 -440 0 0 0.2 0.2 {}
T {coupling halves, 200 ohm each at tt
2.85 um is a width the generator draws,
0.5 um its shortest length: widest lock;
20 fF across each half: a small lead
that evens the end steps} -520 -620 0 0 0.2 0.2 {}
T {cross-coupled pair
100/0.15, nf=20: minimum length for fT,
width for a loop gain of about 3 at slow} -150 -180 0 0 0.2 0.2 {}
T {tail, 2 mA: 40x the bias master
160/1.3: area sets the mirror match} -260 250 0 0 0.2 0.2 {}
T {tail MIM} 150 220 0 0 0.2 0.2 {}
T {parks the tail current at vdd
while en is low, so the pair is cut off} 170 40 0 0 0.2 0.2 {}
T {10 pF a side keeps the varactors'
swing with their gates off the tank's DC} -640 -380 0 0 0.2 0.2 {}
T {main varactor 275/0.5} -660 -260 0 0 0.2 0.2 {}
T {split detune, 166/0.5 in all,
share (1 + ksplit)/2 on vda} -820 60 0 0 0.2 0.2 {}
T {0.5 Mohm: its noise stays well
under the tank's at 1 MHz} -820 140 0 0 0.2 0.2 {}
T {vg, about 0.6 V below vdd, comes from the bias cell and is shared
by the four cores: an offset between cores would act as detune} 200 330 0 0 0.2 0.2 {}
N -200 -560 -200 -480 {lab=tp}
N -200 -480 -200 -420 {lab=tp}
N -200 -420 -200 -380 {lab=tp}
N -200 -380 -200 -300 {lab=tp}
N -200 -300 -200 -60 {lab=tp}
N -200 -60 -200 -30 {lab=tp}
N 200 -560 200 -480 {lab=tn}
N 200 -480 200 -420 {lab=tn}
N 200 -420 200 -380 {lab=tn}
N 200 -380 200 -300 {lab=tn}
N 200 -300 200 -60 {lab=tn}
N 200 -60 200 -30 {lab=tn}
N -200 -60 -60 -60 {lab=tp}
N -60 -60 60 0 {lab=tp}
N 60 0 160 0 {lab=tp}
N 200 -60 60 -60 {lab=tn}
N 60 -60 -60 0 {lab=tn}
N -60 0 -160 0 {lab=tn}
N -200 -380 -30 -380 {lab=tp}
N 30 -380 200 -380 {lab=tn}
N -200 -480 -230 -480 {lab=tp}
N -230 -480 -250 -480 {lab=tp}
N -230 -480 -230 -540 {lab=tp}
N -230 -540 -250 -540 {lab=tp}
N -310 -480 -330 -480 {lab=lp}
N -330 -480 -360 -480 {lab=lp}
N -330 -480 -330 -540 {lab=lp}
N -330 -540 -310 -540 {lab=lp}
N -200 -420 -230 -420 {lab=tp}
N -230 -420 -250 -420 {lab=tp}
N -230 -420 -230 -350 {lab=tp}
N -230 -350 -250 -350 {lab=tp}
N -310 -420 -330 -420 {lab=rp}
N -330 -420 -360 -420 {lab=rp}
N -330 -420 -330 -350 {lab=rp}
N -330 -350 -310 -350 {lab=rp}
N 200 -480 230 -480 {lab=tn}
N 230 -480 250 -480 {lab=tn}
N 230 -480 230 -540 {lab=tn}
N 230 -540 250 -540 {lab=tn}
N 310 -480 330 -480 {lab=ln}
N 330 -480 360 -480 {lab=ln}
N 330 -480 330 -540 {lab=ln}
N 330 -540 310 -540 {lab=ln}
N 200 -420 230 -420 {lab=tn}
N 230 -420 250 -420 {lab=tn}
N 230 -420 230 -350 {lab=tn}
N 230 -350 250 -350 {lab=tn}
N 310 -420 330 -420 {lab=rn}
N 330 -420 360 -420 {lab=rn}
N 330 -420 330 -350 {lab=rn}
N 330 -350 310 -350 {lab=rn}
N -200 -300 -390 -300 {lab=tp}
N -450 -300 -500 -300 {lab=gp}
N 200 -300 390 -300 {lab=tn}
N 450 -300 500 -300 {lab=gn}
N -500 -300 -500 -180 {lab=gp}
N -500 -180 -500 -80 {lab=gp}
N -500 -80 -500 20 {lab=gp}
N -500 20 -500 70 {lab=gp}
N 500 -300 500 -180 {lab=gn}
N 500 -180 500 -80 {lab=gn}
N 500 -80 500 20 {lab=gn}
N 500 20 500 70 {lab=gn}
N -540 -210 -580 -210 {lab=vtune}
N -580 -210 -580 -180 {lab=vtune}
N -580 -180 -580 -150 {lab=vtune}
N -540 -150 -580 -150 {lab=vtune}
N -580 -180 -620 -180 {lab=vtune}
N -540 -110 -580 -110 {lab=vda}
N -580 -110 -580 -80 {lab=vda}
N -580 -80 -580 -50 {lab=vda}
N -540 -50 -580 -50 {lab=vda}
N -580 -80 -620 -80 {lab=vda}
N -540 -10 -580 -10 {lab=vdb}
N -580 -10 -580 20 {lab=vdb}
N -580 20 -580 50 {lab=vdb}
N -540 50 -580 50 {lab=vdb}
N -580 20 -620 20 {lab=vdb}
N 540 -210 580 -210 {lab=vtune}
N 580 -210 580 -180 {lab=vtune}
N 580 -180 580 -150 {lab=vtune}
N 540 -150 580 -150 {lab=vtune}
N 580 -180 620 -180 {lab=vtune}
N 540 -110 580 -110 {lab=vda}
N 580 -110 580 -80 {lab=vda}
N 580 -80 580 -50 {lab=vda}
N 540 -50 580 -50 {lab=vda}
N 580 -80 620 -80 {lab=vda}
N 540 -10 580 -10 {lab=vdb}
N 580 -10 580 20 {lab=vdb}
N 580 20 580 50 {lab=vdb}
N 540 50 580 50 {lab=vdb}
N 580 20 620 20 {lab=vdb}
N -500 130 -500 300 {lab=vg}
N 500 130 500 300 {lab=vg}
N -500 300 360 300 {lab=vg}
N 360 300 500 300 {lab=vg}
N -200 30 -200 70 {lab=tail}
N 200 30 200 70 {lab=tail}
N -200 70 0 70 {lab=tail}
N 0 70 200 70 {lab=tail}
N 0 70 0 100 {lab=tail}
N 0 100 0 140 {lab=tail}
N -40 170 -100 170 {lab=nb}
N 0 200 0 240 {lab=vss}
N 0 100 120 100 {lab=tail}
N 120 100 120 140 {lab=tail}
N 120 200 120 240 {lab=vss}
N -60 240 0 240 {lab=vss}
N 0 240 120 240 {lab=vss}
N 120 100 260 100 {lab=tail}
N 260 160 260 180 {lab=vdd}
N 300 130 340 130 {lab=en}
C {devices/iopin.sym} 260 180 1 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -60 240 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -560 3 0 {name=p3 lab=tp}
C {devices/iopin.sym} 200 -560 3 0 {name=p4 lab=tn}
C {devices/ipin.sym} -620 -180 0 0 {name=p5 lab=vtune}
C {devices/ipin.sym} -620 -80 0 0 {name=p6 lab=vda}
C {devices/ipin.sym} -620 20 0 0 {name=p7 lab=vdb}
C {devices/ipin.sym} -100 170 0 0 {name=p8 lab=nb}
C {devices/ipin.sym} 340 130 0 1 {name=p9 lab=en}
C {devices/iopin.sym} -360 -480 0 1 {name=p10 lab=lp}
C {devices/iopin.sym} 360 -480 0 0 {name=p11 lab=ln}
C {devices/iopin.sym} -360 -420 0 1 {name=p12 lab=rp}
C {devices/iopin.sym} 360 -420 0 0 {name=p13 lab=rn}
C {devices/ipin.sym} 360 300 3 0 {name=p14 lab=vg}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l1 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l2 sig_type=std_logic lab=vda}
C {devices/lab_pin.sym} 620 20 0 1 {name=l3 sig_type=std_logic lab=vdb}
C {devices/lab_wire.sym} 0 70 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} -500 -300 0 0 {name=l8 sig_type=std_logic lab=gp}
C {devices/lab_wire.sym} 500 -300 0 1 {name=l9 sig_type=std_logic lab=gn}
C {sky130_fd_pr/nfet3_01v8.sym} -180 0 0 1 {name=MP_A
L=0.15
W=100
body=vss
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
C {sky130_fd_pr/nfet3_01v8.sym} 180 0 0 0 {name=MP_B
L=0.15
W=100
body=vss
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
C {sky130_fd_pr/nfet3_01v8.sym} -20 170 0 0 {name=MT
L=1.3
W=160
body=vss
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 170 0 0 {name=CT model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 280 130 2 0 {name=MD
L=0.15
W=40
body=vdd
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -380 3 0 {name=CF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -280 -480 1 0 {name=RC0
W=2.85
L=0.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -280 -500 3 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -280 -420 1 0 {name=RC2
W=2.85
L=0.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -280 -440 3 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 -480 3 0 {name=RC1
W=2.85
L=0.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 -460 1 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 280 -420 3 0 {name=RC3
W=2.85
L=0.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 -400 1 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 -540 1 0 {name=CL0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 -350 1 0 {name=CL2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -540 3 0 {name=CL1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -350 3 0 {name=CL3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 -300 1 0 {name=CCP model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -300 3 0 {name=CCN model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -520 -180 0 1 {name=MV_P
L=0.5
W=275
body=vss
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
C {sky130_fd_pr/nfet3_01v8.sym} -520 -80 0 1 {name=MDA_P
L=0.5
W="'166*(1+ksplit)/2'"
body=vss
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
C {sky130_fd_pr/nfet3_01v8.sym} -520 20 0 1 {name=MDB_P
L=0.5
W="'166*(1-ksplit)/2'"
body=vss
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
C {sky130_fd_pr/nfet3_01v8.sym} 520 -180 0 0 {name=MV_N
L=0.5
W=275
body=vss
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
C {sky130_fd_pr/nfet3_01v8.sym} 520 -80 0 0 {name=MDA_N
L=0.5
W="'166*(1+ksplit)/2'"
body=vss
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
C {sky130_fd_pr/nfet3_01v8.sym} 520 20 0 0 {name=MDB_N
L=0.5
W="'166*(1-ksplit)/2'"
body=vss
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
C {sky130_fd_pr/res_high_po.sym} -500 100 2 0 {name=RGP
W=0.35
L=540
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -480 100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 100 2 0 {name=RGN
W=0.35
L=540
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 100 0 1 {name=l16 sig_type=std_logic lab=vss}
