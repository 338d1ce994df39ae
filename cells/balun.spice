.subckt balun VDD VSS RFIN OUTP OUTN IB

* Junction areas follow ad = as = 0.29*W*(nf+1)/(2*nf) um2 and pd = ps = 2*ad/0.29 + 0.29*(nf+1) um.
* Every device keeps at least 8 um of total width, because the kit bins on total width and gives
* wrong currents for multi-finger devices below 7 um.

* COMMON GATE
* gm/ID 17 at L 0.18, 1.1 mA, isolated p-well with body at source
XMCG OUTP GCG RFIN RFIN sky130_fd_pr__nfet_01v8 w=256 l=0.18 nf=40 ad=38.05 as=38.05 pd=274.3 ps=274.3
* A poly sink at 0.4 V makes less noise current than any transistor that stays saturated there.
XRS0 RFIN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=11.6
XRS1 RFIN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=11.6
XRS2 RFIN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=11.6
XRS3 RFIN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=11.6
XRLP0 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=3.8
XRLP1 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=3.8

* COMMON SOURCE
* gm/ID 12 at L 0.15, 6.4 mA, 54 units of XMB2
XMCS MID GCS VSS VSS sky130_fd_pr__nfet_01v8 w=432 l=0.15 nf=108 ad=63.22 as=63.22 pd=467.6 ps=467.6
* gm/ID 14 at L 0.15, 1.5 times the input device
XMCC OUTN GCC MID VSS sky130_fd_pr__nfet_01v8 w=648 l=0.15 nf=162 ad=94.54 as=94.54 pd=699.3 ps=699.3
XCC RFIN GCS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XRLN0 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=2.2
XRLN1 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=2.2
XRLN2 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=2.2
XRLN3 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=2.2
XRLN4 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=2.2
XRLN5 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=2.2

* Trim OUTN to the pole of OUTP. OUTN sees less than a quarter of the load resistance of OUTP, so it
* needs over four times the capacitance to keep the two outputs in phase at 670 MHz.
XCP OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* BIAS INPUT
* gm/ID 12 at L 0.5, 50 uA
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* gm/ID 12 at L 0.5, 100 uA
XMN2 PBIAS IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
* gm/ID 13 at L 1, 105 uA
XMP1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=40 ad=47.56 as=47.56 pd=339.9 ps=339.9
* gm/ID 13 at L 1, 110 uA
XMP2 GBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=40 ad=47.56 as=47.56 pd=339.9 ps=339.9
* gm/ID 13 at L 1, 54 uA
XMP3 GREP PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=20 ad=24.36 as=24.36 pd=174.1 ps=174.1

* COMMON SOURCE BIAS
* The cascode gate comes from the replica node, so XMCS keeps about the RFIN level across its drain
* at every corner. XMBC holds XMB2 at the same drain voltage, so the copy does not move with VDD.
* gm/ID 12 at L 0.15, 114 uA
XMB2 BMID GBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* gm/ID 14 at L 0.15, 114 uA
XMBC GBIAS GCC BMID VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRB GBIAS GCS VSS sky130_fd_pr__res_high_po w=0.69 l=40
XRC GREP GCC VSS sky130_fd_pr__res_high_po w=0.69 l=40
XCCAS GCC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* COMMON GATE REPLICA
* gm/ID 17 at L 0.18, 54 uA, one twentieth of the common-gate device and its sink
XMREP GREP GREP SREP SREP sky130_fd_pr__nfet_01v8 w=12.8 l=0.18 nf=2 ad=2.784 as=2.784 pd=20.07 ps=20.07
XRR0 SREP SREP1 VSS sky130_fd_pr__res_high_po w=2.85 l=11.6
XRR1 SREP1 SREP2 VSS sky130_fd_pr__res_high_po w=2.85 l=11.6
XRR2 SREP2 SREP3 VSS sky130_fd_pr__res_high_po w=2.85 l=11.6
XRR3 SREP3 SREP4 VSS sky130_fd_pr__res_high_po w=2.85 l=11.6
XRR4 SREP4 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=11.6
XRG GREP GCG VSS sky130_fd_pr__res_high_po w=0.69 l=40
XCG GCG VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* WIRE ESTIMATES
Cwire_rfin RFIN VSS 20f
Cwire_gcs GCS VSS 10f
Cwire_mid MID VSS 10f
Cwire_outp OUTP VSS 10f
Cwire_outn OUTN VSS 10f
* Bottom plate of XCC, which sits on the RFIN side. XCP, XCG and XCCAS have theirs on VSS.
Cbottom_cc RFIN VSS 0.2p

.ends balun
