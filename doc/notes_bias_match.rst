Matching of the bias cell and the auxiliary DAC
===============================================

The bias cell keeps its beta multiplier (XM1 against eight units of it in XM2, over a res_high_po) and
its currents at tt, and every line now carries less than 0.5% of threshold and resistor
mismatch at ss_cold. The auxiliary replica is four times wider, so the auxiliary current at the trimmed
code spreads by less than a third of an LSB. Every figure below is from the whole amplifier with the
bias cell, the DMGTR core being the C-only extraction of the drawn cell (``make core``,
``make extracted``) and every other block its schematic.

Where the spread came from
--------------------------

We took each device's share from its gate offset sensitivity (a 1 mV source in series with the gate,
at ss_cold) times its threshold sigma from the kit's matching constants (3.4 mV um for nfet_01v8,
5.9 mV um for pfet_01v8, per device). The line currents follow the resistor drop of about 70 mV, so a
threshold error of XM1 or XM2 moves every line by about 14% per volt. That is as much as a mirror at
gm/ID 14. The old cell had three shares above 2.5% on the sunk lines:

- XM1 (16 um2), counted twice because its gate also drove XMDMG and XMBUF (32/V, 2.8%)
- XM3 and XM4 (36 um2 each, gm/ID 16 at ss_cold), 2.6% each
- the resistor, whose body and single head gave about 0.5%

A Monte Carlo of the cell alone (200 seeds, block input diodes as loads) gave 3.5% and 4.9%, close
to the bench.

What changed
------------

- XM1 and XM2 go from L 1 to L 6 at the same W/L (96/6 and 768/6). The resistor is a 4 by 4 array of
  the old unit, so the head's share of the resistance stays that of one unit. The unit is 13.8 um long
  instead of 14.3, which takes back the 4% that the longer core lost at tt.
- XM3, XM4, XMBAL and XMDAC go to L 14 at W/L 8 (gm/ID 8.5 at ss_cold instead of 16). This is as low as
  the headroom allows: VP sits 0.24 V above VSS at ss_cold and XM2 keeps 0.18 V across it.
- The sinks no longer mirror XM1. XMCOPY (a copy of XMBAL) feeds the diode XMREF at gm/ID 5.5 and
  L 10, and XMDMG and XMBUF mirror it. XMREF is 1.3% narrower than a fifth of XMBUF, which puts the sunk
  lines back at their old values at tt. IB_DMG's 0.46 V at ss_cold leaves XMDMG 0.24 V above vdsat.
- The gates on VP add up to about 100 pF, and XM2 alone, held back by the resistor, took 14 us to pull
  them down at ss_cold (startup 23.5 us). The injector now lifts a kick node, and a 0.42/1 NMOS on it
  pulls VP down. A stronger kick overshoots and leaves the 5 ns trapezoidal run of the startup deck
  ringing on IB_BAL by about 1%, so the row never settles. The planted fault still opens the injector's
  drain and still fails startup at every corner (40 us, the run's bound, at 4665b43 with the patch
  applied).
- The auxiliary replica XMREP goes from 32/0.25 to 128/0.25 (two fifths of one auxiliary device, same
  finger). The DAC units, their switches and the cascode XMCAS are four times wider, so VAUX and the
  held replica drain are unchanged at every code (within 1 mV at code 8 in ``make dc``). IB_DAC stays
  at its former value.

Results
-------

The before column is commit 000c8a8, the after column commit 6b50e3d. Both come
from ``signoff sim signoff/codgm3.toml bias --corner ss_cold -j 2`` (30 samples). Sigma over mean for
the lines, sigma in LSBs of the trimmed code for the auxiliary current. The gm/ID is at tt and the cost
is the added current at tt.

.. list-table:: Bias distribution at ss_cold, 30 samples (bias bench, DMGTR core extracted)
   :header-rows: 1
   :widths: 18 11 11 22 24 14

   * - Current
     - Before
     - After
     - gm/ID at tt, after (before)
     - Gate area, after (before)
     - Cost at tt
   * - IB_BAL
     - 3.43%
     - 0.373%
     - core 16 and 23 (15, 22), PMOS 7 (12)
     - core 5184, PMOS pair 3136, XMBAL 3136 um2 (144, 72, 72)
     - none
   * - IB_DAC
     - 3.62%
     - 0.375%
     - as IB_BAL
     - XMDAC 3136 um2 (72)
     - none
   * - IB_DMG
     - 4.71%
     - 0.404%
     - XMREF and XMDMG 5.5 (XM1 and XMDMG 15)
     - XMCOPY 3136, XMREF 296, XMDMG 2700 um2 (288)
     - 43 uA in XMCOPY, shared with IB_BUF
   * - IB_BUF
     - 4.73%
     - 0.401%
     - XMREF and XMBUF 5.5 (15)
     - XMBUF 1500 um2 (160)
     - as IB_DMG
   * - auxiliary current, OUTP and OUTN
     - 0.590, 0.600 LSB (code 10)
     - 0.272, 0.230 LSB (code 11)
     - replica 22 at code 8
     - XMREP 32 um2 (8), DAC units 1984 um2 (496)
     - LSB 6.25 instead of 1.56 uA, 0.12 mA more at code 31

