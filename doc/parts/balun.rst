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
