dco_ring connections: starve mirror, three stages, loads, bank with its gates, Schmitt trigger
.subckt dco_ring VDD VSS ns BCM CM0 CM1 CM2 CM3 out
* starve mirror
XMNR vbp ns VSS VSS
XMPR vbp vbp VDD VDD
XMPN vbn vbp VDD VDD
XMND vbn vbn VSS VSS
* stages
XMPS1 p1 vbp VDD VDD
XMP1 n1 n3 p1 VDD
XMN1 n1 n3 s1 VSS
XMNS1 s1 vbn VSS VSS
XCL1 n1 VSS
XMPS2 p2 vbp VDD VDD
XMP2 n2 n1 p2 VDD
XMN2 n2 n1 s2 VSS
XMNS2 s2 vbn VSS VSS
XCL2 n2 VSS
XMPS3 p3 vbp VDD VDD
XMP3 n3 n2 p3 VDD
XMN3 n3 n2 s3 VSS
XMNS3 s3 vbn VSS VSS
XCL3 n3 VSS
* bank on n3
XC0 n3 b0
XMS0 b0 en0 VSS VSS
XMTN0 b0 enb0 n3 VSS
XMTP0 b0 en0 n3 VDD
XC1 n3 b1
XMS1 b1 en1 VSS VSS
XMTN1 b1 enb1 n3 VSS
XMTP1 b1 en1 n3 VDD
XC2 n3 b2
XMS2 b2 en2 VSS VSS
XMTN2 b2 enb2 n3 VSS
XMTP2 b2 en2 n3 VDD
XC3 n3 b3
XMS3 b3 en3 VSS VSS
XMTN3 b3 enb3 n3 VSS
XMTP3 b3 en3 n3 VDD
* bank gates, en = BCM and CM
XMDP0A enb0 BCM VDD VDD
XMDP0B enb0 CM0 VDD VDD
XMDN0A enb0 BCM d0 VSS
XMDN0B d0 CM0 VSS VSS
XMEP0 en0 enb0 VDD VDD
XMEN0 en0 enb0 VSS VSS
XMDP1A enb1 BCM VDD VDD
XMDP1B enb1 CM1 VDD VDD
XMDN1A enb1 BCM d1 VSS
XMDN1B d1 CM1 VSS VSS
XMEP1 en1 enb1 VDD VDD
XMEN1 en1 enb1 VSS VSS
XMDP2A enb2 BCM VDD VDD
XMDP2B enb2 CM2 VDD VDD
XMDN2A enb2 BCM d2 VSS
XMDN2B d2 CM2 VSS VSS
XMEP2 en2 enb2 VDD VDD
XMEN2 en2 enb2 VSS VSS
XMDP3A enb3 BCM VDD VDD
XMDP3B enb3 CM3 VDD VDD
XMDN3A enb3 BCM d3 VSS
XMDN3B d3 CM3 VSS VSS
XMEP3 en3 enb3 VDD VDD
XMEN3 en3 enb3 VSS VSS
* Schmitt trigger on n2
XMSPL tp vbp VDD VDD
XMSP1 sp n2 tp VDD
XMSP2 out n2 sp VDD
XMSP3 VSS out sp VDD
XMSN2 out n2 sn VSS
XMSN1 sn n2 tn VSS
XMSN3 VDD out sn VSS
XMSNL tn vbn VSS VSS
.ends dco_ring
