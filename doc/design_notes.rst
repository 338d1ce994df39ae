=====================
codgm3 design notes
=====================

These notes record how the blocks of codgm3 were sized, the DC levels at the four sign-off corners, the
checks the design review asked for, and every design failure we met with its cause and fix. All figures
are from ngspice on the schematics with junction areas and estimated wire capacitors. No layout exists
yet. Each figure names the run that made it.

Chain
=====

The chain is balun, DMGTR stage, output buffer. One constant-gm reference feeds every block, and the
auxiliary DAC sets the auxiliary gates. The gain lines come from the decoder's standard cells.

The sign-off run of the whole configuration (``signoff run signoff/codgm3.toml`` through ``.ci/run`` on a
clean clone, schematic, all blocks as transistors) gave the following. Gain is
the lowest over 470 to 670 MHz at code 13, NF the highest over the band, IIP3 the worst side of the worse
tone pair.

.. list-table:: Whole amplifier by corner (signoff run, schematic)
   :header-rows: 1
   :widths: 34 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - gain, ac bench (dB)
     - 17.10
     - 15.91
     - 18.01
     - 15.66
   * - tone gain, twotone bench (dB)
     - 17.07
     - 15.85
     - 17.98
     - 15.58
   * - IIP3 (dBm)
     - -1.40
     - +1.87
     - -2.79
     - -3.44
   * - DMGTR improvement (dB)
     - 9.09
     - 4.78
     - 12.26
     - 8.27
   * - NF (dB)
     - 5.80
     - 6.96
     - 4.86
     - 5.41
   * - S11 (dB)
     - -16.1
     - -14.2
     - -14.6
     - -14.6
   * - range (dB)
     - 26.59
     - 24.84
     - 27.75
     - 27.17
   * - step error (dB)
     - 0.059
     - 0.126
     - 0.168
     - 0.109
   * - CMRR of the DMGTR stage (dB)
     - 7.5
     - 8.4
     - 6.9
     - 8.0
   * - start-up settling (us)
     - 0.006
     - 0.008
     - 0.008
     - 0.39
   * - mu, lowest
     - 1.010
     - 1.009
     - 1.012
     - 1.009
   * - auxiliary code
     - 10
     - 10
     - 8
     - 10

Power at tt, code 13 and auxiliary code 31 is 35.5 mW. Over the ten mismatch samples at tt the IIP3 lies
between -1.70 and -1.09 dBm. The trim bench's full two-tone scan at tt gives 9.4 dB of improvement at its
best (code 11) and 17 adjacent codes (5 to 21) of 6 dB or more, and the trimmed code 10 lies inside them.

Against the typical budget (19 dB, -5.6 dBm, 8 dB improvement, NF 4.5 dB, 35 mW) the chain has 2 dB less
gain, 4 dB more IIP3, 1 dB more improvement, 1.3 dB more NF and the same power. The gain and NF are lost
at the balun-DMGTR interface. The DMGTR input carries about 1.5 pF per side (main and auxiliary gates and
their plates), which the 144 ohm CG load of the balun sees as a pole near 700 MHz, and the DMGTR stage's
input noise resistance is 112 ohm at tt where the budget allowed 90 ohm (main pair at 20 mS per side
rather than 25 to 30 mS).

CMRR is the DMGTR stage's differential gain over its common-mode gain at 570 MHz. It is only 7 to 8 dB,
because the pseudo-differential auxiliary pair has no tail and passes the common mode at its full gm. No
row judges it.

Mu stays above 1 at every corner and both codes. Its minimum lies at 10 GHz, where both ports are nearly
lossless capacitances and mu tends to one over the magnitude of S22 from above.

The plots in doc/plots come from the same run's ngspice output at tt (``make plots``): gain by code at
570 MHz (steps bench), gain over the band at five codes (ac bench), and the improvement by auxiliary code
(trim bench). doc/plots/gm_id.png shows ID/W against gm/ID at L 0.15 from ``make gmid``.

Sizing from the gm/ID tables
============================

``make gmid`` sweeps nfet_01v8 and pfet_01v8 at L 0.15, 0.18, 0.25, 0.5 and 1 um and pfet_01v8_lvt at
0.35, 0.5 and 1 um, over VGS in 25 mV steps and VDS from 0.1 to 1.5 V, at the process and temperature of
each of the four corners (``codgm3/gmid.py``). It writes gm/ID, ID/W, gds/ID, fT and Cgg/W to
build/gmid and a digest to build/gmid/summary.txt. Every transistor in cells/ carries the gm/ID point and
L it was sized from.

A few points of the tt tables at VDS 0.6 V set the architecture's costs:

.. list-table:: gm/ID tables at tt, VDS 0.6 V (make gmid)
   :header-rows: 1
   :widths: 20 10 12 18 14 14

   * - Device
     - L (um)
     - gm/ID
     - ID/W (uA/um)
     - fT (GHz)
     - gm/gds
   * - nfet_01v8
     - 0.15
     - 10
     - 26.9
     - 56
     - 16
   * - nfet_01v8
     - 0.15
     - 15
     - 7.9
     - 26
     - 18
   * - pfet_01v8
     - 0.15
     - 10
     - 5.1
     - 8.9
     - 8.2
   * - pfet_01v8
     - 0.15
     - 12
     - 2.8
     - 6.1
     - 8.4

A PMOS at L 0.15 carries about a fifth of an NMOS's current per width at the same gm/ID, and its gm/gds
is about 8. The PMOS DMGTR core and the PMOS follower therefore cost width and capacitance, which is
where the chain loses gain at 670 MHz (see below).

DC levels at the four corners
=============================

``make dc`` runs one operating-point deck per block (benches/dc) at every corner, and one for the whole
amplifier at gain code 13 and auxiliary code 16 with the real bias. The block decks use an ideal 50 uA
bench source for IB. The tables below are its output at the committed schematics.

Generated by ``make dc`` (ngspice .op, schematic). Currents in A, a trailing u for microamperes.

auxdac
------

=========  ==========  ==========  ==========  ==========
quantity           tt      ss_hot     ff_cold     ss_cold
=========  ==========  ==========  ==========  ==========
i_lsb          1.596u       1.57u      1.633u      1.546u
i_replica      17.46u      17.28u      17.74u      17.07u
i_supply       17.46u      17.27u      17.74u      17.07u
v_ib           0.6025      0.5731      0.6295      0.6595
v_vaux          1.034      0.9687       1.115       0.677
=========  ==========  ==========  ==========  ==========

balun
-----

======================  ==========  ==========  ==========  ==========
quantity                        tt      ss_hot     ff_cold     ss_cold
======================  ==========  ==========  ==========  ==========
i_cg                      0.001107    0.001037    0.001205      957.1u
i_cs                      0.006389    0.006118    0.006822    0.005707
i_cs_bias                   114.2u      109.8u      120.7u      101.6u
i_ib_diode                     50u         50u         50u         50u
i_pmos_mirror                 105u      103.8u      106.5u      101.3u
i_replica                   53.82u       51.2u      57.06u      47.08u
i_vdd                     0.007818     0.00747    0.008362    0.006964
v_bmid                      0.3157       0.366      0.2863      0.2974
v_gcc                        1.125        1.18       1.085       1.169
v_gcg                        1.125        1.18       1.085       1.169
v_gcs                       0.8051      0.7902      0.8036      0.8621
v_grep                       1.125        1.18       1.085       1.169
v_ib                        0.7646      0.7605      0.7721      0.8094
v_mid                       0.3537      0.3885      0.3286      0.3176
v_outn                        1.59       1.385       1.791       1.412
v_outp                       1.641       1.444       1.834       1.467
v_pbias                       1.25       1.115       1.399       0.876
v_rfin                      0.4051      0.4487      0.3683      0.3866
v_srep                      0.3941      0.4432      0.3488      0.3804
vmargin_cascode              1.164      0.8925       1.419        1.03
vmargin_cg                   1.167      0.9017       1.416       1.029
vmargin_cs                    0.25       0.258      0.2608      0.2303
vmargin_replica_source      0.5588      0.3068      0.7928      0.3632
======================  ==========  ==========  ==========  ==========

bias
----

========  ==========  ==========  ==========  ==========
quantity          tt      ss_hot     ff_cold     ss_cold
========  ==========  ==========  ==========  ==========
i_bal         49.47u      49.19u       51.4u      35.57u
i_buf         48.48u       47.8u       50.7u      33.47u
i_core        24.87u      24.76u      25.83u      17.86u
i_dac         49.47u      49.19u       51.4u      35.57u
i_dmg         48.48u       47.8u       50.7u      33.47u
i_inject  1.278e-11u  2.173e-08u  4.778e-16u  1.141e-16u
i_sense   1.314e-09u  5.092e-08u  1.968e-11u  2.697e-18u
i_supply      148.7u      147.9u      154.4u        107u
v_bal         0.8665      0.8758      0.8616      0.8545
v_buf         0.4185       0.304      0.5424       0.218
v_dac         0.8665      0.8758      0.8616      0.8545
v_dmg         0.4185       0.304      0.5424       0.218
v_run            1.8        1.62        1.98        1.62
v_vn          0.6813      0.6634      0.7011      0.7133
v_vp          0.6728      0.5932       0.767      0.4049
v_vr         0.08883      0.1044      0.0771     0.07073
========  ==========  ==========  ==========  ==========

