pfet_01v8_lvt W=0.42 L=4 at tt and 27 C: triode drain current, 0.25 V above V_T0

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

Vdd vdd 0 1.0
Vg g 0 0.32
Vd d 0 0.98
XM1 d g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 m=1

.control
set num_threads=1
option gmin=1e-15
op
let vb_triode = v(vdd)
let vg_triode = v(g)
let vd_triode = v(d)
let id_triode = abs(i(vd))
print vb_triode vg_triode vd_triode id_triode
.endc

.end
