level_shifter: connections of the level-shifter cell, filled with the sizes of the device table by the cross-check test

* Each X line is one device table row of the cell, with drain, gate, source and
* bulk. Units are repeated in parallel and a stack is chained from source to
* drain with its gate and bulk in common.

.subckt level_shifter VDDL VDDH VSS IN OUT

* low-side inverter
XMNI inb IN VSS VSS
XMPI inb IN VDDL VDDL

* pull-downs
XMN1 x IN VSS VSS
XMN2 OUT inb VSS VSS

* latch pull-ups and series pfets, all in the VDDH well
XMP1 a1 OUT VDDH VDDH
XMS1 x IN a1 VDDH
XMP2 a2 x VDDH VDDH
XMS2 OUT inb a2 VDDH

.ends level_shifter
