.subckt balun VDD VSS RFIN OUTP OUTN IB

* Junction areas follow ad = as = 0.29*W*(nf+1)/(2*nf) um2 and pd = ps = 2*ad/0.29 + 0.29*(nf+1) um.
* Every device keeps at least 8 um of total width, because the kit bins on total width and gives
* wrong currents for multi-finger devices below 7 um.

* COMMON GATE
* gm/ID 17 at L 0.18, 1.1 mA, isolated p-well with body at source
XMCG OUTP GCG RFIN RFIN sky130_fd_pr__nfet_01v8 w=256 l=0.18 nf=40 ad=38.05 as=38.05 pd=274.3 ps=274.3
* A poly sink at 0.4 V makes less noise current than any transistor that stays saturated there.
* 333 ohm, RFIN at 0.37 V with 1.1 mA
XRS0 RFIN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRS1 RFIN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRS2 RFIN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRS3 RFIN VSS VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
* 292 ohm, set with the OUTN load for equal gain on both sides
XRLP0 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=9.0
XRLP1 VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=9.0

* COMMON SOURCE
* gm/ID 12 at L 0.15, 8.0 mA, 11.5 times XMB2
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
* Mirrors that carry bias alone are matched by area at the W/L they had at short L, which keeps their
* current and gm/ID. Sigma over mean is that of 30 samples at ss_cold.
* gm/ID 12 at L 5, 50 uA, 400 um2
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=5 nf=20 ad=12.18 as=12.18 pd=90.09 ps=90.09
* gm/ID 12 at L 5, 99 uA, 800 um2, 0.38% against XMB
XMN2 PBIAS IB VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=5 nf=40 ad=23.78 as=23.78 pd=175.9 ps=175.9
* pfet_01v8 for its matching constant, about half that of the lvt device. W/L 300 keeps PBIAS at 0.42 V
* at ss_cold, which leaves XMN2 0.32 V above saturation.
* gm/ID 14 at L 2.4, 99 uA, 1730 um2
XMP1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=720 l=2.4 nf=90 ad=105.6 as=105.6 pd=754.4 ps=754.4
* The long mirror lost the few percent that the lvt one gained from channel-length modulation at the
* typical and fast corners. XMP2 is 6% wider than the copy ratio to give it back, because NF at ff_hot_lowv
* needs it, so XMCS runs 5% higher than before at ss_cold.
* gm/ID 14 at L 2.4, 676 uA, 0.33% against XMP1
* Six parts of 816 um, because plain ngspice bins on total width and the kit has no bin above 1010 um.
XMP2a GBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=816 l=2.4 nf=102 ad=119.5 as=119.5 pd=853.9 ps=853.9
XMP2b GBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=816 l=2.4 nf=102 ad=119.5 as=119.5 pd=853.9 ps=853.9
XMP2c GBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=816 l=2.4 nf=102 ad=119.5 as=119.5 pd=853.9 ps=853.9
XMP2d GBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=816 l=2.4 nf=102 ad=119.5 as=119.5 pd=853.9 ps=853.9
XMP2e GBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=816 l=2.4 nf=102 ad=119.5 as=119.5 pd=853.9 ps=853.9
XMP2f GBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=816 l=2.4 nf=102 ad=119.5 as=119.5 pd=853.9 ps=853.9
* gm/ID 14 at L 2.4, 109 uA, 0.34% against XMP1
XMP3 GREP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=792 l=2.4 nf=99 ad=116 as=116 pd=829 ps=829

* COMMON SOURCE BIAS
* The cascode gate comes from the replica node, so XMCS keeps about the RFIN level across its drain
* at every corner. XMBC holds XMB2 at the same drain voltage, so the copy does not move with VDD.
* gm/ID 12 at L 0.15, 676 uA, 7.2 um2 for 2.7% against XMCS, which is 11.5 times as wide
XMB2 BMID GBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=7.54 as=7.54 pd=55.77 ps=55.77
* gm/ID 14 at L 0.15, 676 uA, the density of XMCC
XMBC GBIAS GCC BMID VSS sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=18 ad=11.02 as=11.02 pd=81.51 ps=81.51
XRB GBIAS GCS VSS sky130_fd_pr__res_high_po w=0.69 l=40
XRC GREP GCC VSS sky130_fd_pr__res_high_po w=0.69 l=40
XCCAS GCC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* COMMON GATE REPLICA
* gm/ID 17 at L 0.18, 109 uA, 0.7% against XMCG, one tenth of the common-gate device and its sink
XMREP GREP GREP SREP SREP sky130_fd_pr__nfet_01v8 w=25.6 l=0.18 nf=4 ad=4.64 as=4.64 pd=33.45 ps=33.45
XRR0a SREP SREP1 VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRR0b SREP SREP1 VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRR1a SREP1 SREP2 VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRR1b SREP1 SREP2 VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRR2a SREP2 SREP3 VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRR2b SREP2 SREP3 VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRR3a SREP3 SREP4 VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRR3b SREP3 SREP4 VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRR4a SREP4 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
XRR4b SREP4 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=10.43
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
