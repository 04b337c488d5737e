v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test enable: the ports run only with en and test_en both high} -200 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 400 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -360 -20 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -360 200 0 0 {name=p4 lab=test_en}
C {devices/iopin.sym} 420 100 0 0 {name=p5 lab=vport}
C {devices/iopin.sym} 620 100 0 0 {name=p6 lab=lop}
C {devices/iopin.sym} 720 100 0 0 {name=p7 lab=lon}
C {devices/iopin.sym} 820 100 0 0 {name=p8 lab=sigp}
C {devices/iopin.sym} 920 100 0 0 {name=p9 lab=sign}
N -200 -200 420 -200 {lab=vdd}
N -200 400 920 400 {lab=vss}
T {nand of en and test_en: hold is high outside test} -180 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPA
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
C {sky130_fd_pr/pfet_01v8.sym} 160 -100 0 0 {name=MPB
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
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNA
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
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNB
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
T {pfets 2/0.15: the header turns off in about 2 ns;
en nfet 0.42/4: hold falls over some 50 ns, so vport ramps up;
test_en nfet 2/0.15 at the bottom, so the stack's node stays held} 40 100 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
N 20 -130 20 -200 {lab=vdd}
N 180 -130 180 -200 {lab=vdd}
N 20 -70 20 -40 {lab=hold}
N 180 -70 180 -40 {lab=hold}
N 20 -40 180 -40 {lab=hold}
N 20 -40 20 30 {lab=hold}
N 20 90 20 170 {lab=stack}
N 20 230 20 400 {lab=vss}
N -160 -20 -80 -20 {lab=enf}
N -80 -100 -80 60 {lab=enf}
N -80 -100 -20 -100 {lab=enf}
N -80 60 -20 60 {lab=enf}
N -160 200 -20 200 {lab=testf}
N -120 200 -120 -160 {lab=testf}
N -120 -160 120 -160 {lab=testf}
N 120 -160 120 -100 {lab=testf}
N 120 -100 140 -100 {lab=testf}
C {devices/lab_wire.sym} 100 -40 0 0 {name=l5 sig_type=std_logic lab=hold}
T {header for one element's A and B ports} 340 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MH
L=0.25
W=400
nf=80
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
T {400/0.25: about 13 ohm on (60 mV at fast, 35 mV at slow); L=0.25, because at 0.15 the four headers leak 12 uA at ff and 85 C} 440 -170 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 420 -130 420 -200 {lab=vdd}
N 180 -40 300 -40 {lab=hold}
N 300 -40 300 -100 {lab=hold}
N 300 -100 380 -100 {lab=hold}
N 420 -70 420 0 {lab=vport}
N 420 0 420 100 {lab=vport}
N 420 0 480 0 {lab=vport}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 30 0 0 {name=CV model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {5 pF: holds vport through the limiters' edges} 500 20 0 0 0.3 0.3 {}
N 480 60 480 400 {lab=vss}
T {clamps hold the ports' outputs at vss outside test} 540 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MC1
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
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MC2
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
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MC3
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
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MC4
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
T {1/0.15: only leakage to sink, and little load on the outputs in test} 600 440 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 620 200 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 200 0 1 {name=l10 sig_type=std_logic lab=vss}
N 620 170 620 100 {lab=lop}
N 720 170 720 100 {lab=lon}
N 820 170 820 100 {lab=sigp}
N 920 170 920 100 {lab=sign}
N 620 230 620 400 {lab=vss}
N 720 230 720 400 {lab=vss}
N 820 230 820 400 {lab=vss}
N 920 230 920 400 {lab=vss}
N 300 -40 300 300 {lab=hold}
N 300 300 560 300 {lab=hold}
N 560 300 660 300 {lab=hold}
N 660 300 760 300 {lab=hold}
N 760 300 860 300 {lab=hold}
N 560 300 560 200 {lab=hold}
N 560 200 580 200 {lab=hold}
N 660 300 660 200 {lab=hold}
N 660 200 680 200 {lab=hold}
N 760 300 760 200 {lab=hold}
N 760 200 780 200 {lab=hold}
N 860 300 860 200 {lab=hold}
N 860 200 880 200 {lab=hold}
T {input RC on en and test_en, 3.5/0.35 into 14x14 MIM (about 1.5 ns):
the gates follow the local ground's ripple, not the tester's} -400 300 0 0 0.3 0.3 {}
N -360 -20 -290 -20 {lab=en}
N -230 -20 -160 -20 {lab=enf}
N -200 -20 -200 10 {lab=enf}
N -360 200 -290 200 {lab=test_en}
N -230 200 -160 200 {lab=testf}
N -200 200 -200 230 {lab=testf}
C {sky130_fd_pr/res_high_po.sym} -260 -20 1 0 {name=REN
W=0.35
L=3.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -260 -40 0 0 {name=lREN sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 40 0 0 {name=CEN model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 70 0 0 {name=lCEN sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -260 200 1 0 {name=RTE
W=0.35
L=3.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -260 180 0 0 {name=lRTE sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 260 0 0 {name=CTE model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 290 0 0 {name=lCTE sig_type=std_logic lab=vss}
C {devices/opin.sym} 300 300 0 0 {name=p10 lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MV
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
C {devices/lab_pin.sym} 420 200 0 1 {name=l11 sig_type=std_logic lab=vss}
N 420 100 420 170 {lab=vport}
N 420 230 420 400 {lab=vss}
N 300 200 380 200 {lab=hold}
T {4/0.15: vport to vss outside test} 440 240 0 0 0.3 0.3 {}
