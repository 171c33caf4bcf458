nfet_01v8_lvt W=1 L=4 at tt and 27 C: drain current at fixed gate and drain voltages

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

Vg g 0 0
Vd d 0 0.6
XM1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1 m=1

.control
set num_threads=1
* same gmin as the extraction
option gmin=1e-15

* eta decade, IC about 1e-3 and 1e-2
alter vg dc = 0.22
op
let vg_eta_low = v(g)
let id_eta_low = abs(i(vd))
print vg_eta_low id_eta_low
alter vg dc = 0.30
op
let vg_eta_high = v(g)
let id_eta_high = abs(i(vd))
print vg_eta_high id_eta_high

* moderate inversion, IC about 3
alter vg dc = 0.56
op
let vg_moderate = v(g)
let id_moderate = abs(i(vd))
print vg_moderate id_moderate

* triode, 0.25 V above V_T0
alter vd dc = 0.02
alter vg dc = 0.70
op
let vg_triode = v(g)
let vd_triode = v(d)
let id_triode = abs(i(vd))
print vg_triode vd_triode id_triode
.endc

.end
