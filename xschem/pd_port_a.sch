v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {A port: RC low-pass ahead of a two-inverter limiter, one per side} -700 -460 0 0 0.4 0.4 {}
T {coupling 25x25 MIM, 1.3 pF: its reactance is a tenth
of the filter's, and it drops only the follower's DC level} -760 -290 0 0 0.2 0.2 {}
T {5.4 kohm return to trip: the input follows trip
within 7 ns, so a step at the follower never reaches the limiter} -640 -100 0 0 0.2 0.2 {}
T {filter 5.73/4 with 9.77x9.77 MIM:
wRC = 1 at 2.44 GHz with the gate} -500 -300 0 0 0.2 0.2 {}
T {first inverter, LVT 4/0.15 and 8/0.35:
gain at slow, same ratio as the replica} -360 -420 0 0 0.2 0.2 {}
T {AC coupling 96 fF into 46 kohm:
the second stage sits at trip too} -240 -300 0 0 0.2 0.2 {}
T {second inverter, same sizes:
drives about 25 fF of mixer gates} -110 -420 0 0 0.2 0.2 {}
T {replica at a quarter size, its 7.2 pF bypass split
60x28 to vdd and 60x32 to vss: trip starts at its
share of the port supply when test_en rises} 120 -420 0 0 0.2 0.2 {}
C {devices/iopin.sym} -700 -340 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -60 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -200 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -700 200 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 0 -200 0 0 {name=p5 lab=lop}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=lon}
N -700 -340 -300 -340 {lab=vdd}
N -300 -340 -60 -340 {lab=vdd}
N -60 -340 200 -340 {lab=vdd}
N -700 -60 -300 -60 {lab=vss}
N -300 -60 -60 -60 {lab=vss}
N -60 -60 200 -60 {lab=vss}
N 200 -60 280 -60 {lab=vss}
N -700 -200 -630 -200 {lab=inp}
N -570 -200 -540 -200 {lab=cin_p}
N -540 -200 -510 -200 {lab=cin_p}
N -540 -200 -540 -170 {lab=cin_p}
N -450 -200 -420 -200 {lab=lim_p}
N -420 -200 -340 -200 {lab=lim_p}
N -420 -200 -420 -170 {lab=lim_p}
N -340 -260 -340 -200 {lab=lim_p}
N -340 -200 -340 -140 {lab=lim_p}
N -300 -230 -300 -200 {lab=s1p}
N -300 -200 -300 -170 {lab=s1p}
N -300 -200 -240 -200 {lab=s1p}
N -300 -290 -300 -340 {lab=vdd}
N -300 -110 -300 -60 {lab=vss}
N -180 -200 -150 -200 {lab=acp}
N -150 -200 -100 -200 {lab=acp}
N -150 -200 -150 -170 {lab=acp}
N -100 -260 -100 -200 {lab=acp}
N -100 -200 -100 -140 {lab=acp}
N -60 -230 -60 -200 {lab=lop}
N -60 -200 -60 -170 {lab=lop}
N -60 -200 0 -200 {lab=lop}
N -60 -290 -60 -340 {lab=vdd}
N -60 -110 -60 -60 {lab=vss}
N 200 -290 200 -340 {lab=vdd}
N 200 -110 200 -60 {lab=vss}
N 200 -230 200 -200 {lab=trip}
N 200 -200 200 -170 {lab=trip}
N 160 -260 160 -200 {lab=trip}
N 160 -200 160 -140 {lab=trip}
N 160 -200 200 -200 {lab=trip}
N 200 -200 280 -200 {lab=trip}
N 280 -200 360 -200 {lab=trip}
N 360 -230 360 -200 {lab=trip}
N 200 -340 360 -340 {lab=vdd}
N 360 -340 360 -290 {lab=vdd}
N 280 -140 280 -60 {lab=vss}
C {devices/lab_wire.sym} 250 -200 0 0 {name=l1 sig_type=std_logic lab=trip}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -200 1 0 {name=CCP model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -540 -140 2 0 {name=RBP
W=0.35
L=4.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -540 -110 0 0 {name=l2 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} -520 -140 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -480 -200 1 0 {name=RFP
W=5.73
L=4.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -480 -220 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 -140 0 0 {name=CFP model=cap_mim_m3_1 W=9.77 L=9.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -420 -110 0 0 {name=l5 sig_type=std_logic lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 -260 0 0 {name=MP1P
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -300 -260 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 -140 0 0 {name=MN1P
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -300 -140 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -210 -200 1 0 {name=CAP model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -150 -140 2 0 {name=RAP
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -150 -110 0 0 {name=l8 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} -130 -140 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 -260 0 0 {name=MP2P
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -60 -260 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 -140 0 0 {name=MN2P
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -60 -140 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -260 0 0 {name=MPR
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -260 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -140 0 0 {name=MNR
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -140 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -170 0 0 {name=CBYP model=cap_mim_m3_1 W=60 L=32 MF=1 spiceprefix=X}
N -700 60 -300 60 {lab=vdd}
N -300 60 -60 60 {lab=vdd}
N -700 340 -300 340 {lab=vss}
N -300 340 -60 340 {lab=vss}
N -700 200 -630 200 {lab=inn}
N -570 200 -540 200 {lab=cin_n}
N -540 200 -510 200 {lab=cin_n}
N -540 200 -540 230 {lab=cin_n}
N -450 200 -420 200 {lab=lim_n}
N -420 200 -340 200 {lab=lim_n}
N -420 200 -420 230 {lab=lim_n}
N -340 140 -340 200 {lab=lim_n}
N -340 200 -340 260 {lab=lim_n}
N -300 170 -300 200 {lab=s1n}
N -300 200 -300 230 {lab=s1n}
N -300 200 -240 200 {lab=s1n}
N -300 110 -300 60 {lab=vdd}
N -300 290 -300 340 {lab=vss}
N -180 200 -150 200 {lab=acn}
N -150 200 -100 200 {lab=acn}
N -150 200 -150 230 {lab=acn}
N -100 140 -100 200 {lab=acn}
N -100 200 -100 260 {lab=acn}
N -60 170 -60 200 {lab=lon}
N -60 200 -60 230 {lab=lon}
N -60 200 0 200 {lab=lon}
N -60 110 -60 60 {lab=vdd}
N -60 290 -60 340 {lab=vss}
C {devices/lab_pin.sym} -700 60 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 340 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 200 1 0 {name=CCN model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -540 260 2 0 {name=RBN
W=0.35
L=4.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -540 290 0 0 {name=l16 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} -520 260 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -480 200 1 0 {name=RFN
W=5.73
L=4.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -480 180 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 260 0 0 {name=CFN model=cap_mim_m3_1 W=9.77 L=9.77 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -420 290 0 0 {name=l19 sig_type=std_logic lab=trip}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 140 0 0 {name=MP1N
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -300 140 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 260 0 0 {name=MN1N
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -300 260 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -210 200 1 0 {name=CAN model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -150 260 2 0 {name=RAN
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -150 290 0 0 {name=l22 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} -130 260 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -80 140 0 0 {name=MP2N
L=0.35
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -60 140 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 260 0 0 {name=MN2N
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -60 260 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -525 -200 0 0 {name=l26 sig_type=std_logic lab=cin_p}
C {devices/lab_wire.sym} -380 -200 0 0 {name=l27 sig_type=std_logic lab=lim_p}
C {devices/lab_wire.sym} -270 -200 0 0 {name=l28 sig_type=std_logic lab=s1p}
C {devices/lab_wire.sym} -125 -200 0 0 {name=l29 sig_type=std_logic lab=acp}
C {devices/lab_wire.sym} -525 200 0 0 {name=l30 sig_type=std_logic lab=cin_n}
C {devices/lab_wire.sym} -380 200 0 0 {name=l31 sig_type=std_logic lab=lim_n}
C {devices/lab_wire.sym} -270 200 0 0 {name=l32 sig_type=std_logic lab=s1n}
C {devices/lab_wire.sym} -125 200 0 0 {name=l33 sig_type=std_logic lab=acn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -260 0 0 {name=CBYT model=cap_mim_m3_1 W=60 L=28 MF=1 spiceprefix=X}
C {devices/ipin.sym} 340 -140 0 0 {name=p7 lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 420 -140 0 0 {name=MHT
L=0.15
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
C {devices/lab_pin.sym} 440 -140 0 1 {name=l40 sig_type=std_logic lab=vss}
N 360 -200 440 -200 {lab=trip}
N 440 -200 440 -170 {lab=trip}
N 440 -110 440 -60 {lab=vss}
N 280 -60 440 -60 {lab=vss}
N 340 -140 400 -140 {lab=hold}
T {4/0.15: trip held at vss outside test,
so no step at en is left on the inputs} 460 -130 0 0 0.2 0.2 {}
