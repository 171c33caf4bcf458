phase_detector connections: master-slave flip-flop with transmission gates, three output buffers
.subckt phase_detector VDD VSS D CK BCM BO CLK
* local clock
XMPC1 ckb CK VDD VDD
XMNC1 ckb CK VSS VSS
XMPC2 ckd ckb VDD VDD
XMNC2 ckd ckb VSS VSS
* master, open while ckd is low
XMTP1 m ckd D VDD
XMTN1 m ckb D VSS
XMP1 mb m VDD VDD
XMN1 mb m VSS VSS
XMP2 mf mb VDD VDD
XMN2 mf mb VSS VSS
XMTP2 m ckb mf VDD
XMTN2 m ckd mf VSS
* slave, open while ckd is high
XMTP3 s ckb mb VDD
XMTN3 s ckd mb VSS
XMP3 q s VDD VDD
XMN3 q s VSS VSS
XMP4 sf q VDD VDD
XMN4 sf q VSS VSS
XMTP4 s ckd sf VDD
XMTN4 s ckb sf VSS
* buffers
XMP5 bcm1 q VDD VDD
XMN5 bcm1 q VSS VSS
XMP6 BCM bcm1 VDD VDD
XMN6 BCM bcm1 VSS VSS
XMP7 bo1 q VDD VDD
XMN7 bo1 q VSS VSS
XMP8 BO bo1 VDD VDD
XMN8 BO bo1 VSS VSS
XMP9 clk1 ckd VDD VDD
XMN9 clk1 ckd VSS VSS
XMP10 CLK clk1 VDD VDD
XMN10 CLK clk1 VSS VSS
.ends phase_detector
