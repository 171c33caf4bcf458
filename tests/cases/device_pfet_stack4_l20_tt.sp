four pfet_01v8_lvt W=0.42 L=20 in series at tt and 25 C: triode current at V_SD = 70 mV

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25

Vdd vdd 0 1.0
Vg g 0 0.4
Vd d 0 0.93
XM1 s1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 m=1
XM2 s2 g s1 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 m=1
XM3 s3 g s2 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 m=1
XM4 d g s3 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 m=1

.control
set num_threads=1
option gmin=1e-15
op
let vb_stack = v(vdd)
let vd_stack = v(d)
print vb_stack vd_stack
let vg_high = v(g)
let id_high = abs(i(vd))
print vg_high id_high
alter vg dc = 0.2
op
let vg_low = v(g)
let id_low = abs(i(vd))
print vg_low id_low
.endc

.end