codgm3
------

============  ==========  ==========  ==========  ==========
quantity              tt      ss_hot     ff_cold     ss_cold
============  ==========  ==========  ==========  ==========
i_supply         0.01827     0.01741     0.02056     0.01128
v_balun_outn       1.591       1.387       1.785       1.468
v_balun_outp       1.642       1.446       1.831       1.505
v_dmgtr_outn      0.3354      0.3718      0.3367      0.2176
v_dmgtr_outp      0.3354      0.3718      0.3367      0.2176
v_dmgtr_tail           1      0.9281       1.067        1.09
v_ib_bal           0.764      0.7593      0.7743      0.7861
v_ib_buf           0.801       0.737      0.8835      0.5073
v_ib_dac          0.6024      0.5726      0.6311      0.6448
v_ib_dmg           0.801       0.737      0.8835      0.5073
v_outn              1.13       1.102        1.16       1.184
v_outp              1.13       1.102        1.16       1.184
v_rfin            0.4026      0.4441      0.3772      0.2901
v_vaux             1.012      0.9416       1.096       0.675
============  ==========  ==========  ==========  ==========

dmgtr
-----

==============  ==========  ==========  ==========  ==========
quantity                tt      ss_hot     ff_cold     ss_cold
==============  ==========  ==========  ==========  ==========
i_aux               297.1u      232.6u      493.1u      221.7u
i_main            0.002176    0.002175    0.002185    0.001827
i_supply          0.005609    0.005348    0.006411    0.004608
i_tail            0.002176    0.002175    0.002185    0.001827
v_aux_gate           1.034      0.9687       1.115       0.677
v_ib                0.8014      0.7368      0.8869      0.4827
v_main_gate              0           0           0           0
v_outn              0.3093      0.3481       0.296      0.2805
v_outp              0.3093      0.3481       0.296      0.2805
v_switch_drive       1.491       1.272       1.684        1.34
v_tail              0.9986      0.9273        1.06       1.121
v_vaux               1.034      0.9687       1.115       0.677
vmargin_main        0.4925      0.3498       0.597      0.6793
vmargin_tail         0.667      0.5356      0.8056       0.385
==============  ==========  ==========  ==========  ==========

obuf
----

==============  ==========  ==========  ==========  ==========
quantity                tt      ss_hot     ff_cold     ss_cold
==============  ==========  ==========  ==========  ==========
i_boost_p           462.8u      459.8u      469.6u      373.4u
i_follow_n        0.002163     0.00215    0.002195    0.001746
i_follow_p        0.002163     0.00215    0.002195    0.001746
i_source_p        0.001701     0.00169    0.001725    0.001373
i_supply          0.004377     0.00435    0.004439    0.003542
v_boost_p           0.8014      0.7368      0.8869      0.4827
v_ib                0.8014      0.7368      0.8869      0.4827
v_inp                 0.27        0.27        0.27        0.27
v_outn               1.073       1.012       1.102       1.255
v_outp               1.073       1.012       1.102       1.255
vdsat_source_p      0.1334      0.1561      0.1129       0.113
vsd_source_p        0.7273      0.6081      0.8779      0.3651
vsg_diode           0.9986      0.8832       1.093       1.137
vsg_follow_p        0.8027      0.7419      0.8321      0.9849
==============  ==========  ==========  ==========  ==========

The DMGTR load drop is 0.31 V at tt and 0.35 V at ss_hot, so the shunt switches keep 1.27 V of gate drive
or more (DR4). At ss_cold RFIN sits at 0.29 V and the CG gate 0.45 V below the supply (DR7).

Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings ss_hot_rlow, ss_cold_rlow
(slow transistors with low resistors at 1.62 V), ff_hot_lowv (fast and hot at 1.62 V) and ff_cold_rhigh
(fast and cold with high resistors at 1.98 V). The block sections give the figures. The crossing of slow
transistors with low resistors is kept as two rows of our own configuration (crossing_drop and
crossing_switch_drive), run by the crossing bench at ss_hot and ss_cold with the corner's resistor and
capacitor files swapped to the low side.

Balun
=====

The balun turns the single-ended 50 ohm input into the differential signal that drives the DMGTR stage.
An NMOS common-gate (CG) device matches the pin and drives OUTP in phase with RFIN. Beside it, a
cascoded common-source (CS) device with about four times the CG transconductance takes its gate signal
from RFIN through a coupling capacitor and drives OUTN in antiphase. Because the CG channel noise
appears in phase at both outputs, it largely cancels in the differential output, and so does the CG
distortion. Both outputs are AC-coupled into the DMGTR stage, so their DC level only has to keep the
devices in saturation.

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.8 V nominal, 1.62 to 1.98 V
   * - VSS
     - supply
     - ground
   * - RFIN
     - input
     - CG source, 50 ohm to the pin through the off-chip capacitor, 0.40 V DC at tt
   * - OUTP
     - output
     - CG drain, in phase with RFIN, 1.64 V DC at tt
   * - OUTN
     - output
     - CS cascode drain, in antiphase, 1.59 V DC at tt
   * - IB
     - bias input
     - 50 uA from the bias block into an NMOS diode to VSS

Circuit
-------

RFIN sits on a res_high_po sink of 366 ohm to VSS. We use a resistor rather than a transistor because
its noise current at a given current is 4kT I/V, while a saturated transistor at the same voltage gives
4kT gamma (gm/ID) I, which is larger for any gm/ID that leaves it saturated at 0.4 V. The sink noise is
not cancelled and counts fully in the NF. We set RFIN to 0.40 V at tt rather than 0.25 V because every
0.1 V on RFIN removes about 0.15 dB of NF, and at 0.40 V the CG gate still sits 0.45 V below VDD at
ss_cold. The CG device is in an isolated p-well with its body at RFIN, so it has no body effect and its
gate needs only about 0.72 V above RFIN.

The CG gate is biased by a replica. XMREP is one twentieth of the CG device with its body at its own
source, and its sink is five unit resistors in series where the real sink is four of the same units in
parallel. XMP3 feeds it 54 uA, so its source sits at the RFIN level and its gate gives the CG gate bias
through 19 kohm and 4 pF. Resistor spread, temperature and supply therefore move the replica and the
CG stage together. The large source resistance also degenerates the current ratio, so the different drain
voltages of the CG device (1.2 V) and the replica (0.7 V) shift the CG current by only a few percent.

The CS gate has its own bias. XMB takes IB, XMN2 and the PMOS mirror return 114 uA into XMB2, and XMCS is
54 copies of XMB2 at about 15 uA/um. Without a cascode the short CS device drew 1.5 times its ratio (10.9 mA
instead of 7.2 mA) because its drain sat 0.8 V above that of its bias diode. The cascode XMCC now holds
the CS drain near 0.35 V, and XMBC holds XMB2 at the same drain voltage, so the ratio holds over supply
and corners. The cascode gate is the replica node through its own 19 kohm and 1.8 pF, which makes the CS
drain track the RFIN level.

The two outputs see the same 0.7 pF of DMGTR input but very different load resistances (144 ohm on
OUTP, 33 ohm on OUTN). XCP adds 1.9 pF on OUTN so that both poles sit near 1.1 GHz. The phase balance is
then within 0.3 degree at tt from 470 to 670 MHz.

We give the CG side more gain (6.8 dB) than the CS side (5.2 dB). The CS device is the largest source of
both noise and distortion in the stage, and each dB moved to the CG side lowers both, until the CG noise
stops cancelling. At the chosen split the amplitude imbalance is 1.6 dB at tt.

Devices
-------

Sizes come from the gm/ID tables. Every MOSFET keeps 8 um or more of total width and at most 1000 um,
because the kit bins the NFET and PFET models on total width. Multi-finger devices below 7 um fall into
bins that give wrong currents (a 6 um device in two fingers at L 0.15 carries 1.9 uA/um where the same
fingers in a wide device carry 21.7 uA/um), and devices above 1010 um find no model.

