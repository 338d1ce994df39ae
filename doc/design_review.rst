Design review
=============

The plan was reviewed before design by reviewers who had no part in it and saw only the requirements and
the plan. Findings DR1 to DR12 came from that review. Findings SR1 to SR5 came from a second reading of
the plan and the specification. Each row names the failing case, its severity, the fix that the plan or
the design now carries, and the test or run that covers it with its result. Results name the run that
made them, and all of them are schematic results (no layout exists yet).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR1
     - A DC scan of the auxiliary code cannot see the auxiliary pair behind its coupling capacitors, ranks
       the codes by a common-mode shift and picks an end code, which loses the improvement.
     - blocks
     - The trim steps the code with alterparam in one ngspice run, ranks it by HD3 of one 570 MHz tone,
       and confirms the best three by a short two-tone (``codgm3/trim.py``).
     - The trim bench at tt (signoff run) scans all 32 codes by two-tone: 17 adjacent codes (5 to 21) give 6 dB or more, and the trimmed code 10 lies inside them. ``tests/test_trim.py`` shows the HD3 ranking spans more than 10 dB, and that a flat scan fails. Passed.
   * - DR2
     - A trim fed a mismatch sample's header re-trims every sample at its own mismatch, temperature and
       supply, which flatters the mismatch row.
     - blocks
     - The trim includes the header, then forces 27 C, 1.8 V and mismatch off.
     - ``tests/test_trim.py`` runs the trim under seeds 1 and 2 with a 105 C, 1.62 V mismatch header and gets the same code and the same HD3 for every code, and its scan log shows 27 C only. Passed.
   * - DR3
     - PMOS shunt switches at an NMOS core's 1.2 V output put the output pole near 500 to 860 MHz.
     - blocks
     - PMOS core with its loads to VSS and NMOS shunt switches with more than 1.1 V of gate drive.
     - PMOS core with NMOS switches, 1.27 V or more of gate drive at every corner (``make dc``). ac bench: gain at code 13 from 470 to 670 MHz, lowest 17.10 dB at tt and 15.66 dB at ss_cold (row gain_max missed at the slow corners, pending). steps bench: step error 0.06 to 0.17 dB at every corner. Design notes: output node 70 ps at tt, 95 ps at ss_hot, over the 80 ps of the plan at the slow corners.
   * - DR4
     - The load drop grows by about 35% from tt to ss_hot under constant-gm bias and pushes the outputs
       out of the switches' and the follower's range.
     - blocks
     - Load drop under 0.35 V at tt, DC levels of every block tabulated at all four corners.
     - DC table of the design notes at all four corners: load drop 0.31 V at tt, 0.35 V at ss_hot. Signoff run at ss_hot: IIP3 +1.87 dBm and range 24.84 dB met, function 15.85 dB missed (pending, gain at 670 MHz).
   * - DR5
     - An instance temp= on the NF source makes noise at 317 K, so a true 6.02 dB reads 5.73 dB.
     - blocks
     - The source resistor takes dtemp, set to 16.85 C less the circuit temperature.
     - ``tests/test_measure.py`` runs a matched 3 dB pad in ngspice and reads 3.09 dB at 27 C and 3.62 dB at 105 C. Passed.
   * - DR6
     - At 11 mS per side the DMGTR input noise resistance of 180 to 240 ohm adds about 1 dB of NF.
     - blocks
     - The stage is budgeted by R_n, at most 90 ohm, with 25 to 30 mS per side and R_L near 100 ohm.
     - noise bench at every corner: 5.80 dB at tt, 6.96 dB at ss_hot (row nf missed there, pending). Design notes: R_n of the DMGTR stage 112 ohm at tt and 144 ohm at ss_hot, above the 90 ohm budget.
   * - DR7
     - With the CS gate DC-coupled to RFIN the CG gate needs about 1.9 V at ss_cold.
     - blocks
     - CS gate AC-coupled with its own bias, RFIN near 0.25 V on a resistive sink, CG body at its source.
     - DC table at ss_cold: RFIN 0.29 V, CG gate 0.45 V below VDD. Signoff run at ss_cold: S11 -14.6 dB and NF 5.41 dB met, function 15.58 dB missed (pending, gain at 670 MHz). Balun crossings in the design notes.
   * - DR8
     - A dead reference is flat after the ramp, so a settling measure reads 0 us and passes.
     - blocks
     - Settling is taken against the deck's operating point and fails when the final current is more
       than 2% away from it.
     - The startup post script raises on a final current more than 2% from the operating point or on a dead operating point (``tests/test_measure.py``) and then reports the whole time after the ramp, which fails the row. The planted fault ``bias_startup_open`` leaves the injector unconnected and must fail the startup row (signoff faults check).
   * - DR9
     - Both tone pairs in one transient put cross products on the IM3 bins and read IIP3 4.8 dB low.
     - blocks
     - One transient a tone pair. The two-tone fit rejects stray tones and IM3 sides that no cubic
       explains.
     - ``tests/test_measure.py``: a third tone on an IM3 bin and both pairs in one signal each fail the fit. The twotone log holds two transients, twotone_0 and twotone_1. Passed.
   * - DR10
     - Asserted-high lines on PMOS switches give minimum gain at the top code.
     - blocks
     - An asserted Tk always connects shunt k, and dmgtr holds the switch drivers.
     - The decoder bench checks every code against its reference and counts connected shunts (0 failures on the RTL and the synthesised cells). The steps bench shows gain rising with the code at every corner (range 24.8 to 27.8 dB). Passed.
   * - DR11
     - A per-code two-tone trim costs 4.5 CPU minutes, and a sign-off run holds about 40 trims.
     - blocks
     - One-tone ranking of every code, two tones only on the best three, at most 40 s a trim.
     - The trim took 24 s of CPU in the signoff run and under 40 s in ``tests/test_trim.py``; a twotone run took 2.5 minutes at tt; the whole sign-off spec check took 530 s on 8 cores.
   * - DR12
     - A follower with its body at VSS gives at most -2.1 dB even at infinite gm.
     - costs margin
     - PMOS followers in their own n-wells with the body at the source, budgeted at -1 dB.
     - PMOS followers in their own n-wells with boost sources; obuf gain -0.81 dB at 570 MHz at tt in its fixture (design notes).
   * - SR1
     - Slow transistors with low resistors raise every I x R drop further than the high-resistor corners
       do (0.64 V worked for a 0.35 V typical drop at ss, 105 C, 1.62 V).
     - blocks
     - The DMGTR drop is set near 0.27 V at tt, and every block was checked at the crossings with low
       resistors. The crossing stays as a row of our own configuration.
     - Every block was run at ss_hot_rlow and ss_cold_rlow (design notes). Rows crossing_drop and crossing_switch_drive: drop 0.40 V and gate drive 1.22 V at ss_hot with low resistors, met.
   * - SR2
     - A 1 us ramp kicks a reference out of its zero state through the mirror capacitances, which a
       tuner supply rising in 10 ms does not.
     - blocks
     - The start-up deck ramps the supply in 1 us and in 10 ms and reports the longer settling.
     - The startup deck ramps in 1 us and in 10 ms at every corner and reports the longer time: 0.39 us worst at ss_cold.
   * - SR3
     - Resistance of the drawn trunk between the loads and the shunt bank breaks the range and the last
       steps, and a C-only extraction hides it.
     - blocks
     - The drawn core's netlist must carry the trunk, via and shunt-branch resistance, and the steps
       bench must run on it at every corner.
     - Not built yet: the core is not drawn, and the rule stands in the pending item ``core-layout``.
   * - SR4
     - Without a set drive level the DMGTR fixture can show a large improvement at a small signal while
       the fifth-order term spoils it at the real level.
     - blocks
     - The DMGTR fixture and the trim apply 71 mV peak differential per tone, what the balun delivers for
       -25 dBm at the pin.
     - The trim and the dmgtr bench apply 71 mV peak differential per tone; improvement 9.09 dB at tt and 4.78 dB at ss_hot at that level.
   * - SR5
     - A load strobe unsynchronised to the 50 MHz clock can load some registers and not others.
     - logic
     - The strobe is to be synchronised, loading once on its rising edge, with its minimum width and the
       code hold time stated.
     - Not built yet: the rule stands in the pending item ``ctrl-logic``.
