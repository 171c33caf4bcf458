v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Model, sizes and unit counts come from build/sizing/device_table.tcl.
With ENk high, MSk holds the bottom plate Bk at VSS. With ENk low and ENBk high,
the transmission gate ties Bk to TOP, so the plate cannot be driven below VSS
when the stage node falls (design review, D7).} -240 120 0 0 0.3 0.3 {}
N 0 -270 0 -300 {lab=TOP}
N 0 -210 0 -180 {lab=B0}
N 20 -30 20 -60 {lab=B0}
N -20 0 -60 0 {lab=EN0}
N 20 30 20 60 {lab=VSS}
N 20 0 60 0 {lab=VSS}
N 180 -30 180 -60 {lab=B0}
N 140 0 100 0 {lab=ENB0}
N 180 30 180 60 {lab=TOP}
N 180 0 220 0 {lab=VSS}
N 340 30 340 60 {lab=B0}
N 300 0 260 0 {lab=EN0}
N 340 -30 340 -60 {lab=TOP}
N 340 0 380 0 {lab=VDD}
N 480 -270 480 -300 {lab=TOP}
N 480 -210 480 -180 {lab=B1}
N 500 -30 500 -60 {lab=B1}
N 460 0 420 0 {lab=EN1}
N 500 30 500 60 {lab=VSS}
N 500 0 540 0 {lab=VSS}
N 660 -30 660 -60 {lab=B1}
N 620 0 580 0 {lab=ENB1}
N 660 30 660 60 {lab=TOP}
N 660 0 700 0 {lab=VSS}
N 820 30 820 60 {lab=B1}
N 780 0 740 0 {lab=EN1}
N 820 -30 820 -60 {lab=TOP}
N 820 0 860 0 {lab=VDD}
N 960 -270 960 -300 {lab=TOP}
N 960 -210 960 -180 {lab=B2}
N 980 -30 980 -60 {lab=B2}
N 940 0 900 0 {lab=EN2}
N 980 30 980 60 {lab=VSS}
N 980 0 1020 0 {lab=VSS}
N 1140 -30 1140 -60 {lab=B2}
N 1100 0 1060 0 {lab=ENB2}
N 1140 30 1140 60 {lab=TOP}
N 1140 0 1180 0 {lab=VSS}
N 1300 30 1300 60 {lab=B2}
N 1260 0 1220 0 {lab=EN2}
N 1300 -30 1300 -60 {lab=TOP}
N 1300 0 1340 0 {lab=VDD}
N 1440 -270 1440 -300 {lab=TOP}
N 1440 -210 1440 -180 {lab=B3}
N 1460 -30 1460 -60 {lab=B3}
N 1420 0 1380 0 {lab=EN3}
N 1460 30 1460 60 {lab=VSS}
N 1460 0 1500 0 {lab=VSS}
N 1620 -30 1620 -60 {lab=B3}
N 1580 0 1540 0 {lab=ENB3}
N 1620 30 1620 60 {lab=TOP}
N 1620 0 1660 0 {lab=VSS}
N 1780 30 1780 60 {lab=B3}
N 1740 0 1700 0 {lab=EN3}
N 1780 -30 1780 -60 {lab=TOP}
N 1780 0 1820 0 {lab=VDD}
C {devices/lab_pin.sym} 0 -300 1 0 {name=l1 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 0 -180 3 0 {name=l2 sig_type=std_logic lab=B0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -240 0 0 {name=C0
W="tcleval($::dev(mim_bank,C0,w))"
L="tcleval($::dev(mim_bank,C0,l))"
MF="tcleval($::dev(mim_bank,C0,units))"
model="tcleval($::dev(mim_bank,C0,model))"
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -60 1 0 {name=l3 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} -60 0 0 0 {name=l4 sig_type=std_logic lab=EN0}
C {devices/lab_pin.sym} 20 60 3 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 0 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MS0
W="tcleval($::dev(mim_bank,MS0,w))"
L="tcleval($::dev(mim_bank,MS0,l))"
nf=1
mult="tcleval($::dev(mim_bank,MS0,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(mim_bank,MS0,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {devices/lab_pin.sym} 180 -60 1 0 {name=l7 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 100 0 0 0 {name=l8 sig_type=std_logic lab=ENB0}
C {devices/lab_pin.sym} 180 60 3 0 {name=l9 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 220 0 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 0 0 0 {name=MTN0
W="tcleval($::dev(mim_bank,MTN0,w))"
L="tcleval($::dev(mim_bank,MTN0,l))"
nf=1
mult="tcleval($::dev(mim_bank,MTN0,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(mim_bank,MTN0,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {devices/lab_pin.sym} 340 60 3 0 {name=l11 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 260 0 0 0 {name=l12 sig_type=std_logic lab=EN0}
C {devices/lab_pin.sym} 340 -60 1 0 {name=l13 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 380 0 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=MTP0
W="tcleval($::dev(mim_bank,MTP0,w))"
L="tcleval($::dev(mim_bank,MTP0,l))"
nf=1
mult="tcleval($::dev(mim_bank,MTP0,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(mim_bank,MTP0,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {devices/lab_pin.sym} 480 -300 1 0 {name=l15 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 480 -180 3 0 {name=l16 sig_type=std_logic lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -240 0 0 {name=C1
W="tcleval($::dev(mim_bank,C1,w))"
L="tcleval($::dev(mim_bank,C1,l))"
MF="tcleval($::dev(mim_bank,C1,units))"
model="tcleval($::dev(mim_bank,C1,model))"
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -60 1 0 {name=l17 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l18 sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} 500 60 3 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MS1
W="tcleval($::dev(mim_bank,MS1,w))"
L="tcleval($::dev(mim_bank,MS1,l))"
nf=1
mult="tcleval($::dev(mim_bank,MS1,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(mim_bank,MS1,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {devices/lab_pin.sym} 660 -60 1 0 {name=l21 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=ENB1}
C {devices/lab_pin.sym} 660 60 3 0 {name=l23 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 700 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 0 {name=MTN1
W="tcleval($::dev(mim_bank,MTN1,w))"
L="tcleval($::dev(mim_bank,MTN1,l))"
nf=1
mult="tcleval($::dev(mim_bank,MTN1,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(mim_bank,MTN1,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {devices/lab_pin.sym} 820 60 3 0 {name=l25 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 740 0 0 0 {name=l26 sig_type=std_logic lab=EN1}
C {devices/lab_pin.sym} 820 -60 1 0 {name=l27 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 860 0 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MTP1
W="tcleval($::dev(mim_bank,MTP1,w))"
L="tcleval($::dev(mim_bank,MTP1,l))"
nf=1
mult="tcleval($::dev(mim_bank,MTP1,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(mim_bank,MTP1,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {devices/lab_pin.sym} 960 -300 1 0 {name=l29 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 960 -180 3 0 {name=l30 sig_type=std_logic lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -240 0 0 {name=C2
W="tcleval($::dev(mim_bank,C2,w))"
L="tcleval($::dev(mim_bank,C2,l))"
MF="tcleval($::dev(mim_bank,C2,units))"
model="tcleval($::dev(mim_bank,C2,model))"
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -60 1 0 {name=l31 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 900 0 0 0 {name=l32 sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 980 60 3 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=MS2
W="tcleval($::dev(mim_bank,MS2,w))"
L="tcleval($::dev(mim_bank,MS2,l))"
nf=1
mult="tcleval($::dev(mim_bank,MS2,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(mim_bank,MS2,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {devices/lab_pin.sym} 1140 -60 1 0 {name=l35 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l36 sig_type=std_logic lab=ENB2}
C {devices/lab_pin.sym} 1140 60 3 0 {name=l37 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1180 0 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 0 0 0 {name=MTN2
W="tcleval($::dev(mim_bank,MTN2,w))"
L="tcleval($::dev(mim_bank,MTN2,l))"
nf=1
mult="tcleval($::dev(mim_bank,MTN2,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(mim_bank,MTN2,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {devices/lab_pin.sym} 1300 60 3 0 {name=l39 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l40 sig_type=std_logic lab=EN2}
C {devices/lab_pin.sym} 1300 -60 1 0 {name=l41 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1340 0 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=MTP2
W="tcleval($::dev(mim_bank,MTP2,w))"
L="tcleval($::dev(mim_bank,MTP2,l))"
nf=1
mult="tcleval($::dev(mim_bank,MTP2,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(mim_bank,MTP2,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {devices/lab_pin.sym} 1440 -300 1 0 {name=l43 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1440 -180 3 0 {name=l44 sig_type=std_logic lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -240 0 0 {name=C3
W="tcleval($::dev(mim_bank,C3,w))"
L="tcleval($::dev(mim_bank,C3,l))"
MF="tcleval($::dev(mim_bank,C3,units))"
model="tcleval($::dev(mim_bank,C3,model))"
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -60 1 0 {name=l45 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l46 sig_type=std_logic lab=EN3}
C {devices/lab_pin.sym} 1460 60 3 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 0 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=MS3
W="tcleval($::dev(mim_bank,MS3,w))"
L="tcleval($::dev(mim_bank,MS3,l))"
nf=1
mult="tcleval($::dev(mim_bank,MS3,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(mim_bank,MS3,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {devices/lab_pin.sym} 1620 -60 1 0 {name=l49 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l50 sig_type=std_logic lab=ENB3}
C {devices/lab_pin.sym} 1620 60 3 0 {name=l51 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1660 0 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MTN3
W="tcleval($::dev(mim_bank,MTN3,w))"
L="tcleval($::dev(mim_bank,MTN3,l))"
nf=1
mult="tcleval($::dev(mim_bank,MTN3,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(mim_bank,MTN3,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {devices/lab_pin.sym} 1780 60 3 0 {name=l53 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l54 sig_type=std_logic lab=EN3}
C {devices/lab_pin.sym} 1780 -60 1 0 {name=l55 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1820 0 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 0 0 0 {name=MTP3
W="tcleval($::dev(mim_bank,MTP3,w))"
L="tcleval($::dev(mim_bank,MTP3,l))"
nf=1
mult="tcleval($::dev(mim_bank,MTP3,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(mim_bank,MTP3,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {devices/iopin.sym} -240 -440 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -240 -410 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -240 -380 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -240 -350 0 0 {name=p4 lab=EN0}
C {devices/iopin.sym} -240 -320 0 0 {name=p5 lab=EN1}
C {devices/iopin.sym} -240 -290 0 0 {name=p6 lab=EN2}
C {devices/iopin.sym} -240 -260 0 0 {name=p7 lab=EN3}
C {devices/iopin.sym} -240 -230 0 0 {name=p8 lab=ENB0}
C {devices/iopin.sym} -240 -200 0 0 {name=p9 lab=ENB1}
C {devices/iopin.sym} -240 -170 0 0 {name=p10 lab=ENB2}
C {devices/iopin.sym} -240 -140 0 0 {name=p11 lab=ENB3}
