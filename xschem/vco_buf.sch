v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {followers 30/0.15, nf=6: minimum length,
wide enough to drive 100 fF and two detector ports} -300 -190 0 0 0.2 0.2 {}
T {sinks 45/0.5, nf=30: 1.5 mA, 30x the rail's diode;
off while en is low, with nb2 held at vss} -300 240 0 0 0.2 0.2 {}
N -180 -30 -180 -80 {lab=vdd}
N 180 -30 180 -80 {lab=vdd}
N -180 -80 0 -80 {lab=vdd}
N 0 -80 180 -80 {lab=vdd}
N -300 0 -220 0 {lab=tp}
N 300 0 220 0 {lab=tn}
N -180 30 -180 60 {lab=outp}
N -180 60 -180 90 {lab=outp}
N -180 60 -100 60 {lab=outp}
N 180 30 180 60 {lab=outn}
N 180 60 180 90 {lab=outn}
N 180 60 100 60 {lab=outn}
N -140 120 0 120 {lab=nb2}
N 0 120 140 120 {lab=nb2}
N -180 150 -180 190 {lab=vss}
N 180 150 180 190 {lab=vss}
N -180 190 0 190 {lab=vss}
N 0 190 180 190 {lab=vss}
C {devices/iopin.sym} 0 -80 3 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 190 1 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 0 0 0 {name=p3 lab=tp}
C {devices/ipin.sym} 300 0 0 1 {name=p4 lab=tn}
C {devices/opin.sym} -100 60 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 100 60 0 1 {name=p6 lab=outn}
C {devices/ipin.sym} 0 120 1 0 {name=p7 lab=nb2}
C {sky130_fd_pr/nfet3_01v8.sym} -200 0 0 0 {name=MF_P
L=0.15
W=30
body=vss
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
C {sky130_fd_pr/nfet3_01v8.sym} 200 0 0 1 {name=MF_N
L=0.15
W=30
body=vss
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
C {sky130_fd_pr/nfet3_01v8.sym} -160 120 0 1 {name=MS_P
L=0.5
W=45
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
C {sky130_fd_pr/nfet3_01v8.sym} 160 120 0 0 {name=MS_N
L=0.5
W=45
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
