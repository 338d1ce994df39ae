.subckt dmgtr VDD VSS INP INN OUTP OUTN VAUX T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 IB
* Junction areas take ad = as = 0.29*W*(nf+1)/(2*nf) um2 and pd = ps = 2*ad/0.29 + 0.58*(nf+1)/2 um.

* BIAS AND TAIL
* Tail reference at the tail's current density, 450 uA. Its 22.5 um2 holds the tail's copy to 1.4% at ss_cold.
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.25 nf=18 ad=13.78 as=13.78 pd=100.5 ps=100.5
* 17.8 times XMB in two devices, 7 mA at tt
XMT0 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=0.25 nf=160 ad=116.7 as=116.7 pd=851.7 ps=851.7
XMT1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=0.25 nf=160 ad=116.7 as=116.7 pd=851.7 ps=851.7

* MAIN PAIR
* gm/ID 7.5 at L 0.18, 3.5 mA and 26 mS per side at tt
XMMP OUTN GMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=320 l=0.18 nf=64 ad=47.12 as=47.12 pd=343.9 ps=343.9
XMMN OUTP GMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=320 l=0.18 nf=64 ad=47.12 as=47.12 pd=343.9 ps=343.9

* AUXILIARY PAIR
* gm/ID 22 at L 0.25 and 0.11 mA at the trimmed code, below the gm3 peak even at 105 C
XMAP OUTN GAP VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=0.25 nf=40 ad=47.56 as=47.56 pd=339.9 ps=339.9
XMAN OUTP GAN VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=0.25 nf=40 ad=47.56 as=47.56 pd=339.9 ps=339.9

* COUPLING
* 3.5 pF, ten times the main gate
XCMP INP GMP sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XCMN INN GMN sky130_fd_pr__cap_mim_m3_1 w=42 l=42
* 5 pF, ten times the auxiliary gate with its Miller share
XCAP INP GAP sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCAN INN GAN sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* NEUTRALIZATION
* 0.3 pF to the in-phase output cancels the Miller load and part of the gate load at code 13
XCNP INP OUTP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCNN INN OUTN sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* MAIN GATE BIAS
* The gates sit at 0.44 of the output level, so the main pair and the tail share the headroom at every corner.
XRSP OUTP CMS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRSN OUTN CMS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRDIV CMS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=8
XRMP GMP CMS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRMN GMN CMS VSS sky130_fd_pr__res_high_po w=0.35 l=20

* AUXILIARY GATE BIAS
* About 20 kohm from VAUX, with the coupling a corner near 1.6 MHz
XRAP GAP VAUX VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRAN GAN VAUX VSS sky130_fd_pr__res_high_po w=0.35 l=20

* LOADS
* Four units of about 500 ohm, 126 ohm per side, 0.42 V at tt
XRLP0 OUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=7.6
XRLN0 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=7.6
XRLP1 OUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=7.6
XRLN1 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=7.6
XRLP2 OUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=7.6
XRLN2 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=7.6
XRLP3 OUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=7.6
XRLN3 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=7.6

* GAIN TRIM
* About 330 ohm across the outputs at every code takes 4.6 dB off the stage gain, so the auxiliary
* drains keep their headroom at the two-tone peaks at ss_cold behind the balun's 16 dB, without moving
* the output level.
XRDP OUTP DMID VSS sky130_fd_pr__res_high_po w=5.73 l=1.6
XRDN OUTN DMID VSS sky130_fd_pr__res_high_po w=5.73 l=1.6