.. list-table:: Transistors, operating point at tt (ngspice .op at tt, schematic)
   :header-rows: 1
   :widths: 12 22 14 30 22

   * - Device
     - W / nf / L (um)
     - gm/ID (1/V)
     - Role
     - Current
   * - XMCG
     - 256 / 40 / 0.18
     - 17
     - CG input device
     - 1.11 mA
   * - XMREP
     - 12.8 / 2 / 0.18
     - 17
     - CG replica
     - 54 uA
   * - XMCS
     - 432 / 108 / 0.15
     - 12
     - CS input device
     - 6.39 mA
   * - XMCC
     - 648 / 162 / 0.15
     - 14
     - CS cascode
     - 6.39 mA
   * - XMB2
     - 8 / 2 / 0.15
     - 12
     - CS bias copy
     - 114 uA
   * - XMBC
     - 12 / 3 / 0.15
     - 14
     - cascode of the bias copy
     - 114 uA
   * - XMB
     - 8 / 2 / 0.5
     - 12
     - IB diode
     - 50 uA
   * - XMN2
     - 16 / 4 / 0.5
     - 12
     - mirror into the PMOS diode
     - 105 uA
   * - XMP1
     - 320 / 40 / 1 (lvt)
     - 13
     - PMOS diode
     - 105 uA
   * - XMP2
     - 320 / 40 / 1 (lvt)
     - 13
     - source into the CS bias
     - 114 uA
   * - XMP3
     - 160 / 20 / 1 (lvt)
     - 13
     - source into the replica
     - 54 uA

.. list-table:: Passive parts (values at tt)
   :header-rows: 1
   :widths: 24 36 40

   * - Part
     - Make-up
     - Value
   * - RFIN sink
     - 4 in parallel, w 2.85 l 11.6
     - 366 ohm
   * - replica sink
     - 5 in series of the same unit
     - 7.32 kohm
   * - OUTP load
     - 2 in parallel, w 5.73 l 3.8
     - 144 ohm
   * - OUTN load
     - 6 in parallel, w 5.73 l 2.2
     - 32.9 ohm
   * - gate feeds XRB, XRG, XRC
     - w 0.69 l 40
     - 19.4 kohm each
   * - XCC (RFIN to CS gate)
     - MIM 45 x 45 um
     - 4.05 pF, 0.2 pF bottom plate on RFIN
   * - XCG (CG gate), XCCAS (cascode gate)
     - MIM 45 x 45 and 30 x 30 um
     - 4.05 pF and 1.8 pF to VSS
   * - XCP (OUTN pole trim)
     - MIM 31 x 31 um
     - 1.9 pF to VSS

Junction areas come from the finger count (ad = as = 0.29 W (nf+1)/(2 nf), pd = ps = 2 ad/0.29 + 0.29
(nf+1)). Wire estimates of 10 to 20 fF sit on RFIN, the CS gate, the cascode source and both outputs.

Results at tt
-------------

The block fixture drives RFIN from a 50 ohm source through an ideal 1 nF capacitor, with 0.3 pF of pad
load at RFIN, 0.7 pF and 5 fF on each output, and an ideal 50 uA into IB. The source resistor carries
``dtemp={16.85-temp}`` for a 290 K source. Gain is the differential output over the RFIN voltage. IIP3 is
Pin + (P_tone - P_IM3)/2 at the differential output for two tones of -25 dBm available power, taken over
1 us after 200 ns of settling on the 1 MHz grid, worst side.

.. list-table:: Block budget at tt (schematic)
   :header-rows: 1
   :widths: 30 18 18 34

   * - Figure
     - Budget
     - Result
     - Run
   * - gain, RFIN to differential
     - 12 dB
     - 12.07 dB at 570 MHz, 12.25 to 11.87 dB over 470 to 670 MHz
     - .ac at tt
   * - IIP3, pin-referred
     - +4 dBm
     - +6.0 dBm (500/505 MHz), +5.8 dBm (665/670 MHz)
     - two-tone transient at tt
   * - NF
     - 3.5 dB
     - 4.21 dB at 570 MHz, 4.23 dB worst in band (missed)
     - .noise at tt
   * - supply current
     - 8 mA
     - 7.82 mA
     - .op at tt
   * - S11
     - -9 dB (specification)
     - -16.5 dB worst, at 670 MHz
     - .ac at tt
   * - amplitude balance OUTP/OUTN
     -
     - +1.68 dB (500 MHz), +1.61 dB (670 MHz)
     - .ac at tt
   * - phase balance OUTP/OUTN
     -
     - 0.0 degree (500 MHz), +0.3 degree (670 MHz)
     - .ac at tt

The NF misses its budget by 0.7 dB. The noise factor at 570 MHz (.noise at tt) is 2.64, made of the
source (1), the OUTP load (0.60), the CS device (0.58), the uncancelled part of the CG device (0.16), the
RFIN sink (0.14) and the OUTN load (0.14). Every poly resistor shows up in this breakdown, so the
res_high_po noise is modelled. The kit's nfet_01v8 makes a drain noise of about 1.9 times 4kT gm at this
bias at 570 MHz. About 1.5 of that is thermal noise and about 0.4 is flicker noise, which the model rolls
off as 1/f^0.84 and so still carries at UHF. With that noise, the plan's 3.5 dB needs more CS current than
the 8 mA budget allows. An earlier iteration with the CS widened to 8.5 mA (9.9 mA in all) still gave 3.9 dB (.noise at tt,
schematic), and one with the CS in weak inversion (gm/ID 15) gave 4.1 dB but lost 4 dB of IIP3 and 3 dB
of S11. The OUTP load term is fixed by the 12 dB gain, because the CG transconductance is fixed by the match.

Corners
-------

The tables below are from the same fixture at the four corners and the four crossings, first with the
bench IB held at 50 uA. Fixed IB is the harder case for gain and NF at the hot corners, because the
constant-gm reference raises IB there.

.. list-table:: DC levels with IB = 50 uA (ngspice .op with benches/dc/balun.sp, schematic)
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 12 12

   * - Corner
     - RFIN (V)
     - CG gate (V)
     - CS gate (V)
     - CS drain (V)
     - OUTP (V)
     - OUTN (V)
     - CG / CS (mA)
     - supply (mA)
   * - tt
     - 0.405
     - 1.125
     - 0.805
     - 0.354
     - 1.641
     - 1.590
     - 1.11 / 6.39
     - 7.82
   * - ss_hot
     - 0.449
     - 1.180
     - 0.790
     - 0.388
     - 1.444
     - 1.385
     - 1.04 / 6.12
     - 7.47
   * - ff_cold
     - 0.368
     - 1.085
     - 0.804
     - 0.329
     - 1.834
     - 1.791
     - 1.21 / 6.82
     - 8.36
   * - ss_cold
     - 0.387
     - 1.169
     - 0.862
     - 0.318
     - 1.467
     - 1.412
     - 0.96 / 5.71
     - 6.96
   * - ss_hot_rlow
     - 0.347
     - 1.078
     - 0.796
     - 0.304
     - 1.484
     - 1.441
     - 1.07 / 6.13
     - 7.51
   * - ss_cold_rlow
     - 0.300
     - 1.081
     - 0.867
     - 0.246
     - 1.501
     - 1.462
     - 0.99 / 5.72
     - 7.01
   * - ff_hot_lowv
     - 0.375
     - 1.020
     - 0.750
     - 0.327
     - 1.473
     - 1.429
     - 1.15 / 6.52
     - 7.99
   * - ff_cold_rhigh
     - 0.471
     - 1.190
     - 0.795
     - 0.421
     - 1.795
     - 1.730
     - 1.16 / 6.84
     - 8.33

The bias branches stay within 13 % of their tt values at every corner (replica 47 to 57 uA, CS bias
102 to 121 uA, PMOS diode 101 to 107 uA). The op deck prints these together with the drain-source margin
over saturation of XMCG, XMCS, XMCC and XMP3.

.. list-table:: Figures with IB = 50 uA (.ac, .noise and two-tone transient at each corner, schematic)
   :header-rows: 1
   :widths: 16 12 10 16 16 10 20

   * - Corner
     - gain 570 MHz (dB)
     - S11 worst (dB)
     - amplitude 500 / 670 (dB)
     - phase 500 / 670 (degree)
     - NF 570 MHz (dB)
     - IIP3 500 / 670 MHz pair (dBm)
   * - tt
     - 12.07
     - -16.5
     - +1.68 / +1.61
     - 0.0 / +0.3
     - 4.21
     - +6.0 / +5.8
   * - ss_hot
     - 11.79
     - -13.9
     - +0.69 / +0.63
     - +1.3 / +2.1
     - 4.99
     - +6.9 / +6.7
   * - ff_cold
     - 12.58
     - -16.2
     - +0.74 / +0.66
     - -1.4 / -1.6
     - 3.43
     - +4.4 / +4.3
   * - ss_cold
     - 13.48
     - -16.7
     - +1.63 / +1.60
     - +1.4 / +2.1
     - 3.28
     - +3.9 / +3.7
   * - ss_hot_rlow
     - 9.62
     - -15.0
     - +1.24 / +1.14
     - -0.7 / -0.6
     - 5.72
     - +10.6 / +10.2
   * - ss_cold_rlow
     - 11.32
     - -17.0
     - +2.21 / +2.13
     - -0.7 / -0.6
     - 3.83
     - +6.8 / +6.4
   * - ff_hot_lowv
     - 9.84
     - -15.7
     - +2.31 / +2.22
     - -1.0 / -1.0
     - 5.59
     - +10.1 / +9.7
   * - ff_cold_rhigh
     - 14.71
     - -16.1
     - +0.01 / 0.00
     - +0.8 / +1.3
     - 2.95
     - +3.1 / +3.0

