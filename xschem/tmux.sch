v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=in0}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=in1}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=in2}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=in3}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=sel0}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=sel1}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=en}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=MP_S0
L=0.15
W=1.3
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
C {devices/lab_pin.sym} 20 -290 0 1 {name=l1 sig_type=std_logic lab=sel0_b}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l3 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN_S0
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=sel0_b}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l7 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -320 0 0 {name=MP_S1
L=0.15
W=1.3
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
C {devices/lab_pin.sym} 220 -290 0 1 {name=l9 sig_type=std_logic lab=sel1_b}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l11 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 220 -320 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MN_S1
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=l13 sig_type=std_logic lab=sel1_b}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l15 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=MP_A0
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 620 -130 0 1 {name=l17 sig_type=std_logic lab=on0_b}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l19 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=MP_B0
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 820 -130 0 1 {name=l21 sig_type=std_logic lab=on0_b}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l23 sig_type=std_logic lab=sel1_b}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -160 0 0 {name=MP_C0
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l25 sig_type=std_logic lab=on0_b}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l27 sig_type=std_logic lab=sel0_b}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN_A0
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l29 sig_type=std_logic lab=on0_b}
C {devices/lab_pin.sym} 620 30 0 1 {name=l30 sig_type=std_logic lab=st0_1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l31 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=MN_B0
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 620 110 0 1 {name=l33 sig_type=std_logic lab=st0_1}
C {devices/lab_pin.sym} 620 170 0 1 {name=l34 sig_type=std_logic lab=st0_2}
C {devices/lab_pin.sym} 580 140 0 0 {name=l35 sig_type=std_logic lab=sel1_b}
C {devices/lab_pin.sym} 620 140 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 280 0 0 {name=MN_C0
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 620 250 0 1 {name=l37 sig_type=std_logic lab=st0_2}
C {devices/lab_pin.sym} 620 310 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 280 0 0 {name=l39 sig_type=std_logic lab=sel0_b}
C {devices/lab_pin.sym} 620 280 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP_I0
L=0.15
W=1.3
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
C {devices/lab_pin.sym} 820 30 0 1 {name=l41 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l43 sig_type=std_logic lab=on0_b}
C {devices/lab_pin.sym} 820 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=MN_I0
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 820 110 0 1 {name=l45 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 140 0 0 {name=l47 sig_type=std_logic lab=on0_b}
C {devices/lab_pin.sym} 820 140 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MP_T0
L=0.35
W=48
nf=8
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
C {devices/lab_pin.sym} 1120 30 0 1 {name=l49 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l50 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l51 sig_type=std_logic lab=on0_b}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 140 0 0 {name=MN_T0
L=0.15
W=12
nf=2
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
C {devices/lab_pin.sym} 1120 110 0 1 {name=l53 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l54 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1080 140 0 0 {name=l55 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 1120 140 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -160 0 0 {name=MP_A1
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l57 sig_type=std_logic lab=on1_b}
C {devices/lab_pin.sym} 1520 -190 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -160 0 0 {name=l59 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 -160 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -160 0 0 {name=MP_B1
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l61 sig_type=std_logic lab=on1_b}
C {devices/lab_pin.sym} 1720 -190 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -160 0 0 {name=l63 sig_type=std_logic lab=sel1_b}
C {devices/lab_pin.sym} 1720 -160 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -160 0 0 {name=MP_C1
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l65 sig_type=std_logic lab=on1_b}
C {devices/lab_pin.sym} 1920 -190 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -160 0 0 {name=l67 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 1920 -160 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN_A1
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l69 sig_type=std_logic lab=on1_b}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l70 sig_type=std_logic lab=st1_1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l71 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 140 0 0 {name=MN_B1
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1520 110 0 1 {name=l73 sig_type=std_logic lab=st1_1}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l74 sig_type=std_logic lab=st1_2}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l75 sig_type=std_logic lab=sel1_b}
C {devices/lab_pin.sym} 1520 140 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 280 0 0 {name=MN_C1
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 1520 250 0 1 {name=l77 sig_type=std_logic lab=st1_2}
C {devices/lab_pin.sym} 1520 310 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l79 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MP_I1
L=0.15
W=1.3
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
C {devices/lab_pin.sym} 1720 30 0 1 {name=l81 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l83 sig_type=std_logic lab=on1_b}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 140 0 0 {name=MN_I1
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 1720 110 0 1 {name=l85 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 140 0 0 {name=l87 sig_type=std_logic lab=on1_b}
C {devices/lab_pin.sym} 1720 140 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MP_T1
L=0.35
W=48
nf=8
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
C {devices/lab_pin.sym} 2020 30 0 1 {name=l89 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l90 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l91 sig_type=std_logic lab=on1_b}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 140 0 0 {name=MN_T1
L=0.15
W=12
nf=2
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
C {devices/lab_pin.sym} 2020 110 0 1 {name=l93 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l94 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 140 0 0 {name=l95 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 2020 140 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -160 0 0 {name=MP_A2
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l97 sig_type=std_logic lab=on2_b}
C {devices/lab_pin.sym} 2420 -190 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -160 0 0 {name=l99 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -160 0 0 {name=MP_B2
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 2620 -130 0 1 {name=l101 sig_type=std_logic lab=on2_b}
C {devices/lab_pin.sym} 2620 -190 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 -160 0 0 {name=l103 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 2620 -160 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -160 0 0 {name=MP_C2
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l105 sig_type=std_logic lab=on2_b}
C {devices/lab_pin.sym} 2820 -190 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 -160 0 0 {name=l107 sig_type=std_logic lab=sel0_b}
C {devices/lab_pin.sym} 2820 -160 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MN_A2
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l109 sig_type=std_logic lab=on2_b}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l110 sig_type=std_logic lab=st2_1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l111 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 140 0 0 {name=MN_B2
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 2420 110 0 1 {name=l113 sig_type=std_logic lab=st2_1}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l114 sig_type=std_logic lab=st2_2}
C {devices/lab_pin.sym} 2380 140 0 0 {name=l115 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 2420 140 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 280 0 0 {name=MN_C2
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 2420 250 0 1 {name=l117 sig_type=std_logic lab=st2_2}
C {devices/lab_pin.sym} 2420 310 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 280 0 0 {name=l119 sig_type=std_logic lab=sel0_b}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MP_I2
L=0.15
W=1.3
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
C {devices/lab_pin.sym} 2620 30 0 1 {name=l121 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l123 sig_type=std_logic lab=on2_b}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 140 0 0 {name=MN_I2
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 2620 110 0 1 {name=l125 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 140 0 0 {name=l127 sig_type=std_logic lab=on2_b}
C {devices/lab_pin.sym} 2620 140 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 0 0 0 {name=MP_T2
L=0.35
W=48
nf=8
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
C {devices/lab_pin.sym} 2920 30 0 1 {name=l129 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l130 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l131 sig_type=std_logic lab=on2_b}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 140 0 0 {name=MN_T2
L=0.15
W=12
nf=2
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
C {devices/lab_pin.sym} 2920 110 0 1 {name=l133 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 2920 170 0 1 {name=l134 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2880 140 0 0 {name=l135 sig_type=std_logic lab=on2}
C {devices/lab_pin.sym} 2920 140 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -160 0 0 {name=MP_A3
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 3320 -130 0 1 {name=l137 sig_type=std_logic lab=on3_b}
C {devices/lab_pin.sym} 3320 -190 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 -160 0 0 {name=l139 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3320 -160 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -160 0 0 {name=MP_B3
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 3520 -130 0 1 {name=l141 sig_type=std_logic lab=on3_b}
C {devices/lab_pin.sym} 3520 -190 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3480 -160 0 0 {name=l143 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 3520 -160 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -160 0 0 {name=MP_C3
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 3720 -130 0 1 {name=l145 sig_type=std_logic lab=on3_b}
C {devices/lab_pin.sym} 3720 -190 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3680 -160 0 0 {name=l147 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 3720 -160 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=MN_A3
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l149 sig_type=std_logic lab=on3_b}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l150 sig_type=std_logic lab=st3_1}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l151 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 140 0 0 {name=MN_B3
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 3320 110 0 1 {name=l153 sig_type=std_logic lab=st3_1}
C {devices/lab_pin.sym} 3320 170 0 1 {name=l154 sig_type=std_logic lab=st3_2}
C {devices/lab_pin.sym} 3280 140 0 0 {name=l155 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 3320 140 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 280 0 0 {name=MN_C3
L=0.15
W=1.0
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
C {devices/lab_pin.sym} 3320 250 0 1 {name=l157 sig_type=std_logic lab=st3_2}
C {devices/lab_pin.sym} 3320 310 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 280 0 0 {name=l159 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 3320 280 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MP_I3
L=0.15
W=1.3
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
C {devices/lab_pin.sym} 3520 30 0 1 {name=l161 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l163 sig_type=std_logic lab=on3_b}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 140 0 0 {name=MN_I3
L=0.15
W=0.65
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
C {devices/lab_pin.sym} 3520 110 0 1 {name=l165 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 3520 170 0 1 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 140 0 0 {name=l167 sig_type=std_logic lab=on3_b}
C {devices/lab_pin.sym} 3520 140 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 0 0 0 {name=MP_T3
L=0.35
W=48
nf=8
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
C {devices/lab_pin.sym} 3820 30 0 1 {name=l169 sig_type=std_logic lab=in3}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=l170 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l171 sig_type=std_logic lab=on3_b}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 140 0 0 {name=MN_T3
L=0.15
W=12
nf=2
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
C {devices/lab_pin.sym} 3820 110 0 1 {name=l173 sig_type=std_logic lab=in3}
C {devices/lab_pin.sym} 3820 170 0 1 {name=l174 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3780 140 0 0 {name=l175 sig_type=std_logic lab=on3}
C {devices/lab_pin.sym} 3820 140 0 1 {name=l176 sig_type=std_logic lab=vss}
T {channel gates are LVT: at slow (ss, 1.62 V, -40 C) standard-Vt devices leave a 60 kohm hole near 0.8 V} 1100 -300 0 0 0.3 0.3 {}
T {nfet 12/0.15 with pfet 48/0.35: Ron at most 630 ohm over 0 to 1.2 V (slow, near 0.83 V), 180 at tt} 1100 -260 0 0 0.3 0.3 {}
T {generated by xschem/generate_tmux.py} 1100 -340 0 0 0.3 0.3 {}
T {the NAND pull-ups are 1 um because on_b drives the 48 um channel pfet} 600 380 0 0 0.3 0.3 {}
