tco_ring connections: starve mirror, three stages, loads, static bank on TRIM, Schmitt trigger
.subckt tco_ring VDD VSS gn TRIM0 TRIM1 TRIM2 TRIM3 out
* starve mirror
XMNR vbp gn VSS VSS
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
XMS0 b0 TRIM0 VSS VSS
XMTN0 b0 enb0 n3 VSS
XMTP0 b0 TRIM0 n3 VDD
XC1 n3 b1
XMS1 b1 TRIM1 VSS VSS
XMTN1 b1 enb1 n3 VSS
XMTP1 b1 TRIM1 n3 VDD
XC2 n3 b2
XMS2 b2 TRIM2 VSS VSS
XMTN2 b2 enb2 n3 VSS
XMTP2 b2 TRIM2 n3 VDD
XC3 n3 b3
XMS3 b3 TRIM3 VSS VSS
XMTN3 b3 enb3 n3 VSS
XMTP3 b3 TRIM3 n3 VDD
* TRIM inverters
XMIP0 enb0 TRIM0 VDD VDD
XMIN0 enb0 TRIM0 VSS VSS
XMIP1 enb1 TRIM1 VDD VDD
XMIN1 enb1 TRIM1 VSS VSS
XMIP2 enb2 TRIM2 VDD VDD
XMIN2 enb2 TRIM2 VSS VSS
XMIP3 enb3 TRIM3 VDD VDD
XMIN3 enb3 TRIM3 VSS VSS
* Schmitt trigger on n2
XMSPL tp vbp VDD VDD
XMSP1 sp n2 tp VDD
XMSP2 out n2 sp VDD
XMSP3 VSS out sp VDD
XMSN2 out n2 sn VSS
XMSN1 sn n2 tn VSS
XMSN3 VDD out sn VSS
XMSNL tn vbn VSS VSS
.ends tco_ring