The bias cell's gate area goes from 808 to 22,200 um2 and its resistor from 20 to 311 um2. The DMGTR
tail's own row improves with it, from 4.58% to 1.39% (met), while each follower's source stays at
1.8% against 1.5%, because its own diode and source remain at L 0.25.

A Monte Carlo of the new cell alone over 300 seeds gives 0.38% on the sourced and 0.42% on the sunk
lines. The largest shares are XM4 (0.21%), XM1 (0.19%), the resistor (0.13%) and XMREF (0.14% on the
sunk lines), so a further halving would need about four times the core and PMOS area.

.. list-table:: Other rows (DMGTR core extracted)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - Before
     - After
     - Run
   * - startup settle_us, worst of five corners
     - 0.38 us (ss_cold, README)
     - 5.67 us (ss_hot); tt 2.98, ff_cold 3.22, ss_cold 3.47, ff_hot_lowv 4.91
     - startup, five corners, b89a7dd
   * - power at tt, code 13, auxiliary code 31
     - 39.73 mW (000c8a8)
     - 39.28 mW
     - power --corner tt, 4665b43
   * - improvement_db and aux_code at tt
     - 11.36 dB, code 6 (README)
     - 12.37 dB, code 7
     - dmgtr --corner tt, 4665b43
   * - improvement_db and aux_code at ss_cold
     - 6.11 dB (crossings)
     - 6.21 dB, code 11
     - dmgtr --corner ss_cold, 4665b43
   * - improvement_db and aux_code at ff_cold and ff_hot_lowv
     - not run
     - 10.19 and 13.07 dB, code 5
     - dmgtr --corner ff_cold,ff_hot_lowv, 6b50e3d
   * - window_codes at tt
     - 10 (README, 2f4f353)
     - 27
     - trim --corner tt, 4665b43
   * - auxiliary current at tt (bias bench, 30 samples)
     - not run
     - 0.142 and 0.121 LSB (code 7)
     - bias --corner tt, 6b50e3d

Power is taken from the transient at code 31, where the auxiliary pair and VAUX are exactly those of
the old DAC (the units scale by whole fingers). The DAC adds 0.15 mA at code 31 and XMCOPY 43 uA. The
transient nevertheless reads 0.45 mW less than at 000c8a8, and we have not yet found which block gives
it back. The DC table's whole amplifier draws 0.17 mA more at tt, as expected.

Levels and corners
------------------

``make dc`` (commit 6b50e3d) now loads each line with its block's own input diode, as the blocks hold
them, and prints the saturation margin (VDS less vdsat) of the output devices. The smallest margins are
at ss_cold and ff_hot_lowv:

.. list-table:: Saturation margins in the bias cell (make dc)
   :header-rows: 1
   :widths: 28 18 18 18

   * - Device
     - tt
     - ss_cold
     - ff_hot_lowv
   * - XM2
     - 0.32 V
     - 0.14 V
     - 0.12 V
   * - XMBAL
     - 0.78 V
     - 0.64 V
     - 0.52 V
   * - XMCOPY
     - 0.64 V
     - 0.57 V
     - 0.29 V
   * - XMDMG
     - 0.41 V
     - 0.24 V
     - 0.20 V
   * - XMBUF
     - 0.48 V
     - 0.29 V
     - 0.28 V

The longer core moves the lines against the old cell by up to 3.4% at the corners, although tt is
kept. With both cells in the deck's former fixture, IB_BAL is 0.3% higher at tt (49.64 against
49.47 uA), 2% higher at ss_hot, 1.7% lower at ff_cold, 1.2% lower at ss_cold and 3.4% higher at
ff_hot_lowv, where the whole amplifier draws 3.3% more. The trimmed code follows the process at 27 C and stays inside 4 to 27 (7 at tt, 11 for ss
and 5 for ff). The RF rows other than those in the table above (ac, noise, twotone, steps, stability and the
mismatch set of iip3_mismatch) were not rerun with the new cells.
