.subckt obuf VDD VSS INP INN OUTP OUTN IB
* Junction areas take ad = as = 0.29*W*(nf+1)/(2*nf) um2 and pd = ps = 2*ad/0.29 + 0.58*(nf+1)/2 um.

* MIRROR
* gm/ID 12 at L=0.25, 600 uA. At gm/ID 16 at ss_cold its 60 um2 holds each source's copy to 1.4%.
XMDIODE IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.25 nf=48 ad=35.52 as=35.52 pd=259.2 ps=259.2
XCDECOUPLE IB VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CURRENT SOURCES
* gm/ID 12 at L=0.25, 1.70 mA
XMSOURCE_P OUTP IB VDD VDD sky130_fd_pr__pfet_01v8 w=735 l=0.25 nf=147 ad=107.3 as=107.3 pd=782.9 ps=782.9
* gm/ID 12 at L=0.25, 1.70 mA
XMSOURCE_N OUTN IB VDD VDD sky130_fd_pr__pfet_01v8 w=735 l=0.25 nf=147 ad=107.3 as=107.3 pd=782.9 ps=782.9

* CROSS-COUPLED BOOST
* Each boost source takes its gate swing from the opposite output, so the pair adds about -4 mS in the
* differential mode. That cancels most of the follower and source output conductance, which alone would
* hold the gain near -2 dB at L=0.15.
* gm/ID 12 at L=0.25, 0.46 mA
XMBOOST_P OUTP BOOST_P VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=40 ad=29.72 as=29.72 pd=216.9 ps=216.9
* gm/ID 12 at L=0.25, 0.46 mA
XMBOOST_N OUTN BOOST_N VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=40 ad=29.72 as=29.72 pd=216.9 ps=216.9
XCCOUPLE_P OUTN BOOST_P sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XCCOUPLE_N OUTP BOOST_N sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XRBIAS_P IB BOOST_P VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRBIAS_N IB BOOST_N VSS sky130_fd_pr__res_high_po w=0.35 l=20

* FOLLOWERS
* gm/ID 10 at L=0.15, 2.16 mA, own n-well tied to the source
XMFOLLOW_P VSS INP OUTP OUTP sky130_fd_pr__pfet_01v8 w=450 l=0.15 nf=90 ad=65.97 as=65.97 pd=481.4 ps=481.4
* gm/ID 10 at L=0.15, 2.16 mA, own n-well tied to the source
XMFOLLOW_N VSS INN OUTN OUTN sky130_fd_pr__pfet_01v8 w=450 l=0.15 nf=90 ad=65.97 as=65.97 pd=481.4 ps=481.4

* WIRE ESTIMATES
Cwire_inp INP VSS 5f
Cwire_inn INN VSS 5f
Cwire_outp OUTP VSS 20f
Cwire_outn OUTN VSS 20f
Cwire_boost_p BOOST_P VSS 3f
Cwire_boost_n BOOST_N VSS 3f
Cwire_ib IB VSS 5f

* WELL AND PLATE ESTIMATES
* The follower wells ride on the outputs, and the device model holds no well-to-substrate junction.
Cwell_outp OUTP VSS 40f
Cwell_outn OUTN VSS 40f
Cplate_boost_p BOOST_P VSS 50f
Cplate_boost_n BOOST_N VSS 50f
Cplate_vdd VDD VSS 90f
.ends obuf
