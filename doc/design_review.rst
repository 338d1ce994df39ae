Design review
=============

The plan was reviewed before design by reviewers who had no part in it and saw only the requirements and
the plan. Findings DR1 to DR12 came from that review. Findings SR1 to SR5 came from a second reading of
the plan and the specification. Findings R1 to R8 came from a review of the first circuit by
simulation, RV1 to RV4 from a review of the revised plan by hand calculation and DC sweeps, and CV1 to
CV7 from a review of the changed DMGTR plan (NMOS auxiliary pair, gate bias from the output level, NMOS
replica DAC) by a reviewer who saw only the specification and that plan. Findings A1 to A4 and D1 came from
the review after the drawn core, A1 to A4 from ac runs of the sign-off's own decks with the inner nodes
written out and D1 from a reviewer who read the specification, the plan and the netlists. The revision
that answers them changed sizes and layout only, no block's architecture, so it had no review of its
own. Findings M1 and M2 came from the mismatch set at ss_cold and two clean-clone runs, M3 to M7 from a
reviewer who read the specification, the plan's section on the bias distribution and the netlists, and
worked the cases by hand with the kit's matching constants. Findings B1 and B2 came from a reviewer who
had no part in the changed bias distribution and read the specification, the plan's section on it and
the changed netlists, with operating-point mismatch decks of their own. Each row names the failing case,
its severity, the fix that the plan or the design now carries, and the test or run that covers it with
its result. Unless a row says otherwise, results are from the sign-off run of commit 2f4f353 (``.ci/run`` on a
clean clone), whose RF figures equal those of the earlier runs on 797e926 and 43b1b34, with the DMGTR
core extracted from its drawn layout and the other blocks schematic.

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
     - PMOS core with NMOS switches, 1.12 V or more of gate drive at every corner (``make dc``, crossing rows). steps bench: range 24.80 to 27.68 dB and step error 0.17 to 0.35 dB at the five corners. ac bench: gain at code 13, lowest over the band, 16.71 dB at tt and 14.85 dB at ss_cold (gain_max pending), because the drawn core's output node carries about 1.4 pF more than the schematic.
   * - DR4
     - The load drop grows by about 35% from tt to ss_hot under constant-gm bias and pushes the outputs
       out of the switches' and the follower's range.
     - blocks
     - Load drop under 0.35 V at tt, DC levels of every block tabulated at all four corners.
     - DC table of the design notes at all five corners: load drop 0.41 V at tt, 0.47 V at ss_hot, 0.50 V at ff_hot_lowv. The revision raised the level on purpose for the NMOS auxiliary drains (RV1). At ss_hot: IIP3 -3.20 dBm and range 25.20 dB met, function 14.94 dB missed (pending).
   * - DR5
     - An instance temp= on the NF source makes noise at 317 K, so a true 6.02 dB reads 5.73 dB.
     - blocks
     - The source resistor takes dtemp, set to 16.85 C less the circuit temperature.
     - ``tests/test_measure.py`` runs a matched 3 dB pad in ngspice and reads 3.09 dB at 27 C and 3.62 dB at 105 C. Passed.
   * - DR6
     - At 11 mS per side the DMGTR input noise resistance of 180 to 240 ohm adds about 1 dB of NF.
     - blocks
     - The stage is budgeted by R_n, at most 90 ohm, with 25 to 30 mS per side and R_L near 100 ohm.
     - noise bench at every corner: 5.02 dB at tt, 6.18 dB at ss_hot and 6.14 dB at ff_hot_lowv (nf pending; 5.66 dB at ss_hot on the schematic). Design notes: R_n of the DMGTR stage 205 ohm at tt on the first fit, above the 90 ohm budget, and the balun's 16 dB in front of it.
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
     - The core is drawn with branch wiring of 0.32 to 0.52 ohm for shunts 1 to 4 and at most 1.96 ohm for the others (nodal estimate, design notes). The steps bench on Magic's RC extraction at ss_hot (``make core-rc``) gives range 24.10 dB and step error 0.544 dB against 25.20 and 0.334 dB on the C-only extraction, so the drawn wiring moves the steps by far more than the estimate. Failed, pending item ``core-wiring-rc``. The C-only extraction runs in every bench.
   * - SR4
     - Without a set drive level the DMGTR fixture can show a large improvement at a small signal while
       the fifth-order term spoils it at the real level.
     - blocks
     - The DMGTR fixture and the trim apply what the balun delivers for -25 dBm at the pin, 112 mV
       peak differential per tone with the revised balun's 16 dB (71 mV with the first balun).
     - The trim and the dmgtr bench apply 112 mV peak differential per tone; improvement 5.96 dB (ss_cold) to 11.68 dB (tt) at that level. At 71 mV the same stage had looked 1.4 dB better at ss_cold.
   * - SR5
     - A load strobe unsynchronised to the 50 MHz clock can load some registers and not others.
     - logic
     - The strobe is to be synchronised, loading once on its rising edge, with its minimum width and the
       code hold time stated.
     - codgm3_ctrl passes LOAD through a two-flop synchroniser and an edge detector and loads both codes
       on one clock edge. The README and the design notes state LOAD high and low at least 25 ns, codes
       held 65 ns after LOAD rises and the new code at the pins 39.5 to 62 ns after it. The logic bench
       (RTL and synthesised cells) checks strobes within 2 ns of a clock edge, codes changed while LOAD is
       low or held high, and codes scrambled exactly 65 ns after every strobe: 0 failures, and the planted
       faults ``ctrl_level_strobe`` and ``ctrl_aux_no_reset`` fail logic_bench and logic_reset (signoff
       faults check). The ctrlpath bench shows the path on transistors at tt: a 2.10 dB step settled
       59.7 ns after the strobe. Passed.
   * - R1
     - The DMGTR input put 1.86 pF on each balun output (auxiliary gates 0.87 pF, plates 0.38 pF, main
       gates 0.34 pF, Miller 0.15 pF), so the gain fell 1.0 to 1.5 dB across the band and gain_max and
       function missed at the slow corners.
     - blocks
     - NMOS auxiliary pair at a fifth of the PMOS width, neutralisation capacitors to the in-phase
       outputs, coupling at ten times the gate capacitance.
     - Design notes, input capacitance by part (.ac at tt, schematic): 0.90 pF per side at code 13,
       1.28 pF at code 0. ac bench: 16.71 dB at tt and 14.85 to 17.79 dB over the corners on the extracted core (gain_max pending, see the rows missed in the design notes).
   * - R2
     - The auxiliary pair carried 30% of the stage's gm, so the stage's CMRR was 7.5 dB.
     - costs margin
     - Auxiliary share at most 15%.
     - Share 6.8 to 10.7% at the trimmed codes (.op, schematic, five corners). ac bench prints cmrr_db
       and cmrr_off_db at every corner: 8.8 to 10.3 dB on, 11.5 to 13.3 dB off, within 2.3 to 4.0 dB at every corner.
   * - R3
     - At ff, 1.62 V, 105 C with low passives the chain gave 15.1 dB, 7.2 dB NF and 3.5 dB of
       improvement, a crossing that the block crossings had not caught.
     - blocks
     - ``make crossings`` runs ac, noise, dmgtr and twotone over the 24-point grid on the whole chain;
       that point is the corner ff_hot_lowv of signoff/codgm3.toml and signoff/dmgtr.toml.
     - Grid run recorded in runs/crossings (schematic): no row missed at any point; the design notes
       list the points outside the budgets. Signoff at ff_hot_lowv: improvement 8.61 dB, range 24.80 dB, IIP3 -0.49 dBm met; gain 15.40 dB and NF 6.14 dB missed (pending).
   * - R4
     - The code trimmed at 27 C lost its match when hot (4.8 dB at ss_hot, 3.5 dB at ff_hot_lowv).
     - blocks
     - Auxiliary devices sized so that their gm3 peak at 105 C lies above the need there; the optimum
       code at -40, 27 and 105 C was measured and no PTAT share added (CV7).
     - dmgtr bench (extracted core): 5.96 dB (ss_cold) to 11.68 dB (tt) at the five corners, on signoff/codgm3.toml and as iip3_improvement_core on signoff/dmgtr.toml. Grid: 6.2 dB or more at every hot point.
   * - R5
     - NF 6.96 dB at ss_hot, where the balun alone gave 5.0 dB and the DMGTR R_n was 144 ohm.
     - blocks
     - Balun CG load 292 ohm with the CS side matched (balun alone 4.31 dB worst over the grid), main
       pair at 26 mS per side.
     - noise bench: 5.02 dB at tt, 6.18 dB at ss_hot and 6.14 dB at ff_hot_lowv on the extracted core (5.66 dB at ss_hot on the schematic). The row stays on signoff/pending with its attempts.
   * - R6
     - mu was 1.009 at 10 GHz on the schematic, and the drawn core adds output capacitance.
     - costs margin
     - Stability bench on the extracted core.
     - stability bench on the extracted core: lowest 1.0094 (ss_cold) over the five corners, met.
   * - R7
     - Drawn trunks, vias and shunt branches add series resistance that a C-only extraction hides.
     - blocks
     - Branch wiring under 1 ohm for shunts 1 to 4 and 2 ohm for the others; steps on an RC extraction.
     - ``make core-rc`` (steps bench at ss_hot on Magic's RC extraction against the C-only one, auxiliary code held at 8, KLU): range 24.10 against 25.20 dB and step error 0.544 against 0.334 dB, a change of up to 1.1 dB where the fix allows 0.1 dB. Failed, pending item core-wiring-rc. The nodal estimate of the wiring (0.03 dB) missed most of the resistance.
   * - R8
     - The PMOS replica sat at 0.77 V against 1.5 V on the auxiliary drains, so DIBL made the copy
       1.7 times its ratio and the code drifted with VDD.
     - costs margin
     - NMOS replica whose drain a cascode holds at a copy of the output level.
     - DC check (benches/dc, five corners): auxiliary current within 1.3% of ten times the replica's.
       dmgtr bench at both supply ends over the grid (runs/crossings).
   * - RV1
     - NMOS auxiliary drains need the outputs near 0.45 V, where the main pair with its gates at VSS
       leaves saturation at the two-tone peaks and the switches keep only 1.1 V of drive.
     - costs margin
     - Main gates at 0.44 of the output level through a sense divider; no tail cascode.
     - Design notes, margins at the two-tone peaks (fixture transient, schematic): main pair 0.18 V or
       more at every corner with the auxiliary pair on and off; switch drive 1.09 V at ff_hot_lowv,
       1.14 V or more elsewhere. Rows crossing_drop and crossing_switch_drive: load drop 0.50 V and drive 1.12 V at ss_hot, 0.30 V and 1.32 V at ss_cold, met.
   * - RV2
     - A smaller share takes 0.85 dB off the improvement unless the cancellation improves.
     - blocks
     - Residual gm3 budget of 34% of the main pair's.
     - Residual 2.8 to 28.9% on the first fit (ss_cold highest); dmgtr bench at every corner and over
       the grid.
   * - RV3
     - At x = 0.18 a 15% share gives about 10.4 dB of CMRR and the plain stage about 15 dB.
     - costs margin
     - CMRR with the auxiliary pair on within 5 dB of the plain stage's.
     - ac bench, cmrr_db and cmrr_off_db at every corner (see R2). The tail node carries about 0.67 pF
       on the extracted core, which is what holds the plain stage's CMRR near 13 dB at 570 MHz.
   * - RV4
     - At 105 C the PMOS auxiliary device of the first circuit peaked at 0.60 A/V3, under what it gave
       at 27 C, so no current restored the cancellation when hot.
     - blocks
     - NMOS auxiliary devices of 320 um at L 0.25, far below their gm3 peak at the trimmed code.
     - Optimum code at tt: 14 at -40 C, 8 at 27 C, 8 at 105 C (fixture, schematic); improvement with
       the held code 7.5 dB at -40 C and 11.2 dB at 105 C.
   * - CV1
     - The plan's output level and main gm/ID fix the DMGTR gain near 10 to 12 dB, so the output swing
       is 0.22 to 0.27 V per side and the auxiliary drains reach triode when cold.
     - blocks
     - We kept the loads to VSS and took the gain down by a fixed differential trim (about 330 ohm)
       that carries no DC, which also had to absorb the balun's 4 dB more gain.
     - dmgtr bench at ss_cold (schematic): 2.89 dB without the final trim, 5.02 dB with it. Design
       notes, DMGTR iterations 8, 12 and 13.
   * - CV2
     - Under constant-gm bias the output level spreads 1.8 times over temperature (0.31 V cold to
       0.57 V hot at 1.62 V), so no single level fits.
     - blocks
     - Not fixed by a regulated return node. The level runs from 0.28 V (ss_cold) to 0.53 V
       (ff_hot_lowv), the trim holds the swing, and the switch drive at ff_hot_lowv is 1.09 V.
     - Crossing rows at the slow, low-resistor points (see RV1); grid run; the improvement at the
       cold, high-resistor points is the lowest of the grid (4.55 to 5.11 dB).
   * - CV3
     - The output buffer loses headroom if the DMGTR level rises to 0.50 to 0.59 V.
     - costs margin
     - Level held at 0.53 V or less by the loads.
     - crossing bench prints buffer_headroom_v; twotone at ss_hot and ff_hot_lowv: -3.20 dBm at ss_hot and -0.49 dBm at ff_hot_lowv, met.
   * - CV4
     - 100 to 200 um of NMOS cannot cancel at a 15% share, and -40 C sets the width.
     - blocks
     - 320 um at L 0.25 per side, in weak inversion at the trimmed code.
     - Share 6.8 to 10.7%; dmgtr bench at the cold corners: 5.96 dB at ss_cold and 9.29 dB at ff_cold.
   * - CV5
     - 0.9 pF per side cannot be met with a 25 to 30 mS PMOS main pair.
     - costs margin
     - Neutralisation capacitors to the in-phase outputs.
     - 0.90 pF per side at code 13 and 1.28 pF at code 0 on the schematic (.ac at tt). The extracted
       gate nodes add about 0.1 to 0.15 pF to VSS each.
   * - CV6
     - A diode replica sits at 0.57 to 0.73 V against 0.30 to 0.57 V on the auxiliary drains, so the
       copy ratio moves 17% cold.
     - costs margin
     - Cascode on the replica, its gate from a copy of the output level.
     - DC check at five corners: ratio 0.995 to 1.013.
   * - CV7
     - A PTAT share cannot follow the cancellation optimum, which needs more current when cold.
     - costs margin
     - No PTAT share. A CTAT share was not built, so the cold corner stays the weakest.
     - Optimum code 14 at -40 C against 8 at 27 C (tt); improvement at ss_cold 5.96 dB and 4.55 dB at
       ff_lv_cold_rhigh on the grid.
   * - A1
     - At code 13 the chain fell 3.3 dB from 470 to 670 MHz at ss_cold (2.6 dB at tt), 1.9 dB of it at
       the balun's output pole, and gain_max missed there by 1.15 dB.
     - blocks
     - Capacitance on each balun output at most 0.9 pF with wiring, gain at least 16.8 dB and flatness
       at most 2 dB at every grid point on the extracted core. The drawn core was redrawn for less
       capacitance and the balun's OUTN trim was cut from 2.2 to 0.3 pF (design notes, revision after
       the drawn core).
     - ac bench prints flat_db and balun_gain_db at every corner. On the grid (make crossings, commit 354cbb1): gain at
       code 13 16.54 dB at worst against 16 dB, flatness 1.39 to 2.55 dB (budget missed at the 12
       high-passive points), balun gain at 670 MHz 16.27 to 17.76 dB. make caps at ss_cold: 1.03 pF on
       each balun output, budget missed.
   * - A2
     - The drawn core put 0.40 pF of wiring and plates on each input and 0.69 pF on each output.
     - blocks
     - Gate channels beside the outer spines and into the coupling plates, one gate line per pair row
       side, pair drain metal only at the bus end, narrower unit straps.
     - ``make caps`` at ss_cold before and after: the core's input on each balun output 1.21 to 1.03 pF
       at 670 MHz (0.75 pF on the schematic core), the gate nets to VSS 182 to 138 fF, the P output
       group to VSS 485 to 456 fF and to the N group 185 to 171 fF a side. The 0.9 pF budget is missed.
   * - A3
     - Grid points beyond the five corners also missed gain and NF on the extracted core.
     - blocks
     - ``make crossings`` runs on the extracted core.
     - ``make crossings`` on the extracted core (commit 354cbb1, runs/crossings): every row of the
       specification met at all 24 points; gain 16.54 dB and NF 5.82 dB at worst (ff_lv_hot_rlow),
       IIP3 -9.22 dBm at worst. Budgets missed: flatness at the 12 high-passive points, gain 16.8 dB at
       three points, NF 5.5 dB at seven.
   * - A4
     - On Magic's RC extraction at ss_hot the range moved 1.1 dB and the step error reached 0.544 dB.
     - blocks
     - Wider low-shunt wiring or shunts refitted on the RC extraction, until the RC figures lie within
       0.1 dB of the C-only ones. Not reached.
     - ``make core-rc`` on the redrawn core: range -1.12 dB and step error +0.22 dB at ss_hot, -1.27 and
       +0.24 dB at ff_hot_lowv. A third attempt (4 um trunks, 1.2 um switch buses, commit bc3a9d4) gave
       -1.08 and -1.23 dB for 0.04 to 0.06 dB of gain and was reverted. Of the change at ss_hot the
       switches' contacts and diffusion take about 0.6 dB, the resistor heads, which the resistor model
       already holds, 0.14 to 0.17 dB, and all metal 0.18 dB (design notes, wiring resistance). Open as
       core-wiring-rc on signoff/pending.
   * - D1
     - Taking the gain trim off with a cold share in the auxiliary DAC leaves the auxiliary drains about
       0.04 V at the two-tone peaks at ss_cold.
     - blocks
     - The trim stays at 327 ohm. A longer trim gave only 0.25 to 0.55 dB at 670 MHz on the extracted
       core, because the output capacitance then sets the band edge.
     - dmgtr bench at ss_cold with the trim in place: 6.11 dB at ss_cold and 5.29 dB at worst over the grid
       (make crossings, commit 354cbb1), met.
   * - M1
     - At ss_cold the mismatch set spread the tone gain from 15.37 to 17.53 dB and IIP3 from -10.02 to
       -8.48 dBm, so one sample missed gain and another IIP3, while CI ran the set at tt only.
     - blocks
     - iip3_mismatch runs at tt and ss_cold, gain_mismatch holds 16 dB in every sample at ss_cold, and
       every level of the bias distribution has a budget, held by rows on the bias bench.
     - twotone over the set at ss_cold (commit 0d6d289): gain 16.63 dB and IIP3 -9.79 dBm at worst, sigma
       0.087 and 0.18 dB, met. The bias bench prints every line and RF bias current over 30 samples.
   * - M2
     - The trim's 40 s CPU check failed on one machine and passed on another.
     - costs trust
     - The trim's budget is its count of accepted time points (22,632 at tt).
     - tests/test_trim.py on the count alone; the seconds test and the trim-cpu row are gone.
   * - M3
     - XMCS cannot reach 1.5% within the power row with its 1.2 um2 twin.
     - blocks
     - XMCS budgeted at 3%. The twin XMB2 is six times wider at XMCS's L and density (7.2 um2).
     - bias bench at ss_cold: XMCS 2.43% (6.67% before), met. Power 40.88 mW at tt, met.
   * - M4
     - The bias cell's lines carried 3.4 to 4.7% each, a term common to every block that block decks with
       an ideal IB cannot see.
     - blocks
     - Core at L 6 and its PMOS mirror and outputs at L 14 at constant W/L, a 4 by 4 resistor array, sinks
       from their own low gm/ID diode, and a start-up kick for the larger gates.
     - bias bench at ss_cold: 0.37 to 0.40% on every line, met. Start-up 5.74 us at worst (ss_hot),
       met; the planted start-up fault still fails at every corner.
   * - M5
     - The lvt PBIAS mirror gave 1.5 to 1.9% alone and set both XMCS and XMCG.
     - blocks
     - pfet_01v8 at L 2.4, W/L 300, PBIAS 0.42 V at ss_cold with XMN2 0.32 V above saturation.
     - bias bench: 0.31 and 0.40% at ss_cold, met; make dc at ss_cold and ff_hot_lowv, every balun
       device saturated.
   * - M6
     - The auxiliary current spread 0.4 to 0.8 LSB at the trimmed code at ss_cold.
     - blocks
     - Replica four times wider (128/0.25) with the DAC units, switches and cascode scaled; +0.12 mA at
       code 31.
     - bias bench: 0.18 and 0.20 LSB at code 11 at ss_cold, met; 0.14 and 0.12 LSB at code 7 at tt
       (commit 6b50e3d). dmgtr bench over the set at ss_cold for its share of the IIP3 spread (design
       notes).
   * - M7
     - Width added at a fixed current barely helps, because gm/ID rises with it.
     - costs margin
     - Fixed-current mirrors gain area at constant W/L; twins at constant density, paying in current.
     - design notes, table of each current's sigma beside its gm/ID, area and cost, before and after.
   * - B1
     - The tail and the OUTP follower source meet their 1.5% on the sign-off's seeds 1 to 30 (1.21% and
       1.45% at ss_cold) but not on seeds 31 to 60 (1.60% and 1.52%); pooled over 60 they give 1.42% and
       1.49%, and the OUTN source 1.54%. The draws follow the order of the devices in the netlist, so an
       edit ahead of the core can turn the rows.
     - costs margin
     - Tail mirror at L 0.5 at the same W/L (XMB 180/0.5, the tail about 7% narrower than 3200/0.5 to
       hold 7 mA at tt), which gave 0.82 and 0.84% on the schematic core at no current, at the price of
       a redrawn core, twice the tail node capacitance (CMRR) and 0.06 V of XMDMG's margin at ss_cold.
       Not done yet; open as tail-match-margin on signoff/pending.
     - the reviewer's operating-point mismatch decks at ss_cold over seeds 31 to 60 (commit 3fed50a,
       extracted core); the bias bench over seeds 1 to 30 in the sign-off run.
   * - B2
     - The bias cell's comments gave currents that hold at no corner (21, 43, 387 and 516 uA, against
       25, 50, 445 and 600 uA at tt).
     - comments
     - Comments restated at tt (commit f22340b).
     - operating points at tt and ss_cold.
