.subckt bias VDD VSS IB_BAL IB_DMG IB_BUF IB_DAC
* Junction areas take ad = as = 0.29*W*(nf+1)/(2*nf) um2 and pd = ps = 2*ad/0.29 + 0.58*(nf+1)/2 um.
* Currents and gm/ID are at tt; sigmas are of the line currents at ss_cold from each device's threshold mismatch.

* BETA MULTIPLIER
* gm/ID 16 at L 6, 25 uA, 0.19% on every line
XM1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=6 nf=12 ad=15.08 as=15.08 pd=107.8 ps=107.8
* gm/ID 23 at L 6, 25 uA, eight units of XM1, 0.07%
XM2 VP VN VR VSS sky130_fd_pr__nfet_01v8 w=768 l=6 nf=96 ad=112.5 as=112.5 pd=804.1 ps=804.1

* Four strings of four units, so the body and head mismatch average over 16 draws (0.13%) while the
* resistance and its head share stay those of one unit. The unit is 13.8 um long, which keeps the lines
* at their former values at tt with the longer XM1 and XM2.
XRBA1 VR RA1 VSS sky130_fd_pr__res_high_po w=1.41 l=13.8
XRBA2 RA1 RA2 VSS sky130_fd_pr__res_high_po w=1.41 l=13.8
XRBA3 RA2 RA3 VSS sky130_fd_pr__res_high_po w=1.41 l=13.8
XRBA4 RA3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=13.8
XRBB1 VR RB1 VSS sky130_fd_pr__res_high_po w=1.41 l=13.8
XRBB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=1.41 l=13.8
XRBB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=1.41 l=13.8
XRBB4 RB3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=13.8
XRBC1 VR RC1 VSS sky130_fd_pr__res_high_po w=1.41 l=13.8
XRBC2 RC1 RC2 VSS sky130_fd_pr__res_high_po w=1.41 l=13.8
XRBC3 RC2 RC3 VSS sky130_fd_pr__res_high_po w=1.41 l=13.8
XRBC4 RC3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=13.8
XRBD1 VR RD1 VSS sky130_fd_pr__res_high_po w=1.41 l=13.8
XRBD2 RD1 RD2 VSS sky130_fd_pr__res_high_po w=1.41 l=13.8
XRBD3 RD2 RD3 VSS sky130_fd_pr__res_high_po w=1.41 l=13.8
XRBD4 RD3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=13.8

* The PMOS pair runs at gm/ID 8.5 at ss_cold rather than 16, which halves its share of every line. VP
* then sits 0.24 V above VSS at ss_cold, so XM2 keeps 0.18 V across it.
* gm/ID 7 at L 14, 25 uA, 0.09%
XM3 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=112 l=14 nf=14 ad=17.4 as=17.4 pd=124.3 ps=124.3
* gm/ID 7 at L 14, 25 uA, 0.21%
XM4 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=112 l=14 nf=14 ad=17.4 as=17.4 pd=124.3 ps=124.3

* START-UP
* While the loop is dead, VP sits near VDD and VN near VSS, so XMSENSE pulls RUN low against the
* copy current of XMHOLD, and XMINJECT lifts KICK, whose XMKICK pulls VP down. The injection goes to VP
* rather than VN because XM2 alone, held back by the resistor, takes over 10 us to discharge the PMOS
* gates at ss_cold. Once the loop runs, VP - VN stays below 0.1 V at every corner, RUN rises to VDD,
* XMRELEASE holds KICK at VSS and the start-up devices pass leakage only.
* W=5 L=1, off in operation
XMSENSE RUN VP VN VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* W=1 L=1, holds RUN at VDD once VP has come down
XMHOLD RUN VP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=2 L=0.5, off in operation
XMINJECT KICK RUN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W=0.42 L=1, pulls VP down while KICK is high; a stronger kick overshoots and rings longer
XMKICK VP KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* W=1 L=2, weaker than XMINJECT, on once VN has risen
XMRELEASE KICK VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SOURCED OUTPUTS
* gm/ID 7 at L 14, 50 uA, 0.09%
XMBAL IB_BAL VP VDD VDD sky130_fd_pr__pfet_01v8 w=224 l=14 nf=28 ad=33.64 as=33.64 pd=240.4 ps=240.4
* gm/ID 7 at L 14, 50 uA, 0.09%
XMDAC IB_DAC VP VDD VDD sky130_fd_pr__pfet_01v8 w=224 l=14 nf=28 ad=33.64 as=33.64 pd=240.4 ps=240.4

* SUNK OUTPUTS
* The sinks mirror their own diode rather than XM1, whose error would otherwise enter twice (through
* the loop and through the mirror), and the diode runs at a low gm/ID that IB_DMG's 0.46 V at ss_cold
* still allows.
* gm/ID 7 at L 14, 50 uA, 0.09%
XMCOPY VM VP VDD VDD sky130_fd_pr__pfet_01v8 w=224 l=14 nf=28 ad=33.64 as=33.64 pd=240.4 ps=240.4
* gm/ID 5.5 at L 10, 50 uA, 0.14%; 1.3% narrower than 30 um, which keeps the sinks at their tt currents
XMREF VM VM VSS VSS sky130_fd_pr__nfet_01v8 w=29.6 l=10 nf=4 ad=5.365 as=5.365 pd=38.45 ps=38.45
* gm/ID 5.5 at L 10, 445 uA for the tail reference, 0.05%. 0.8% under the old line's tt current, which
* holds the DMGTR load drop under 0.5 V at the slow, hot, low-resistor crossing.
XMDMG IB_DMG VM VSS VSS sky130_fd_pr__nfet_01v8 w=268 l=10 nf=36 ad=39.94 as=39.94 pd=286.2 ps=286.2
* gm/ID 5.5 at L 10, 600 uA for the follower reference, 0.04%
XMBUF IB_BUF VM VSS VSS sky130_fd_pr__nfet_01v8 w=360 l=10 nf=48 ad=53.29 as=53.29 pd=381.7 ps=381.7

* WIRE ESTIMATES
Cwire_vn VN VSS 5f
Cwire_vp VP VSS 5f
Cwire_vm VM VSS 5f
Cwire_run RUN VSS 2f
Cwire_kick KICK VSS 2f
Cwire_ib_bal IB_BAL VSS 40f
Cwire_ib_dmg IB_DMG VSS 40f
Cwire_ib_buf IB_BUF VSS 40f
Cwire_ib_dac IB_DAC VSS 40f
.ends bias
