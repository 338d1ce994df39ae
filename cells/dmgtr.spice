.subckt dmgtr VDD VSS INP INN OUTP OUTN VAUX T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 IB
* Junction areas take ad = as = 0.29*W*(nf+1)/(2*nf) um2 and pd = ps = 2*ad/0.29 + 0.58*(nf+1)/2 um.

* BIAS AND TAIL
* gm/ID 12 at L 0.25, 50 uA from the bias, tail reference
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
* gm/ID 12 at L 0.25, 2.2 mA, 46 units of XMB each
XMT0 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=920 l=0.25 nf=184 ad=134.1 as=134.1 pd=978.6 ps=978.6
XMT1 TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=920 l=0.25 nf=184 ad=134.1 as=134.1 pd=978.6 ps=978.6

* MAIN PAIR
* gm/ID 9 at L 0.18, 2.2 mA and 20 mS per side at tt
XMMP OUTN GMP TAIL TAIL sky130_fd_pr__pfet_01v8 w=320 l=0.18 nf=64 ad=47.12 as=47.12 pd=343.9 ps=343.9
XMMN OUTP GMN TAIL TAIL sky130_fd_pr__pfet_01v8 w=320 l=0.18 nf=64 ad=47.12 as=47.12 pd=343.9 ps=343.9

* AUXILIARY PAIR
* Near threshold, gm/ID 15 at L 0.18 at the trimmed code, 0.3 mA each at tt
XMAP0 OUTN GAP VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=0.18 nf=100 ad=73.22 as=73.22 pd=534.3 ps=534.3
XMAN0 OUTP GAN VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=0.18 nf=100 ad=73.22 as=73.22 pd=534.3 ps=534.3
XMAP1 OUTN GAP VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=0.18 nf=100 ad=73.22 as=73.22 pd=534.3 ps=534.3
XMAN1 OUTP GAN VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=0.18 nf=100 ad=73.22 as=73.22 pd=534.3 ps=534.3

* COUPLING AND GATE BIAS
* 3.2 pF, ten times the main gate
XCMP INP GMP sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XCMN INN GMN sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* 16 pF, so the auxiliary gate keeps 95% of the input swing
XCAP INP GAP sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4
XCAN INN GAN sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4
* About 20 kohm to VSS, the main gates sit at 0 V and the tail follows them
XRMP GMP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRMN GMN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
* About 20 kohm from VAUX, corner far below the band
XRAP GAP VAUX VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRAN GAN VAUX VSS sky130_fd_pr__res_high_po w=0.35 l=20

* LOADS
* Four units of about 440 ohm, 110 ohm per side
XRLP0 OUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=6.6
XRLN0 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=6.6
XRLP1 OUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=6.6
XRLN1 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=6.6
XRLP2 OUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=6.6
XRLN2 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=6.6
XRLP3 OUTP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=6.6
XRLN3 OUTN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=6.6

