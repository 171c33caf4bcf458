ptat_bias: connections of the PTAT bias cell, filled with the sizes of the device table by the cross-check test

* Each X line is one device table row of the cell: drain gate source bulk for a
* transistor, c0 c1 for the capacitor. Units are repeated in parallel and a
* stack is chained from source to drain with its gate and bulk in common.
* A name ending in * stands for the numbered rows of a diode string, with its
* bottom and top node.

.subckt ptat_bias VDD VSS gn ns

* ratio pair and its cascodes
XM1 a1 gn VSS VSS
XMC1 pg vcn a1 VSS
XM2 a2 gn VSS VSS
XMC2 gn vcn a2 VSS

* pfet pair, M4 in its own well
XM3 pg pg VDD VDD
XM4 b1 pg x x
XMC4 gn vcp b1 VDD

* active resistor and its gate bias
XM5 x gc VDD VDD
XM6 gc gc VDD VDD
XM7 c7 gn VSS VSS
XMC7 gc vcn c7 VSS

* cascode gates
XMBN vcn vcn VSS VSS
XMBNS vcn pg VDD VDD
XMBP vcp vcp VDD VDD
XMBPS vcp gn VSS VSS

* divider string: every MD row in order from VDD down to gc, each a diode in
* its own well, with the tap t1 below MD1
XMD* gc VDD

* R7 and the buffer that holds y at t1
XMR7 y gc VDD VDD
XMI1 o1 y tail VSS
XMI2 og t1 tail VSS
XMT tail gn VSS VSS
XML1 o1 o1 VDD VDD
XML2 og o1 VDD VDD
XMS y og ns VSS

* I_s gate line with its share of I_B
XMIS ns ns VSS VSS
XMSH ns pg VDD VDD

* start-up
XMU gn su VDD VDD
XMUN vcn su VDD VDD
XMUR VSS su gc VDD
XMUC su pg VDD VDD
XCU su VSS

.ends ptat_bias
