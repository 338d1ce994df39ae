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
