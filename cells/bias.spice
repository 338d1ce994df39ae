.subckt bias VDD VSS IB_BAL IB_DMG IB_BUF IB_DAC
* Junction areas take ad = as = 0.29*W*(nf+1)/(2*nf) um2 and pd = ps = 2*ad/0.29 + 0.58*(nf+1)/2 um.

* BETA MULTIPLIER
* gm/ID 15 at L=1, 25 uA
XM1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
* gm/ID 22 at L=1, 25 uA, eight units of XM1
XM2 VP VN VR VSS sky130_fd_pr__nfet_01v8 w=128 l=1 nf=32 ad=19.14 as=19.14 pd=141.6 ps=141.6
XRB VR VSS VSS sky130_fd_pr__res_high_po w=1.41 l=14.3
* gm/ID 12 at L=1, 25 uA
XM3 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
* gm/ID 12 at L=1, 25 uA
XM4 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9

* START-UP
* While the loop is dead, VP sits near VDD and VN near VSS, so XMSENSE pulls RUN low against the
* copy current of XMHOLD and XMINJECT feeds VN. Once the loop runs, VP - VN stays below 0.1 V at every
* corner, RUN rises to VDD and all three devices pass leakage only.
* W=5 L=1, off in operation
XMSENSE RUN VP VN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* W=1 L=1, a 1/36 copy of XM4
XMHOLD RUN VP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=2 L=0.5, off in operation
XMINJECT VN RUN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SOURCED OUTPUTS
* gm/ID 12 at L=1, 50 uA
XMBAL IB_BAL VP VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=1 nf=18 ad=11.02 as=11.02 pd=81.51 ps=81.51
* gm/ID 12 at L=1, 50 uA
XMDAC IB_DAC VP VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=1 nf=18 ad=11.02 as=11.02 pd=81.51 ps=81.51

* SUNK OUTPUTS
* gm/ID 15 at L=1, 450 uA for the tail reference
XMDMG IB_DMG VN VSS VSS sky130_fd_pr__nfet_01v8 w=288 l=1 nf=72 ad=42.34 as=42.34 pd=313.2 ps=313.2
* gm/ID 15 at L=1, 250 uA for the follower reference
XMBUF IB_BUF VN VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=40 ad=23.78 as=23.78 pd=175.9 ps=175.9

* WIRE ESTIMATES
Cwire_vn VN VSS 5f
Cwire_vp VP VSS 5f
Cwire_run RUN VSS 2f
Cwire_ib_bal IB_BAL VSS 40f
Cwire_ib_dmg IB_DMG VSS 40f
Cwire_ib_buf IB_BUF VSS 40f
Cwire_ib_dac IB_DAC VSS 40f
.ends bias
