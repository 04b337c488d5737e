v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 580 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 580 -140 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -320 0 1 {name=p3 lab=in0}
C {devices/iopin.sym} -200 -160 0 1 {name=p4 lab=in1}
C {devices/iopin.sym} -200 40 0 1 {name=p5 lab=in2}
C {devices/iopin.sym} -200 200 0 1 {name=p6 lab=in3}
C {devices/ipin.sym} 460 -260 0 0 {name=p7 lab=sel0}
C {devices/ipin.sym} 700 -260 0 0 {name=p8 lab=sel1}
C {devices/ipin.sym} 500 -20 0 0 {name=p9 lab=en}
C {devices/iopin.sym} 340 -80 0 0 {name=p10 lab=out}
T {first level, picked by sel0} -200 -460 0 0 0.3 0.3 {}
T {32/0.15 LVT, nf=8: the detector levels stay under 0.4 V,
so an nfet alone passes them, 26 to 38 ohm each} -200 -420 0 0 0.2 0.2 {}
N -200 -320 -30 -320 {lab=in0}
N -200 -160 -30 -160 {lab=in1}
N -200 40 -30 40 {lab=in2}
N -200 200 -30 200 {lab=in3}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 -340 1 0 {name=M_IN0
L=0.15
W=32
body=vss
nf=8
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 -180 1 0 {name=M_IN1
L=0.15
W=32
body=vss
nf=8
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 20 1 0 {name=M_IN2
L=0.15
W=32
body=vss
nf=8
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 0 180 1 0 {name=M_IN3
L=0.15
W=32
body=vss
nf=8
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
N 0 -360 0 -380 {lab=sel0_b}
N 0 -200 0 -220 {lab=sel0}
N 0 0 0 -20 {lab=sel0_b}
N 0 160 0 140 {lab=sel0}
C {devices/lab_pin.sym} 0 -380 3 0 {name=l1 sig_type=std_logic lab=sel0_b}
C {devices/lab_pin.sym} 0 -220 3 0 {name=l2 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 0 -20 3 0 {name=l3 sig_type=std_logic lab=sel0_b}
C {devices/lab_pin.sym} 0 140 3 0 {name=l4 sig_type=std_logic lab=sel0}
N 30 -320 80 -320 {}
N 30 -160 80 -160 {}
N 80 -320 80 -260 {}
N 80 -260 80 -160 {}
N 80 -260 130 -260 {}
N 30 40 80 40 {}
N 30 200 80 200 {}
N 80 40 80 100 {}
N 80 100 80 200 {}
N 80 100 130 100 {}
T {second level, picked by sel1 and en} 100 -460 0 0 0.3 0.3 {}
T {32/0.15 LVT, nf=8: en sits on these gates, so every
path holds two switches. Wider switches add more
capacitance than they save in Ron.} 100 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 160 -280 1 0 {name=M_LOW
L=0.15
W=32
body=vss
nf=8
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 160 80 1 0 {name=M_HIGH
L=0.15
W=32
body=vss
nf=8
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
N 160 -300 160 -320 {lab=gate_low}
N 160 60 160 40 {lab=gate_high}
C {devices/lab_pin.sym} 160 -320 3 0 {name=l5 sig_type=std_logic lab=gate_low}
C {devices/lab_pin.sym} 160 40 3 0 {name=l6 sig_type=std_logic lab=gate_high}
N 190 -260 260 -260 {lab=out}
N 190 100 260 100 {lab=out}
N 260 -260 260 -80 {lab=out}
N 260 -80 260 100 {lab=out}
N 260 -80 340 -80 {lab=out}
T {sel0 inverter} 460 -460 0 0 0.3 0.3 {}
T {8/0.15 each, nf=2: sel0_b must follow sel0 within
about 0.1 ns, or both first-level switches conduct
at once and the old input's 2 pF takes charge
from the new one.} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 560 -320 0 0 {name=MP_SEL0
L=0.15
W=8
body=vdd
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
C {sky130_fd_pr/nfet3_01v8.sym} 560 -200 0 0 {name=MN_SEL0
L=0.15
W=8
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
N 580 -350 580 -380 {lab=vdd}
N 580 -290 580 -260 {lab=sel0_b}
N 580 -260 580 -230 {lab=sel0_b}
N 580 -260 640 -260 {lab=sel0_b}
C {devices/lab_pin.sym} 640 -260 0 1 {name=l7 sig_type=std_logic lab=sel0_b}
N 460 -260 500 -260 {lab=sel0}
N 500 -320 500 -260 {lab=sel0}
N 500 -260 500 -200 {lab=sel0}
N 500 -320 540 -320 {lab=sel0}
N 500 -200 540 -200 {lab=sel0}
N 580 -170 580 -140 {lab=vss}
T {sel1 inverter} 700 -460 0 0 0.3 0.3 {}
T {sel1_b only drives the en gating, so 2/0.15 and 1/0.15 do} 700 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -320 0 0 {name=MP_SEL1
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
C {sky130_fd_pr/nfet3_01v8.sym} 800 -200 0 0 {name=MN_SEL1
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
C {devices/lab_pin.sym} 820 -380 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 820 -350 820 -380 {lab=vdd}
N 820 -290 820 -260 {lab=sel1_b}
N 820 -260 820 -230 {lab=sel1_b}
N 820 -260 880 -260 {lab=sel1_b}
C {devices/lab_pin.sym} 880 -260 0 1 {name=l9 sig_type=std_logic lab=sel1_b}
N 700 -260 740 -260 {lab=sel1}
N 740 -320 740 -260 {lab=sel1}
N 740 -260 740 -200 {lab=sel1}
N 740 -320 780 -320 {lab=sel1}
N 740 -200 780 -200 {lab=sel1}
N 820 -170 820 -140 {lab=vss}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l10 sig_type=std_logic lab=vss}
T {en gating} 460 260 0 0 0.3 0.3 {}
T {gate_low follows en while sel1 is low, and gate_high
while sel1 is high, so en low holds both at vss. 2/0.15 each} 460 300 0 0 0.2 0.2 {}
N 500 -20 580 -20 {lab=en}
N 580 -20 680 -20 {lab=en}
N 680 -20 820 -20 {lab=en}
N 820 -20 920 -20 {lab=en}
C {sky130_fd_pr/nfet3_01v8.sym} 560 40 0 0 {name=MN_PASS_LOW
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
C {sky130_fd_pr/pfet3_01v8.sym} 660 40 0 0 {name=MP_PASS_LOW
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
C {sky130_fd_pr/nfet3_01v8.sym} 560 160 0 0 {name=MN_DROP_LOW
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
C {devices/lab_pin.sym} 540 40 0 0 {name=l11 sig_type=std_logic lab=sel1_b}
C {devices/lab_pin.sym} 640 40 0 0 {name=l12 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 540 160 0 0 {name=l13 sig_type=std_logic lab=sel1}
N 580 10 580 -20 {lab=en}
N 680 10 680 -20 {lab=en}
N 580 70 580 100 {lab=gate_low}
N 680 70 680 100 {lab=gate_low}
N 580 100 680 100 {lab=gate_low}
N 580 100 580 130 {lab=gate_low}
N 680 100 740 100 {lab=gate_low}
C {devices/lab_pin.sym} 740 100 0 1 {name=l14 sig_type=std_logic lab=gate_low}
N 580 190 580 220 {lab=vss}
C {devices/lab_pin.sym} 580 220 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 800 40 0 0 {name=MN_PASS_HIGH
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
C {sky130_fd_pr/pfet3_01v8.sym} 900 40 0 0 {name=MP_PASS_HIGH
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
C {sky130_fd_pr/nfet3_01v8.sym} 800 160 0 0 {name=MN_DROP_HIGH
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
C {devices/lab_pin.sym} 780 40 0 0 {name=l16 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 880 40 0 0 {name=l17 sig_type=std_logic lab=sel1_b}
C {devices/lab_pin.sym} 780 160 0 0 {name=l18 sig_type=std_logic lab=sel1_b}
N 820 10 820 -20 {lab=en}
N 920 10 920 -20 {lab=en}
N 820 70 820 100 {lab=gate_high}
N 920 70 920 100 {lab=gate_high}
N 820 100 920 100 {lab=gate_high}
N 820 100 820 130 {lab=gate_high}
N 920 100 980 100 {lab=gate_high}
C {devices/lab_pin.sym} 980 100 0 1 {name=l19 sig_type=std_logic lab=gate_high}
N 820 190 820 220 {lab=vss}
C {devices/lab_pin.sym} 820 220 0 1 {name=l20 sig_type=std_logic lab=vss}