With a fixed IB the gain follows the resistor corner, because gm no longer tracks 1/R. To see the block
as the constant-gm reference will feed it, we also ran every corner with the IB that keeps gm of XMB
times R constant (a dc sweep of IB at each corner, schematic). That IB is 50, 50, 35, 84, 55, 75 and
32 uA at ss_hot, ff_cold, ss_cold, ss_hot_rlow, ss_cold_rlow, ff_hot_lowv and ff_cold_rhigh. One .op run
with the bias cell in the tree in place of the bench source gave IB_BAL of 50, 53, 36, 71, 52, 69 and
37 uA at the same corners, so the stand-in is close.

.. list-table:: Figures with the tracking IB (same runs, schematic)
   :header-rows: 1
   :widths: 16 10 12 10 10 16 12

   * - Corner
     - IB (uA)
     - gain 570 MHz (dB)
     - S11 worst (dB)
     - NF 570 MHz (dB)
     - IIP3 500 / 670 MHz pair (dBm)
     - supply (mA)
   * - ss_hot
     - 50
     - 11.76
     - -13.9
     - 5.00
     - +6.8 / +6.7
     - 7.44
   * - ff_cold
     - 50
     - 12.61
     - -16.2
     - 3.43
     - +4.4 / +4.3
     - 8.41
   * - ss_cold
     - 35
     - 11.41
     - -14.7
     - 3.73
     - +2.5 / +2.4
     - 5.01
   * - ss_hot_rlow
     - 84
     - 12.42
     - -16.9
     - 4.89
     - +11.9 / +11.1
     - 12.09
   * - ss_cold_rlow
     - 55
     - 11.89
     - -16.6
     - 3.72
     - +7.0 / +6.5
     - 7.69
   * - ff_hot_lowv
     - 75
     - 11.92
     - -16.5
     - 4.95
     - +12.3 / +11.5
     - 11.40
   * - ff_cold_rhigh
     - 32
     - 12.40
     - -15.0
     - 3.31
     - 0.0 / 0.0
     - 5.65

The gain then holds within 0.7 dB of 12 dB and the match stays below -13.9 dB everywhere. The NF is
worst at the hot corners (5.0 dB), which leaves little room under the 6 dB row of the specification once
the DMGTR stage adds its share. IIP3 is lowest at low IB (0 dBm at ff_cold_rhigh), where the CS device
moves toward weak inversion and its gm3 turns positive.

Headroom
--------

DR7 asked for the RFIN and CG gate levels at ss_cold. With 50 uA RFIN is at 0.387 V and the CG gate at
1.169 V, 0.45 V below the 1.62 V supply. With the tracking IB of 35 uA they are 0.285 V and 1.050 V.

The tightest device at low supply is XMP3, the PMOS source that feeds the replica, because its drain
is the CG gate level and that rises with IB times R. We swept IB from 30 to 100 uA at the 1.62 V corners
(.op with benches/dc/balun.sp, schematic). XMP3 stays saturated up to 100 uA at ss_hot_rlow (0.065 V
margin), ss_cold, ss_cold_rlow and ff_hot_lowv, and up to about 90 uA at ss_hot with high resistors
(0.09 V margin at 75 uA). The CS device keeps at least 0.085 V over saturation at 30 uA. With the tracking
IB the XMP3 margin is 0.16 V at ss_hot_rlow and 0.31 V at ss_hot, and the bias cell run gave 0.24 V at
ss_hot_rlow. Our first PMOS mirror at gm/ID 10 had only 0.01 V left at ss_hot_rlow and 100 uA, so we
widened it to gm/ID 13.

What was not run
----------------

- No layout, extraction, mismatch or Monte Carlo run was made, and every figure above is schematic.
- The signoff benches were not run on this block. The AC, noise and two-tone figures come from a block
  fixture outside the project, and only the operating-point deck benches/dc/balun.sp is in the tree.
- The balun was not simulated with the DMGTR stage behind it, so the 0.7 pF load stands in for its input.
- Large-signal compression, stability over a wide band and the CMRR of the pair were not checked.


DMGTR stage and auxiliary DAC
=============================

The DMGTR stage is a PMOS main differential pair on a PMOS tail, with its loads to VSS, beside a
pseudo-differential PMOS auxiliary pair whose sources sit on VDD. The main pair's transfer is compressive
(negative gm3). The auxiliary devices run near threshold, where their transfer is expansive (positive
gm3), so their drain currents added to the same loads cancel the main pair's third-order term. The main
pair keeps the CMRR of a tail-fed stage, while the auxiliary pair adds little current. Both pairs are
AC-coupled from INP and INN by MIM capacitors inside the cell. The main gates sit at VSS through about 20 kohm,
and the auxiliary gates sit at VAUX through about 20 kohm.

The auxiliary DAC sinks a binary current of 1.56 uA per LSB (mirrored from the 50 uA of IB_DAC) from a
diode-connected replica of the auxiliary device, which is 1/20 of its width at the same L. VAUX therefore
tracks the auxiliary threshold over process and temperature, and code 0 leaves VAUX at VDD with the
auxiliary pair off.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Direction
     - Function
   * - INP, INN
     - input
     - AC-coupled gates of both pairs, from the balun outputs
   * - OUTP, OUTN
     - output
     - drains and loads, 0.31 V DC at tt, DC-coupled into the output buffer
   * - VAUX
     - input
     - auxiliary gate bias from the auxiliary DAC
   * - T1 to T13
     - input
     - gain lines, an asserted (high) Tk connects shunt k
   * - IB
     - bias
     - 50 uA pulled out of a PMOS diode by the bias block
   * - A0 to A4 (auxdac)
     - input
     - auxiliary code, A0 the LSB
   * - IB (auxdac)
     - bias
     - 50 uA pushed into an NMOS diode by the bias block

Sizing
------

We sized the main pair from the pfet_01v8 tables. At L 0.15 to 0.18 a PMOS carries about 5 uA/um at
gm/ID 10 against 27 uA/um for an NMOS, so 20 mS per side costs 320 um of gate and about 0.3 pF. The
operating point at tt is gm/ID 9 and 2.2 mA per side (20 mS). The tail is 46 units of the IB diode at
L 0.25 in two devices. The loads are four 440 ohm res_high_po units per side (110 ohm), which set the
load drop at 0.31 V at tt and 0.35 V at ss_hot (ngspice .op, ``make dc``).

The auxiliary devices are 1000 um per side at L 0.18. Near threshold their gm3 per unit width is small,
so they need this width to cancel the main pair's gm3 at a few hundred microamperes (0.3 mA each of two
devices per side at the trimmed code at tt, gm/ID 15).

The thirteen shunts are R/2, NMOS switch, R/2 across the outputs, so each switch sits at the output
common mode and sees 1.27 V or more of gate drive at every corner (``make dc``). Shunt k is built of
parallel 5.73 um res_high_po units whose lengths were fitted by simulation, with the pair's output
resistance and the switch resistance in place, until every step at 570 MHz came within 0.06 dB of 2 dB at
tt. Each switch is sized for an on-resistance near 0.15 of its shunt and is driven by two minimum
inverters from its line.

The coupling capacitors are 3.2 pF for the main gates (ten times their gate capacitance) and 16 pF for
the auxiliary gates, which keeps 96% of the input swing on the auxiliary gates. We estimate each bottom
plate at 2% of its capacitor on the input side.

Output pole and input noise resistance
---------------------------------------

By hand, at code 13 each output sees R_L = 110 ohm in parallel with the main and auxiliary drain
resistances (about 0.9 and 2.4 kohm), about 94 ohm. The capacitance is the drains of the main and
auxiliary devices (1320 um of PMOS drain per side), the thirteen switch drains, the obuf input (60 fF),
the load resistors and wires, about 0.7 pF. That gives about 66 ps.

From ngspice (.ac at 570 MHz, differential current into the outputs at code 13, auxiliary code 11,
obuf and mixer load in place, schematic) the output node reads:

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 20 24

   * - Corner
     - R per side (ohm)
     - C per side (pF)
     - Time constant (ps)
     - R_n, differential (ohm)
   * - tt
     - 97
     - 0.72
     - 70
     - 112
   * - ss_hot
     - 119
     - 0.80
     - 95
     - 144
   * - ff_cold
     - 74
     - 0.64
     - 47
     - 75
   * - ss_cold
     - 116
     - 0.78
     - 90
     - 131

