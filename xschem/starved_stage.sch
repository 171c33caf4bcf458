v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sizes come from build/sizing/device_table.tcl.
MH and ML limit the swing of OUT to about
VDD - V_tn and |V_tp|.} -300 380 0 0 0.3 0.3 {}
N -60 -240 -20 -240 {lab=VBP}
N 20 -240 60 -240 {lab=VDD}
N -60 -150 -20 -150 {lab=IN}
N 20 -150 60 -150 {lab=VDD}
N -60 -60 -20 -60 {lab=VDD}
N 20 -60 60 -60 {lab=VSS}
N -60 60 -20 60 {lab=VSS}
N 20 60 60 60 {lab=VDD}
N -60 150 -20 150 {lab=IN}
N 20 150 60 150 {lab=VSS}
N -60 240 -20 240 {lab=VBN}
N 20 240 60 240 {lab=VSS}
N 20 -300 20 -270 {lab=VDD}
N 20 -210 20 -180 {lab=#net1}
N 20 -120 20 -90 {lab=#net2}
N 20 -30 20 0 {lab=OUT}
N 20 0 20 30 {lab=OUT}
N 20 0 100 0 {lab=OUT}
N 20 90 20 120 {lab=#net3}
N 20 180 20 210 {lab=#net4}
N 20 270 20 300 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -240 0 0 {name=MPS
W="tcleval($::dev(starved_stage,MPS,w))"
L="tcleval($::dev(starved_stage,MPS,l))"
nf=1
mult="tcleval($::dev(starved_stage,MPS,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(starved_stage,MPS,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MP
W="tcleval($::dev(starved_stage,MP,w))"
L="tcleval($::dev(starved_stage,MP,l))"
nf=1
mult="tcleval($::dev(starved_stage,MP,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(starved_stage,MP,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -60 0 0 {name=MH
W="tcleval($::dev(starved_stage,MH,w))"
L="tcleval($::dev(starved_stage,MH,l))"
nf=1
mult="tcleval($::dev(starved_stage,MH,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(starved_stage,MH,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 60 0 0 {name=ML
W="tcleval($::dev(starved_stage,ML,w))"
L="tcleval($::dev(starved_stage,ML,l))"
nf=1
mult="tcleval($::dev(starved_stage,ML,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(starved_stage,ML,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MN
W="tcleval($::dev(starved_stage,MN,w))"
L="tcleval($::dev(starved_stage,MN,l))"
nf=1
mult="tcleval($::dev(starved_stage,MN,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(starved_stage,MN,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=MNS
W="tcleval($::dev(starved_stage,MNS,w))"
L="tcleval($::dev(starved_stage,MNS,l))"
nf=1
mult="tcleval($::dev(starved_stage,MNS,units))"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model="tcleval($::dev(starved_stage,MNS,model))"
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf mult=@mult m=@mult"
}
C {devices/lab_pin.sym} -60 -240 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 60 -240 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -60 -150 0 0 {name=l3 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 60 -150 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -60 -60 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 -60 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 60 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 60 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -60 150 0 0 {name=l9 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 60 150 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 240 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 60 240 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -300 1 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 0 2 0 {name=l14 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 300 3 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=VBP}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=VBN}