* SHUNT BANK
* Shunt 1, units in parallel per side, switch in the middle at the output common mode
XRS1P0 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1N0 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1P1 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1N1 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1P2 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1N2 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1P3 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1N3 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1P4 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1N4 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1P5 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1N5 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1P6 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1N6 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1P7 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1N7 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1P8 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1N8 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1P9 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1N9 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1P10 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1N10 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1P11 OUTP S1P VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS1N11 OUTN S1N VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
* On-resistance near 0.15 of its shunt, gate at VDD when asserted
XMS1 S1P D1 S1N VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61
* Minimum inverters, Tk high drives the switch gate to VDD
XMIP1 B1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN1 B1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDP1 D1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN1 D1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* Shunt 2, units in parallel per side, switch in the middle at the output common mode
XRS2P0 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
XRS2N0 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
XRS2P1 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
XRS2N1 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
XRS2P2 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
XRS2N2 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
XRS2P3 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
XRS2N3 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
XRS2P4 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
XRS2N4 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
XRS2P5 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
XRS2N5 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
XRS2P6 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
XRS2N6 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
XRS2P7 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
XRS2N7 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
XRS2P8 OUTP S2P VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
XRS2N8 OUTN S2N VSS sky130_fd_pr__res_high_po w=5.73 l=0.65
* On-resistance near 0.15 of its shunt, gate at VDD when asserted
XMS2 S2P D2 S2N VSS sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
* Minimum inverters, Tk high drives the switch gate to VDD
XMIP2 B2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN2 B2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDP2 D2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN2 D2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* Shunt 3, units in parallel per side, switch in the middle at the output common mode
XRS3P0 OUTP S3P VSS sky130_fd_pr__res_high_po w=5.73 l=0.785
XRS3N0 OUTN S3N VSS sky130_fd_pr__res_high_po w=5.73 l=0.785
XRS3P1 OUTP S3P VSS sky130_fd_pr__res_high_po w=5.73 l=0.785
XRS3N1 OUTN S3N VSS sky130_fd_pr__res_high_po w=5.73 l=0.785
XRS3P2 OUTP S3P VSS sky130_fd_pr__res_high_po w=5.73 l=0.785
XRS3N2 OUTN S3N VSS sky130_fd_pr__res_high_po w=5.73 l=0.785
XRS3P3 OUTP S3P VSS sky130_fd_pr__res_high_po w=5.73 l=0.785
XRS3N3 OUTN S3N VSS sky130_fd_pr__res_high_po w=5.73 l=0.785
XRS3P4 OUTP S3P VSS sky130_fd_pr__res_high_po w=5.73 l=0.785
XRS3N4 OUTN S3N VSS sky130_fd_pr__res_high_po w=5.73 l=0.785
XRS3P5 OUTP S3P VSS sky130_fd_pr__res_high_po w=5.73 l=0.785
XRS3N5 OUTN S3N VSS sky130_fd_pr__res_high_po w=5.73 l=0.785
XRS3P6 OUTP S3P VSS sky130_fd_pr__res_high_po w=5.73 l=0.785
XRS3N6 OUTN S3N VSS sky130_fd_pr__res_high_po w=5.73 l=0.785
* On-resistance near 0.15 of its shunt, gate at VDD when asserted
XMS3 S3P D3 S3N VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=37.03 ps=37.03
* Minimum inverters, Tk high drives the switch gate to VDD
XMIP3 B3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN3 B3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDP3 D3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN3 D3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* Shunt 4, units in parallel per side, switch in the middle at the output common mode
XRS4P0 OUTP S4P VSS sky130_fd_pr__res_high_po w=5.73 l=0.675
XRS4N0 OUTN S4N VSS sky130_fd_pr__res_high_po w=5.73 l=0.675
XRS4P1 OUTP S4P VSS sky130_fd_pr__res_high_po w=5.73 l=0.675
XRS4N1 OUTN S4N VSS sky130_fd_pr__res_high_po w=5.73 l=0.675
XRS4P2 OUTP S4P VSS sky130_fd_pr__res_high_po w=5.73 l=0.675
XRS4N2 OUTN S4N VSS sky130_fd_pr__res_high_po w=5.73 l=0.675
XRS4P3 OUTP S4P VSS sky130_fd_pr__res_high_po w=5.73 l=0.675
XRS4N3 OUTN S4N VSS sky130_fd_pr__res_high_po w=5.73 l=0.675
XRS4P4 OUTP S4P VSS sky130_fd_pr__res_high_po w=5.73 l=0.675
XRS4N4 OUTN S4N VSS sky130_fd_pr__res_high_po w=5.73 l=0.675
* On-resistance near 0.15 of its shunt, gate at VDD when asserted
XMS4 S4P D4 S4N VSS sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
* Minimum inverters, Tk high drives the switch gate to VDD
XMIP4 B4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN4 B4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDP4 D4 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN4 D4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* Shunt 5, units in parallel per side, switch in the middle at the output common mode
XRS5P0 OUTP S5P VSS sky130_fd_pr__res_high_po w=5.73 l=1.06
XRS5N0 OUTN S5N VSS sky130_fd_pr__res_high_po w=5.73 l=1.06
XRS5P1 OUTP S5P VSS sky130_fd_pr__res_high_po w=5.73 l=1.06
XRS5N1 OUTN S5N VSS sky130_fd_pr__res_high_po w=5.73 l=1.06
XRS5P2 OUTP S5P VSS sky130_fd_pr__res_high_po w=5.73 l=1.06
XRS5N2 OUTN S5N VSS sky130_fd_pr__res_high_po w=5.73 l=1.06
XRS5P3 OUTP S5P VSS sky130_fd_pr__res_high_po w=5.73 l=1.06
XRS5N3 OUTN S5N VSS sky130_fd_pr__res_high_po w=5.73 l=1.06
* On-resistance near 0.15 of its shunt, gate at VDD when asserted
XMS5 S5P D5 S5N VSS sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
* Minimum inverters, Tk high drives the switch gate to VDD
XMIP5 B5 T5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN5 B5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDP5 D5 B5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN5 D5 B5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* Shunt 6, units in parallel per side, switch in the middle at the output common mode
XRS6P0 OUTP S6P VSS sky130_fd_pr__res_high_po w=5.73 l=0.95
XRS6N0 OUTN S6N VSS sky130_fd_pr__res_high_po w=5.73 l=0.95
XRS6P1 OUTP S6P VSS sky130_fd_pr__res_high_po w=5.73 l=0.95
XRS6N1 OUTN S6N VSS sky130_fd_pr__res_high_po w=5.73 l=0.95
XRS6P2 OUTP S6P VSS sky130_fd_pr__res_high_po w=5.73 l=0.95
XRS6N2 OUTN S6N VSS sky130_fd_pr__res_high_po w=5.73 l=0.95
* On-resistance near 0.15 of its shunt, gate at VDD when asserted
XMS6 S6P D6 S6N VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
* Minimum inverters, Tk high drives the switch gate to VDD
XMIP6 B6 T6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN6 B6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDP6 D6 B6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN6 D6 B6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* Shunt 7, units in parallel per side, switch in the middle at the output common mode
XRS7P0 OUTP S7P VSS sky130_fd_pr__res_high_po w=5.73 l=0.54
XRS7N0 OUTN S7N VSS sky130_fd_pr__res_high_po w=5.73 l=0.54
XRS7P1 OUTP S7P VSS sky130_fd_pr__res_high_po w=5.73 l=0.54
XRS7N1 OUTN S7N VSS sky130_fd_pr__res_high_po w=5.73 l=0.54
* On-resistance near 0.15 of its shunt, gate at VDD when asserted
XMS7 S7P D7 S7N VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* Minimum inverters, Tk high drives the switch gate to VDD
XMIP7 B7 T7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN7 B7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDP7 D7 B7 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN7 D7 B7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* Shunt 8, units in parallel per side, switch in the middle at the output common mode
XRS8P0 OUTP S8P VSS sky130_fd_pr__res_high_po w=5.73 l=1.32
XRS8N0 OUTN S8N VSS sky130_fd_pr__res_high_po w=5.73 l=1.32
XRS8P1 OUTP S8P VSS sky130_fd_pr__res_high_po w=5.73 l=1.32
XRS8N1 OUTN S8N VSS sky130_fd_pr__res_high_po w=5.73 l=1.32
* On-resistance near 0.15 of its shunt, gate at VDD when asserted
XMS8 S8P D8 S8N VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* Minimum inverters, Tk high drives the switch gate to VDD
XMIP8 B8 T8 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN8 B8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDP8 D8 B8 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN8 D8 B8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* Shunt 9, units in parallel per side, switch in the middle at the output common mode
XRS9P0 OUTP S9P VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
XRS9N0 OUTN S9N VSS sky130_fd_pr__res_high_po w=5.73 l=0.51
* On-resistance near 0.15 of its shunt, gate at VDD when asserted
XMS9 S9P D9 S9N VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* Minimum inverters, Tk high drives the switch gate to VDD
XMIP9 B9 T9 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN9 B9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDP9 D9 B9 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN9 D9 B9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* Shunt 10, units in parallel per side, switch in the middle at the output common mode
XRS10P0 OUTP S10P VSS sky130_fd_pr__res_high_po w=5.73 l=0.845
XRS10N0 OUTN S10N VSS sky130_fd_pr__res_high_po w=5.73 l=0.845
* On-resistance near 0.15 of its shunt, gate at VDD when asserted
XMS10 S10P D10 S10N VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
* Minimum inverters, Tk high drives the switch gate to VDD
XMIP10 B10 T10 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN10 B10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDP10 D10 B10 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN10 D10 B10 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* Shunt 11, units in parallel per side, switch in the middle at the output common mode
XRS11P0 OUTP S11P VSS sky130_fd_pr__res_high_po w=5.73 l=1.62
XRS11N0 OUTN S11N VSS sky130_fd_pr__res_high_po w=5.73 l=1.62
* On-resistance near 0.15 of its shunt, gate at VDD when asserted
XMS11 S11P D11 S11N VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
* Minimum inverters, Tk high drives the switch gate to VDD
XMIP11 B11 T11 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN11 B11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDP11 D11 B11 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN11 D11 B11 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* Shunt 12, units in parallel per side, switch in the middle at the output common mode
XRS12P0 OUTP S12P VSS sky130_fd_pr__res_high_po w=5.73 l=2.575
XRS12N0 OUTN S12N VSS sky130_fd_pr__res_high_po w=5.73 l=2.575
* On-resistance near 0.15 of its shunt, gate at VDD when asserted
XMS12 S12P D12 S12N VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
* Minimum inverters, Tk high drives the switch gate to VDD
XMIP12 B12 T12 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN12 B12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDP12 D12 B12 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN12 D12 B12 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* Shunt 13, units in parallel per side, switch in the middle at the output common mode
XRS13P0 OUTP S13P VSS sky130_fd_pr__res_high_po w=5.73 l=3.75
XRS13N0 OUTN S13N VSS sky130_fd_pr__res_high_po w=5.73 l=3.75
* On-resistance near 0.15 of its shunt, gate at VDD when asserted
XMS13 S13P D13 S13N VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
* Minimum inverters, Tk high drives the switch gate to VDD
XMIP13 B13 T13 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN13 B13 T13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMDP13 D13 B13 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN13 D13 B13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* WIRE ESTIMATES
Cwire_OUTP OUTP VSS 2e-14
Cwire_OUTN OUTN VSS 2e-14
Cwire_GMP GMP VSS 1e-14
Cwire_GMN GMN VSS 1e-14
Cwire_GAP GAP VSS 1e-14
Cwire_GAN GAN VSS 1e-14
Cwire_INP INP VSS 1e-14
Cwire_INN INN VSS 1e-14
Cwire_TAIL TAIL VSS 1e-14
* Bottom plates at 2% of each coupling capacitor
Cbottom_CMP INP VSS 0.064p
Cbottom_CMN INN VSS 0.064p
Cbottom_CAP INP VSS 0.32p
Cbottom_CAN INN VSS 0.32p
.ends dmgtr