The 80 ps limit of the plan holds at tt and ff_cold and is missed by 10 to 15 ps at the slow corners,
where the loads are 20% higher. The auxiliary drains are the largest share of the capacitance. The range
and step rows still hold at every corner (steps bench), and the gain over the band falls by 1.3 dB from
470 to 670 MHz at tt (ac bench).

R_n is the stage's input-referred noise voltage squared over 4kT, from .noise at 570 MHz with the input
driven from an ideal source, so it counts the main and auxiliary pairs, the loads, the gate resistors and
the output buffer behind the stage. It is 112 ohm at tt, above the 90 ohm budget, and it adds about
0.55 to the noise factor of the chain.

Gain steps
----------

The steps bench (``.ac`` at 570 MHz at every code, whole amplifier, schematic) gives the range and the
largest step error in the results table of the README. Gain rises with the code at every corner, so an
asserted line connects its shunt as the decoder bench expects.


Output buffer
=============

The output buffer drives the mixer load (1 kohm differential and 0.5 pF per side) from the DMGTR outputs.
Each side is a PMOS source follower in its own n-well with the well tied to its source, so the follower
has no body effect. A PMOS current source from VDD feeds each follower, mirrored from the 50 uA that the
bias block pulls out of IB. The inputs are DC-coupled from the DMGTR loads near 0.27 V, and the outputs
sit near 1.07 V at tt.

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.8 V nominal, 1.62 to 1.98 V
   * - VSS
     - supply
     - ground
   * - INP, INN
     - input
     - follower gates, DC-coupled from the DMGTR outputs (0.2 to 0.5 V over corners)
   * - OUTP, OUTN
     - output
     - follower sources, in phase with INP and INN, 1.07 V DC at tt
   * - IB
     - bias
     - PMOS diode from VDD, the bias block pulls 50 uA out of it, 0.80 V at tt

Circuit
-------

A plain follower at L 0.15 cannot reach -1 dB into this load within 5 mA. Its gain is gm / (gm + gds +
gds_source + 2 mS), and the short PMOS has gm/gds of only 8 at the follower's operating point. Followers
of 400 to 500 um at 2.35 mA each gave -1.7 dB at 570 MHz with ideal current sources, and 450 um with real
sources gave -2.0 dB (.ac at tt, schematic). Longer followers have more gm/gds but need 0.12 V (L 0.18)
to 0.25 V (L 0.25) more VSG, which the current source cannot give up at 1.62 V.

We therefore split each current source. XMSOURCE carries 1.70 mA from the shared gate IB. XMBOOST carries
0.46 mA and takes its gate from IB through 19 kohm of res_high_po, with a 1 pF MIM capacitor from the
opposite output. A rising OUTP then pulls BOOST_N down and pushes more current into OUTP, so the pair
adds a negative differential conductance of k gm_boost, about 4 mS with k = 0.73 at 570 MHz (.ac at tt).
That cancels most of gds of the follower and of the sources. The positive loop gain is small, because the
node is still held by the follower's 22 mS. Common mode sees negative feedback instead. The coupling
corner (19 kohm with about 1.4 pF) sits near 6 MHz, so below that the boost fades and the buffer falls
back to its plain gain.

The diode XMDIODE (4 fingers) against 147 plus 40 fingers per side sets the current. XCDECOUPLE (1.8 pF
to VDD) keeps the even-order common-mode signal off the shared source gate.

Parasitic estimates in the cell:

- wire capacitors of 5 fF on each input, 20 fF on each output, 3 fF on each boost gate and 5 fF on IB,
- 40 fF from each output to VSS for the follower's n-well, which the MOSFET model does not hold,
- 5 % bottom plate on each MIM capacitor (50 fF on each boost gate, 90 fF on VDD for the decoupling).

The kit bins the PFET model on total width. Our wide multi-finger devices therefore sit in a different
bin from the W = 5 um, one-finger device of the gm/ID tables. A 450 um, 90-finger follower carries 14 %
more current at the same VGS than 90 single fingers (ngspice .op at tt). We sized from the tables and
give the gm/ID of the simulated operating point below. No instance exceeds 1010 um, the widest bin.

Devices
-------

.. list-table:: Transistors, operating point at tt with IB = 50 uA (ngspice .op at tt, schematic)
   :header-rows: 1
   :widths: 16 22 12 30 20

   * - Device
     - W / nf / L (um)
     - gm/ID (1/V)
     - Role
     - Current
   * - XMFOLLOW_P, _N
     - 450 / 90 / 0.15
     - 10.3
     - follower, well at its source
     - 2.16 mA
   * - XMSOURCE_P, _N
     - 735 / 147 / 0.25
     - 11.9
     - current source
     - 1.70 mA
   * - XMBOOST_P, _N
     - 200 / 40 / 0.25
     - 11.9
     - cross-coupled boost source
     - 0.46 mA
   * - XMDIODE
     - 20 / 4 / 0.25
     - 11.7
     - IB diode
     - 50 uA

.. list-table:: Passive parts (values at tt)
   :header-rows: 1
   :widths: 30 36 34

   * - Part
     - Make-up
     - Value
   * - XCCOUPLE_P, _N
     - MIM 20 x 25 um
     - 1.0 pF, bottom plate on the boost gate
   * - XRBIAS_P, _N
     - res_high_po w 0.35 l 20
     - 19 kohm
   * - XCDECOUPLE
     - MIM 30 x 30 um, IB to VDD
     - 1.8 pF

Results at tt
-------------

The fixture drives INP and INN from a differential source at 0.27 V DC through 100 ohm per side, loads
the outputs with the mixer load and pulls an ideal 50 uA out of IB. Gain is the differential output over
the differential voltage at the pins. IIP3 uses two tones of 180 mV peak differential each at the pins,
which is what -25 dBm at the chip input gives behind 20 dB of gain, so the pin-referred IIP3 is
-25 dBm + (P_tone - P_IM3)/2. Each pair (500/505 and 665/670 MHz) runs in its own transient, with 50 ns of
settling and a 1 us window on the 1 MHz grid, and we quote the worse side.

.. list-table:: Block budget at tt (schematic)
   :header-rows: 1
   :widths: 28 16 36 20

   * - Figure
     - Budget
     - Result
     - Run
   * - gain
     - -1 dB
     - -0.73 dB (470 MHz), -0.81 dB (570 MHz), -0.91 dB (670 MHz)
     - .ac at tt
   * - IIP3, pin-referred
     - -1 dBm
     - +3.8 dBm (500/505 MHz), +3.9 dBm (665/670 MHz)
     - two-tone transient at tt
   * - supply current
     - 5 mA
     - 4.38 mA, 50 uA of it in the IB diode
     - .op at tt
   * - input capacitance per side
     - 0.15 pF
     - 53 fF (470 MHz) to 67 fF (670 MHz)
     - .ac at tt
   * - output DC level
     -
     - 1.073 V
     - .op at tt

Corners
-------

.. list-table:: DC levels with IB = 50 uA and 0.27 V at the inputs (ngspice .op with benches/dc/obuf.sp, schematic)
   :header-rows: 1
   :widths: 16 12 12 12 14 14 20

   * - Corner
     - OUTP (V)
     - IB (V)
     - VSG follower (V)
     - VSD source (V)
     - vdsat source (V)
     - supply (mA)
   * - tt
     - 1.073
     - 0.801
     - 0.803
     - 0.727
     - 0.133
     - 4.38
   * - ss_hot
     - 1.012
     - 0.737
     - 0.742
     - 0.608
     - 0.156
     - 4.35
   * - ff_cold
     - 1.102
     - 0.887
     - 0.832
     - 0.878
     - 0.113
     - 4.44
   * - ss_cold
     - 1.255
     - 0.483
     - 0.985
     - 0.365
     - 0.113
     - 3.54
   * - ss_hot_rlow
     - 1.012
     - 0.737
     - 0.742
     - 0.608
     - 0.156
     - 4.35
   * - ss_cold_rlow
     - 1.255
     - 0.483
     - 0.985
     - 0.365
     - 0.113
     - 3.54
   * - ff_hot_lowv
     - 0.842
     - 0.784
     - 0.572
     - 0.778
     - 0.155
     - 4.65
   * - ff_cold_rhigh
     - 1.102
     - 0.887
     - 0.832
     - 0.878
     - 0.113
     - 4.44

With a fixed IB the resistor corner does not reach the buffer, so each crossing repeats its corner.

