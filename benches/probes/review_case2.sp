* review_case2: tap of a two-pfet composite divider on a weak-inversion gate line
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

Vdd vdd 0 1.0

* gate line
XM6 g g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4
Iline g 0 5n

* composite divider, drain side four units of the source side
XM1 tap g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4
XM2a out g tap vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4
XM2b out g tap vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4
XM2c out g tap vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4
XM2d out g tap vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4
Vout out 0 0

.control
foreach temp_c -40 27 85
  option temp = $temp_c
  foreach line_a 1e-9 5e-9 25e-9
    alter Iline dc = $line_a
    op
    let line_na = 1e9 * $line_a
    let vsg_mv = 1000 * (v(vdd) - v(g))
    let tap_mv = 1000 * (v(vdd) - v(tap))
    let ideal_mv = 1000 * 8.617333e-5 * ($temp_c + 273.15) * ln(1 + 4)
    let tap_fraction = tap_mv / vsg_mv
    let divider_na = 1e9 * i(Vout)
    echo "temp_c = $temp_c line_na = $&line_na vsg_mv = $&vsg_mv tap_mv = $&tap_mv ut_ln5_mv = $&ideal_mv tap_fraction = $&tap_fraction divider_na = $&divider_na"
  end
end
.endc
.end
