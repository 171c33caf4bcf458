ptat_bias: connections of the PTAT bias cell, filled with the sizes of the device table by the cross-check test

* Each X line is one device table row of the cell: drain gate source bulk for a
* transistor, c0 c1 for a capacitor. Units are repeated in parallel and a stack
* is chained from source to drain with its gate in common. A bulk of own puts
* each transistor's bulk on its own source.

.subckt ptat_bias VDD VSS gn ns

* tail bias loop
XMBA nb nb VSS VSS
XMBB bc nb br VSS
XMBC bp bg bc VSS
XMBR br bg VSS VSS
XMBG bg bg VSS VSS

* tail bias mirror and its cascode gate
XMBP bpd bp VDD VDD
XMBPC bp vcp bpd VDD
XMBQ bpa bp VDD VDD
XMBQC nb vcp bpa VDD
XMBS bpg bp VDD VDD
XMBSC bg vcp bpg VDD
XMBV vcp vcp VDD VDD
XMBVS vcp nb VSS VSS

* start-up
XMUK bp ks VSS VSS
XMUV vcp ks VSS VSS
XMUD ks nb VSS VSS
XCU VDD ks

* I_t converter: stack, pass device and gate line
XMRT bt VSS VDD own
XMPT gn ot bt VDD
XMDT gn gn VSS VSS
XCCT ot VDD

* I_t amplifier, followers in their own wells
XMF1T VDD VDD fvt fvt
XMF2T VDD bt fbt fbt
XMS1T fvt nb VSS VSS
XMS2T fbt nb VSS VSS
XMA1T ot fbt tlt tlt
XMA2T et fvt tlt tlt
XMTT tlt nb VSS VSS
XML1T ot et VDD VDD
XML2T et et VDD VDD

* I_s converter: stack, pass device and gate line
XMRS bs VSS VDD own
XMPS ns os bs VDD
XMDS ns ns VSS VSS
XCCS os VDD

* I_s amplifier, the VDD follower's well on the tail
XMF1S VDD VDD fvs tls
XMF2S VDD bs fbs fbs
XMS1S fvs nb VSS VSS
XMS2S fbs nb VSS VSS
XMA1S os fbs tls tls
XMA2S es fvs tls tls
XMTS tls nb VSS VSS
XML1S os es VDD VDD
XML2S es es VDD VDD

.ends ptat_bias
