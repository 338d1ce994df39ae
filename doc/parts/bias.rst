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
