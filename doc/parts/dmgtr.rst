DMGTR stage and auxiliary DAC
=============================

The DMGTR stage is a PMOS main differential pair on a PMOS tail, with its loads to VSS, beside a
pseudo-differential PMOS auxiliary pair whose sources sit on VDD. The main pair's transfer is compressive
(negative gm3). The auxiliary devices run near threshold, where their transfer is expansive (positive
gm3), so their drain currents added to the same loads cancel the main pair's third-order term. The main
pair keeps the CMRR of a tail-fed stage, while the auxiliary pair adds little current. Both pairs are
AC-coupled from INP and INN by MIM capacitors inside the cell. The main gates sit at VSS through 18 kohm,
and the auxiliary gates sit at VAUX through 18 kohm.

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
L 0.25 in two devices. The loads are four 400 ohm res_high_po units per side (100 ohm), which set the
load drop at 0.31 V at tt and 0.35 V at ss_hot (ngspice .op, ``make dc``).

The auxiliary devices are 1000 um per side at L 0.18. Near threshold their gm3 per unit width is small,
so they need this width to cancel the main pair's gm3 at a few hundred microamperes (0.3 mA each of two
devices per side at the trimmed code at tt, gm/ID 15).

The thirteen shunts are R/2, NMOS switch, R/2 across the outputs, so each switch sits at the output
common mode and sees 1.27 V or more of gate drive at every corner (``make dc``). Shunt k is built of
parallel 5.73 um res_high_po units whose lengths were fitted by simulation, with the pair's output
resistance and the switch resistance in place, until every step at 570 MHz came within 0.05 dB of 2 dB at
tt. Each switch is sized for an on-resistance near 0.15 of its shunt and is driven by two minimum
inverters from its line.

The coupling capacitors are 3.2 pF for the main gates (ten times their gate capacitance) and 16 pF for
the auxiliary gates, which keeps 96% of the input swing on the auxiliary gates. We estimate each bottom
plate at 2% of its capacitor on the input side.

Output pole and input noise resistance
---------------------------------------

By hand, at code 13 each output sees R_L = 100 ohm in parallel with the main and auxiliary drain
resistances (about 0.9 and 2.4 kohm), about 87 ohm. The capacitance is the drains of the main and
auxiliary devices (1320 um of PMOS drain per side), the thirteen switch drains, the obuf input (60 fF),
the load resistors and wires, about 0.7 pF. That gives about 60 ps.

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
and step rows still hold at every corner (steps bench), and the gain over the band falls by 1.4 dB from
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
