v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Model, sizes and unit counts come from build/sizing/device_table.tcl.
The LVS netlist also carries mult, so the kit's mismatch
term scales with the unit count.} -200 140 0 0 0.3 0.3 {}
N 20 -80 20 -30 {lab=DA}
N 260 -80 260 -30 {lab=DB}
N -60 0 -20 0 {lab=G}
N 180 0 220 0 {lab=G}
N 20 30 20 80 {lab=VSS}
N 260 30 260 80 {lab=VSS}
N 20 80 260 80 {lab=VSS}
N 20 0 60 0 {lab=VSS}
N 260 0 300 0 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MA
W="tcleval($::dev(pair_interdigitated,MA,w))"
L="tcleval($::dev(pair_interdigitated,MA,l))"
nf=1
mult="tcleval($::dev(pair_interdigitated,MA,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(pair_interdigitated,MA,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=MB
W="tcleval($::dev(pair_interdigitated,MB,w))"
L="tcleval($::dev(pair_interdigitated,MB,l))"
nf=1
mult="tcleval($::dev(pair_interdigitated,MB,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(pair_interdigitated,MB,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {devices/lab_pin.sym} 20 -80 1 0 {name=l1 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 260 -80 1 0 {name=l2 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 180 0 0 0 {name=l4 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 60 0 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 0 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 80 3 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=DA}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=DB}
C {devices/iopin.sym} -200 -100 0 0 {name=p3 lab=G}
C {devices/iopin.sym} -200 -70 0 0 {name=p4 lab=VSS}