* SHUNT BANK
* Each shunt is R/2, switch, R/2 across the outputs, so the switch sits at the output common mode.
* Two 8 um inverters from the line drive the switch gate to VDD when Tk is asserted.
* The top steps of the drawn core shrink by up to 0.6 dB at the hot corners, so the shunts are fitted at
* tt on the extracted core to steps that rise from 2.0 dB at the bottom codes to about 2.1 dB at the top,
* which centres every step over the five corners.
* Shunt 1
XRS1P0 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1N0 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1P1 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1N1 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1P2 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1N2 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1P3 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1N3 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1P4 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1N4 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1P5 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1N5 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1P6 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1N6 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1P7 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1N7 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1P8 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1N8 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1P9 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1N9 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1P10 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1N10 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1P11 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
XRS1N11 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=1.022
* On-resistance 0.17 of the shunt at tt
XMS1 S1P D1 S1N VSS sky130_fd_pr__nfet_01v8 w=260 l=0.15 nf=52 ad=38.42 as=38.42 pd=280.4 ps=280.4
XMIP1 B1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMIN1 B1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDP1 D1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDN1 D1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* Shunt 2
XRS2P0 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
XRS2N0 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
XRS2P1 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
XRS2N1 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
XRS2P2 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
XRS2N2 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
XRS2P3 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
XRS2N3 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
XRS2P4 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
XRS2N4 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
XRS2P5 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
XRS2N5 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
XRS2P6 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
XRS2N6 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
XRS2P7 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
XRS2N7 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
XRS2P8 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
XRS2N8 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.827
* On-resistance 0.20 of the shunt at tt
XMS2 S2P D2 S2N VSS sky130_fd_pr__nfet_01v8 w=185 l=0.15 nf=37 ad=27.55 as=27.55 pd=201 ps=201
XMIP2 B2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMIN2 B2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDP2 D2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDN2 D2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* Shunt 3
XRS3P0 OUTP S3P VSS sky130_fd_pr__res_high_po w=5.73 l=0.714
XRS3N0 OUTN S3N VSS sky130_fd_pr__res_high_po w=5.73 l=0.714
XRS3P1 OUTP S3P VSS sky130_fd_pr__res_high_po w=5.73 l=0.714
XRS3N1 OUTN S3N VSS sky130_fd_pr__res_high_po w=5.73 l=0.714
XRS3P2 OUTP S3P VSS sky130_fd_pr__res_high_po w=5.73 l=0.714
XRS3N2 OUTN S3N VSS sky130_fd_pr__res_high_po w=5.73 l=0.714
XRS3P3 OUTP S3P VSS sky130_fd_pr__res_high_po w=5.73 l=0.714
XRS3N3 OUTN S3N VSS sky130_fd_pr__res_high_po w=5.73 l=0.714
XRS3P4 OUTP S3P VSS sky130_fd_pr__res_high_po w=5.73 l=0.714
XRS3N4 OUTN S3N VSS sky130_fd_pr__res_high_po w=5.73 l=0.714
XRS3P5 OUTP S3P VSS sky130_fd_pr__res_high_po w=5.73 l=0.714
XRS3N5 OUTN S3N VSS sky130_fd_pr__res_high_po w=5.73 l=0.714
XRS3P6 OUTP S3P VSS sky130_fd_pr__res_high_po w=5.73 l=0.714
XRS3N6 OUTN S3N VSS sky130_fd_pr__res_high_po w=5.73 l=0.714
* On-resistance 0.23 of the shunt at tt
XMS3 S3P D3 S3N VSS sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26 ad=19.57 as=19.57 pd=142.8 ps=142.8
XMIP3 B3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMIN3 B3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDP3 D3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDN3 D3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* Shunt 4
XRS4P0 OUTP S4P VSS sky130_fd_pr__res_high_po w=5.73 l=0.512
XRS4N0 OUTN S4N VSS sky130_fd_pr__res_high_po w=5.73 l=0.512
XRS4P1 OUTP S4P VSS sky130_fd_pr__res_high_po w=5.73 l=0.512
XRS4N1 OUTN S4N VSS sky130_fd_pr__res_high_po w=5.73 l=0.512
XRS4P2 OUTP S4P VSS sky130_fd_pr__res_high_po w=5.73 l=0.512
XRS4N2 OUTN S4N VSS sky130_fd_pr__res_high_po w=5.73 l=0.512
XRS4P3 OUTP S4P VSS sky130_fd_pr__res_high_po w=5.73 l=0.512
XRS4N3 OUTN S4N VSS sky130_fd_pr__res_high_po w=5.73 l=0.512
XRS4P4 OUTP S4P VSS sky130_fd_pr__res_high_po w=5.73 l=0.512
XRS4N4 OUTN S4N VSS sky130_fd_pr__res_high_po w=5.73 l=0.512
* On-resistance 0.24 of the shunt at tt
XMS4 S4P D4 S4N VSS sky130_fd_pr__nfet_01v8 w=105 l=0.15 nf=21 ad=15.95 as=15.95 pd=116.4 ps=116.4
XMIP4 B4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMIN4 B4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDP4 D4 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDN4 D4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* Shunt 5
XRS5P0 OUTP S5P VSS sky130_fd_pr__res_high_po w=5.73 l=0.757
XRS5N0 OUTN S5N VSS sky130_fd_pr__res_high_po w=5.73 l=0.757
XRS5P1 OUTP S5P VSS sky130_fd_pr__res_high_po w=5.73 l=0.757
XRS5N1 OUTN S5N VSS sky130_fd_pr__res_high_po w=5.73 l=0.757
XRS5P2 OUTP S5P VSS sky130_fd_pr__res_high_po w=5.73 l=0.757
XRS5N2 OUTN S5N VSS sky130_fd_pr__res_high_po w=5.73 l=0.757
XRS5P3 OUTP S5P VSS sky130_fd_pr__res_high_po w=5.73 l=0.757
XRS5N3 OUTN S5N VSS sky130_fd_pr__res_high_po w=5.73 l=0.757
XRS5P4 OUTP S5P VSS sky130_fd_pr__res_high_po w=5.73 l=0.757
XRS5N4 OUTN S5N VSS sky130_fd_pr__res_high_po w=5.73 l=0.757
* On-resistance 0.32 of the shunt at tt
XMS5 S5P D5 S5N VSS sky130_fd_pr__nfet_01v8 w=65 l=0.15 nf=13 ad=10.15 as=10.15 pd=74.06 ps=74.06
XMIP5 B5 T5 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMIN5 B5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDP5 D5 B5 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDN5 D5 B5 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* Shunt 6
XRS6P0 OUTP S6P VSS sky130_fd_pr__res_high_po w=5.73 l=0.914
XRS6N0 OUTN S6N VSS sky130_fd_pr__res_high_po w=5.73 l=0.914
XRS6P1 OUTP S6P VSS sky130_fd_pr__res_high_po w=5.73 l=0.914
XRS6N1 OUTN S6N VSS sky130_fd_pr__res_high_po w=5.73 l=0.914
XRS6P2 OUTP S6P VSS sky130_fd_pr__res_high_po w=5.73 l=0.914
XRS6N2 OUTN S6N VSS sky130_fd_pr__res_high_po w=5.73 l=0.914
XRS6P3 OUTP S6P VSS sky130_fd_pr__res_high_po w=5.73 l=0.914
XRS6N3 OUTN S6N VSS sky130_fd_pr__res_high_po w=5.73 l=0.914
* On-resistance 0.27 of the shunt at tt
XMS6 S6P D6 S6N VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=9.425 as=9.425 pd=68.77 ps=68.77
XMIP6 B6 T6 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMIN6 B6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDP6 D6 B6 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDN6 D6 B6 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* Shunt 7
XRS7P0 OUTP S7P VSS sky130_fd_pr__res_high_po w=5.73 l=0.723
XRS7N0 OUTN S7N VSS sky130_fd_pr__res_high_po w=5.73 l=0.723
XRS7P1 OUTP S7P VSS sky130_fd_pr__res_high_po w=5.73 l=0.723
XRS7N1 OUTN S7N VSS sky130_fd_pr__res_high_po w=5.73 l=0.723
XRS7P2 OUTP S7P VSS sky130_fd_pr__res_high_po w=5.73 l=0.723
XRS7N2 OUTN S7N VSS sky130_fd_pr__res_high_po w=5.73 l=0.723
* On-resistance 0.29 of the shunt at tt
XMS7 S7P D7 S7N VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMIP7 B7 T7 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMIN7 B7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDP7 D7 B7 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDN7 D7 B7 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* Shunt 8
XRS8P0 OUTP S8P VSS sky130_fd_pr__res_high_po w=5.73 l=1.317
XRS8N0 OUTN S8N VSS sky130_fd_pr__res_high_po w=5.73 l=1.317
XRS8P1 OUTP S8P VSS sky130_fd_pr__res_high_po w=5.73 l=1.317
XRS8N1 OUTN S8N VSS sky130_fd_pr__res_high_po w=5.73 l=1.317
XRS8P2 OUTP S8P VSS sky130_fd_pr__res_high_po w=5.73 l=1.317
XRS8N2 OUTN S8N VSS sky130_fd_pr__res_high_po w=5.73 l=1.317
* On-resistance 0.28 of the shunt at tt
XMS8 S8P D8 S8N VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61
XMIP8 B8 T8 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMIN8 B8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDP8 D8 B8 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDN8 D8 B8 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* Shunt 9
XRS9P0 OUTP S9P VSS sky130_fd_pr__res_high_po w=5.73 l=0.843
XRS9N0 OUTN S9N VSS sky130_fd_pr__res_high_po w=5.73 l=0.843
XRS9P1 OUTP S9P VSS sky130_fd_pr__res_high_po w=5.73 l=0.843
XRS9N1 OUTN S9N VSS sky130_fd_pr__res_high_po w=5.73 l=0.843
* On-resistance 0.28 of the shunt at tt
XMS9 S9P D9 S9N VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=37.03 ps=37.03
XMIP9 B9 T9 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMIN9 B9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDP9 D9 B9 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDN9 D9 B9 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* Shunt 10
XRS10P0 OUTP S10P VSS sky130_fd_pr__res_high_po w=5.73 l=1.374
XRS10N0 OUTN S10N VSS sky130_fd_pr__res_high_po w=5.73 l=1.374
XRS10P1 OUTP S10P VSS sky130_fd_pr__res_high_po w=5.73 l=1.374
XRS10N1 OUTN S10N VSS sky130_fd_pr__res_high_po w=5.73 l=1.374
* On-resistance 0.29 of the shunt at tt
XMS10 S10P D10 S10N VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
XMIP10 B10 T10 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMIN10 B10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDP10 D10 B10 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDN10 D10 B10 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* Shunt 11
XRS11P0 OUTP S11P VSS sky130_fd_pr__res_high_po w=5.73 l=0.516
XRS11N0 OUTN S11N VSS sky130_fd_pr__res_high_po w=5.73 l=0.516
* On-resistance 0.23 of the shunt at tt
XMS11 S11P D11 S11N VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
XMIP11 B11 T11 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMIN11 B11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDP11 D11 B11 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDN11 D11 B11 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* Shunt 12
XRS12P0 OUTP S12P VSS sky130_fd_pr__res_high_po w=5.73 l=0.922
XRS12N0 OUTN S12N VSS sky130_fd_pr__res_high_po w=5.73 l=0.922
* On-resistance 0.26 of the shunt at tt
XMS12 S12P D12 S12N VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMIP12 B12 T12 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMIN12 B12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDP12 D12 B12 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDN12 D12 B12 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* Shunt 13
XRS13P0 OUTP S13P VSS sky130_fd_pr__res_high_po w=5.73 l=1.551
XRS13N0 OUTN S13N VSS sky130_fd_pr__res_high_po w=5.73 l=1.551
* On-resistance 0.19 of the shunt at tt
XMS13 S13P D13 S13N VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
XMIP13 B13 T13 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMIN13 B13 T13 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDP13 D13 B13 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMDN13 D13 B13 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87

.ends dmgtr
