.subckt auxdac VDD VSS A0 A1 A2 A3 A4 IB VAUX
* Junction areas take ad = as = 0.29*W*(nf+1)/(2*nf) um2 and pd = ps = 2*ad/0.29 + 0.58*(nf+1)/2 um.

* REFERENCE
* gm/ID 19 at L 4, 50 uA from the bias
XMREF IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=256 l=4 nf=32 ad=38.28 as=38.28 pd=273.6 ps=273.6
* Copy of XMREF into the PMOS diode
XMCOPY PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=256 l=4 nf=32 ad=38.28 as=38.28 pd=273.6 ps=273.6
* 32 units of 8 um at L 2, 50 uA
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=256 l=2 nf=32 ad=38.28 as=38.28 pd=273.6 ps=273.6

* BINARY SOURCES
* Binary units of four XMPD units each, LSB 6.25 uA, so the replica can be four times wider. Each NMOS
* switch sits at VAUX, so a high bit turns it fully on.
XMSRC0 S0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
XMSW0 S0 A0 VAUX VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
XMSRC1 S1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61
XMSW1 S1 A1 VAUX VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
XMSRC2 S2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=2 nf=16 ad=19.72 as=19.72 pd=140.9 ps=140.9
XMSW2 S2 A2 VAUX VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
XMSRC3 S3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=256 l=2 nf=32 ad=38.28 as=38.28 pd=273.6 ps=273.6
XMSW3 S3 A3 VAUX VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
XMSRC4 S4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=512 l=2 nf=64 ad=75.4 as=75.4 pd=538.9 ps=538.9
XMSW4 S4 A4 VAUX VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61

* CODE ZERO PULL-DOWN
* NOR of the bits. At code 0 it holds VAUX at VSS, and the auxiliary pair carries leakage only.
XMZP0 Z1 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMZP1 Z2 A1 Z1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMZP2 Z3 A2 Z2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMZP3 Z4 A3 Z3 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMZP4 ZERO A4 Z4 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMZN0 ZERO A0 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMZN1 ZERO A1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMZN2 ZERO A2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMZN3 ZERO A3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMZN4 ZERO A4 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMPULL VAUX ZERO VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87

* REPLICA DIODE
* Two fifths of the auxiliary device, same L and finger. Its threshold mismatch against the pair sets
* most of the auxiliary current's spread, about 0.2 LSB at the trimmed code 11 at ss_cold.
XMREP X VAUX VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=0.25 nf=16 ad=19.72 as=19.72 pd=140.9 ps=140.9
* Weak inversion at every code, holds the replica drain near the stage's output level
XMCAS VAUX VC X VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61

* HELD DRAIN
* Output level copy, 12.5 uA into 32 kohm of res_high_po and a diode like XMCAS, for the cascode gate
XMHS VC PB VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61
XMHD VC VC H VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XRH H VSS VSS sky130_fd_pr__res_high_po w=0.35 l=34
* Holds VAUX against the gate coupling of the auxiliary pair
XCDEC VAUX VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* WIRE ESTIMATES
Cwire_VAUX VAUX VSS 1e-14
Cwire_PB PB VSS 5e-15
.ends auxdac
