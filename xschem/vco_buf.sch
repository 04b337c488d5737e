v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -720 0 0 {name=p3 lab=tp}
C {devices/ipin.sym} -400 -680 0 0 {name=p4 lab=tn}
C {devices/opin.sym} -400 -640 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -600 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -560 0 0 {name=p7 lab=nb2}
T {followers} -80 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MF_P
L=0.15
W=30
nf=6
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MF_N
L=0.15
W=30
nf=6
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l7 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sinks} -80 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS_P
L=0.5
W=45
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MS_N
L=0.5
W=45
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
