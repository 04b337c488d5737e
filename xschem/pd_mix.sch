v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {passive mixer in two halves: each port drives one half's gates and the other half's signal side} -700 -440 0 0 0.4 0.4 {}
T {dividers 1.41/20.9 over 1.41/4.53: a full-swing port
gives 0 to 0.3 V, about 800 ohm Thevenin, no capacitors} -700 -400 0 0 0.2 0.2 {}
T {switches 8/0.15, nf=2: triode at 0.3 V,
Ron well below the divider's 800 ohm} 60 -400 0 0 0.2 0.2 {}
T {1.2 kohm (2.85/10) from each half into 2 pF:
the level settles well inside a read} 260 -360 0 0 0.2 0.2 {}
T {half-size dummies gated in antiphase take back
the charge the switches inject into the divider nodes} -700 360 0 0 0.2 0.2 {}
C {devices/iopin.sym} -700 -80 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -640 -340 0 0 {name=p2 lab=lop}
C {devices/ipin.sym} -520 -340 0 0 {name=p3 lab=lon}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=sigp}
C {devices/ipin.sym} -280 -340 0 0 {name=p5 lab=sign}
C {devices/opin.sym} 360 -150 0 0 {name=p6 lab=out}
N -640 -340 -640 -270 {lab=lop}
N -520 -340 -520 -270 {lab=lon}
N -400 -340 -400 -270 {lab=sigp}
N -280 -340 -280 -270 {lab=sign}
N -640 -210 -640 -195 {lab=low_lop}
N -640 -195 -640 -180 {lab=low_lop}
N -640 -195 -600 -195 {lab=low_lop}
N -520 -210 -520 -195 {lab=low_lon}
N -520 -195 -520 -180 {lab=low_lon}
N -520 -195 -480 -195 {lab=low_lon}
N -400 -210 -400 -195 {lab=low_sigp}
N -400 -195 -400 -180 {lab=low_sigp}
N -400 -195 -360 -195 {lab=low_sigp}
N -280 -210 -280 -195 {lab=low_sign}
N -280 -195 -280 -180 {lab=low_sign}
N -280 -195 -240 -195 {lab=low_sign}
N -640 -120 -640 -80 {lab=vss}
N -520 -120 -520 -80 {lab=vss}
N -400 -120 -400 -80 {lab=vss}
N -280 -120 -280 -80 {lab=vss}
N -700 -80 -640 -80 {lab=vss}
N -640 -80 -520 -80 {lab=vss}
N -520 -80 -400 -80 {lab=vss}
N -400 -80 -280 -80 {lab=vss}
C {devices/lab_pin.sym} -600 -195 0 1 {name=l1 sig_type=std_logic lab=low_lop}
C {devices/lab_pin.sym} -480 -195 0 1 {name=l2 sig_type=std_logic lab=low_lon}
C {devices/lab_pin.sym} -360 -195 0 1 {name=l3 sig_type=std_logic lab=low_sigp}
C {devices/lab_pin.sym} -240 -195 0 1 {name=l4 sig_type=std_logic lab=low_sign}
C {sky130_fd_pr/res_high_po.sym} -640 -240 0 0 {name=RT1
W=1.41
L=20.9
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -640 -150 0 0 {name=RD1
W=1.41
L=4.53
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -520 -240 0 0 {name=RT2
W=1.41
L=20.9
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -520 -150 0 0 {name=RD2
W=1.41
L=4.53
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -240 0 0 {name=RT3
W=1.41
L=20.9
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -400 -150 0 0 {name=RD3
W=1.41
L=4.53
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -280 -240 0 0 {name=RT4
W=1.41
L=20.9
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -280 -150 0 0 {name=RD4
W=1.41
L=4.53
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -660 -240 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -660 -150 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -540 -240 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -540 -150 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -420 -240 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -420 -150 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -300 -240 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -300 -150 0 0 {name=l12 sig_type=std_logic lab=vss}
N 120 -290 180 -290 {lab=mix_a}
N 180 -290 180 -170 {lab=mix_a}
N 120 -170 180 -170 {lab=mix_a}
N 120 -10 180 -10 {lab=mix_b}
N 180 -10 180 110 {lab=mix_b}
N 120 110 180 110 {lab=mix_b}
N 240 -290 300 -290 {lab=out}
N 300 -290 300 -150 {lab=out}
N 300 -150 300 -10 {lab=out}
N 240 -10 300 -10 {lab=out}
N 300 -150 360 -150 {lab=out}
N 300 -10 300 20 {lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 100 -260 0 0 {name=MA1
L=0.15
W=8.0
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
C {devices/lab_pin.sym} 80 -260 0 0 {name=l13 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l14 sig_type=std_logic lab=low_sigp}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -140 0 0 {name=MA2
L=0.15
W=8.0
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
C {devices/lab_pin.sym} 80 -140 0 0 {name=l16 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l17 sig_type=std_logic lab=low_sign}
C {devices/lab_pin.sym} 120 -140 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 20 0 0 {name=MB1
L=0.15
W=8.0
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
C {devices/lab_pin.sym} 80 20 0 0 {name=l19 sig_type=std_logic lab=sigp}
C {devices/lab_pin.sym} 120 50 0 1 {name=l20 sig_type=std_logic lab=low_lop}
C {devices/lab_pin.sym} 120 20 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=MB2
L=0.15
W=8.0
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
C {devices/lab_pin.sym} 80 140 0 0 {name=l22 sig_type=std_logic lab=sign}
C {devices/lab_pin.sym} 120 170 0 1 {name=l23 sig_type=std_logic lab=low_lon}
C {devices/lab_pin.sym} 120 140 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 150 -290 0 0 {name=l25 sig_type=std_logic lab=mix_a}
C {devices/lab_wire.sym} 150 -10 0 0 {name=l26 sig_type=std_logic lab=mix_b}
C {sky130_fd_pr/res_high_po.sym} 210 -290 1 0 {name=RFA
W=2.85
L=10.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 210 -310 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 210 -10 1 0 {name=RFB
W=2.85
L=10.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 210 -30 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 50 0 0 {name=CF model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 80 0 0 {name=l29 sig_type=std_logic lab=vss}
N -540 250 -500 250 {lab=low_sigp}
N -500 250 -500 280 {lab=low_sigp}
N -500 280 -500 310 {lab=low_sigp}
N -540 310 -500 310 {lab=low_sigp}
N -360 250 -320 250 {lab=low_sign}
N -320 250 -320 280 {lab=low_sign}
N -320 280 -320 310 {lab=low_sign}
N -360 310 -320 310 {lab=low_sign}
N -180 250 -140 250 {lab=low_lop}
N -140 250 -140 280 {lab=low_lop}
N -140 280 -140 310 {lab=low_lop}
N -180 310 -140 310 {lab=low_lop}
N 0 250 40 250 {lab=low_lon}
N 40 250 40 280 {lab=low_lon}
N 40 280 40 310 {lab=low_lon}
N 0 310 40 310 {lab=low_lon}
C {sky130_fd_pr/nfet_01v8.sym} -560 280 0 0 {name=MD1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -580 280 0 0 {name=l30 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} -540 280 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -500 280 0 1 {name=l32 sig_type=std_logic lab=low_sigp}
C {sky130_fd_pr/nfet_01v8.sym} -380 280 0 0 {name=MD2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -400 280 0 0 {name=l33 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} -360 280 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -320 280 0 1 {name=l35 sig_type=std_logic lab=low_sign}
C {sky130_fd_pr/nfet_01v8.sym} -200 280 0 0 {name=MD3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -220 280 0 0 {name=l36 sig_type=std_logic lab=sign}
C {devices/lab_pin.sym} -180 280 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -140 280 0 1 {name=l38 sig_type=std_logic lab=low_lop}
C {sky130_fd_pr/nfet_01v8.sym} -20 280 0 0 {name=MD4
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -40 280 0 0 {name=l39 sig_type=std_logic lab=sigp}
C {devices/lab_pin.sym} 0 280 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 280 0 1 {name=l41 sig_type=std_logic lab=low_lon}
