v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -1160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -1120 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -800 -1080 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -800 -1040 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -800 -1000 0 0 {name=p5 lab=lop}
C {devices/opin.sym} -800 -960 0 0 {name=p6 lab=lon}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -300 0 0 {name=CCP model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 -330 0 1 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -600 -270 0 1 {name=l2 sig_type=std_logic lab=cin_p}
C {sky130_fd_pr/res_high_po.sym} -800 -300 0 0 {name=RBP
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -800 -330 0 1 {name=l3 sig_type=std_logic lab=cin_p}
C {devices/lab_pin.sym} -800 -270 0 1 {name=l4 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} -820 -300 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -300 0 0 {name=RFP
W=5.73
L=4.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -400 -330 0 1 {name=l6 sig_type=std_logic lab=cin_p}
C {devices/lab_pin.sym} -400 -270 0 1 {name=l7 sig_type=std_logic lab=lim_p}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -300 0 0 {name=CFP model=cap_mim_m3_1 W=10.17 L=10.17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -330 0 1 {name=l9 sig_type=std_logic lab=lim_p}
C {devices/lab_pin.sym} -200 -270 0 1 {name=l10 sig_type=std_logic lab=trip}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 0 {name=CAP model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 370 0 1 {name=l11 sig_type=std_logic lab=stagep1}
C {devices/lab_pin.sym} 100 430 0 1 {name=l12 sig_type=std_logic lab=acp}
C {sky130_fd_pr/res_high_po.sym} 100 600 0 0 {name=RAP
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 570 0 1 {name=l13 sig_type=std_logic lab=acp}
C {devices/lab_pin.sym} 100 630 0 1 {name=l14 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 80 600 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1P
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l16 sig_type=std_logic lab=stagep1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=lim_p}
C {devices/lab_pin.sym} 20 200 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1P
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l20 sig_type=std_logic lab=stagep1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=lim_p}
C {devices/lab_pin.sym} 20 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2P
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 220 170 0 1 {name=l24 sig_type=std_logic lab=stagep2}
C {devices/lab_pin.sym} 220 230 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=acp}
C {devices/lab_pin.sym} 220 200 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2P
L=0.15
W=4.0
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
C {devices/lab_pin.sym} 220 30 0 1 {name=l28 sig_type=std_logic lab=stagep2}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l30 sig_type=std_logic lab=acp}
C {devices/lab_pin.sym} 220 0 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN3P
L=0.15
W=5.0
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
C {devices/lab_pin.sym} 420 170 0 1 {name=l32 sig_type=std_logic lab=stagep3}
C {devices/lab_pin.sym} 420 230 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l34 sig_type=std_logic lab=stagep2}
C {devices/lab_pin.sym} 420 200 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3P
L=0.15
W=10.0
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
C {devices/lab_pin.sym} 420 30 0 1 {name=l36 sig_type=std_logic lab=stagep3}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l38 sig_type=std_logic lab=stagep2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN4P
L=0.15
W=12.0
nf=3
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
C {devices/lab_pin.sym} 620 170 0 1 {name=l40 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 620 230 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l42 sig_type=std_logic lab=stagep3}
C {devices/lab_pin.sym} 620 200 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP4P
L=0.15
W=24.0
nf=5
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
C {devices/lab_pin.sym} 620 30 0 1 {name=l44 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l46 sig_type=std_logic lab=stagep3}
C {devices/lab_pin.sym} 620 0 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -300 0 0 {name=CCN model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -330 0 1 {name=l48 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2400 -270 0 1 {name=l49 sig_type=std_logic lab=cin_n}
C {sky130_fd_pr/res_high_po.sym} 2200 -300 0 0 {name=RBN
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 -330 0 1 {name=l50 sig_type=std_logic lab=cin_n}
C {devices/lab_pin.sym} 2200 -270 0 1 {name=l51 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 -300 0 0 {name=RFN
W=5.73
L=4.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 -330 0 1 {name=l53 sig_type=std_logic lab=cin_n}
C {devices/lab_pin.sym} 2600 -270 0 1 {name=l54 sig_type=std_logic lab=lim_n}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -300 0 0 {name=CFN model=cap_mim_m3_1 W=10.17 L=10.17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -330 0 1 {name=l56 sig_type=std_logic lab=lim_n}
C {devices/lab_pin.sym} 2800 -270 0 1 {name=l57 sig_type=std_logic lab=trip}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 400 0 0 {name=CAN model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 370 0 1 {name=l58 sig_type=std_logic lab=stagen1}
C {devices/lab_pin.sym} 3100 430 0 1 {name=l59 sig_type=std_logic lab=acn}
C {sky130_fd_pr/res_high_po.sym} 3100 600 0 0 {name=RAN
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3100 570 0 1 {name=l60 sig_type=std_logic lab=acn}
C {devices/lab_pin.sym} 3100 630 0 1 {name=l61 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 3080 600 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MN1N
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
C {devices/lab_pin.sym} 3020 170 0 1 {name=l63 sig_type=std_logic lab=stagen1}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l65 sig_type=std_logic lab=lim_n}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MP1N
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 3020 30 0 1 {name=l67 sig_type=std_logic lab=stagen1}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l69 sig_type=std_logic lab=lim_n}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MN2N
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 3220 170 0 1 {name=l71 sig_type=std_logic lab=stagen2}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l73 sig_type=std_logic lab=acn}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MP2N
L=0.15
W=4.0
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
C {devices/lab_pin.sym} 3220 30 0 1 {name=l75 sig_type=std_logic lab=stagen2}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l77 sig_type=std_logic lab=acn}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=MN3N
L=0.15
W=5.0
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
C {devices/lab_pin.sym} 3420 170 0 1 {name=l79 sig_type=std_logic lab=stagen3}
C {devices/lab_pin.sym} 3420 230 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l81 sig_type=std_logic lab=stagen2}
C {devices/lab_pin.sym} 3420 200 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MP3N
L=0.15
W=10.0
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
C {devices/lab_pin.sym} 3420 30 0 1 {name=l83 sig_type=std_logic lab=stagen3}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l85 sig_type=std_logic lab=stagen2}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MN4N
L=0.15
W=12.0
nf=3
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
C {devices/lab_pin.sym} 3620 170 0 1 {name=l87 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l89 sig_type=std_logic lab=stagen3}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MP4N
L=0.15
W=24.0
nf=5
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
C {devices/lab_pin.sym} 3620 30 0 1 {name=l91 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l93 sig_type=std_logic lab=stagen3}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNR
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
C {devices/lab_pin.sym} 20 570 0 1 {name=l95 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 20 630 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l97 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 20 600 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPR
L=0.15
W=2.0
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
C {devices/lab_pin.sym} 20 430 0 1 {name=l99 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 20 370 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l101 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 20 400 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=CBYP model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 470 0 1 {name=l103 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 200 530 0 1 {name=l104 sig_type=std_logic lab=vss}
T {trip-point replica of the first inverter} -100 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MNX3P
L=0.15
W=3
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
C {devices/lab_pin.sym} 620 970 0 1 {name=l105 sig_type=std_logic lab=stagen3}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l107 sig_type=std_logic lab=stagep3}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPX3P
L=0.15
W=6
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
C {devices/lab_pin.sym} 620 830 0 1 {name=l109 sig_type=std_logic lab=stagen3}
C {devices/lab_pin.sym} 620 770 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 800 0 0 {name=l111 sig_type=std_logic lab=stagep3}
C {devices/lab_pin.sym} 620 800 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MNX3N
L=0.15
W=3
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
C {devices/lab_pin.sym} 620 1370 0 1 {name=l113 sig_type=std_logic lab=stagep3}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l115 sig_type=std_logic lab=stagen3}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MPX3N
L=0.15
W=6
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
C {devices/lab_pin.sym} 620 1230 0 1 {name=l117 sig_type=std_logic lab=stagep3}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l119 sig_type=std_logic lab=stagen3}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l120 sig_type=std_logic lab=vdd}
