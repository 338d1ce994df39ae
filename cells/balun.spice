.subckt balun VDD VSS RFIN OUTP OUTN IB

* Junction areas follow ad = as = 0.29*W*(nf+1)/(2*nf) um2 and pd = ps = 2*ad/0.29 + 0.29*(nf+1) um.
* Every device keeps at least 8 um of total width, because the kit bins on total width and gives
* wrong currents for multi-finger devices below 7 um.

* COMMON GATE
* gm/ID 17 at L 0.18, 1.2 mA, isolated p-well with body at source
XMCG OUTP GCG RFIN RFIN sky130_fd_pr__nfet_01v8 w=256 l=0.18 nf=40 ad=38.05 as=38.05 pd=274.3 ps=274.3
* A poly sink at 0.4 V makes less noise current than any transistor that stays saturated there.
* 333 ohm, RFIN at 0.40 V with 1.2 mA
XRS0 RFIN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRS1 RFIN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRS2 RFIN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRS3 RFIN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
* 292 ohm, set with the OUTN load for equal gain on both sides
XRLP0 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=9.0
XRLP1 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=9.0

* COMMON SOURCE
* gm/ID 12 at L 0.15, 8.0 mA, 69 units of XMB2
XMCS MID GCS VSS VSS sky130_fd_pr__nfet_01v8 w=552 l=0.15 nf=138 ad=80.62 as=80.62 pd=596.3 ps=596.3
* gm/ID 14 at L 0.15, 1.5 times the input device
XMCC OUTN GCC MID VSS sky130_fd_pr__nfet_01v8 w=828 l=0.15 nf=207 ad=120.64 as=120.64 pd=892.3 ps=892.3
XCC RFIN GCS sky130_fd_pr__cap_mim_m3_1 w=48 l=48
* 61 ohm, equal gain with OUTP at the CS current
XRLN0 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=6.2
XRLN1 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=6.2
XRLN2 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=6.2
XRLN3 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=6.2
XRLN4 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=6.2
XRLN5 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=6.2
XRLN6 VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=6.2

* Keep the OUTN pole well above the OUTP pole. At 670 MHz the larger OUTN swing gives more differential
* gain than the phase error costs in uncancelled CG noise, so NF at the hot corners is lowest from 0.15 to
* 1.3 pF and 0.6 dB higher at equal poles (3.9 pF). The low end is taken for gain at ss_cold.
XCP OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* BIAS INPUT
* gm/ID 12 at L 0.5, 50 uA
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* gm/ID 12 at L 0.5, 104 uA
XMN2 PBIAS IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
* gm/ID 13 at L 1, 104 uA
XMP1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=40 ad=47.56 as=47.56 pd=339.9 ps=339.9
* gm/ID 13 at L 1, 114 uA
XMP2 GBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=40 ad=47.56 as=47.56 pd=339.9 ps=339.9
* gm/ID 13 at L 1, 59 uA
XMP3 GREP PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=176 l=1 nf=22 ad=26.68 as=26.68 pd=190.7 ps=190.7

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
* gm/ID 17 at L 0.18, 59 uA, one twentieth of the common-gate device and its sink
XMREP GREP GREP SREP SREP sky130_fd_pr__nfet_01v8 w=12.8 l=0.18 nf=2 ad=2.784 as=2.784 pd=20.07 ps=20.07
XRR0 SREP SREP1 VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRR1 SREP1 SREP2 VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRR2 SREP2 SREP3 VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRR3 SREP3 SREP4 VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRR4 SREP4 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRG GREP GCG VSS sky130_fd_pr__res_high_po w=0.69 l=40
XCG GCG VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* WIRE ESTIMATES
Cwire_rfin RFIN VSS 20f
Cwire_gcs GCS VSS 10f
Cwire_mid MID VSS 10f
Cwire_outp OUTP VSS 10f
Cwire_outn OUTN VSS 10f
* Bottom plate of XCC, which sits on the RFIN side. XCP, XCG and XCCAS have theirs on VSS.
Cbottom_cc RFIN VSS 0.23p

.ends balun