.. list-table:: Figures with IB = 50 uA (.ac and two-tone transient at each corner, schematic)
   :header-rows: 1
   :widths: 16 30 26 28

   * - Corner
     - gain 470 / 570 / 670 MHz (dB)
     - IIP3 500 / 665 MHz pair (dBm)
     - input capacitance 470 / 670 MHz (fF)
   * - tt
     - -0.73 / -0.81 / -0.91
     - +3.8 / +3.9
     - 53 / 67
   * - ss_hot
     - -0.66 / -0.78 / -0.91
     - +4.6 / +4.3
     - 59 / 78
   * - ff_cold
     - -1.01 / -1.07 / -1.14
     - +3.3 / +3.2
     - 54 / 64
   * - ss_cold
     - -0.49 / -0.58 / -0.69
     - -0.4 / -0.8
     - 49 / 65
   * - ss_hot_rlow
     - -0.74 / -0.86 / -0.99
     - +5.9 / +5.3
     - 62 / 80
   * - ss_cold_rlow
     - -0.58 / -0.67 / -0.77
     - +0.7 / +0.1
     - 53 / 68
   * - ff_hot_lowv
     - -1.29 / -1.40 / -1.51
     - +6.1 / +6.6
     - 71 / 87
   * - ff_cold_rhigh
     - -0.91 / -0.97 / -1.05
     - +2.0 / +1.9
     - 49 / 60

The gain misses -1 dB at the fast corners, because gds of the L 0.15 follower rises by about 70 % there
while the boost follows the current. IIP3 is lowest at ss_cold, where the cold threshold puts the outputs
at 1.26 V and leaves the sources 0.37 V at 1.62 V. The two tones swing each output by ±0.17 V, so the
sources come within 0.07 V of their saturation voltage at the peaks.

The same runs with the bias block feeding IB (its own cell, the other outputs on kit diodes) show what
the constant-gm reference does to the buffer. IB_BUF gives 50.2 uA into the buffer's diode at tt, 35.0 uA
at ss_cold and 70.2 uA at ss_hot_rlow (.op at each corner), and the buffer current follows (4.40, 2.47
and 6.01 mA).

.. list-table:: Figures with the bias block on IB (.op, .ac and two-tone transient at each corner, schematic)
   :header-rows: 1
   :widths: 16 14 30 20 20

   * - Corner
     - supply (mA)
     - gain 470 / 570 / 670 MHz (dB)
     - IIP3 500 / 665 MHz pair (dBm)
     - input capacitance 470 / 670 MHz (fF)
   * - tt
     - 4.40
     - -0.72 / -0.81 / -0.91
     - +3.8 / +3.9
     - 53 / 67
   * - ss_hot
     - 4.34
     - -0.66 / -0.78 / -0.92
     - +4.6 / +4.3
     - 59 / 78
   * - ff_cold
     - 4.65
     - -0.98 / -1.04 / -1.10
     - +3.2 / +3.0
     - 52 / 62
   * - ss_cold
     - 2.47
     - -0.79 / -0.92 / -1.07
     - +2.9 / +0.7
     - 66 / 87
   * - ss_hot_rlow
     - 6.01
     - -0.51 / -0.59 / -0.68
     - +4.2 / +3.9
     - 49 / 63
   * - ss_cold_rlow
     - 3.50
     - -0.59 / -0.68 / -0.78
     - +0.8 / +0.2
     - 54 / 68
   * - ff_hot_lowv
     - 6.27
     - -1.06 / -1.13 / -1.22
     - +5.0 / +4.9
     - 58 / 71
   * - ff_cold_rhigh
     - 3.34
     - -1.12 / -1.20 / -1.30
     - +2.8 / +3.4
     - 61 / 75

Headroom with two tones
-----------------------

The current source is tightest at 1.62 V when the DMGTR output sits high. We ran the two-tone transient
at ss_hot and ss_hot_rlow with the inputs at 0.4 V and at 0.5 V, the top of the DMGTR output range, with
the bias block on IB. At ss_hot_rlow the reference raises IB to 70 uA, so that case carries 6.0 mA.

.. list-table:: IIP3 and output swing with the inputs raised (two-tone transient, schematic)
   :header-rows: 1
   :widths: 16 10 16 26 32

   * - Corner
     - inputs (V)
     - IB
     - IIP3 500 / 665 MHz pair (dBm)
     - OUTP peak / lowest VSD of the source (V)
   * - ss_hot
     - 0.4
     - bias block
     - +4.0 / +3.4
     - 1.31 / 0.32
   * - ss_hot
     - 0.5
     - bias block
     - +1.6 / +1.0
     - 1.39 / 0.23
   * - ss_hot_rlow
     - 0.4
     - bias block
     - +2.5 / +2.3
     - 1.34 / 0.28
   * - ss_hot_rlow
     - 0.5
     - bias block
     - -1.7 / -1.9
     - 1.42 / 0.20
   * - ss_hot
     - 0.5
     - 50 uA
     - +1.5 / +1.0
     - 1.39 / 0.23
   * - ss_hot_rlow
     - 0.5
     - 50 uA
     - +2.5 / +1.7
     - 1.39 / 0.23

At 0.5 V on the inputs of ss_hot_rlow the sources reach the edge of saturation at the tone peaks (vdsat
0.18 V there) and IIP3 falls 0.9 dB below the -1 dBm budget. The buffer keeps its function, and the chain
row of -10 dBm leaves room for it. Whether the inputs get there depends on the DMGTR load drop, and with
the inputs at 0.4 V the buffer still gives +2.3 dBm.

Stability and input
-------------------

We swept .ac from 1 MHz to 20 GHz at every corner with the bias block on IB, with and without the 1 kohm
load, and drove a differential test current into the outputs with the inputs held by their 100 ohm
sources.

- The real part of the differential output impedance stays positive at every frequency and corner. It is
  37 ohm at 1 MHz, 43 - 4j ohm at 570 MHz and falls to 0.9 to 1.2 ohm at 20 GHz, where the load
  capacitance shorts it (tt values unless stated).
- With the mixer load the gain peaks at -0.34 to -0.95 dB between 70 and 110 MHz.
  Without the load it reaches +0.52 dB (ss_hot), so the boost does not over-cancel into a negative
  differential conductance.
- The input conductance is negative above a few GHz, as for any follower with a capacitive load. It
  reaches -3.0 to -4.8 mS between 5 and 8 GHz. The same run with the boost disconnected gives -3.8 mS at tt,
  so it is the follower's own. The DMGTR load of about 100 ohm (10 mS) keeps the input node well
  damped, and a driver with less than 5 mS of real conductance there would need a look.

Noise
-----

The .noise run at tt (570 MHz) gives 1.80 nV/sqrt(Hz) differential at the output from the buffer's own
devices. The followers give 0.91 and the sources 0.79 and the boost sources 0.41 nV/sqrt(Hz) per side.
The two 100 ohm fixture resistors give 1.71 nV/sqrt(Hz) at the output, so the buffer's input noise
resistance is about 220 ohm differential. Behind the balun and the DMGTR stage the 50 ohm source appears
as about 1250 ohm at the buffer input, so the buffer adds about 0.18 to the noise factor of the chain, or
0.3 dB on a 4.5 dB chain. The noise breakdown also lists both XRBIAS resistors, so the poly resistors
make noise in .noise.

Design iterations
-----------------

- Plain follower. With L 0.15 and ideal sources the gain stayed between -1.6 and -2.0 dB for widths from
  200 to 800 um (.ac at tt, schematic). The cause is gds of the short PMOS. The cross-coupled boost fixed it.
- Longer or low-threshold followers. L 0.18 and L 0.25 reached about -1 dB with ideal sources but raised
  the outputs to 1.2 to 1.3 V at tt and left no room for the sources at ss_hot with 0.5 V inputs. A
  pfet_01v8_lvt follower at L 0.35 gave -1.5 dB with 0.18 pF of input capacitance and moved the outputs
  to about 0.75 V. We dropped both.
- Boost strength. More boost gives more gain and less IIP3. With 140 source fingers per side in an older
  sizing, 30 boost fingers gave -0.75 dB and +3.3 dBm, 35 gave -0.58 dB and +1.9 dBm and 40 gave -0.42 dB
  and +0.8 dBm (two-tone transient at tt, 500/505 MHz pair). The present 40 of 187 fingers keeps the same
  share as 30 of 140 and leaves 4.8 dB of IIP3 margin at tt.
- Source width. Doubling the sources (two 550 um instances per side, because one 1100 um instance finds
  no model bin) lowered vdsat at ss_hot_rlow from 0.20 to 0.15 V and lifted IIP3 there at 0.5 V inputs from
  -3.1 to -0.3 dBm. Its drain junctions, however, cost 0.15 dB of gain at 670 MHz, and IIP3 at ss_cold in the
  665/670 MHz pair fell to between -1.1 and -1.9 dBm, so we settled on 1.5 times (4-finger diode).

Not run
-------

