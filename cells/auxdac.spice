.subckt auxdac VDD VSS A0 A1 A2 A3 A4 IB VAUX
* Junction areas take ad = as = 0.29*W*(nf+1)/(2*nf) um2 and pd = ps = 2*ad/0.29 + 0.58*(nf+1)/2 um.

* REFERENCE DIODE
* gm/ID 19 at L 4, 50 uA from the bias
XMREF IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=256 l=4 nf=32 ad=38.28 as=38.28 pd=273.6 ps=273.6

* BINARY SINKS
* Binary units of XMREF/32, LSB 1.56 uA
XMSINK0 D0 IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Minimum switches, A high connects the sink
XMSW0 VAUX A0 D0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSINK1 D1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87
XMSW1 VAUX A1 D1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSINK2 D2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
XMSW2 VAUX A2 D2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSINK3 D3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61
XMSW3 VAUX A3 D3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSINK4 D4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=128 l=4 nf=16 ad=19.72 as=19.72 pd=140.9 ps=140.9
XMSW4 VAUX A4 D4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REPLICA DIODE
* Replica of the auxiliary device at 1/20 of its width, gm/ID 16 at L 0.18 at code 11
XMREP VAUX VAUX VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.18 nf=10 ad=7.975 as=7.975 pd=58.19 ps=58.19
* Holds VAUX against the gate coupling of the auxiliary pair
XCDEC VAUX VDD sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends auxdac
