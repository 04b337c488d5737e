v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master diode, 50 uA: 4/1.3 is 1/40 of a tail} -470 -200 0 0 0.2 0.2 {}
T {tail rail filter: 3.3 kohm onto 4 x 80x80 MIM (51 pF), 170 ns,
so an enable step settles inside the start-up window;
1.41 um is a width the generator draws} -300 20 0 0 0.2 0.2 {}
T {bias-absent clamp: once the master carries less than about
four times MPU's current, MCL pulls the master and, through
the filter, the tail rail to vss. MCL sinks less than 50 uA,
so a returning ibias still lifts the master and releases it.} -600 390 0 0 0.2 0.2 {}
T {sink rail: 50 uA into a 1.5/0.5 diode,
30x into each 45/0.5 sink} 300 -220 0 0 0.2 0.2 {}
T {holds the sinks off while en is low} 700 120 0 0 0.2 0.2 {}
T {enb is en and not boff, a NOR of enx and boff:
it turns the tails' parking PMOS off, and with ibias
removed it falls, so the cores and ports are off as with en low} 300 480 0 0 0.2 0.2 {}
T {varactor gate bias vg, shared by the four cores: a divider of
about 15 and 29 kohm puts it near 0.65 vdd (10 kohm behind it,
stiff under the gates' 0.54 Mohm resistors), and 20 pF to vdd
filters its noise at 1 MHz. MVG is a switch on the tail rail,
so nothing flows once ibias is removed} -300 400 0 0 0.2 0.2 {}
N -600 -100 -520 -100 {lab=ibias}
N -520 -100 -440 -100 {lab=ibias}
N -440 -100 -400 -100 {lab=ibias}
N -400 -100 -300 -100 {lab=ibias}
N -520 -100 -520 -70 {lab=ibias}
N -520 -10 -520 20 {lab=vss}
N -440 -100 -440 -40 {lab=ibias}
N -400 -100 -400 -70 {lab=ibias}
N -400 -10 -400 20 {lab=vss}
N -240 -100 -160 -100 {lab=nb}
N -160 -100 -80 -100 {lab=nb}
N -80 -100 0 -100 {lab=nb}
N 0 -100 80 -100 {lab=nb}
N 80 -100 160 -100 {lab=nb}
N -160 -40 -160 -20 {lab=vss}
N -80 -40 -80 -20 {lab=vss}
N 0 -40 0 -20 {lab=vss}
N 80 -40 80 -20 {lab=vss}
N -160 -20 -80 -20 {lab=vss}
N -80 -20 0 -20 {lab=vss}
N 0 -20 80 -20 {lab=vss}
N -400 170 -400 140 {lab=vdd}
N -440 200 -480 200 {lab=vss}
N -400 230 -400 250 {lab=boff}
N -400 250 -400 270 {lab=boff}
N -400 250 -560 250 {lab=boff}
N -560 250 -560 -40 {lab=boff}
N -440 300 -480 300 {lab=ibias}
N -400 330 -400 360 {lab=vss}
N 300 60 260 60 {lab=ibias}
N 340 90 340 120 {lab=vss}
N 340 30 340 -20 {lab=pd}
N 340 -20 340 -40 {lab=pd}
N 340 -20 420 -20 {lab=pd}
N 420 -20 420 -70 {lab=pd}
N 380 -70 420 -70 {lab=pd}
N 420 -70 460 -70 {lab=pd}
N 340 -100 340 -130 {lab=vdd}
N 500 -100 500 -130 {lab=vdd}
N 340 -130 500 -130 {lab=vdd}
N 500 -40 500 20 {lab=nb2}
N 500 20 500 50 {lab=nb2}
N 500 20 540 20 {lab=nb2}
N 540 20 540 80 {lab=nb2}
N 540 20 620 20 {lab=nb2}
N 620 20 780 20 {lab=nb2}
N 780 20 860 20 {lab=nb2}
N 500 110 500 140 {lab=vss}
N 620 80 620 110 {lab=vss}
N 740 50 700 50 {lab=enx}
N 780 80 780 110 {lab=vss}
N 260 350 320 350 {lab=en}
N 320 300 320 350 {lab=en}
N 320 350 320 400 {lab=en}
N 360 330 360 350 {lab=enx}
N 360 350 360 370 {lab=enx}
N 360 350 440 350 {lab=enx}
N 440 350 460 350 {lab=enx}
N 460 300 460 350 {lab=enx}
N 460 350 460 400 {lab=enx}
N 500 330 500 350 {lab=enb}
N 500 350 500 370 {lab=enb}
N 500 350 580 350 {lab=enb}
N 360 270 360 250 {lab=vdd}
N 500 270 500 240 {lab=enp}
N 360 250 360 180 {lab=vdd}
N 360 180 500 180 {lab=vdd}
N 360 430 360 450 {lab=vss}
N 500 430 500 450 {lab=vss}
N 360 450 500 450 {lab=vss}
N -80 100 -80 80 {lab=vdd}
N 0 120 0 100 {lab=vdd}
N 0 100 -80 100 {lab=vdd}
N -80 160 -80 180 {lab=vg}
N -80 180 -80 200 {lab=vg}
N -80 180 0 180 {lab=vg}
N 0 180 40 180 {lab=vg}
N -80 260 -80 280 {lab=ns}
N -120 310 -160 310 {lab=nb}
N -80 340 -80 360 {lab=vss}
C {devices/iopin.sym} 340 -130 3 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 80 -20 1 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -100 0 1 {name=p3 lab=ibias}
C {devices/ipin.sym} 260 350 0 0 {name=p4 lab=en}
C {devices/opin.sym} 160 -100 0 0 {name=p5 lab=nb}
C {devices/opin.sym} 860 20 0 0 {name=p6 lab=nb2}
C {devices/opin.sym} 580 350 0 0 {name=p7 lab=enb}
C {devices/opin.sym} 40 180 0 0 {name=p8 lab=vg}
C {devices/lab_pin.sym} -520 20 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 20 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -270 -80 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 140 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 200 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 300 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -400 360 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 60 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 340 120 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 140 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 110 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 50 0 0 {name=l12 sig_type=std_logic lab=enx}
C {devices/lab_pin.sym} 780 110 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 440 350 0 0 {name=l14 sig_type=std_logic lab=enx}
C {devices/lab_pin.sym} 360 250 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 450 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 340 -20 0 0 {name=l17 sig_type=std_logic lab=pd}
C {devices/lab_wire.sym} -400 250 0 1 {name=l18 sig_type=std_logic lab=boff}
C {sky130_fd_pr/nfet3_01v8.sym} -420 -40 0 0 {name=MM
L=1.3
W=4
body=vss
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
C {sky130_fd_pr/res_high_po.sym} -270 -100 3 0 {name=RF
W=1.41
L=13.135
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 -70 0 0 {name=CF0 model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -80 -70 0 0 {name=CF1 model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -70 0 0 {name=CF2 model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -70 0 0 {name=CF3 model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 320 60 0 0 {name=MR
L=1.3
W=4
body=vss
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
C {sky130_fd_pr/pfet3_01v8.sym} 360 -70 0 1 {name=MPD
L=1
W=40
body=vdd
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
C {sky130_fd_pr/pfet3_01v8.sym} 480 -70 0 0 {name=MPM
L=1
W=40
body=vdd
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
C {sky130_fd_pr/nfet3_01v8.sym} 520 80 0 1 {name=MSD
L=0.5
W=1.5
body=vss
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 50 0 0 {name=CS model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 340 400 0 0 {name=MEN1
L=0.15
W=1
body=vss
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
C {sky130_fd_pr/pfet3_01v8.sym} 340 300 0 0 {name=MEP1
L=0.15
W=2
body=vdd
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
C {sky130_fd_pr/nfet3_01v8.sym} 480 400 0 0 {name=MEN2
L=0.15
W=4
body=vss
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
C {sky130_fd_pr/pfet3_01v8.sym} 480 300 0 0 {name=MEP2
L=0.15
W=16
body=vdd
nf=4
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
C {sky130_fd_pr/nfet3_01v8.sym} 760 50 0 0 {name=MSB
L=0.15
W=2
body=vss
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
C {sky130_fd_pr/nfet3_01v8.sym} -420 300 0 0 {name=MDET
L=1.3
W=1
body=vss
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
C {sky130_fd_pr/pfet3_01v8.sym} -420 200 0 0 {name=MPU
L=4
W=0.42
body=vdd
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
C {sky130_fd_pr/nfet3_01v8.sym} -540 -40 0 0 {name=MCL
L=4
W=0.42
body=vss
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
C {devices/lab_pin.sym} -80 80 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 130 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -160 310 0 0 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -80 360 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -100 230 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -80 130 0 0 {name=RB
W=0.35
L=14.2
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=CVG model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -80 230 0 0 {name=RB2
W=0.35
L=26.6
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} -100 310 0 0 {name=MVG
L=0.5
W=20
body=vss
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
C {sky130_fd_pr/pfet3_01v8.sym} 480 210 0 0 {name=MEPB
L=0.15
W=16
body=vdd
nf=4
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
C {sky130_fd_pr/nfet3_01v8.sym} 640 400 0 0 {name=MENB
L=0.15
W=4
body=vss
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
C {devices/lab_pin.sym} 460 210 0 0 {name=l30 sig_type=std_logic lab=boff}
C {devices/lab_pin.sym} 620 400 0 0 {name=l31 sig_type=std_logic lab=boff}
N 580 350 660 350 {lab=enb}
N 660 350 660 370 {lab=enb}
N 660 430 660 450 {lab=vss}
N 500 450 660 450 {lab=vss}