- No mismatch or Monte Carlo run, and no run with the real DMGTR stage driving the buffer.
- No layout. The wire, well and plate capacitors are estimates.
- The S-parameter stability bench of the whole amplifier was not run here.


Bias reference
==============

Every block takes its bias current from one beta-multiplier reference on res_high_po. The reference holds
the transconductance of its NMOS diode proportional to 1/R_B (1.3/R_B at tt), so gm in the blocks follows
1/R_B and the gain follows R_L/R_B. The currents then move with mobility and resistor spread, from 0.7
times the tt value at ss_cold to 1.4 times at ss_hot_rlow. Two PMOS outputs source 50 uA into NMOS diodes
in the balun and the auxiliary DAC, and two NMOS outputs sink 50 uA from PMOS diodes in the DMGTR stage
and the output buffer. A start-up circuit brings the loop out of its zero-current state and carries only
leakage once the loop runs.

.. list-table:: Ports
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.8 V nominal, 1.62 to 1.98 V
   * - VSS
     - supply
     - ground
   * - IB_BAL, IB_DAC
     - output
     - 50 uA at tt sourced into an NMOS diode to VSS (pin 0.5 to 0.9 V)
   * - IB_DMG, IB_BUF
     - output
     - 50 uA at tt sunk from a PMOS diode on VDD (pin VDD-1.0 to VDD-0.6 V)

Circuit
-------

XM1 is the NMOS diode and XM2 is eight units of it with XRB (3.6 kohm) in its source. The PMOS pair XM3
and XM4 forces equal currents of 25 uA in the two branches, and XM2 then runs in weak inversion (gm/ID
22) with 89 mV across XRB at tt. The outputs copy XM4 (sourced, two units each) and XM1 (sunk, two units
each). All core and output devices have L = 1 um. No node carries a compensation capacitor, and the
start-up transients below settle without any sign change of the error once the supply ramp ends.

The start-up has three small devices and draws no current in operation:

- XMSENSE (NMOS, gate VP, source VN) conducts while VP - VN is large, which is the dead state with VP
  near VDD and VN near VSS. It then pulls the node RUN low.
- XMHOLD is a 1/36 copy of XM4 that pulls RUN up. It only wins once the loop itself carries current.
- XMINJECT (PMOS, gate RUN) feeds VN from VDD while RUN is low.

In operation VP - VN lies between -0.35 V (ss_cold_rlow) and +0.11 V (ff_cold_rhigh), so XMSENSE is off,
RUN sits at VDD, XMINJECT is off and XMHOLD has no voltage across it. The op deck reads at most 0.13 pA
in XMSENSE and 0.05 pA in XMINJECT at every corner and crossing.

Devices
-------

.. list-table:: Transistors, operating point at tt with the fixture diodes (ngspice .op at tt, schematic)
   :header-rows: 1
   :widths: 16 22 12 30 20

   * - Device
     - W / nf / L (um)
     - gm/ID (1/V)
     - Role
     - Current
   * - XM1
     - 16 / 4 / 1
     - 15
     - NMOS diode
     - 24.9 uA
   * - XM2
     - 128 / 32 / 1
     - 22
     - degenerated NMOS, eight units
     - 24.9 uA
   * - XM3
     - 36 / 9 / 1
     - 12
     - PMOS mirror into XM1
     - 24.9 uA
   * - XM4
     - 36 / 9 / 1
     - 12
     - PMOS diode
     - 24.9 uA
   * - XMBAL, XMDAC
     - 72 / 18 / 1
     - 12
     - sourced outputs
     - 49.5 uA
   * - XMDMG, XMBUF
     - 32 / 8 / 1
     - 15
     - sunk outputs
     - 48.5 uA
   * - XMSENSE
     - 5 / 1 / 1
     - off
     - start-up sense
     - 1.3 fA
   * - XMHOLD
     - 1 / 1 / 1
     - off
     - start-up hold, 1/36 of XM4
     - none
   * - XMINJECT
     - 2 / 1 / 0.5
     - off
     - start-up injector
     - 0.01 fA

XRB is res_high_po w 1.41 l 14.3 (3.6 kohm at tt). Junction areas come from the finger count as in the
other cells. Wire estimates of 40 fF sit on each output (the bias lines cross the die), 5 fF on VN and VP
and 2 fF on RUN. The core sizes come from the gm/ID tables at L = 1, and the gm/ID column gives the
simulated operating point.

Output currents
---------------

The fixture loads each output as the blocks do, with a kit NMOS diode (W 5, L 1) to VSS on IB_BAL and
IB_DAC and a kit PMOS diode (W 10, L 1) on VDD for IB_DMG and IB_BUF, each through a 0 V ammeter. The
PMOS diode needs 1.38 V of VSG at tt, so it puts the sunk pins at 0.17 to 0.60 V, below the range that
the blocks' own diodes give. We therefore also forced the pins to the middle of the block ranges (0.7 V
and VDD-0.8 V). R_B is set for the middle of the block ranges.

.. list-table:: Output currents and supply current (ngspice .op with benches/dc/bias.sp and with forced pins, schematic)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - sourced, fixture (uA)
     - sunk, fixture (uA)
     - sourced, pin 0.7 V (uA)
     - sunk, pin VDD-0.8 V (uA)
     - bias VDD current (uA)
     - sunk pin, fixture (V)
   * - tt
     - 49.5
     - 48.5
     - 49.7
     - 51.0
     - 149
     - 0.42
   * - ss_hot
     - 49.2
     - 47.8
     - 49.5
     - 50.2
     - 148
     - 0.30
   * - ff_cold
     - 51.4
     - 50.7
     - 51.6
     - 53.7
     - 154
     - 0.54
   * - ss_cold
     - 35.6
     - 33.5
     - 35.8
     - 36.2
     - 107
     - 0.22
   * - ss_hot_rlow
     - 69.4
     - 66.0
     - 70.0
     - 70.7
     - 209
     - 0.23
   * - ss_cold_rlow
     - 50.2
     - 46.5
     - 50.6
     - 51.0
     - 151
     - 0.17
   * - ff_hot_lowv
     - 67.5
     - 64.9
     - 68.0
     - 68.7
     - 203
     - 0.26
   * - ff_cold_rhigh
     - 36.5
     - 36.2
     - 36.6
     - 38.4
     - 110
     - 0.60

- The spread over corners and crossings is 35.6 to 69.4 uA sourced and 33.5 to 66.0 uA sunk in the
  fixture, that is 0.69 to 1.40 times tt. Low and cold gives the least current, because mobility is high
  and R_B is high. Hot with low resistors gives the most.
- The bias VDD current counts the core and the sourced outputs. The sunk currents flow in the blocks' own
  diodes. At tt the reference accounts for 149 uA here and 97 uA in the DMGTR stage and the buffer.
- The sunk outputs have gm/gds of about 130, so they move by 3 % from VDD-1.0 V to VDD-0.6 V at the pin
  (50.2 to 51.7 uA at tt). The sourced outputs move by 1 % from 0.5 to 0.9 V (50.0 to 49.4 uA).
- At ss_cold_rlow the fixture's PMOS diode leaves only 0.17 V on the sunk output, which then enters the
  triode region and gives 46.5 uA against 51.0 uA at a block-like pin.
- Over the supply range at tt the currents move from 48.3 to 50.5 uA (sourced) and from 46.2 to 50.3 uA
  (sunk, with the fixture diode), from 1.62 to 1.98 V (.op at tt with VDD stepped).

Start-up
--------

The start-up transients ramp VDD from 0 V with every node at zero (uic), once over 1 us and once over 10
ms, with the fixture diodes on the outputs, and record the four output currents. The settling time runs
from the end of the ramp until every current stays within 1 % of the operating point of the same deck,
and a final current more than 2 % off the operating point counts as a failure.

.. list-table:: Start-up (transient at each corner, schematic)
   :header-rows: 1
   :widths: 18 22 22 38

   * - Corner
     - settling after 1 us ramp (us)
     - settling after 10 ms ramp (us)
     - VDD at half current, 10 ms ramp (V)
   * - tt
     - 0.008
     - 0
     - 1.14
   * - ss_hot
     - 0.011
     - 0
     - 1.04
   * - ff_cold
     - 0.008
     - 0
     - 1.23
   * - ss_cold
     - 0.37
     - 0
     - 1.23
   * - ss_hot_rlow
     - 0.006
     - 0
     - 1.08
   * - ss_cold_rlow
     - 0.34
     - 0
     - 1.25
   * - ff_hot_lowv
     - 0.003
     - 0
     - 1.05
   * - ff_cold_rhigh
     - 0.013
     - 0
     - 1.21

- Every final current lies within 0.02 % of the operating point.
- With the slow ramp the loop conducts by 1.25 V at the latest, 0.37 V below the lowest supply, and
  tracks the supply from there. A zero in the second column means the currents were settled when the
  ramp ended.
