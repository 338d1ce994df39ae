==================
codgm3 datasheet
==================

codgm3 is a UHF programmable-gain amplifier for the tuner of a mobile digital-TV receiver, on SKY130 at
1.8 V for 470 to 670 MHz. A noise-cancelling common-gate plus common-source balun matches the 50 ohm input
and makes it differential. A DMGTR stage follows, in which an NMOS auxiliary pair biased near threshold
cancels the third-order distortion of the PMOS main pair. Switched shunts across its loads give 14 gains
2 dB apart, and a source follower drives the mixer. A registered control block loads the gain code and
the auxiliary bias code on one strobe.

.. code-block:: text

    50 ohm                                  AC coupling                                   mixer load
    source --> RFIN --[ balun ]--- diff ---||--[ dmgtr: PMOS main pair + tail, loads to VSS ]--[ obuf ]--> OUTP/OUTN
                       CG + CS                  [ NMOS aux pair to VSS, gates from VAUX      ]
                                                [ main gates from the output level           ]
                                                     ^ VAUX                    ^ T1..T13
                     [ auxdac: PMOS DAC + NMOS replica ] <- A[4:0]           [ gdec ] <- G[3:0]
                     [ bias: beta multiplier + start-up ] -> IB to every block
                                                            A[4:0], G[3:0] <- [ codgm3_ctrl ] <- clk, rst_n, load,
                                                                                                 gain_code, aux_code

Pins
====

The analog top is ``codgm3 VDD VSS RFIN OUTP OUTN G0 G1 G2 G3 A0 A1 A2 A3 A4``.

.. list-table::
   :header-rows: 1
   :widths: 15 12 60

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - ground
   * - RFIN
     - input
     - single-ended RF input, 50 ohm, AC-coupled off chip
   * - OUTP, OUTN
     - output
     - differential output into the mixer (1 kohm differential, 0.5 pF per side)
   * - G0 to G3
     - input
     - gain code from codgm3_ctrl at CMOS levels, 0 for the lowest gain and 13 to 15 for the highest
   * - A0 to A4
     - input
     - auxiliary bias code from codgm3_ctrl at CMOS levels, where 0 turns the auxiliary pair off

The control block codgm3_ctrl is placed in front of the code pins.

.. list-table::
   :header-rows: 1
   :widths: 18 12 57

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 50 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low, to gain code 0 and auxiliary code 0
   * - load
     - input
     - load strobe, asynchronous to clk, which loads both codes on its rising edge
   * - gain_code[3:0]
     - input
     - next gain code
   * - aux_code[4:0]
     - input
     - next auxiliary code
   * - g[3:0], a[4:0]
     - output
     - to G3..G0 and A4..A0 of the analog top

The auxiliary code is chosen once per process corner at 27 C and 1.8 V (``codgm3/trim.py``) and is then
held over supply and temperature.
It is the code with the highest IIP3 of the DMGTR stage alone in its fixture, of the three with the lowest
one-tone HD3 (at typical the two-tone scan of all 32 codes peaks at the same code): 7 for typical, 11 for
slow and 5 for fast transistors. A code chosen instead for the best IIP3 of the whole amplifier comes out
higher at fast process, and with it the DMGTR improvement falls below 4 dB at fast, hot corners.

Control interface timing
========================

The strobe passes a synchroniser clocked at 50 MHz (T = 20 ns), so the codes are taken two to three clock
periods after the strobe rises and must be held until then. A strobe held high through reset loads
nothing until it has been low.

.. list-table::
   :header-rows: 1
   :widths: 45 15 15 25

   * - Parameter
     - Min
     - Max
     - Note
   * - load high width
     - 25 ns
     -
     -
   * - load low width
     - 25 ns
     -
     -
   * - code setup before load rises
     - 0 ns
     -
     - codes valid when load rises
   * - code hold after load rises
     - 65 ns
     -
     -
   * - load rise to the next load rise
     - 65 ns
     -
     -
   * - first load rise after rst_n rises
     - 65 ns
     -
     -
   * - load rise to the new code at G and A
     - 39.5 ns
     - 62 ns
     - two to three periods
   * - state after reset
     -
     -
     - gain code 0, auxiliary code 0

