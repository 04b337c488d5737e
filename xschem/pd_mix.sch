v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -800 -1160 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -800 -1120 0 0 {name=p2 lab=lop}
C {devices/ipin.sym} -800 -1080 0 0 {name=p3 lab=lon}
C {devices/ipin.sym} -800 -1040 0 0 {name=p4 lab=sigp}
C {devices/ipin.sym} -800 -1000 0 0 {name=p5 lab=sign}
C {devices/opin.sym} -800 -960 0 0 {name=p6 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPP
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=mixp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=sigp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MPN
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=mixp}
C {devices/lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=sign}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNP
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=mixn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l10 sig_type=std_logic lab=sigp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=lon}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNN
L=0.15
W=20
nf=4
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=mixn}
C {devices/lab_pin.sym} 620 30 0 1 {name=l14 sig_type=std_logic lab=sign}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=lop}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RF
W=2.85
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l17 sig_type=std_logic lab=mixp}
C {devices/lab_pin.sym} 0 330 0 1 {name=l18 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=CF model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 270 0 1 {name=l20 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 200 330 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RFD
W=2.85
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 270 0 1 {name=l22 sig_type=std_logic lab=mixn}
C {devices/lab_pin.sym} 400 330 0 1 {name=l23 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 380 300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CFD model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 1 {name=l25 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 600 330 0 1 {name=l26 sig_type=std_logic lab=vss}