- With the fast ramp the currents run up to 2.8 % above their final value while VDD still rises, because
  VP lags the ramp. After the ramp ends they decay to the final value within 40 ns at most corners, with
  no sign change of the error beyond 0.1 %. At ss_cold and ss_cold_rlow the loop starts 0.3 us after the
  ramp and rises without overshoot.
- Ramps of 0.1 us, 10 us, 100 us and 1 ms at every corner and crossing settle within 0.41 us after the
  ramp ends.
- With XMINJECT removed the reference stays dead (output currents below 0.1 nA) at tt, ss_cold and
  ff_cold after the 1 us ramp, and at ss_cold and ff_cold after the 10 ms ramp. At tt the slow ramp
  starts it through leakage alone, so a test that removes the start-up should use the fast ramp or a
  cold corner.

The .noise run at tt lists both resistor sections of XRB (body and head) among the noise sources, so the
poly resistor is noisy in .noise.

Design iterations
-----------------

- First start-up. A single NMOS from VDD into VN, gated by VP, needed 4.7 us after the 1 us ramp at
  ss_cold with XM2 as four units. After the injection the loop sat with VN near 0.5 V and VP near 1.2 V
  and every current in the nA range. The device senses with its own threshold (about 0.9 V with body
  effect at ss_cold), so it let go while VP - VN was still 0.6 to 0.7 V, far from the operating value of
  -0.31 V. Widening it from 1 to 20 um changed little (3.4 to 3.9 us with four units, 1.2 to 1.4 us with
  eight).
- Eight units in XM2. Regeneration in that partial state runs on the sub-threshold current of XM2, so we
  raised XM2 from four to eight units of XM1 (1.2 us at ss_cold). A 100 us ramp at ss_cold then still held
  the loop at VN 0.38 V and VP 0.82 V through the whole ramp, and it took 9.4 us after the ramp to start,
  close to the 10 us limit. Sixteen units gave 0.96 us at the fast ramp for twice the area, and we did not
  try them with the slower ramps.
- Other start-ups that failed. An lvt PMOS from VP to VSS, gated by VN and added to the first start-up,
  gave 9.5 to 16 us at ss_cold.
  A sense node with a fixed weak pull-up (PMOS W 0.42, L 4, gate at VSS) released at the same NMOS
  threshold and gave 4.4 us.
- Present start-up. Sensing against a copy of the loop current instead of a threshold keeps XMINJECT on
  until the loop carries current of its own. The loop now starts during the ramp for every ramp of 10 us
  or longer at every corner. An lvt injector first leaked 92 nA at ff_hot_lowv with its gate at VDD, so
  XMINJECT is a regular pfet_01v8 (0.05 pA).
- Output centring. R_B first gave 50.5 and 49.5 uA in the fixture. The sunk outputs then carried 52.1 uA
  at a pin of VDD-0.8 V, where the blocks' diodes sit, so we lengthened XRB from 14.03 to 14.3 um.

Not run
-------

- No mismatch or Monte Carlo run, and no AC supply rejection run.
- No layout. The wire capacitors are estimates.
- The start-up bench of the whole amplifier, with the real blocks on the outputs, was not run here.


Trim
====

``codgm3/trim.py`` runs the DMGTR fixture (stage, obuf, bias, auxdac and the mixer load, driven by
71 mV peak differential per tone through 50 ohm per side) in one ngspice run. It includes the corner's
header, then forces ``.param MC_MM_SWITCH=0``, ``.temp 27`` and ``.param vdd=1.8`` and runs each analysis
with ``option temp=27``. It steps the code with alterparam, takes HD3 of one 570 MHz tone at the
two-tone envelope's peak over four periods after two periods of settling for every one of the 32 codes,
and confirms the three lowest by a two-tone at 570 and 580 MHz over 100 ns on a 10 MHz grid. The fixture
holds the gain lines low with a bench source, because the decoder is static there and its cells would
triple the trim's CPU time. The whole trim took 34 to 38 s of CPU in our runs.

``tests/test_trim.py`` runs the trim under two mismatch seeds with a 105 C, 1.62 V header and checks
that both give the same code and the same HD3 of every code, that the scan log shows 27 C only, that
the HD3 spans more than 10 dB over the codes (DR1, DR2), and that it stays under 40 s of CPU (DR11).

Design failures
===============

Each failure met on the way, with its cause and fix. The block sections list the ones met inside a block.

- The NF bench stopped with "Undefined parameter [temp]" on ``dtemp={16.85-temp}``, and ``temper`` in
  its place silently gave no source noise. ngspice has no ``temp`` parameter in instance expressions.
  The benches now set ``source_dtemp`` from the corner's temperature, and the matched-pad test checks
  3.09 dB at 27 C and 3.62 dB at 105 C.
- The first trim took 66 s of CPU on a stand-in stage, because the decoder's 120 standard-cell
  transistors were evaluated at every time point. The DMGTR fixture now drives the static gain lines
  from a bench source, the scan takes four periods at 25 ps steps, and the confirmation runs on a 10 MHz
  grid. The whole-amplifier benches keep the decoder's cells.
- A 40 ps time step read the 665 MHz tone gain 0.4 dB lower than 25 ps did, while .ac agreed with the
  25 ps run within 0.05 dB. The transients keep 25 ps and settle for 100 ns instead of 200 ns, which
  holds a twotone run near 3 minutes.
- The two-tone fit rejected the DMGTR fixture at ff_cold because the cancelled IM3 products differed by
  17.8 dB between the two sides, which its cubic check then allowed only 10 dB for. Cancellation leaves
  unequal sides, so the check now allows 25 dB, which still rejects a third tone on an IM3 bin (about
  40 dB in the test), and stray tones are judged against the IM3 products or 60 dB below the tones.
- The stand-in 5% bottom plates on the coupling capacitors (1 pF per input) together with 4 pF main
  coupling loaded the balun outputs with about 2 pF per side. Chain gain fell to 16.2 dB and NF rose to
  6.15 dB at tt. We estimate metal3-to-substrate at 2% of the MIM value and cut the main coupling to
  3.2 pF (attempt 3 below).
- The DMGTR output node misses the plan's 80 ps at the slow corners (90 to 95 ps), because the 1000 um
  auxiliary devices add most of the output capacitance. Range and step error still hold there.
- The DC decks of the stage first biased VAUX from a fixed bench voltage, which turned the auxiliary
  pair hard on at ss_hot (0.92 mA). The deck now takes VAUX from the auxiliary DAC.

Rows missed and the attempts behind them
=========================================

Three rows are missed on the schematic. They stay on signoff/pending with their figures.

- gain_max and function. 15.66 and 15.58 dB at ss_cold, 15.91 and 15.85 dB at ss_hot, against 16 dB.
  Both are the band edge at 670 MHz, 1.5 dB below the band's low end.
- nf. 6.96 dB at ss_hot against 6 dB. The balun alone gives 5.0 dB there and the DMGTR stage's input
  noise resistance is 144 ohm.

The attempts, each run with ``signoff sim`` at the named corners on the schematic:

1. Balun noise. The first balun gave 5.3 dB NF alone at tt. We raised the CS to CG ratio to about four,
   moved gain to the CG side and raised RFIN to 0.40 V, which gave 4.21 dB at 7.8 mA. A 9.9 mA version
   reached only 3.9 dB, and a weak-inversion CS reached 4.1 dB at the cost of 4 dB of IIP3 and 3 dB of
   S11, so neither was kept. The kit's NMOS drain noise at 570 MHz is about 1.9 times 4kT gm, which is
   where the 3.5 dB budget is lost.
2. Chain with 5% bottom plates and 4 pF main coupling (ac and noise at all four corners): 16.2 dB and
   6.15 dB at tt, 14.8 dB gain at ss_cold and 7.3 dB NF at ss_hot.
3. Coupling of both pairs cut to 3.2 pF with 2% plates (tt): 17.5 dB gain and 5.6 dB NF, but the DMGTR
   improvement fell to 3.9 dB, because the auxiliary gates then kept only about 75% of the swing.
4. Main coupling 3.2 pF, auxiliary coupling 16 pF, 2% plates, with the shunts fitted again (the
   committed design): 17.10 dB and 5.80 dB at tt, 15.66 dB gain at ss_cold and 6.96 dB NF at ss_hot.

By analysis, closing the gain needs a lower CG load in the balun with a matching rise of its CS gm, or
less capacitance at the DMGTR input, which with the present auxiliary devices (1000 um per side) means
a smaller auxiliary pair at higher current density. Closing the NF at ss_hot needs the main pair at the
planned 25 to 30 mS per side (R_n under 90 ohm) and about 0.5 dB less balun NF, which the balun's study
puts above 10 mA. Both change the block budgets and are the next design step.
