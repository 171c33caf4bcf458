v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Low-voltage cascode mirror. Model, sizes and unit counts come from
build/sizing/device_table.tcl, and mult scales the kit's
mismatch term with the unit count.} -200 160 0 0 0.3 0.3 {}
N 20 -240 20 -190 {lab=IREF}
N 260 -240 260 -190 {lab=OUT}
N 20 -130 20 -80 {lab=NREF}
N 20 -80 20 -30 {lab=NREF}
N 260 -130 260 -80 {lab=NOUT}
N 260 -80 260 -30 {lab=NOUT}
N -60 -160 -20 -160 {lab=VC}
N 180 -160 220 -160 {lab=VC}
N -60 0 -20 0 {lab=IREF}
N 180 0 220 0 {lab=IREF}
N 20 -160 60 -160 {lab=VSS}
N 260 -160 300 -160 {lab=VSS}
N 20 0 60 0 {lab=VSS}
N 260 0 300 0 {lab=VSS}
N 20 30 20 80 {lab=VSS}
N 260 30 260 80 {lab=VSS}
N 20 80 260 80 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MREF
W="tcleval($::dev(mirror_ratio,MREF,w))"
L="tcleval($::dev(mirror_ratio,MREF,l))"
nf=1
mult="tcleval($::dev(mirror_ratio,MREF,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(mirror_ratio,MREF,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=MOUT
W="tcleval($::dev(mirror_ratio,MOUT,w))"
L="tcleval($::dev(mirror_ratio,MOUT,l))"
nf=1
mult="tcleval($::dev(mirror_ratio,MOUT,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(mirror_ratio,MOUT,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -160 0 0 {name=MCREF
W="tcleval($::dev(mirror_ratio,MCREF,w))"
L="tcleval($::dev(mirror_ratio,MCREF,l))"
nf=1
mult="tcleval($::dev(mirror_ratio,MCREF,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(mirror_ratio,MCREF,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -160 0 0 {name=MCOUT
W="tcleval($::dev(mirror_ratio,MCOUT,w))"
L="tcleval($::dev(mirror_ratio,MCOUT,l))"
nf=1
mult="tcleval($::dev(mirror_ratio,MCOUT,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(mirror_ratio,MCOUT,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {devices/lab_pin.sym} 20 -240 1 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 260 -240 1 0 {name=l2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 -80 2 0 {name=l3 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 260 -80 2 0 {name=l4 sig_type=std_logic lab=NOUT}
C {devices/lab_pin.sym} -60 -160 0 0 {name=l5 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l6 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} -60 0 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 60 -160 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -160 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 0 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 80 3 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -200 -230 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -200 -200 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 -170 0 0 {name=p3 lab=VC}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=VSS}