When the strobe loads gain code 13 over code 12 with a 570 MHz tone at the input, the output amplitude
steps by |ctrl_step| and settles within 0.2 dB of its new value |ctrl_settle| after the strobe rises
(|ctrl_run|). In that run every block is its schematic except the DMGTR core, which is its extraction.

.. figure:: plots/ctrl_step.png
   :width: 600px

   Output amplitude at 570 MHz and the load strobe, gain code 12 then 13 (ctrlpath bench at tt in the
   sign-off run, schematic with the extracted DMGTR core, drawn by ``make datasheet``).

Operating conditions
====================

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Max
     - Unit
   * - supply VDD
     - 1.62
     - 1.98
     - V
   * - temperature
     - -40
     - 105
     - C
   * - signal frequency
     - 470
     - 670
     - MHz
   * - clk frequency
     -
     - 50
     - MHz

These are the specification's ranges. The source is 50 ohm through an off-chip coupling capacitor, and
the load is the mixer (1 kohm differential with 0.5 pF per side). The linearity figures use two tones of
-25 dBm each.

No absolute maximum rating has been characterised for codgm3. The SKY130 PDK documentation gives no
breakdown rating for its 1.8 V transistors. It states only the range over which their SPICE models are
valid, a drain-source and gate-source voltage of 0 to 1.95 V (SkyWater SKY130 PDK documentation, Device
Details, sections "1.8V NMOS FET" and "1.8V PMOS FET", Spice Model Information). Note that the
specification's upper supply of 1.98 V lies 30 mV above that range, so the figures at ff_cold rest on the
models slightly outside their stated range wherever a device sees the whole supply.

Electrical characteristics
==========================

.. include:: datasheet_characteristics.rst

Drawn core
==========

.. figure:: plots/dmgtr_core.png
   :width: 600px

   The drawn DMGTR core (``make core-plot`` from build/core/dmgtr.gds). Its C-only extraction with the
   fingers merged stands in for the schematic in every bench.

How the figures were made
=========================

Every figure of the table and every curve on transistors comes from ``signoff run signoff/codgm3.toml``,
which runs each bench at the five corners listed above and IIP3 over 10 fixed-seed mismatch samples at
tt. The twotone, ac, noise, steps, dmgtr, trim, crossing, model and ctrlpath benches are Python commands
that write their own ngspice decks, and power, startup and stability are plain decks. The DMGTR core is
the C-only extraction of the drawn cell, and the other blocks are schematics with junction areas and
estimated wire capacitors. The Source column names what each bench ran, as read from the cells netlist
in its run folders. The logic rows come from Icarus on the RTL and from the stock OpenROAD flow.

The cascade model takes each block's gain and third-order coefficient from two-tone runs, the tone
pair's beat on the common mode and each block's common-mode to differential mixing from runs with a
common-mode tone, the per-code gain from the load table and the noise from .noise. It keeps the phases of
the products, and its in-phase sum is printed beside it as a bound. In the sign-off run the model bench fills it at
each corner and compares it with the whole chain's IIP3 at code 13. ``make model`` fills it at tt and
1.8 V at -40, 27 and 105 C, and its curves are the IIP3 plots above.

We did not run the following:

- the 24-point grid of process, supply, temperature and passives, which ``make crossings`` runs outside
  CI and doc/design_notes.rst records
- an RC extraction of the drawn core in the sign-off benches. The steps bench on it at ss_hot, outside
  CI (``make core-rc``), gave a range of 24.10 dB and a step error of 0.544 dB against 25.20 and 0.334 dB
  on the C-only extraction, so the step error of the drawn wiring would miss there
- power and the auxiliary code window away from tt, and mismatch for any figure but IIP3
- the model's fills at other temperatures at any process corner but tt
- periodic noise, which ngspice does not have, and any measurement on silicon
