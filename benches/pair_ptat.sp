pair_ptat: gate-source difference of the 8:1 pair at equal drain currents

* Models and cell for running the deck alone (signoff brings its own)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/pair_ratio.spice

Xpair da db g vss pair_ratio

Vss vss 0 0
Vda da vss 0.5
Vdb db vss 0.5
Vg g vss 0

* Simulator temperature as a node voltage in C
Btemper celsius 0 V=temper

.control
set num_threads=1
dc Vg 0 0.7 1m

let log_a = log10(-i(Vda))
let log_b = log10(-i(Vdb))
meas dc vg_a_10n find v(g) when log_a=-8
meas dc vg_b_10n find v(g) when log_b=-8
meas dc vg_b_1n find v(g) when log_b=-9

* The slope steepens above 10 nA as B leaves weak inversion, so we take it over
* the decade below 10 nA. That decade spans the same current density range as
* the pair (B at 1.25 to 10 nA per unit).
let vt = boltz * (v(celsius)[0] - kelvin) / echarge
let eta = (vg_b_10n - vg_b_1n) / (vt * ln(10))
let dvgs_mv = 1000 * (vg_b_10n - vg_a_10n)
let ptat_mv = 1000 * eta * vt * ln(8)
let deviation_pct = 100 * (dvgs_mv - ptat_mv) / ptat_mv
let error_pct = abs(deviation_pct)

print dvgs_mv
print eta
print ptat_mv
print deviation_pct
print error_pct
.endc

.end
