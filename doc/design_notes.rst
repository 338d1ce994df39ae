=====================
codgm3 design notes
=====================

These notes record how the blocks of codgm3 were sized, the DC levels at the five sign-off corners, the
grid of crossings, the cascade model, the control logic and its flow, the checks the design review asked
for, and every design failure we met with its cause and fix. Circuit figures are from ngspice, model
figures from ``codgm3/model.py``, logic figures from Icarus and flow figures from OpenROAD. Each names the run that made it and whether the DMGTR core
was its schematic or the extraction of the drawn core. The other blocks are schematics with junction
areas and estimated wire capacitors.

Chain
=====

The chain is balun, DMGTR stage, output buffer. One constant-gm reference feeds every block, and the
auxiliary DAC sets the auxiliary gates. The gain lines come from the decoder's standard cells.

The sign-off run of the whole configuration (``.ci/run`` on a clean clone of commit 27d67d8 with an
empty HOME, ``signoff run signoff/codgm3.toml``) gave the following. The DMGTR core is the C-only
extraction of the drawn cell with its fingers merged, and every other block is its schematic. Gain is
the lowest over 470 to 670 MHz at code 13, NF the highest over the band, IIP3 the worst side of the
worse tone pair.

.. list-table:: Whole amplifier by corner (signoff run, DMGTR core extracted)
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot_lowv
   * - gain at code 13, lowest over the band (ac, dB)
     - 17.98
     - 17.75
     - 17.96
     - 17.07
     - 16.61
   * - flatness at code 13 (ac, dB)
     - 1.92
     - 2.54
     - 1.41
     - 2.45
     - 1.54
   * - balun gain at 670 MHz in the chain (ac, dB)
     - 16.78
     - 16.75
     - 16.77
     - 16.24
     - 16.26
   * - tone gain, twotone (dB)
     - 17.90
     - 17.74
     - 17.80
     - 16.74
     - 16.54
   * - IIP3, worst pair and side (twotone, dBm)
     - -3.07
     - -2.58
     - -3.54
     - -9.56
     - -0.10
   * - DMGTR improvement (dmgtr, dB)
     - 12.37
     - 8.10
     - 9.95
     - 6.11
     - 13.09
   * - NF, highest over the band (noise, dB)
     - 4.82
     - 5.56
     - 4.18
     - 4.22
     - 5.83
   * - S11, highest (ac, dB)
     - -14.1
     - -12.7
     - -13.9
     - -13.1
     - -14.1
   * - range (steps, dB)
     - 27.12
     - 25.57
     - 27.83
     - 27.20
     - 24.90
   * - step error (steps, dB)
     - 0.18
     - 0.26
     - 0.41
     - 0.21
     - 0.33
   * - CMRR, auxiliary pair on (ac, dB)
     - 9.6
     - 8.4
     - 10.3
     - 8.8
     - 9.2
   * - CMRR, auxiliary pair off (ac, dB)
     - 13.6
     - 13.1
     - 13.8
     - 14.0
     - 12.2
   * - trimmed auxiliary code (twotone)
     - 7
     - 11
     - 5
     - 11
     - 5

Power at tt, code 13 and auxiliary code 31 is 40.77 mW. Over the ten mismatch samples the IIP3 is
-3.34 dBm at worst at tt and -9.86 dBm at ss_cold, and the tone gain 16.59 dB at worst at ss_cold. Mu is
1.009 at its lowest (ss_cold), and start-up settles within 5.74 us (ss_hot).

Every binding row holds at all five corners on the extracted core, with the lowest gain 16.61 dB and the
highest NF 5.83 dB at ff_hot_lowv. IIP3 has 0.43 dB of margin at ss_cold without mismatch and 0.14 dB in
the worst sample of the set.

CMRR is the DMGTR stage's differential gain over its common-mode gain at 570 MHz, with the trimmed code
and with the auxiliary pair off. It stays within 3.0 to 5.2 dB of the plain stage at every corner, and
misses the 5 dB budget by 0.2 dB at ss_cold. The plain stage itself reaches only 12.2 to 14.0 dB, because the extracted tail node
carries about 0.67 pF (RV3).

Mu stays above 1 at every corner and both codes. Its minimum lies at 10 GHz, where both ports are nearly
lossless capacitances and mu tends to one over the magnitude of S22 from above.

The plots gain_by_code, gain_over_band and improvement_by_code in doc/plots come from this run's
ngspice output at tt (``make plots``, extracted core). gm_id.png is from ``make gmid`` and
dmgtr_core.png is drawn by ``make core-plot`` from the built GDS of the core.

Revision after the first circuit
================================

The first circuit met every row at tt but not over the specification's range. At the slow corners it
missed the gain by 0.3 dB and the NF by 1 dB, and at ff, 1.62 V, 105 C with low passives it gave 15.1 dB
of gain, 7.2 dB of NF and 3.5 dB of DMGTR improvement. The causes were the 1.86 pF that the DMGTR input
put on each balun output, an auxiliary pair that carried 30% of the stage's gm, and an auxiliary code
that lost its match when hot. We changed three blocks.

- Balun. With less load capacitance behind it, the CG load went from 144 to 292 ohm and the CS side
  followed it, so the uncancelled load noise fell and the balun gives about 16 dB in place of 12 dB.
- DMGTR stage. The auxiliary pair is now NMOS, sources at VSS and drains on the outputs, where the first
  circuit had PMOS devices of five times the width. The main pair runs at 26 mS per side, its gates are
  biased from a fraction of the stage's own output level, 0.3 pF capacitors from each input to the
  in-phase output neutralise the Miller load, and a fixed resistor across the outputs takes 4.6 dB off
  the stage gain so that the auxiliary drains keep their headroom behind the higher balun gain.
- Auxiliary DAC. A PMOS binary DAC feeds an NMOS diode replica of the auxiliary device, whose drain is
  held at a copy of the output level by a cascode, so the copy ratio holds within 1.3% at every corner.

The polarity of the auxiliary pair and the new gate bias change the stage's architecture, so the changed
plan was reviewed before the design by a reviewer who saw only the specification and that plan. Its
findings CV1 to CV7 are in the design review table with what we did about each. The main ones shaped the
design: the output level spreads 1.8 times over temperature under the constant-gm bias (CV2), the
auxiliary devices need 250 to 300 um to cancel at a small share (CV4), and a PTAT share in the DAC cannot
follow the cancellation optimum, which calls for more current when cold (CV7).

We keep the balun's higher gain because it is what brought the NF under 6 dB at the hot corners on the
schematic (5.66 dB at ss_hot, against 6.18 dB on the extracted core). It costs
chain IIP3 (-2.5 dBm at tt on the extracted core against -1.4 dBm before) and moves the weak point of the cancellation to the
cold, high-resistor, low-supply corner, where the output level is lowest.

Crossings
=========

``make crossings`` runs the whole chain's shortest benches (ac, noise, dmgtr and twotone) once at every
point of the grid: tt, ss and ff, 1.62 and 1.98 V, -40 and 105 C, with the resistor and capacitor
models at their low and at their high side, 24 points. It writes a configuration with the grid as its
corners (build/crossings/grid.toml, cells and benches as in signoff/codgm3.toml), runs it with
``signoff sim`` and tabulates every printed figure under runs/crossings, failed runs included. A point is
named by process, supply (lv 1.62 V, hv 1.98 V), temperature and passives.

The table is the run recorded in runs/crossings (commit 354cbb1, the DMGTR core the merged C-only
extraction of the drawn cell, every other block schematic, 7 jobs, about an hour). A figure marked
"miss" is outside the budget of the revision after the drawn core (gain and tone gain 16.8 dB, flatness
2 dB, NF 5.5 dB, improvement 5 dB, IIP3 -10 dBm, S11 -9 dB). No figure misses a row of the specification.
CMRR is in runs/crossings.

.. list-table:: Whole chain over the grid (make crossings, DMGTR core extracted)
   :header-rows: 1
   :widths: 20 8 8 8 8 8 8 8 8

   * - Point
     - gain (dB)
     - flatness (dB)
     - balun at 670 MHz (dB)
     - S11 (dB)
     - NF (dB)
     - improvement (dB)
     - IIP3 (dBm)
     - tone gain (dB)
   * - tt_lv_cold_rlow
     - 16.81
     - 1.54
     - 16.34
     - -14.08
     - 4.35
     - 5.95
     - -5.14
     - 16.55 (miss)
   * - tt_lv_cold_rhigh
     - 17.23
     - 2.38 (miss)
     - 16.37
     - -13.46
     - 4.15
     - 5.91
     - -9.21
     - 16.89
   * - tt_lv_hot_rlow
     - 17.10
     - 1.60
     - 16.72
     - -14.18
     - 5.71 (miss)
     - 10.00
     - -1.26
     - 17.00
   * - tt_lv_hot_rhigh
     - 17.63
     - 2.48 (miss)
     - 16.75
     - -12.98
     - 5.49
     - 10.25
     - -2.22
     - 17.60
   * - tt_hv_cold_rlow
     - 18.95
     - 1.44
     - 17.42
     - -13.20
     - 4.04
     - 10.66
     - -2.90
     - 18.80
   * - tt_hv_cold_rhigh
     - 19.76
     - 2.23 (miss)
     - 17.65
     - -13.79
     - 3.83
     - 9.53
     - -7.94
     - 19.59
   * - tt_hv_hot_rlow
     - 18.65
     - 1.52
     - 17.49
     - -13.82
     - 5.45
     - 12.18
     - 0.48
     - 18.58
   * - tt_hv_hot_rhigh
     - 19.40
     - 2.36 (miss)
     - 17.65
     - -13.48
     - 5.22
     - 6.71
     - -0.72
     - 19.44
   * - ss_lv_cold_rlow
     - 16.76 (miss)
     - 1.58
     - 16.27
     - -14.06
     - 4.38
     - 6.86
     - -5.20
     - 16.51 (miss)
   * - ss_lv_cold_rhigh
     - 17.11
     - 2.45 (miss)
     - 16.32
     - -13.20
     - 4.20
     - 6.11
     - -9.04
     - 16.76 (miss)
   * - ss_lv_hot_rlow
     - 17.05
     - 1.64
     - 16.68
     - -14.12
     - 5.77 (miss)
     - 12.92
     - -3.13
     - 16.92
   * - ss_lv_hot_rhigh
     - 17.55
     - 2.55 (miss)
     - 16.74
     - -12.81
     - 5.57 (miss)
     - 10.68
     - -3.06
     - 17.50
   * - ss_hv_cold_rlow
     - 18.93
     - 1.47
     - 17.35
     - -13.23
     - 4.07
     - 12.67
     - -2.35
     - 18.80
   * - ss_hv_cold_rhigh
     - 19.65
     - 2.30 (miss)
     - 17.60
     - -13.54
     - 3.87
     - 9.81
     - -7.62
     - 19.48
   * - ss_hv_hot_rlow
     - 18.67
     - 1.56
     - 17.44
     - -13.77
     - 5.51 (miss)
     - 9.06
     - 1.46
     - 18.61
   * - ss_hv_hot_rhigh
     - 19.35
     - 2.43 (miss)
     - 17.64
     - -13.29
     - 5.30
     - 6.80
     - -0.35
     - 19.38
   * - ff_lv_cold_rlow
     - 16.62 (miss)
     - 1.48
     - 16.35
     - -13.85
     - 4.35
     - 5.29
     - -5.20
     - 16.35 (miss)
   * - ff_lv_cold_rhigh
     - 17.16
     - 2.27 (miss)
     - 16.39
     - -13.55
     - 4.12
     - 5.73
     - -9.22
     - 16.82
   * - ff_lv_hot_rlow
     - 16.54 (miss)
     - 1.55
     - 16.35
     - -13.94
     - 5.82 (miss)
     - 8.15
     - -0.92
     - 16.44 (miss)
   * - ff_lv_hot_rhigh
     - 17.17
     - 2.37 (miss)
     - 16.39
     - -12.86
     - 5.56 (miss)
     - 9.84
     - -1.39
     - 17.15
   * - ff_hv_cold_rlow
     - 18.82
     - 1.39
     - 17.50
     - -12.91
     - 4.03
     - 8.77
     - -3.19
     - 18.65
   * - ff_hv_cold_rhigh
     - 19.76
     - 2.14 (miss)
     - 17.76
     - -13.77
     - 3.79
     - 9.29
     - -8.09
     - 19.60
   * - ff_hv_hot_rlow
     - 18.10
     - 1.47
     - 17.17
     - -13.64
     - 5.51 (miss)
     - 10.63
     - -0.28
     - 18.03
   * - ff_hv_hot_rhigh
     - 18.99
     - 2.26 (miss)
     - 17.36
     - -13.34
     - 5.23
     - 6.77
     - -0.43
     - 19.03


- Flatness misses 2 dB at every point with high passives (2.14 to 2.55 dB), where the res_high_po
  loads are highest and the poles of the balun's CG output and of the DMGTR output lowest. With low
  passives it stays between 1.39 and 1.64 dB.
- Gain misses 16.8 dB at three points at 1.62 V with low passives (16.54 to 16.76 dB), where the loads
  are lowest. The row's 16 dB holds everywhere, 16.54 dB at ff_lv_hot_rlow (the corner ff_hot_lowv).
  The tone gain lies 0.1 to 0.3 dB lower (16.35 dB at worst).
- NF misses 5.5 dB at seven hot points (5.51 to 5.82 dB), worst at ff_lv_hot_rlow. The row's 6 dB holds.
- The improvement holds 5 dB everywhere (5.29 dB at ff_lv_cold_rlow), and the lowest IIP3 is
  -9.22 dBm at ff_lv_cold_rhigh, 0.8 dB inside the row. The cold, high-resistor, low-supply points are
  the tightest for IIP3, as on the schematic.

The worst points are covered in CI by the corners ss_cold (ss, 1.62 V, -40 C, high passives) and
ff_hot_lowv (ff, 1.62 V, 105 C, low passives).

The run before it (commit e32d978, every block schematic with its estimated wire loads) met every row
too, with 17.25 dB of gain and 5.76 dB of NF at worst.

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

DC levels at the five corners
=============================

``make dc`` runs one operating-point deck per block (benches/dc) at every corner, and one for the whole
amplifier at gain code 13 and auxiliary code 16 with the real bias. The balun deck takes IB from the bias
cell, and the other block decks use an ideal 50 uA bench source for IB. The tables below are its output
at the committed schematics.

Generated by ``make dc`` (ngspice .op, schematic). Currents in A, a trailing u for microamperes.

auxdac
------

===============  ==========  ==========  ==========  ==========  ==========
quantity                 tt      ss_hot     ff_cold     ss_cold  ff_hot_lowv
===============  ==========  ==========  ==========  ==========  ==========
i_lsb                1.573u      1.567u      1.583u      1.522u      1.574u
i_replica            12.58u      12.54u      12.67u      12.18u      12.59u
i_supply             75.35u      75.06u      75.84u      73.15u      75.54u
v_hold               0.4344      0.4965      0.3758      0.4484      0.4013
v_ib                 0.6025      0.5731      0.6295      0.6595      0.5429
v_replica_drain      0.4003      0.4623       0.347      0.4216      0.3578
v_vaux               0.6191      0.5738      0.6582      0.6941      0.5361
===============  ==========  ==========  ==========  ==========  ==========

balun
-----

======================  ==========  ==========  ==========  ==========  ==========
quantity                        tt      ss_hot     ff_cold     ss_cold  ff_hot_lowv
======================  ==========  ==========  ==========  ==========  ==========
gmid_cg                      16.98       14.35       18.39       22.04       13.84
gmid_cs                      11.83       10.72       15.18       15.33       9.262
i_cg                      0.001196    0.001118     0.00134      782.4u    0.001594
i_cs                       0.00802    0.007678    0.008839    0.005294     0.01071
i_cs_bias                   113.5u      108.6u      124.1u      73.67u      153.8u
i_ib                        49.62u      49.39u      51.53u      35.66u      67.83u
i_pmos_mirror               104.2u      102.6u      109.7u      72.72u      141.5u
i_replica                   58.76u      55.66u      64.35u      38.26u      79.55u
i_vdd                     0.009493    0.009063     0.01048    0.006261     0.01268
v_bmid                      0.3177       0.367      0.2977      0.2226      0.3747
v_gcc                        1.127       1.181       1.101        1.06       1.154
v_gcg                        1.127       1.181       1.101        1.06       1.154
v_gcg_below_vdd             0.6731      0.4394      0.8794      0.5601      0.4657
v_gcs                       0.8043       0.789      0.8042       0.845      0.7674
v_grep                       1.127       1.181       1.101        1.06       1.154
v_ib                         0.764      0.7593      0.7743      0.7861      0.7524
v_mid                       0.3438      0.3782      0.3322      0.2374      0.3969
v_outn                       1.314       1.071       1.532       1.265       1.041
v_outp                       1.452       1.235       1.654       1.368       1.206
v_pbias                       1.25       1.116       1.397      0.8958       1.252
v_rfin                      0.3981      0.4395      0.3724      0.2873      0.4743
v_srep                      0.3911      0.4378      0.3577       0.281      0.4735
vmargin_bias_cascode        0.4019      0.3097      0.4533      0.5604      0.2807
vmargin_cascode              0.895      0.5849       1.156      0.9701      0.5427
vmargin_cg                  0.9814      0.6974       1.229       1.032      0.6347
vmargin_cs                  0.2405      0.2483      0.2642      0.1578      0.2653
vmargin_cs_bias             0.2145      0.2379      0.2292      0.1437      0.2424
vmargin_cs_bias_source      0.8798      0.6986       1.073      0.6975      0.6883
vmargin_replica_source      0.5572      0.3071      0.7764      0.4826      0.3013
======================  ==========  ==========  ==========  ==========  ==========

bias
----

========  ==========  ==========  ==========  ==========  ==========
quantity          tt      ss_hot     ff_cold     ss_cold  ff_hot_lowv
========  ==========  ==========  ==========  ==========  ==========
i_bal         49.47u      49.19u       51.4u      35.57u      67.48u
i_buf         48.48u       47.8u       50.7u      33.47u      64.91u
i_core        24.87u      24.76u      25.83u      17.86u      34.03u
i_dac         49.47u      49.19u       51.4u      35.57u      67.48u
i_dmg         48.48u       47.8u       50.7u      33.47u      64.91u
i_inject  1.278e-11u  2.173e-08u  4.778e-16u  1.141e-16u  5.262e-08u
i_sense   1.314e-09u  5.092e-08u  1.968e-11u  2.697e-18u  1.337e-07u
i_supply      148.7u      147.9u      154.4u        107u      203.1u
v_bal         0.8665      0.8758      0.8616      0.8545      0.8956
v_buf         0.4185       0.304      0.5424       0.218      0.2642
v_dac         0.8665      0.8758      0.8616      0.8545      0.8956
v_dmg         0.4185       0.304      0.5424       0.218      0.2642
v_run            1.8        1.62        1.98        1.62        1.62
v_vn          0.6813      0.6634      0.7011      0.7133      0.6546
v_vp          0.6728      0.5932       0.767      0.4049       0.589
v_vr         0.08883      0.1044      0.0771     0.07073      0.1094
========  ==========  ==========  ==========  ==========  ==========

codgm3
------

============  ==========  ==========  ==========  ==========  ==========
quantity              tt      ss_hot     ff_cold     ss_cold  ff_hot_lowv
============  ==========  ==========  ==========  ==========  ==========
i_supply         0.02105     0.02025     0.02277     0.01317     0.02869
v_balun_outn       1.314       1.071       1.532       1.265       1.041
v_balun_outp       1.452       1.235       1.654       1.368       1.206
v_dmgtr_outn      0.4093      0.4686      0.3626      0.2698       0.501
v_dmgtr_outp      0.4093      0.4686      0.3626      0.2698       0.501
v_dmgtr_tail       1.239       1.199       1.275       1.254       1.165
v_ib_bal           0.764      0.7593      0.7743      0.7861      0.7524
v_ib_buf           0.801       0.737      0.8835      0.5073      0.7524
v_ib_dac          0.6024      0.5726      0.6311      0.6448      0.5634
v_ib_dmg          0.7362      0.6617      0.8281       0.457      0.6714
v_outn             1.194       1.188       1.182       1.231       1.066
v_outp             1.194       1.188       1.182       1.231       1.066
v_rfin            0.3981      0.4395      0.3724      0.2873      0.4743
v_vaux             0.651      0.6122      0.6862        0.71      0.5897
============  ==========  ==========  ==========  ==========  ==========

dmgtr
-----

==============  ==========  ==========  ==========  ==========  ==========
quantity                tt      ss_hot     ff_cold     ss_cold  ff_hot_lowv
==============  ==========  ==========  ==========  ==========  ==========
aux_copy_ratio       1.011       1.013       1.003      0.9945       1.013
aux_share          0.09837     0.09412       0.101      0.1086     0.09065
gm_aux            0.002857    0.002338     0.00342    0.003276     0.00234
gm_main            0.02619      0.0225     0.03046      0.0269     0.02347
i_aux               127.2u        127u        127u      121.1u      127.6u
i_main            0.003514    0.003429    0.003578    0.002959     0.00366
i_supply          0.007153    0.006982    0.007282    0.006041     0.00745
i_tail            0.003514    0.003429    0.003578    0.002959     0.00366
v_aux_gate          0.6191      0.5738      0.6582      0.6941      0.5361
v_ib                0.7361      0.6607      0.8319      0.4253      0.7102
v_main_gate         0.1958      0.2253      0.1668      0.1816      0.1821
v_outn              0.4247      0.4893      0.3615      0.3936      0.3952
v_outp              0.4247      0.4893      0.3615      0.3936      0.3952
v_sense             0.1958      0.2253      0.1668      0.1816      0.1821
v_switch_drive       1.375       1.131       1.619       1.226       1.225
v_tail               1.246        1.21        1.27       1.347       1.068
v_vaux              0.6191      0.5738      0.6582      0.6941      0.5361
vmargin_main        0.5813      0.4455      0.7015      0.7549      0.3963
vmargin_tail        0.3721      0.1998      0.5546      0.1156      0.3457
==============  ==========  ==========  ==========  ==========  ==========

obuf
----

==============  ==========  ==========  ==========  ==========  ==========
quantity                tt      ss_hot     ff_cold     ss_cold  ff_hot_lowv
==============  ==========  ==========  ==========  ==========  ==========
i_boost_p           462.8u      459.8u      469.6u      373.4u      491.6u
i_follow_n        0.002163     0.00215    0.002195    0.001746    0.002298
i_follow_p        0.002163     0.00215    0.002195    0.001746    0.002298
i_source_p        0.001701     0.00169    0.001725    0.001373    0.001806
i_supply          0.004377     0.00435    0.004439    0.003542    0.004646
v_boost_p           0.8014      0.7368      0.8869      0.4827       0.784
v_ib                0.8014      0.7368      0.8869      0.4827       0.784
v_inp                 0.27        0.27        0.27        0.27        0.27
v_outn               1.073       1.012       1.102       1.255      0.8421
v_outp               1.073       1.012       1.102       1.255      0.8421
vdsat_source_p      0.1334      0.1561      0.1129       0.113      0.1548
vsd_source_p        0.7273      0.6081      0.8779      0.3651      0.7779
vsg_diode           0.9986      0.8832       1.093       1.137       0.836
vsg_follow_p        0.8027      0.7419      0.8321      0.9849      0.5721
==============  ==========  ==========  ==========  ==========  ==========


The DMGTR load drop is 0.41 V at tt and 0.47 V at ss_hot in the whole amplifier, and 0.50 V at
ff_hot_lowv, where the shunt switches keep 1.12 V of gate drive. At ss_cold the outputs sit at 0.27 V,
the lowest level of the five corners, which is why the auxiliary drains need the gain trim there. RFIN
sits at 0.29 V at ss_cold and the CG gate 0.56 V below VDD (DR7).

Balun
=====

The balun turns the single-ended 50 ohm input into the differential signal that drives the DMGTR stage.
An NMOS common-gate (CG) device matches the pin and drives OUTP in phase with RFIN. Beside it, a
cascoded common-source (CS) device with about four times the CG transconductance takes its gate signal
from RFIN through a coupling capacitor and drives OUTN in antiphase. The CG channel noise appears in
phase at both outputs and cancels in the differential output, and so does the CG distortion. Both outputs
are AC-coupled into the DMGTR stage, so their DC level only has to keep the devices in saturation.

This is the second balun. The first one was sized for 0.7 pF of DMGTR input per side and a 144 ohm CG
load. With the revised DMGTR input of at most 0.9 pF per side we raised the CG load to 292 ohm and the CS
side with it, which lowers the uncancelled load noise and raises the gain.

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
     - CG drain, in phase with RFIN, 1.45 V DC at tt
   * - OUTN
     - output
     - CS cascode drain, in antiphase, 1.31 V DC at tt
   * - IB
     - bias input
     - IB_BAL of the bias block (50 uA at tt) into an NMOS diode to VSS

Circuit
-------

The balun's noise factor has five parts that matter: the CS device, the CG load, the RFIN sink, the
uncancelled CG noise and the CS load. With the CG transconductance fixed by the match, the CG load term
falls as 1/R_P once the CS gain is raised with it, because the differential gain rises in proportion to
R_P. The CG load is therefore set by the gain roll-off that we accept in the band, and the CS load follows
it so that both sides give about the same gain. That keeps the CG noise cancelled (0.09 of the noise factor
at tt, against 0.14 in the first balun).

RFIN sits on a res_high_po sink of 333 ohm to VSS. A resistor makes less noise current than a saturated
transistor at the same voltage and current, because its noise current is 4kT I/V while the transistor
gives 4kT gamma (gm/ID) I. The sink noise is not cancelled and counts fully. We keep RFIN at 0.40 V at tt,
where the CG gate still sits 0.56 V below VDD at ss_cold. The CG device is in an isolated p-well with its
body at RFIN, so it has no body effect.

The CG gate is biased by a replica. XMREP is one twentieth of the CG device with its body at its own
source, and its sink is five unit resistors in series where the real sink is four of the same units in
parallel. XMP3 feeds it 59 uA, so its source sits at the RFIN level and its gate gives the CG gate bias
through 19 kohm and 4 pF. The CG current is 1.2 mA at tt, 10 % more than in the first balun. The extra
transconductance keeps the input conductance up at the slow, hot corner with high resistors, where the
constant-gm reference leaves the CG device at gm/ID 14 and S11 was closest to its limit.

The CS gate has its own bias. XMB takes IB, XMN2 and the PMOS mirror return 114 uA into XMB2, and XMCS is
69 copies of XMB2 (8.0 mA at tt, 62 copies before the revision after the drawn core). The cascode XMCC holds the CS drain near 0.34 V, and XMBC holds XMB2 at the same drain
voltage, so the ratio holds over supply and corners. The cascode gate is the replica node through its own
19 kohm and 1.8 pF, which makes the CS drain track the RFIN level.

The two outputs carry the DMGTR input, 1.0 to 1.2 pF each on the drawn core, but very different load
resistances (292 ohm on OUTP, 61 ohm on OUTN). In the first cut of this balun XCP added 2.2 pF on OUTN so
that the two poles coincided. On the drawn core equal poles need 3.9 pF and cost about 2 dB of gain and
0.6 dB of NF at 670 MHz, because the OUTP pole then pulls the CS side down with it. XCP is now 0.3 pF
(12 x 12 um), which leaves the OUTN pole near 1 GHz and OUTP near 440 MHz, with a phase error of about
25 degree at 670 MHz. The NF at the hot corners is flat for XCP from 0.15 to 1.3 pF, so the larger OUTN
swing gives more differential gain than the phase error costs in uncancelled CG noise (see the revision
after the drawn core below).

Devices
-------

Every MOSFET keeps 8 um or more of total width and at most 1000 um, because the kit bins the NFET and PFET
models on total width. Junction areas come from the finger count (ad = as = 0.29 W (nf+1)/(2 nf),
pd = ps = 2 ad/0.29 + 0.29 (nf+1)).

.. list-table:: Transistors, operating point at tt (.op with benches/dc/balun.sp, schematic)
   :header-rows: 1
   :widths: 12 22 14 30 22

   * - Device
     - W / nf / L (um)
     - gm/ID (1/V)
     - Role
     - Current
   * - XMCG
     - 256 / 40 / 0.18
     - 17.0
     - CG input device
     - 1.20 mA
   * - XMREP
     - 12.8 / 2 / 0.18
     - 17.2
     - CG replica
     - 59 uA
   * - XMCS
     - 552 / 138 / 0.15
     - 11.8
     - CS input device
     - 8.02 mA
   * - XMCC
     - 828 / 207 / 0.15
     - 13.7
     - CS cascode
     - 8.02 mA
   * - XMB2
     - 8 / 2 / 0.15
     - 11.9
     - CS bias copy
     - 114 uA
   * - XMBC
     - 12 / 3 / 0.15
     - 13.6
     - cascode of the bias copy
     - 114 uA
   * - XMB
     - 8 / 2 / 0.5
     - 11.8
     - IB diode
     - 50 uA
   * - XMN2
     - 16 / 4 / 0.5
     - 11.7
     - mirror into the PMOS diode
     - 104 uA
   * - XMP1
     - 320 / 40 / 1 (lvt)
     - 13.0
     - PMOS diode
     - 104 uA
   * - XMP2
     - 320 / 40 / 1 (lvt)
     - 12.7
     - source into the CS bias
     - 114 uA
   * - XMP3
     - 176 / 22 / 1 (lvt)
     - 13.0
     - source into the replica
     - 59 uA

.. list-table:: Passive parts (values at tt)
   :header-rows: 1
   :widths: 24 36 40

   * - Part
     - Make-up
     - Value
   * - RFIN sink
     - 4 in parallel, w 2.85 l 10.43
     - 333 ohm
   * - replica sink
     - 5 in series of the same unit
     - 6.66 kohm
   * - OUTP load
     - 2 in parallel, w 5.73 l 9.0
     - 292 ohm
   * - OUTN load
     - 7 in parallel, w 5.73 l 6.2
     - 61 ohm
   * - gate feeds XRB, XRG, XRC
     - w 0.69 l 40
     - 19.4 kohm each
   * - XCC (RFIN to CS gate)
     - MIM 48 x 48 um
     - 4.6 pF, 0.23 pF bottom plate on RFIN
   * - XCG (CG gate), XCCAS (cascode gate)
     - MIM 45 x 45 and 30 x 30 um
     - 4.05 pF and 1.8 pF to VSS
   * - XCP (OUTN trim)
     - MIM 12 x 12 um
     - 0.3 pF to VSS

Wire estimates of 10 to 20 fF sit on RFIN, the CS gate, the cascode source and both outputs.

Block fixture
-------------

The figures below are those of the balun before the revision after the drawn core (CS stage at 7.2 mA,
XCP 2.2 pF, 0.9 pF on each output). They come from a block fixture outside the project, on the schematic. It drives RFIN from a
50 ohm source through an ideal 1 nF capacitor, with 0.3 pF of pad load at RFIN and 0.9 pF on each output.
IB comes from the bias cell on its own supply, so IB tracks the corner as in the chain and the supply
current is the balun's alone. The source resistor carries ``dtemp={16.85-temp}`` for a 290 K source.
Gain is the differential output over the RFIN voltage, S11 is taken at the board side of the 1 nF
capacitor, and NF is from .noise at the differential output over 470 to 670 MHz. IIP3 is
Pin + (P_tone - P_IM3)/2 at the differential output for two tones of -25 dBm available power, one
transient per tone pair, 1 us after 100 ns of settling on the 1 MHz grid with a 25 ps step, worst side.
Amplitude balance is the magnitude of OUTP/OUTN, and phase balance is the phase of OUTP against the
inverted OUTN.

Results at tt
-------------

.. list-table:: Block budget at tt (block fixture, schematic)
   :header-rows: 1
   :widths: 30 18 22 30

   * - Figure
     - Budget
     - Result
     - Run
   * - gain, RFIN to differential, lowest in band
     - 12 dB
     - 15.88 dB (17.16 dB at 470 MHz)
     - .ac at tt
   * - NF, highest in band
     - 4.5 dB at every grid point
     - 3.49 dB (3.47 dB at 570 MHz)
     - .noise at tt
   * - IIP3, pin-referred
     - +4 dBm
     - +7.6 dBm (500/505 MHz), +6.6 dBm (665/670 MHz)
     - two-tone transients at tt
   * - S11, highest in band
     - -12 dB at every grid point
     - -15.0 dB
     - .ac at tt
   * - supply current
     - 9 mA
     - 8.68 mA
     - .op at tt
   * - amplitude balance OUTP/OUTN
     -
     - +0.50 dB (470 MHz), +0.35 dB (670 MHz)
     - .ac at tt
   * - phase balance
     -
     - -0.7 degree (470 MHz), +0.2 degree (670 MHz)
     - .ac at tt

Noise breakdown
---------------

The breakdown comes from the per-device output noise that ngspice's .noise reports, each term divided by
the source resistor's own output noise, so the terms add to the noise factor. Every poly resistor shows up
in it, so the res_high_po noise is modelled. The worst point of the grid is ss_lv_hot_rlow at 470 MHz.

.. list-table:: Noise factor by source (.noise, block fixture, schematic)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source
     - tt, 570 MHz
     - ss_lv_hot_rlow, 470 MHz
     - first balun, tt, 570 MHz
   * - 50 ohm source
     - 1
     - 1
     - 1
   * - XMCS, channel thermal
     - 0.476
     - 0.701
     - 0.447
   * - XMCS, flicker
     - 0.139
     - 0.161
     - 0.133
   * - XMCS, body resistance
     - 0.014
     - 0.022
     - 0.011
   * - OUTP load (XRLP)
     - 0.254
     - 0.351
     - 0.585
   * - RFIN sink (XRS)
     - 0.156
     - 0.221
     - 0.141
   * - XMCG, uncancelled
     - 0.086
     - 0.100
     - 0.139
   * - OUTN load (XRLN)
     - 0.067
     - 0.090
     - 0.145
   * - XRB, XMCC and the rest
     - 0.03
     - 0.05
     - 0.03
   * - noise factor (NF)
     - 2.221 (3.47 dB)
     - 2.698 (4.31 dB)
     - 2.627 (4.19 dB)

The first balun's column is the first circuit in the same fixture with 0.9 pF per output. The CG load
term fell from 0.59 to 0.25 and the CS load term from 0.15 to 0.07, while the CS device now gives over half
of the excess noise. About a fifth of the CS term is flicker noise, which the kit's nfet_01v8 model still
carries at UHF. At ss_lv_hot_rlow the constant-gm reference raises IB to 70 uA and the CS current to
9.5 mA, and the CS channel noise grows by more than the absolute temperature alone (0.70 against 0.48),
which makes it the NF corner of the grid.

Corners and grid
----------------

Every point of the 24-point grid and the five corners was run in the same fixture with IB from the bias
cell. Points that share their models (ss_cold and ss_lv_cold_rhigh, for example) give the same figures.

================  =======  ===========  =============  =============  ========  =======  ======================  ======================
point             IB (uA)  supply (mA)  gain 470 (dB)  gain 670 (dB)  S11 (dB)  NF (dB)  amplitude 470/670 (dB)  phase 470/670 (degree)
================  =======  ===========  =============  =============  ========  =======  ======================  ======================
tt                49.6     8.68         17.16          15.88          -15.0     3.49     +0.50 / +0.35           -0.7 / +0.2
ss_hot            49.4     8.28         16.58          14.94          -13.7     4.16     -0.42 / -0.49           +1.3 / +2.6
ff_cold           51.5     9.58         18.00          17.10          -14.1     2.93     -0.53 / -0.74           -2.9 / -2.9
ss_cold           35.7     5.72         16.47          14.93          -14.4     2.98     +0.50 / +0.44           +1.4 / +2.8
ff_hot_lowv       67.8     11.59        16.59          15.59          -14.6     4.25     +1.22 / +1.00           -2.6 / -2.3
ff_hv_cold_rhigh  36.6     7.05         17.89          16.47          -14.3     2.65     -0.80 / -0.83           +0.9 / +1.7
ff_hv_cold_rlow   51.5     9.58         18.00          17.10          -14.1     2.93     -0.53 / -0.74           -2.9 / -2.9
ff_hv_hot_rhigh   50.0     9.69         17.21          15.70          -14.1     3.89     +0.70 / +0.67           +1.2 / +2.2
ff_hv_hot_rlow    70.4     13.13        17.34          16.36          -14.2     4.13     +1.19 / +0.97           -2.7 / -2.5
ff_lv_cold_rhigh  34.8     5.89         16.71          15.26          -13.6     2.78     -0.75 / -0.80           +0.9 / +1.9
ff_lv_cold_rlow   49.0     8.08         16.97          16.05          -14.7     2.99     -0.53 / -0.75           -2.9 / -2.8
ff_lv_hot_rhigh   48.2     8.50         16.38          14.85          -13.6     4.07     +0.77 / +0.73           +1.4 / +2.4
ff_lv_hot_rlow    67.8     11.59        16.59          15.59          -14.6     4.25     +1.22 / +1.00           -2.6 / -2.3
ss_hv_cold_rhigh  37.5     6.82         17.61          16.10          -15.1     2.82     +0.54 / +0.49           +1.4 / +2.6
ss_hv_cold_rlow   53.0     9.33         17.83          16.84          -14.2     3.05     +1.04 / +0.82           -2.4 / -2.0
ss_hv_hot_rhigh   51.3     9.34         17.37          15.74          -14.5     4.00     -0.31 / -0.37           +1.1 / +2.3
ss_hv_hot_rlow    72.5     12.79        17.61          16.52          -15.2     4.20     +0.33 / +0.08           -2.9 / -2.4
ss_lv_cold_rhigh  35.7     5.72         16.47          14.93          -14.4     2.98     +0.50 / +0.44           +1.4 / +2.8
ss_lv_cold_rlow   50.4     7.91         16.81          15.80          -15.2     3.15     +1.00 / +0.76           -2.5 / -2.0
ss_lv_hot_rhigh   49.4     8.28         16.58          14.94          -13.7     4.16     -0.42 / -0.49           +1.3 / +2.6
ss_lv_hot_rlow    69.8     11.40        16.89          15.79          -15.5     4.31     +0.19 / -0.06           -2.7 / -2.2
tt_hv_cold_rhigh  37.0     6.90         17.71          16.24          -14.7     2.74     +0.06 / +0.03           +1.4 / +2.4
tt_hv_cold_rlow   52.3     9.41         17.89          16.94          -14.1     2.98     +0.40 / +0.19           -2.5 / -2.2
tt_hv_hot_rhigh   50.6     9.44         17.34          15.76          -14.4     3.91     +0.17 / +0.13           +1.3 / +2.4
tt_hv_hot_rlow    71.4     12.88        17.56          16.51          -14.7     4.13     +0.70 / +0.47           -2.6 / -2.3
tt_lv_cold_rhigh  35.2     5.79         16.56          15.06          -14.1     2.89     +0.08 / +0.03           +1.4 / +2.6
tt_lv_cold_rlow   49.7     7.97         16.87          15.90          -15.0     3.07     +0.40 / +0.17           -2.5 / -2.2
tt_lv_hot_rhigh   48.8     8.35         16.55          14.95          -13.7     4.09     +0.12 / +0.07           +1.5 / +2.7
tt_lv_hot_rlow    68.8     11.45        16.84          15.78          -15.1     4.25     +0.62 / +0.39           -2.5 / -2.0
================  =======  ===========  =============  =============  ========  =======  ======================  ======================


The NF stays under 4.5 dB everywhere, 4.31 dB at ss_lv_hot_rlow at worst. The lowest gain in the band is
14.85 dB (ff_lv_hot_rhigh), 1.03 dB under the tt figure, and S11 is -13.6 dB at worst (ff_lv_hot_rhigh).
The phase balance moves with the passive corner, by -2.9 to +2.8 degree, because XCP is a MIM capacitor
while most of the OUTP capacitance is the fixed DMGTR input.

.. list-table:: IIP3 by corner (two-tone transients, block fixture, schematic)
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - 500/505 MHz (dBm)
     - 665/670 MHz (dBm)
   * - tt
     - +7.6
     - +6.6
   * - ss_hot
     - +8.8
     - +7.6
   * - ff_cold
     - +6.7
     - +5.9
   * - ss_cold
     - +3.9
     - +3.1
   * - ff_hot_lowv
     - +13.3
     - +14.7
   * - ff_hv_cold_rhigh
     - +2.3
     - +1.9

IIP3 is lowest where IB is lowest (35 to 37 uA at the cold corners with high resistors). The CS device then
sits at gm/ID 15, close enough to weak inversion that its gm3 grows. Only tt has a budget (+4 dBm).

DC levels and headroom
----------------------

.. list-table:: DC levels with IB from the bias cell (.op with benches/dc/balun.sp, schematic)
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
     - 0.398
     - 1.127
     - 0.804
     - 0.344
     - 1.452
     - 1.314
     - 1.20 / 7.21
     - 8.68
   * - ss_hot
     - 0.440
     - 1.181
     - 0.789
     - 0.378
     - 1.235
     - 1.071
     - 1.12 / 6.90
     - 8.28
   * - ff_cold
     - 0.372
     - 1.101
     - 0.804
     - 0.332
     - 1.654
     - 1.532
     - 1.34 / 7.94
     - 9.58
   * - ss_cold
     - 0.287
     - 1.060
     - 0.845
     - 0.237
     - 1.368
     - 1.265
     - 0.78 / 4.76
     - 5.72
   * - ff_hot_lowv
     - 0.474
     - 1.154
     - 0.767
     - 0.397
     - 1.206
     - 1.041
     - 1.59 / 9.63
     - 11.59

.. list-table:: Drain-source voltage over saturation (V), lowest over the corners and the grid
   :header-rows: 1
   :widths: 30 14 14 42

   * - Device
     - ss_cold
     - lowest
     - where
   * - XMCG
     - 1.03
     - 0.64
     - ff_lv_hot_rlow
   * - XMCS
     - 0.158
     - 0.155
     - ss_lv_cold_rlow
   * - XMCC
     - 0.97
     - 0.54
     - ss_lv_hot_rlow
   * - XMB2
     - 0.144
     - 0.142
     - ss_lv_cold_rlow
   * - XMBC
     - 0.56
     - 0.23
     - ff_hv_hot_rhigh
   * - XMP2
     - 0.70
     - 0.65
     - ss_lv_hot_rlow
   * - XMP3
     - 0.48
     - 0.25
     - ss_lv_hot_rlow
   * - XMREP
     - 0.73
     - 0.57
     - ff_lv_hot_rhigh

The grid minima come from .op at all 24 points in the block fixture. At ss_cold RFIN is at 0.29 V and the
CG gate at 1.06 V, 0.56 V below the 1.62 V supply (DR7). The CG gate is closest to VDD at ss_lv_hot_rlow
(0.40 V below). The larger loads cost DC headroom at the outputs only. OUTN is at 1.04 V at worst
(ff_lv_hot_rlow), where the cascode still keeps 0.54 V over saturation. RFIN rises to 0.54 V at
ff_hv_hot_rlow, because IB and the CG current rise with temperature under the constant-gm reference.

In the chain
------------

The whole chain was run with ``signoff sim`` on the schematic, with the revised DMGTR stage as it then
stood (NMOS auxiliary pair, 0.89 pF into each balun output at tt and code 13, measured with a differential
.ac drive of the DMGTR cell alone).

.. list-table:: Whole chain with the second balun (signoff sim, schematic)
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ff_hot_lowv
     - ss_lv_hot_rlow
   * - gain, ac bench (dB)
     - 23.96
     -
     - 22.64
     -
   * - S11, ac bench (dB)
     - -15.1
     -
     - -14.8
     -
   * - NF, noise bench (dB)
     - 4.11
     - 5.11
     - 4.94
     - 5.03
   * - IIP3, twotone bench (dBm)
     - -6.32
     -
     -
     -
   * - auxiliary code
     - 12
     - 9
     - 15
     - 12

The NF now meets 5.5 dB at the points run, where the first balun gave 6.96 dB at ss_hot. The higher balun
gain costs pin-referred IIP3, because the DMGTR stage sees 4 to 5 dB more signal. The chain reads
-6.3 dBm at tt (-7.3 to -6.3 dBm over the ten mismatch samples), inside the specification's -10 dBm but
0.7 dB short of the -5.6 dBm typical budget. The 252 ohm variant of the attempts below, run in a copy of
the tree with the same DMGTR stage, gives -5.2 dBm and 23.1 dB at tt and 5.31 dB NF at ss_hot. We kept
the 292 ohm load because NF is the row that failed and IIP3 still has 3.7 dB of margin to its row. The
DMGTR stage can give back the 4 to 5 dB of gain that the chain has over its 19 dB budget.

Attempts
--------

Every attempt was run in the block fixture at tt on the schematic, and the promising ones at the hot
corners and over the grid. R_P and R_N are the CG and CS loads.

- First balun with 0.9 pF per output. 11.58 dB lowest gain and 4.22 dB NF at tt, 5.13 dB NF at
  ss_lv_hot_rlow, 10.98 dB gain at ss_cold. The 144 ohm CG load gives 0.59 of the noise factor.
- R_P raised alone to 178 and 215 ohm. NF only 4.11 and 4.08 dB at tt, because OUTP then carried 3.1 to
  4.5 dB more signal than OUTN and the CG noise stopped cancelling (0.26 and 0.38 of the noise factor).
  R_N must rise with R_P.
- R_P 178, 215 and 252 ohm with R_N raised to keep the sides within 1 dB (6.4 mA in the CS). 3.98, 3.80
  and 3.69 dB at tt.
- R_P 252 ohm with the CS at 7.2 mA. 3.55 dB at tt, but 4.37 dB at ss_lv_hot_rlow and -12.9 dB S11 at
  ss_hot, both close to their limits. The CG device ran at gm/ID 14 there and the input conductance fell
  to 15 mS. Raising the CG current 10 % moved S11 at ss_hot to -13.8 dB for 0.03 to 0.05 dB of NF.
- CS at L 0.18 um with the same and with 20 % more width. 3.66 and 3.64 dB against 3.55 dB, because the
  channel noise rose more than the flicker noise fell.
- CS with 5 um fingers (620 um). 3.49 dB at tt but S11 -12.5 dB at ss_hot from the extra gate
  capacitance behind XCC. Not kept.
- CS with 3.5 um fingers. The bias copy fell to 7 um of total width, into the kit's wrong bin, and the
  balun drew 19.5 mA. Rejected, and the 8 um rule stands.
- CG at L 0.15 um, CG with 48 fingers, and XCC at 50 and 60 um with its bottom plate on the CS gate.
  Each moved NF by 0.05 dB or less and cost S11, so none was kept.
- R_P 292 ohm (the present design) and 333 ohm. 4.31 and 4.23 dB at worst over six points of the grid
  (tt, ss_hot, ss_cold, ff_hot_lowv, ss_lv_hot_rlow and ff_hv_cold_rlow), with
  15.9 and 16.5 dB lowest gain at tt. The larger load adds 0.6 dB of gain for 0.08 dB of NF, which the
  chain's IIP3 does not afford.

What was not run
----------------

- No layout, extraction or mismatch run was made on the balun, and every figure above is schematic.
- The AC, noise and two-tone figures of the block come from the block fixture outside the project. Only
  the operating-point deck benches/dc/balun.sp is in the tree.
- The chain was run at the points in the table only, with a DMGTR stage that was still being revised.
  The twotone bench ran at tt only, and the ac and noise benches were not run at ff_cold and ss_cold.
- Two-tone transients of the block were run at the five corners and ff_hv_cold_rhigh, not over the grid.
- Large-signal compression, stability over a wide band and the CMRR of the pair were not checked.

DMGTR stage and auxiliary DAC
=============================

The DMGTR stage is a PMOS main differential pair on a PMOS tail with its loads to VSS, beside a
pseudo-differential NMOS auxiliary pair whose sources sit on VSS and whose drains share the outputs. The
auxiliary device driven from INP drains OUTN, like the INP main device, so its gm adds in phase with the
main pair's as in an inverter. The main pair is compressive (negative gm3). The auxiliary devices run in
weak inversion, where their transfer is expansive (positive gm3), and their third-order current cancels
the main pair's. Both pairs are AC-coupled from INP and INN by MIM capacitors inside the cell.

The main gates are biased from the stage's own output level. Two 20 kohm res_high_po resistors from OUTP
and OUTN meet at a sense node (CMS), an 8 kohm resistor takes it to VSS, and 20 kohm gate resistors carry
0.44 of the output level to the gates. The tail current does not depend on the gate level, so the output
level is set by the tail and the loads alone, and the gates follow it. The auxiliary gates sit at VAUX
through 20 kohm resistors.

Two further parts are new against the first circuit:

- A 0.3 pF MIM capacitor from each input to the in-phase output (INP to OUTP) neutralizes the Miller
  load of both pairs and part of the gate load at code 13.
- A fixed gain trim of about 330 ohm across the outputs (XRDP and XRDN, 164 ohm each to a common
  node) takes 4.6 dB off the stage gain at every code. It carries no DC, so the output level does not
  move, and it keeps the auxiliary drains out of triode at the two-tone peaks at ss_cold behind the
  balun's 16 dB.

The auxiliary DAC mirrors the 50 uA of IB into a PMOS diode and sources a binary current of 1.56 uA per
LSB into a diode-connected nfet_01v8 replica of the auxiliary device, a tenth of its width at the same L,
whose gate is VAUX. A cascode holds the replica's drain near the stage's output level, so drain-induced
barrier lowering does not move the copy ratio. Its gate comes from a copy of the output level (12.5 uA
into 32 kohm of res_high_po plus one VGS), which tracks I x R_L because both come from the constant-gm
reference and res_high_po. A NOR of the five bits drives a pull-down on VAUX, so code 0 leaves the
auxiliary pair at leakage.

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
     - drains and loads, 0.43 V DC at tt, DC-coupled into the output buffer
   * - VAUX
     - input
     - auxiliary gate bias from the auxiliary DAC, VSS at code 0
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

The operating points below are from ngspice .op at tt with the real bias block and the auxiliary code
that the trim picks at tt (7).

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Device
     - Size
     - Operating point at tt
   * - XMMP, XMMN (main pair)
     - pfet_01v8, 320/0.18 um, 64 fingers
     - 3.5 mA and 26 mS per side, gm/ID 7.5, VSD - VDSAT 0.58 V
   * - XMT0, XMT1 (tail)
     - pfet_01v8, 2 x 800/0.25 um
     - 160 units of the 10 um IB diode, 7.0 mA
   * - XMAP, XMAN (auxiliary pair)
     - nfet_01v8, 320/0.25 um, 40 fingers
     - 0.11 mA and 2.5 mS, gm/ID 22
   * - loads
     - four 5.73 x 7.6 um res_high_po per side
     - 126 ohm per side, output level 0.43 V
   * - XCMP, XCMN
     - 42 x 42 um MIM, 3.5 pF
     - ten times the main gate capacitance
   * - XCAP, XCAN
     - 50 x 50 um MIM, 5 pF
     - ten times the auxiliary gate capacitance with its Miller share
   * - XCNP, XCNN
     - 12 x 12 um MIM, 0.3 pF
     - neutralization to the in-phase output
   * - XMREP (auxdac)
     - nfet_01v8, 32/0.25 um
     - a tenth of the auxiliary device, 11 uA at code 7
   * - XMS1 to XMS13
     - nfet_01v8, 260 to 15 um at L 0.15
     - on-resistance 0.17 to 0.32 of the shunt at tt

We sized the main pair from DC sweeps of pfet_01v8. At L 0.18 it carries 9.3 uA/um at gm/ID 7.8 with
a Cgg of 1.08 fF/um and a gm/gds near 17, while L 0.15 gives the same current density but a gm/gds of
7.5, which the load would not tolerate. At 26 mS per side the gates take 0.35 pF.

The auxiliary width comes from the gm3 the main pair leaves. A DC sweep of a 360/0.18 um main pair (ideal
6.6 mA tail) gives a differential third-order coefficient that an auxiliary device cancels at a d3I/dV3 of
1.64 A/V3 at 27 C, 1.18 A/V3 at 105 C and 2.24 A/V3 at -40 C. An nfet_01v8 of 100/0.18 um peaks at
0.92 A/V3 (0.25 mA) at 27 C and 0.61 A/V3 (0.29 mA) at 105 C, so 320 um of it would peak near
1.9 A/V3 at 105 C, well above what is needed there. Near threshold L 0.25 carries the same current and
gm3 as L 0.18 at the same width within 10% (27 C sweep). At the trimmed code the devices run at 0.03 to 0.05 mA per 100 um, far
below the peak, where gm3/gm is about 400 per volt squared. That keeps the share near 9%.

We moved the auxiliary devices from L 0.18 to L 0.25. At the same width the two lengths carry the same
current near threshold, but gds/gm falls from 0.035 to 0.019. With a voltage gain near 2 per side
the drain swing otherwise modulates the auxiliary current through DIBL, which both weakens its gm3 and
couples the output common mode at the tone spacing into the differential IM3 (see the iterations).

The shunt bank keeps its structure, R/2, NMOS switch, R/2 per shunt, with two 8 um inverters from each
line. We refitted the unit lengths by simulation (steps bench at tt) after widening the larger switches
to an on-resistance of 0.17 to 0.30 of their shunts, and twice more after the final gain trim and on the
extracted core (iteration 14 and the design failures), each time with the switches scaled with their
shunts.

Main gate bias and headroom
---------------------------

The table gives the main pair's margin (VSD - VDSAT, the smaller of the two devices) at the two-tone
peaks, with the auxiliary pair at the corner's trimmed code and off, together with the tail margin and
the DC switch drive (VDD less the output level). It comes from the DMGTR fixture with two 500 and
505 MHz tones of -25 dBm, 200 ns after 50 ns of settling (ngspice transient, schematic), and from .op
with the real bias for the switch drive.

.. list-table::
   :header-rows: 1
   :widths: 16 10 16 16 14 14 14

   * - Corner
     - Code
     - Main margin, on (V)
     - Main margin, off (V)
     - Tail margin (V)
     - Auxiliary VDS at peaks (V)
     - Switch drive, DC (V)
   * - tt
     - 7
     - 0.40
     - 0.40
     - 0.37
     - 0.27
     - 1.37
   * - ss_hot
     - 9
     - 0.26
     - 0.26
     - 0.20
     - 0.32
     - 1.14
   * - ff_cold
     - 5
     - 0.52
     - 0.52
     - 0.54
     - 0.24
     - 1.60
   * - ss_cold
     - 9
     - 0.62
     - 0.62
     - 0.22
     - 0.12
     - 1.34
   * - ff_hot_lowv
     - 5
     - 0.18
     - 0.18
     - 0.20
     - 0.40
     - 1.09

The main pair stays saturated at the peaks at every corner, with the auxiliary pair on and off. The
smallest margins are at ff_hot_lowv, where the constant-gm bias runs the pair at gm/ID 5.6 and 4.8 mA per
side. The output level is then 0.53 V and the switch drive 1.09 V, 10 mV under the 1.1 V we aimed for,
and 1.08 V with the auxiliary pair off. The crossing bench's rows hold (dmgtr_drop_v 0.497 V and
switch_drive_v 1.123 V at ss_hot, 0.296 V and 1.324 V at ss_cold). The output level runs from 0.28 V
(ss_cold) to 0.53 V (ff_hot_lowv) because the bias current does, so a higher level for the auxiliary
drains at ss_cold and a lower one for the switches at ff_hot_lowv cannot both be had by R_L.

Auxiliary DAC
-------------

The DC decks (benches/dc/dmgtr.sp and auxdac.sp, ideal 50 uA sources, code 8) give the auxiliary device
current over ten times the replica's at every corner:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Quantity
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot_lowv
   * - auxiliary current (uA)
     - 127.2
     - 127.0
     - 127.0
     - 121.1
     - 127.6
   * - copy ratio
     - 1.011
     - 1.013
     - 1.003
     - 0.995
     - 1.013
   * - replica drain (V)
     - 0.400
     - 0.462
     - 0.347
     - 0.422
     - 0.358
   * - output level (V)
     - 0.425
     - 0.489
     - 0.362
     - 0.394
     - 0.395

Every copy lies within 1.3% of the scaled DAC current, against the 10% we allowed. With the whole
fixture and the real bias the ratio is 9.96 to 10.15 at the trimmed codes.

Trim tone
---------

The trim keeps its method (one-tone HD3 of every code in one ngspice run at 27 C and 1.8 V, then a short
two-tone on the best three), with a new scan tone. At 570 MHz the HD3 ranking put the best code two to
four codes below the two-tone optimum. At tt the HD3 minimum was code 6 while the two-tone peaked at
code 8, and at ss (27 C) the minimum was codes 4 to 6 while the two-tone still rose at code 12. The scan
now uses 190 MHz, whose third harmonic lies at 570 MHz. Its minimum is code 9 at tt and code 12 at ss,
which agrees with the two-tone. To hold the CPU time the scan runs three periods after one of settling at
100 ps steps. The trim takes 34 s of CPU when run alone and 22 to 23 s inside signoff sim.

Temperature and the DAC reference
---------------------------------

The fixture's optimum code at tt and 1.8 V with the temperature forced, from the trim's short two-tone
(570 and 580 MHz, 100 ns on a 10 MHz grid), is:

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - Temperature
     - Optimum code
     - IIP3 at optimum (dBm)
     - IIP3 at code 7 (dBm)
     - IIP3, auxiliary off (dBm)
     - Improvement at code 7 (dB)
   * - -40 C
     - 14
     - 11.9
     - 3.6
     - -3.9
     - 7.5
   * - 27 C
     - 8
     - 12.6
     - 11.6
     - -1.9
     - 13.5
   * - 105 C
     - 8
     - 14.8
     - 10.6
     - -0.6
     - 11.2

The constant-gm current follows the optimum from 27 to 105 C, so the hot end needs no PTAT share. The
cold end wants about 1.75 times the current that the held code gives, which a PTAT share would move
the wrong way. We therefore added no PTAT cell. The held code keeps 7.5 dB at -40 C and 11.2 dB at 105 C
at tt, and ss_cold is the weakest corner (5.9 dB).

Input capacitance, share, residual, noise and CMRR
--------------------------------------------------

The figures of this section and of the next were taken on the first fit of the stage, with an 850 ohm
gain trim and the fixture at the first balun's level (71 mV peak differential per tone). The final
stage's figures are in the chain table and the crossings table above. Input capacitance per side is
taken at 570 MHz from the current in zero-volt probes in series with each
coupling and neutralization capacitor, with the stage driven differentially from an ideal source, the
output buffer and mixer load in place, at tt, code 13 and auxiliary code 7:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Part
     - Code 13 (pF)
     - Code 0 (pF)
   * - main gates through their coupling
     - 0.36
     - 0.36
   * - main Miller
     - 0.03
     - 0
   * - auxiliary gates through their coupling
     - 0.48
     - 0.48
   * - auxiliary Miller
     - 0.13
     - 0
   * - neutralization
     - -0.27
     - 0.26
   * - bottom plates (2% of each MIM) and wires
     - 0.18
     - 0.18
   * - total
     - 0.90
     - 1.28

The neutralization capacitors take 0.27 pF off at code 13 and add 0.26 pF at code 0, where the gain and
noise matter less. The steps fit includes this.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 16 14 14 14

   * - Corner
     - Code
     - Share (%)
     - Residual gm3 (% of main)
     - R_n (ohm)
     - CMRR on (dB)
     - CMRR off (dB)
   * - tt
     - 7
     - 8.7
     - 2.8
     - 205
     - 12.5
     - 17.4
   * - ss_hot
     - 9
     - 10.4
     - 4.9
     - 295
     - 11.6
     - 16.5
   * - ff_cold
     - 5
     - 6.8
     - 5.2
     - 146
     - 13.3
     - 17.7
   * - ss_cold
     - 9
     - 10.7
     - 28.9
     - 170
     - 12.2
     - 17.7
   * - ff_hot_lowv
     - 5
     - 6.9
     - 16.7
     - 320
     - 12.0
     - 15.4

The share is the auxiliary gm over the stage's from .op. The residual is the part of the improvement
beyond the share's own 10 log(1/(1 - share)), as 10^(-cancellation/10). R_n is the stage's differential
input noise voltage squared over 4kT at 290 K, from .noise at 570 MHz with an ideal differential drive,
counting both pairs, loads, bias resistors and the output buffer with the mixer load. By the same deck
the first circuit gives 160 ohm at tt and 261 ohm at ss_hot, so R_n did not fall. A rough breakdown at tt,
taken before the 850 ohm resistor, gave the main pair, the output buffer with the mixer load, and the
loads similar shares. The chain's NF
still meets 5.5 dB at every corner. CMRR is from the ac bench (cmrr_db with the trimmed code, cmrr_off_db
with code 0).

First fit
---------

Whole chain at the five corners with the first fit, signoff sim on the schematic, one bench and corner a
run. Gain is the
lowest over 470 to 670 MHz at code 13.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - Improvement (dB)
     - Gain (dB)
     - S11 (dB)
     - NF (dB)
     - Range (dB)
     - Step error (dB)
     - Trimmed code
   * - tt
     - 15.86
     - 21.64
     - -14.7
     - 4.52
     - 26.34
     - 0.04
     - 7
   * - ss_hot
     - 13.61
     - 20.68
     - -13.2
     - 5.47
     - 25.21
     - 0.23
     - 9
   * - ff_cold
     - 13.13
     - 22.04
     - -13.3
     - 3.79
     - 26.63
     - 0.11
     - 5
   * - ss_cold
     - 5.89
     - 20.34
     - -13.6
     - 4.08
     - 26.87
     - 0.10
     - 9
   * - ff_hot_lowv
     - 8.07
     - 19.77
     - -14.6
     - 5.46
     - 23.80
     - 0.43
     - 5

At tt the power bench gives 37.1 mW at code 13 and auxiliary code 31 (the stage draws 7.2 mA at code 7 and
about 8.1 mA at code 31 by .op), the stability bench gives a lowest mu of 1.01, and the trim bench gives
11 adjacent codes of 6 dB or more. Its full two-tone scan peaks at code 7 (16.7 dB), which is the
trimmed code, and codes 5 to 12 all give 6 dB or more. The longest run, though, is 21 to 31 on a second
maximum at the top codes, so the bench's trimmed_in_window figure reads 0.

The twotone bench gives -4.31 dBm at tt (tone gain 21.47 dB, -5.19 to -3.85 dBm over the ten mismatch
samples) and -7.40 dBm at ss_hot, against the -10 dBm row. The first circuit gave -1.40 dBm at tt. The
chain now has about 4.5 dB more gain, and the output buffer's share of the third-order products grows
with it.

DMGTR improvement at the grid points, dmgtr bench on build/crossings/grid.toml:

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - Grid point
     - Trimmed code
     - IIP3 on (dBm)
     - IIP3 off (dBm)
     - Improvement (dB)
   * - ss_lv_hot_rhigh
     - 9
     - 12.07
     - -1.54
     - 13.61
   * - ss_lv_hot_rlow
     - 4
     - 7.64
     - 0.40
     - 7.25
   * - ff_hv_hot_rlow
     - 5
     - 8.49
     - 0.06
     - 8.43
   * - tt_lv_hot_rlow
     - 5
     - 10.94
     - 0.29
     - 10.65
   * - ff_hv_cold_rhigh
     - 10
     - 5.35
     - -4.55
     - 9.90

The hot points hold 7.2 dB or more. The low end of the grid is cold, as at ss_cold.

Design iterations
-----------------

Each attempt, with the bench, corner and schematic behind its figures.

1. Output level 0.46 V at tt (R_L 4 x 8.6 um units, tail 160 units). By .op with the real bias the switch
   drive was 1.06 V at ff_hot_lowv and 1.10 V at ss_hot, because the constant-gm current at ff_hot_lowv
   runs the main pair at 4.8 mA. We cut the loads to 7.6 um units (0.43 V at tt).
2. Replica diode with its drain on VAUX. Its drain sat at 0.65 V against 0.31 to 0.56 V on the
   auxiliary drains, and the auxiliary device carried 7.5 to 9.8 times the replica against 10 (.op, five
   corners). A cascode now holds the replica drain at a copy of the output level (ratio 9.96 to 10.15).
3. Auxiliary pair 240/0.18 um with 1.7 pF coupling. dmgtr bench at tt: 5.07 dB. The HD3 scan bottomed out
   5 dB under the uncancelled level at every amplitude, because the auxiliary gate kept only 0.76 of the
   input swing (its Miller load) against 0.89 for the main gate, which costs (0.76/0.89)^3 of its gm3. We
   widened the devices to 320 um and made the coupling ten times the gate capacitance with its Miller share.
4. The same at 320/0.18 um with 3.9 pF coupling. HD3 at 57 MHz now cancelled by 25 dB, but at 570 MHz the
   main pair's third-order term sat 145 to 150 degrees from the auxiliary pair's, so no code cancelled it by
   more than 6 dB. Removing the tail capacitance, the junction areas, the shunt bank or the 50 ohm drive (as
   what-ifs) moved the angle by less than 5 degrees. The input capacitance also reached 0.95 pF. We added
   the neutralization capacitors (0.79 pF at 0.2 pF).
5. The same with neutralization. dmgtr bench, tt 9.72 dB, ss_hot 4.12 dB. The trim picked code 9 at tt and
   7 at ss_hot, while the two-tone kept rising to code 12 (11.3 dBm at code 12 against 8.4 dBm at code 10,
   tt). The HD3 ranking at 1.71 GHz and the IM3 at 560 MHz differ, because the output common mode at the
   tone spacing modulates the auxiliary current through DIBL.
6. Auxiliary L 0.25 um. dmgtr bench, tt 13.21 dB (code 7), ss_hot 4.91 dB (code 6). The two-tone and HD3
   optima now met at tt but the scan still picked low at ss.
7. Scan tone 190 MHz. dmgtr bench, tt 14.83 dB (code 8), ss_hot 11.36 dB (code 11), ff_cold 16.05 dB,
   ff_hot_lowv 7.24 dB, ss_cold 4.49 dB. The first trim at 190 MHz took 46.5 s of CPU in the trim test
   (four periods after two, 75 ps). Three periods after one at 100 ps, and NMOS switches in the DAC in
   place of PMOS switches with inverters, brought it to 34 s.
8. ss_cold at 4.49 dB. The auxiliary drains fell to 0.078 V at the two-tone peaks, because the bias block
   gives 35 uA at ss_cold and the output level is 0.28 V. The short two-tone showed no code above 3.5 dB of
   improvement there (off -5.63 dBm, best -2.18 dBm at code 9). The fixed 850 ohm across the outputs cuts
   the swing by 2 dB, the drains keep 0.12 V, and the dmgtr bench gives 5.79 dB at ss_cold. The stage gain
   drop lowered the neutralization's effect, so its capacitors grew to 0.3 pF (0.90 pF at code 13).
9. Step error 0.46 dB at tt (steps bench) with the first circuit's shunt lengths, and 0.36 dB after the
   850 ohm resistor. Three refits by the gain per code brought it to 0.03 dB and 25.8 dB of range.
10. Range at the hot corners. steps bench, ss_hot 23.80 dB and ff_hot_lowv 21.59 dB, with steps down to
    1.5 dB. The switch of shunt 1 had 1.4 times the resistance of its resistors at tt, as in the first
    circuit, and NMOS on-resistance doubles from tt to ss_hot. Equal head-to-body ratios in every resistor
    (a what-if with all units near 1.15 um) changed nothing. Widening the larger switches (shunt 1 to
    160 um) gave 25.21 dB at ss_hot and 23.80 dB at ff_hot_lowv, with 0.23 and 0.43 dB of step error.
11. The stability bench's post step stopped on a missing scikit-rf in the Python on the path. It is in
    requirements.txt and was installed.

12. Fixture level. The fixture and the trim drove the stage with 71 mV peak differential per tone,
    what the first balun delivered for -25 dBm at the pin. The new balun gives about 16 dB, so they now
    apply 112 mV (56 mV per side). At that level the dmgtr bench gave 15.96 dB at tt but 2.89 dB at
    ss_cold (on -6.76 dBm, off -9.65 dBm), under the row. The off figure hardly moves with the stage
    gain, while the on figure falls as the output swing pushes the auxiliary drains toward triode.
13. Gain trim. We lowered the trim from 850 to about 330 ohm (XRDP and XRDN from 6.2 to 1.6 um units).
    dmgtr bench at ss_cold: 4.64 dB at 400 ohm, 5.02 dB at 330 ohm and 5.43 dB at 276 ohm, while the NF
    at ss_hot rose from 5.47 to 5.66 and 5.75 dB and the gain at ff_hot_lowv fell to 17.3 and 16.7 dB.
    We kept 330 ohm, the smallest trim that holds 5 dB at ss_cold.
14. Steps centred over the corners. The top steps shrink at the hot corners (1.57 dB at ff_hot_lowv and
    1.78 dB at ss_hot against 2.02 dB at tt), so the range fell to 23.8 dB at ff_hot_lowv. We refitted
    the shunts at tt to steps that rise from 2.0 dB at the bottom to 2.2 dB at the top codes, each step
    set to the middle of its spread over the five corners, and widened the switches with their shunts
    so that their share of each branch stayed the same. After two refits (steps bench, schematic) the
    range is 24.96 dB at ff_hot_lowv and 27.5 dB at tt, and the largest step error 0.32 dB (ss_cold).
15. Extracted core. On the first drawn core the chain lost 4 dB at 670 MHz at tt (15.46 dB against
    about 19.5 dB on the schematic), because the outputs carried about 2.5 pF more differential load.
    The routing was redrawn to cut the coupling between the two outputs (see the drawn core). See the
    rows missed below for what is left.

Drawn DMGTR core
================

The DMGTR core is drawn by ``layout/dmgtr.tcl``, a Magic script that places the kit's own device
generators (the ``sky130::*_draw`` procedures of the PDK) and wires them with plain rectangles and
contacts. Each distinct device is drawn once into a scratch cell, placed by its centre and then
flattened, so the result is one leaf cell ``dmgtr`` in ``build/core/dmgtr.gds`` and
``build/core/dmgtr.mag`` (``make core``). Every device size and count sits in the table at the top
of the script, and the placement is computed from it. ``make core-plot`` draws the cell into
``doc/plots/dmgtr_core.png``.

The table follows the final stage netlist ``cells/dmgtr.spice``, whose wire estimate capacitors we
removed because the extraction supplies them. We checked every device of the netlist against the
extracted netlist, one net pair at a time. All transistors
and capacitors agree exactly. The resistor units agree to the 0.01 um that the generator draws (see
Drawn lengths below).

Floorplan
---------

From bottom to top:

- The shunt bank, the gain trim and the loads fill the lower part. The 13 shunts, the trim and the
  load are packed into five rows of res_high_po units (w 5.73), widest group first, with at most
  200 um per row. The rows hold shunt 1, then shunts 2 and 6, shunts 3 and 4, shunts 5, 7 and 11
  with the trim and the load, and shunts 8, 9, 10, 12 and 13. The row that holds the load is pushed
  to the right so that the load current has the shortest way to the VSS strap, and the trim sits
  just left of the load.
- Every other bank row is flipped, so that neighbouring rows share the trunk between them. From the
  bottom the trunks are OUTN, OUTP, OUTN, OUTP, OUTN, OUTP, three per output, and no trunk faces a
  trunk of the other output. A substrate strip runs along each side of every row, between the trunk
  and the switch rail, and the switch gate lines run between the upper strip and the trunk above.
- The switch drivers form two columns on the left of the bank, shunts 1 to 7 in the inner column
  and 8 to 13 in the outer one. The outer column sits half a driver row lower, so its metal4 gate
  lines pass between those of the inner column. One metal3 gate line per shunt runs between the
  columns and the bank.
- The auxiliary pair sits just above the bank, where the OUTP and OUTN spines arrive first.
- The gate bias and sense resistors (RAP, RMP, RSP, RDIV, RSN, RMN, RAN) follow, folded into odd
  numbers of series segments of at most 10 um. The 20 um resistors are three segments of 6.67 um
  and the divider is one 8 um segment.
- The main pair in its own n-well on TAIL, then the tail mirror and the reference XMB in the VDD
  n-well, joined to the main pair by three metal3 TAIL straps. The neutralisation capacitors XCNP
  and XCNN (12 x 12 um) sit on both sides of the tail and reach the outermost spine of their side.
- The four coupling capacitors in one row at the top, auxiliary couplers (50 x 50 um) outside and
  main couplers (42 x 42 um) inside, P side on the left and N side on the right.

The gate nets run in metal3 channels on both sides of the cell (GAP and GMP left, GAN and GMN right),
so every gate line of the P side is the mirror image of the N side. VDD comes down a 3 um metal3
strap on the left to the inner driver column. The outer column has its own 3 um strap, which turns
over its top into the main one. VSS is a 4 um metal3 strap on the right of the bank with a metal2
return along the bottom to both driver columns.

Pins are labelled on metal in the top cell, in the schematic's port order.

.. list-table:: Pins of the drawn core
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Layer
     - Place
   * - VDD
     - metal3
     - top of the VDD strap, beside the tail
   * - VSS
     - metal3
     - VSS strap at the top of the bank, between the loads and the auxiliary pair
   * - INP, INN
     - metal4
     - bridges joining the top plates of CMP and CAP, CMN and CAN
   * - OUTP, OUTN
     - metal4
     - foot of the outermost spine of each side, at the bottom row of the bank
   * - VAUX
     - metal2
     - VAUX line under the bias resistors
   * - T1 to T7
     - metal1
     - input lines at the left edge of the inner driver column, facing the 2 um gap between the columns
   * - T8 to T13
     - metal1
     - input lines at the left edge of the outer driver column
   * - IB
     - metal3
     - IB strap on the right of the tail rows

DMID, the middle node of the gain trim, is internal and has no pin.

Matching
--------

- The main pair is cut into four parts per device and the auxiliary pair into two, both placed
  ABBA (ABBAABBA for the main pair) in one row with a two-finger dummy at each end. The dummies have
  gate, drain and source on the rail (TAIL or VSS), so LVS drops them.
- The tail mirror is eight parts of 40 fingers in two rows, with XMB (two fingers) in the middle of
  the upper row and VDD dummies at the row ends.
- In the bank the P and N units of every group alternate in the pattern PNNP, and every row ends in
  a dummy unit whose heads are shorted together and tied to the substrate ring. A dummy takes the
  length of its neighbour group, but at least 0.51 um.
- P units take OUTP at the head toward the OUTP trunk and SkP at the other head, N units the mirror
  image, so the two sides are mirror images across the row axis. In the first, third and fifth rows
  the OUTP trunk runs above the row, in the other two below it. The spines alternate OUTP, OUTN
  from left to right, mirror symmetric about the cell axis.
- The gain trim follows the same rule. XRDP takes OUTP on the side of the OUTP trunk and XRDN takes
  OUTN on the other side, and both DMID heads land on rails that a 1 um metal2 and metal3 strip joins
  between the two units.
- Guard rings: substrate rings around the bank with its switches, the auxiliary pair, the bias
  resistors and each driver column, substrate strips in every bank channel, and n-well tap rings
  around the main pair (tied to TAIL) and the tail (tied to VDD).

Wiring
------

Each switch is cut into parts spread along its group so that no unit is more than four units from a
switch part (``switch_span``). Shunt 1 has three parts of 16 fingers, for example. Sheet resistances
used: metal1 and metal2 0.125 ohm/sq, metal3 and metal4 0.047 ohm/sq, and per cut 4.5 ohm for via1
and 3.4 ohm for via2 and via3.

The wiring of the bank is drawn for a low output capacitance (see Output capacitance below).

- The SkP and SkN rails run in metal3, 1.5 um wide, 2.2 um beyond the unit heads instead of over
  them. Each unit reaches its own rail through a 2 um metal1 strap. The output strap of a unit of
  the other side passes under the rail with a 1.6 um neck.
- Trunks and rails drop to metal2 where they pass under a spine of the other output, 1 um either
  side of it.
- The switch buses are 0.8 um high at the two ends of the fingers, not half the finger each.
- Only the inner spine of each output runs up to the pairs, and the outermost one to its
  neutralisation capacitor. The middle spines end at the top of the bank. The pair buses reach the
  inner spine only, and the VSS bus of the auxiliary pair and the TAIL bus of the main pair lie
  between their OUTP and OUTN buses.

.. list-table:: Main wires and their estimated resistance
   :header-rows: 1
   :widths: 30 28 42

   * - Wire
     - Layer and width
     - Estimate
   * - OUTP and OUTN trunks
     - metal2 and metal3, 3 um
     - 11.4 mohm/um, 42 mohm/um in metal2 under a spine
   * - spines, three per output
     - metal4, 4 um
     - 11.8 mohm/um
   * - SkP and SkN rails
     - metal3, 1.5 um
     - 31 mohm/um, 83 mohm/um in metal2 under a spine
   * - unit to trunk
     - metal1 3 um with a 1.6 um neck, via1 and via2 arrays
     - 0.28 to 0.37 ohm per unit
   * - unit to rail
     - metal1 2 um, via1 and via2 arrays
     - about 0.13 ohm per unit
   * - load VSS rails
     - metal2 and metal3, 2.4 um, two per load group
     - 14.3 mohm/um, into the VSS strap
   * - DMID joint of the trim
     - metal2 and metal3, 1 um
     - about 0.2 ohm end to end
   * - VSS and VDD straps
     - metal3, 4 um and 3 um
     - 12 and 16 mohm/um
   * - gate lines of the pair rows
     - metal2, 1.5 um, above and below each row
     - 83 mohm/um per line
   * - gate channels
     - metal3, 2 um
     - 24 mohm/um

The spines carry the pair currents to the loads and lie in series with the drains, not with any
branch. The table below gives the wiring added to each branch per side, found by nodal analysis of
the placed rails and trunks with the switch parts and spines as sinks and the straps as fixed
resistances, on the placement printed by a probe copy of the script. Side is the larger of the P and N sides. The branch figure is both sides
together, against the budget of 1 ohm for shunts 1 to 4 and 2 ohm for the others.

.. list-table:: Wiring of each branch
   :header-rows: 1
   :widths: 14 12 18 18 18 20

   * - Shunt
     - Units
     - Side (ohm)
     - Wiring, worse side (mohm)
     - Branch wiring (ohm)
     - Before (mohm per side)
   * - 1
     - 12
     - 11.7
     - 173
     - 0.32
     - 86
   * - 2
     - 9
     - 14.2
     - 171
     - 0.34
     - 100
   * - 3
     - 7
     - 17.4
     - 272
     - 0.49
     - 130
   * - 4
     - 5
     - 21.8
     - 267
     - 0.52
     - 148 to 546
   * - 5
     - 4
     - 25.1
     - 490
     - 0.90
     - 232
   * - 6
     - 3
     - 33.5
     - 532
     - 0.99
     - 319
   * - 7 to 10
     - 2 or 3
     - 41 to 81
     - 574 to 723
     - 1.00 to 1.25
     - 148 to 546
   * - 11 to 13
     - 1
     - 112 to 189
     - 843 to 1197
     - 1.57 to 1.96
     - 148 to 546

The wiring per branch is about twice that of the previous cut, mostly the narrow rails and the
necked straps, and every branch stays inside its budget. Scaled from the step errors of the previous
cut (0.011 dB for 86 mohm on shunt 1, 0.014 dB for 232 mohm on shunt 5), the steps now move by about
0.022 dB on shunt 1, 0.029 dB on shunt 5 and 0.018 to 0.024 dB on shunts 2 to 8. The budget was
0.02 dB. Rails of 2 um take 15% off the wiring (0.28 ohm for shunt 1, 0.78 ohm for shunt 5) for
11 fF more P to N coupling. The load sees about 0.35 ohm per side in its VSS rails on top of its
straps, about 0.4% of its 124 ohm, the same at every code.

The gate paths from the coupling capacitors to the pair gates keep the first cut's layers and widths.
We did not estimate them again for the larger couplers. The first cut gave about 10 ohm from CMP to
the main pair gates and 8 ohm from CAP to the auxiliary gates, against 50 ohm for 1/gm of the main
pair.

Drawn lengths
-------------

The generator draws a res_high_po body of l - 0.16 um and rounds it to 0.01 um, and Magic extracts
the drawn length. LVS accepts this rounding, which stays under 1% for every unit of the netlist.

.. list-table:: Unit lengths that the generator rounds, and the step they move
   :header-rows: 1
   :widths: 20 20 20 40

   * - Shunt
     - Netlist (um)
     - Drawn (um)
     - Step (dB)
   * - 5
     - 0.506
     - 0.51
     - +0.0035
   * - 11
     - 0.725
     - 0.73
     - +0.004
   * - others
     - 
     - within 0.005 um
     - 0.002 or less

Shunt 6 now has 0.51 um units in the netlist, which the generator draws as they are.

Area
----

The cell is 287.3 x 267.6 um, 76,878 um2, against 287.3 x 279.7 um (80,337 um2) before. The shared
trunks save more height than the rails beyond the heads add.

Output capacitance
------------------

On the C-only extraction the outputs carried about 2.5 pF more differential load than the schematic,
and the amplifier lost 4 dB of gain at 670 MHz. With all switches off each SkP hangs on OUTP through
a few ohms, so we count a P group (OUTP and S1P to S13P) and an N group (OUTN and S1N to S13N).
We summed the extracted capacitors of ``build/extracted/dmgtr.spice`` between the groups and from each
group to VSS and to all other nets, on the first cut and on the present one.

.. list-table:: Extracted capacitance of the output groups (fF)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Sum
     - Before
     - After
     - Goal
   * - P group to N group
     - 869.0
     - 342.9
     - 150
   * - of which OUTP to OUTN
     - 196.3
     - 35.4
     -
   * - of which OUTP to SkN and OUTN to SkP
     - 393.2
     - 130.5
     -
   * - of which SkP to SkN of the same shunt
     - 279.5
     - 177.1
     -
   * - P group to VSS
     - 512.1
     - 476.3
     - 450
   * - P group to all other nets
     - 201.9
     - 226.2
     -
   * - N group to VSS
     - 498.3
     - 472.3
     - 450
   * - N group to all other nets
     - 187.7
     - 203.5
     -

The largest other net is TAIL, 72.7 fF on the P group and 71.4 fF on the N group, then the switch
gate lines D1 to D13 (up to 21 fF each) and INP or INN, 14 fF.

We measured after each change. The main steps:

.. list-table:: Steps (fF)
   :header-rows: 1
   :widths: 64 18 18

   * - Change
     - P to N
     - P to VSS
   * - first cut
     - 869
     - 512
   * - trunks in metal2 only under the other output's spines, rails in metal3 only
     - 557
     - 542
   * - switch buses at the finger ends, VSS and TAIL buses between OUTP and OUTN in the pair rows,
       pair buses to the inner spines only, middle spines end at the bank
     - 502
     - 523
   * - spines 8 to 5 um, trunks 4 to 3 um
     - 466
     - 484
   * - rails beyond the unit heads, necked straps
     - 415
     - 526
   * - every other row flipped, trunks shared by neighbouring rows
     - 369
     - 475
   * - rails in metal2 under the other output's spines
     - 347
     - 487
   * - rails 1.5 um, spines 4 um
     - 332
     - 463
   * - straps 3 um with a 1.6 um neck, load VSS rails 2.4 um (resistance)
     - 343
     - 476

We did not reach either goal.

- The SkP to SkN coupling of each shunt is now 0.95 to 1.05 fF per switch finger for every shunt,
  from shunt 1 (48 fingers, 45.4 fF) to shunt 13 (3 fingers, 3.0 fF), whatever the length of its
  rails. It is the coupling between the neighbouring source and drain stripes of the switch itself,
  local interconnect and metal1 over the whole 5 um finger, 182 fingers and 177 fF in all. That is
  more than the 150 fF goal on its own. Shortening the metal1 stripes to the bus end would cut it,
  but the local interconnect left to carry the finger current would add roughly half the
  on-resistance of the switch.
- The routing coupling left is 166 fF, OUTP to SkN and OUTN to SkP 130.5 fF and OUTP to OUTN
  35.4 fF. It comes from the rails and straps of the two sides lying side by side in every group and
  the spines crossing the rows. Placing all P units on the left half of the bank and their N units
  mirrored on the right, with the switches on the centre line, would remove most of it. It needs a
  new bank floorplan with long rails to the centre, and we have not drawn it.
- To VSS most of what is left is the area and fringe of the trunks, straps, heads and spines, and
  the stripes of the auxiliary pair, whose sources are VSS. Trunks of 2.5 um gave 455 and 451 fF at
  20% more trunk resistance, which we did not keep. TAIL on the P and N groups is the stripe coupling
  of the main pair, whose sources are TAIL.

Verification
------------

The checks ran from the tree on the project's configuration ``signoff/dmgtr.toml`` (kit sky130,
layout ``build/core/dmgtr.gds``, schematic ``cells/dmgtr.spice``) with signoff 1.6c::

    make core
    signoff extract signoff/dmgtr.toml dmgtr
    signoff run signoff/dmgtr.toml --only drc,lvs

.. list-table:: Sign-off of the drawn core on the final netlist
   :header-rows: 1
   :widths: 30 20 50

   * - Check
     - Result
     - Note
   * - LVS (Magic extraction, netgen)
     - match
     - 199 devices and 21 ports, dummies dropped, parallel parts and series bias segments merged
   * - DRC, KLayout deck and Magic full rules
     - 0 errors
     - density and antenna rules not run

``signoff extract`` matches in a few seconds and writes ``build/extracted/dmgtr.spice``. With
shunt 6 at 0.51 um in the netlist, the six P+poly.1a errors of the first cut are gone.

The planted fault ``tests/faults/core_missing_via.patch`` leaves out the via1 between each switch
gate stub and its gate line. We drew its context again from the new script. On a copy of the tree
LVS passes without it. With it applied and the core rebuilt, LVS fails with 47 nfet_01v8 in the
layout against 41 in the schematic and the switch gates split from the driver outputs. The signoff
run's faults check plants it in every run.

Trouble met
-----------

- The kit's draw procedures always draw at the origin of the edit cell. We draw each device into
  its own cell and place it with ``getcell``, then flatten.
- Multi-finger devices shorter than 0.185 um are drawn at the finger pitch of a 0.185 um gate, so
  the stripe vias missed the stripes of the 0.15 um switches. The script now uses the generator's
  pitch rule.
- Below 0.26 um the generator alternates the poly contacts between the finger ends. We ask for
  contacts at both ends and join them with poly, local interconnect and metal1 bars, which also keeps
  the gate resistance low.
- A device with its poly contacts on one end only is re-centred by the generator, which moved the
  inverter gate pads off their lines. Contacts on both ends keep the gate centre on the origin.
- The MIM generator draws a via3 and a metal4 strip along the right edge of each capacitor for the
  bottom plate. A metal4 bar between two top plates shorted INP to GAP, so the top plates are joined
  over the row instead.
- The dummy at the end of a short row was tied across the whole row to the ring and shorted the
  switches. Each dummy is now tied to its own ring side.
- The driver outputs crossed the bank gate lines in metal2. They now cross the gate channel in
  metal4.
- Poly resistor heads 0.3 um from the bias ring broke the 0.48 um rule (poly.9). The ring now clears
  the heads by 1.5 um.
- The row dummy beside shunt 6 took its 0.504 um length and broke P+poly.1a like the shunt's own
  units. Dummies are now at least 0.51 um long (``dummy_shortest``).
- With 8 um two-finger inverters a single driver column reached 47 um below the bank. The second
  column (``driver_columns``) brought it back beside the bank.
- Rails that run beyond the unit heads moved the row axis off the 0.01 um grid, and the switch gate
  bars drawn from it missed the generator's contact heads by 0.005 um (poly.2, li.3). The row axis
  is now rounded to the grid.
- The first substrate strips only ran above each row, and the taller rows left the switches more
  than 15 um from a tap (LU.2). Every row now has a strip on both sides.
- A metal3 rail piece shorter than its via2 between two spines broke met3.4, so such pieces are
  drawn in metal2 with the rest of the crossing.

Wiring resistance
-----------------

``make core-rc`` runs the steps bench at ss_hot on Magic's RC extraction of the core and on the C-only
one and compares range and step error. Both runs hold the auxiliary code at the C-only run's trim (8),
because the trim's 32 transients did not finish on the RC extraction, which holds 96,190 resistors.
ngspice's default solver then took 25 minutes of CPU for the operating point and .ac of the first code,
and KLU 10 minutes for all 14 codes with the same gain at code 0 to nine digits, so the RC run uses KLU.

Result at ss_hot (``make core-rc``, runs/core_rc.txt):

=======================  ===========  =========  ==========
figure                   C only       RC         change
=======================  ===========  =========  ==========
range                    25.20 dB     24.10 dB   -1.10 dB
step error               0.334 dB     0.544 dB   +0.210 dB
gain at code 0           -8.38 dB     -7.49 dB   +0.89 dB
gain at code 13          16.82 dB     16.61 dB   -0.21 dB
=======================  ===========  =========  ==========

Gain rises by 0.9 dB at codes 0 to 4 and by less as fewer shunts are connected, and falls by 0.21 dB at
code 13, where no shunt is connected. The largest step error moves to 11 to 12 (1.46 dB). So the shunt
branches and the load path carry far more resistance than the nodal estimate of the wiring table above,
which gave 0.03 dB. That estimate counted metal and vias only. We have not yet separated the wiring from
the resistors' heads and contacts in the RC netlist. The design review asks for less than 0.1 dB of
change, so the item core-wiring-rc stays on signoff/pending. Widening the branches, or refitting the shunt
lengths on the RC extraction, is the fix, and step_error would miss at ss_hot on the RC extraction until
then.

Extracted core in the benches
-----------------------------

Magic extracts every finger of a generated transistor as a device of its own, 849 transistors against
197 in the schematic. ``make extracted`` runs ``signoff extract`` on the core and ``codgm3/fingers.py``
merges the fingers that share gate, bulk, model and length and join the same two nets into one device
with nf fingers, adding widths, junction areas and perimeters. Every extracted capacitor is kept. The
merged netlist (74 devices) is the ``extracted`` netlist of the core in signoff/codgm3.toml and
signoff/dmgtr.toml, which checks it against the schematic. On the ac bench at tt both netlists gave the
same gain within 0.02 dB (16.87 dB), while the trim took 30 s of CPU on the merged netlist and 375 s on
Magic's.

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

The start-up bench (benches/startup.sp) runs the whole amplifier with the real balun, DMGTR stage, output
buffer and auxiliary DAC on the bias outputs, at every corner of the sign-off run, ss_cold included (see
the chain table).


Trim
====

``codgm3/trim.py`` runs the DMGTR fixture (stage, obuf, bias, auxdac and the mixer load, driven through
50 ohm per side at what the balun delivers for -25 dBm at the pin, 112 mV peak differential per tone) in
one ngspice run. It includes the corner's header, then forces ``.param MC_MM_SWITCH=0``, ``.temp 27`` and
``.param vdd=1.8`` and runs each analysis with ``option temp=27``. It steps the code with alterparam and
takes HD3 of one 190 MHz tone at the two-tone envelope's peak over three periods after one period of
settling for every one of the 32 codes, then confirms the three lowest by a two-tone at 570 and 580 MHz
over 100 ns on a 10 MHz grid. The scan tone is a third of 570 MHz, so its third harmonic lies in the
band. A 570 MHz tone ranked the codes by a product at 1.71 GHz and picked two to four codes below the
two-tone optimum. The fixture holds the gain lines low with a bench source, because the decoder is static
there and its cells would triple the trim's CPU time.

The trim took 22 to 31 s of CPU inside signoff on the schematic and on the merged extraction of the drawn
core. On the extraction as Magic writes it, with every finger a transistor of its own, it took 375 s,
which is why the benches simulate the merged netlist (see the drawn core).

``tests/test_trim.py`` runs the trim under two mismatch seeds with a 105 C, 1.62 V header and checks
that both give the same code and the same HD3 of every code, that the scan log shows 27 C only, that
the HD3 spans more than 10 dB over the codes (DR1, DR2), and that it stays under 40 s of CPU (DR11).

Cascade model
=============

``codgm3/model.py`` predicts IIP3 and NF at every gain code, every auxiliary code and any temperature
between its fills, from block simulations that ``benches/model.py`` runs at the corner it is asked for.
Each block is characterised in a fixture that loads it with its real next stage:

- The balun is measured inside the whole amplifier on its board, because its real load is the DMGTR
  stage with the buffer and the mixer behind it. The same transient (two tones of -25 dBm, 100 ns of
  settling and a 200 ns window on a 5 MHz grid, which holds every product of a 5 MHz pair) gives the
  chain's own IIP3 at its output, the transistor figure that the model is compared with. Its .ac gives
  the input impedance at RFIN, which the model holds as a scikit-rf one-port to refer intercepts in
  volts to available power, and its .noise at the balun outputs gives the balun's noise factor.
- The DMGTR stage is measured in the trim's fixture (112 mV peak differential per tone through 50 ohm
  per side, buffer and mixer load) at the trimmed auxiliary code and at code 0. The fixture's gain lines
  follow ``gcode``, so the same run gives the load table (.ac at every gain code) and the stage's and
  buffer's noise from .noise with noiseless drive resistors.
- The buffer is driven by tone currents into the stage's outputs while the stage's inputs rest, so it
  sees the stage's own bias and output impedance. These currents and the common-mode tone below are
  added in the bench's own copy of the fixture (``model_fixture.spice`` in its run folder). The run checks that its input swing is within a
  factor of two of the stage's in the two-tone run.
- A one-tone scan of the stage over the 32 auxiliary codes at the corner's own temperature and supply
  gives the shape of a3/a1 over the codes, signed against code 0.

The two-tone fit is ``measure.block_fit``, which reuses ``measure.two_tone`` with the input level taken
as the geometric mean of the two input tones, and adds the signed ratio a3/a1 from the phasors. Its tests
in ``tests/test_measure.py`` cover a known cubic, a doubled coefficient, unequal tones in both orders, a
sign kept through a delay, a missing input tone and a third tone on an IM3 bin.

Common-mode beat
----------------

The first cut of the model held three cubics added in phase and came out 3.8 dB better than the
transistors at tt (1.24 against -2.58 dBm). Inside the chain the stage's own IIP3, referred to its
input, was 1.64 V against 5.72 V in its fixture. The balun's single-ended input puts the beat of the
tone pair on the common mode of its outputs (11.2 mV at 5 MHz at tt, against 124 mV per tone
differential), and the pseudo-differential auxiliary pair turns v_cm x v_d into differential products at
f1 - (f2 - f1), which is the IM3 bin. The fixture's drive is purely differential and hid this. Adding the
same 11.2 mV at 5 MHz to the fixture's common mode took the stage from 5.72 V to 1.08 V, and the beat's
second harmonics (6.3 mV near 1 GHz) moved it by less than 2 dB. The buffer's pseudo-differential
followers do the same with the common mode at the stage's outputs.

The model therefore carries, besides each block's cubic, the common mode at the beat that the balun and
the stage put out (over X2 X1* at their inputs), the stage's common-mode gain at the beat, and the
common-mode to differential mixing c/a1 of the stage and the buffer, each measured in its fixture with a
differential tone and a 10 mV common-mode tone at 5 MHz (``measure.cross_fit``). Every term is the
block's IM3 over its tone at the output, per X1 X2* at RFIN, so the terms add as 1/IIP3 referred to the
input:

    S = 3/4 rho_balun + 3/4 rho_dmgtr g1 g2* + 3/4 rho_obuf (g1 G1)(g2 G2)*
        + k_dmgtr/2 b_balun* + k_obuf/2 (t_dmgtr b_balun + b_dmgtr g2 g1*)*,  A_IIP3 = 1/sqrt(|S|).

With every term in phase this came out 2.47 dB worse than the transistors at tt. Keeping the phases
measured in the fixtures gives the model's figure, and the in-phase sum is printed beside it as a bound.
At tt the stage's mixing term makes half of |S| and the buffer's a fifth, and the two nearly oppose.
This is the path to a better IIP3: a common-mode rejection ahead of the auxiliary pair at the beat
frequency, or a balun with less second-order common mode.

Assumptions
-----------

- The stage's own cubic does not depend on the gain code, because its loads and shunts are linear
  resistors and its switches are fully on or off. Only the buffer's term follows the stage gain.
- The stage's gain at the trimmed auxiliary code holds for every auxiliary code (the auxiliary share is
  about 15% of the stage's gm).
- The auxiliary code changes the stage's a3/a1 as the one-tone scan does, and the two-tone fits at code
  0 and at the trimmed code fix the scale and the offset. Its common-mode terms grow linearly with the
  code, as the auxiliary current does.
- Noise adds by Friis in input-referred noise voltages. The stage's noise is taken with a 50 ohm per side
  source rather than the balun's output impedance.
- Any temperature between fills is a polynomial through them (quadratic for -40, 27 and 105 C).

Agreement
---------

Model bench at each corner in the sign-off run of commit 2f4f353 (extracted core for the DMGTR stage,
other blocks schematic), with the NF of the noise bench of the same run:

=============  ==========  ==========  ===========  ==========  =========  ==========  =========
corner         aux code    model       transistors  error       bound      model NF    noise NF
=============  ==========  ==========  ===========  ==========  =========  ==========  =========
tt             6           -1.48 dBm   -2.58 dBm    1.10 dB     -4.58 dBm  4.94 dB     5.02 dB
ss_hot         8           -2.73 dBm   -3.25 dBm    0.52 dB     -5.26 dBm  6.08 dB     6.18 dB
ff_cold        4           -1.61 dBm   -2.69 dBm    1.09 dB     -4.05 dBm  4.10 dB     4.16 dB
ss_cold        8           -7.11 dBm   -7.88 dBm    0.77 dB     -8.79 dBm  4.60 dB     4.69 dB
ff_hot_lowv    4           0.10 dBm    -0.50 dBm    0.59 dB     -1.62 dBm  6.07 dB     6.14 dB
=============  ==========  ==========  ===========  ==========  =========  ==========  =========

The model is 0.5 to 1.1 dB optimistic at every corner. The lowest IIP3 over the gain codes is at code 13
at every corner, because the buffer's share falls with the stage gain. ``make model`` fills the model at
tt at -40, 27 and 105 C (errors 1.14, 1.10 and 0.67 dB) and writes the curves of the datasheet. The
bench takes about 4 minutes of CPU a corner: trim 30 s, stage fixture 115 s, buffer 45 s, scan 11 s and
chain 40 s.

The tests of the model (``tests/test_model.py``) check a block alone against its intercept, the
referral through the balun's gain, 3 dB for two equal terms in phase, cancellation of opposite terms
against the bound, the beat term against an equal cubic, the buffer's 1 dB at one gain code lower, the
worst pair in both orders, the scan interpolation, Friis on a known stage, quadratic temperature
interpolation, and refusal of missing, short or garbled fills and of codes or temperatures out of range.

Planted circuit fault
---------------------

The planted fault ``obuf_body_to_supply`` ties the followers' n-wells to VDD. In a model and twotone run
at tt (signoff sim on a patched copy) the buffer's gain fell from 0.904 to 0.821, its intercept rose from 4.27
to 5.38 V, the model's IIP3 moved from -1.48 to -1.08 dBm (still within 1.25 dB of the transistors), and
the tone gain fell from 16.57 to 15.47 dB, so the row function_typ fails, as it did in the sign-off run's
faults check. A first candidate, the
follower current sources drawn a tenth of their width, moved the model's IIP3 by 3.1 dB, but the model
followed the transistors within 0.05 dB and no row failed, because the boost sources carry most of the
followers' current. At a hundredth of the width the fingers fall below the kit's smallest width and
ngspice stops, which is no test.

With the matched bias distribution the fault is aimed at gain_max, the ac bench's gain at every corner,
which it takes to 15.80 dB at ss_cold and 15.46 dB at ff_hot_lowv (ac bench on a patched copy of commit
1c5ddd5 with XMDMG at 266/10, five
corners). The ac bench takes about a minute a corner, where the twotone bench behind function took about
3.5 minutes, and the fault reruns its row at every corner one after the other.


Control registers and flow
==========================

codgm3_ctrl (``rtl/codgm3_ctrl.sv``) holds the gain and auxiliary codes in registers that load together
on the rising edge of LOAD. LOAD passes a two-flop synchroniser and an edge detector on the 50 MHz clock.
The asynchronous active-low reset passes a reset synchroniser, asserts at once and releases on the second
clock edge, and sets both codes to 0. The synchroniser stages reset high, so a strobe held high through
reset loads nothing until it has been low. ``rtl/codgm3_logic.sv`` puts the gain decoder behind the
registers as one block for the bench and the flow. Yosys maps the registers to 24 sky130_fd_sc_hd cells
(``make ctrl``), which ``codgm3/gdec_netlist.py`` writes as a transistor subcircuit.

Timing of the interface, with T = 20 ns and an aperture of 0.5 ns either side of a clock edge:

==========================================================  =======================
quantity                                                     value
==========================================================  =======================
LOAD high, at least                                          25 ns
LOAD low, at least                                           25 ns
codes valid before LOAD rises                                0 ns
codes held after LOAD rises, at least                        65 ns
LOAD rise to LOAD rise, at least                             65 ns
first LOAD rise after RST_N rises, at least                  65 ns
LOAD rise to new code at the pins                            39.5 to 62 ns
==========================================================  =======================

The first stage takes LOAD on the first clock edge after it rises, or one edge later inside the aperture,
and two more edges load the registers, so the load falls 2T - 0.5 ns to 3T + 0.5 ns after the strobe.
The codes are not synchronised and must hold past that edge.

The self-checking bench (``benches/logic/codgm3_logic_tb.sv``) runs a reference model that follows every
way the synchronisers can resolve, and checks T and A after every clock edge: every gain code, walking
auxiliary codes, 3000 fixed-seed random strobes with random widths and gaps, strobes within 2 ns of a
clock edge, codes changed while LOAD is low and while it stays high, a strobe held through reset, and
codes scrambled exactly 65 ns after every strobe. The reset test (``benches/logic/reset_tb.sv``) counts
every unknown output bit from 5 ns after RST_N first falls, with the clock stopped and the inputs
unknown during reset. Both run on the RTL and on the synthesised cells. The planted faults
``ctrl_level_strobe`` (the registers take the strobe as a level) and ``ctrl_aux_no_reset`` (the
auxiliary register out of the reset) gave 36,600 failures and 9,075 unknown outputs in runs on patched
copies, and the same counts in the sign-off run's faults check.

``benches/flow.py`` takes codgm3_logic through the stock ORFS sky130hd flow (``flow/config.mk``) with
CORNERS = slow fast on ss_n40C_1v60 and ff_n40C_1v95, which set setup and hold here (the 100 C libraries
gave 0.33 ns more setup slack and 0.01 ns more hold slack in a separate OpenSTA run), a 5% derate in the
SDC, a 0.1 ns hold margin and OR_SEED 17. LOAD and RST_N reach only their synchronisers and the codes are
taken two edges after the strobe, so each has a 20 or 40 ns maximum delay and no hold check. In the sign-off
run of commit 2f4f353 it routed with no DRC or antenna violation, and the worst slacks were 14.14 ns
setup at the slow corner and 0.10 ns hold at the fast one (a removal check from the reset synchroniser). A
standalone OpenSTA run on the routed netlist and its SPEF gave the same setup slack and 8 ps more hold
slack. The flow takes about 70 s of CPU.

Control path on transistors
---------------------------

``benches/ctrlpath.py`` drives codgm3_ctrl's cells from 50 MHz clock, reset, strobe and code sources
with 0.5 ns edges through 200 ohm, in front of the whole amplifier with a 570 MHz tone of -25 dBm. A
strobe loads gain code 12 and a second one code 13. Each strobe rises 2 ns after a clock edge, the
longest latency. The auxiliary inputs stay at code 0, because VAUX still moved 780 ns after a step to
code 6, while an ac run put the 12-to-13 step within 0.01 dB of its value at code 6. In the sign-off run at tt the output
amplitude stepped by 2.10 dB (101.2 to 128.9 mV) and settled within 0.2 dB 59.7 ns after the strobe, of
which 58.3 ns is the synchroniser and 1.4 ns the analog settling (``doc/plots/ctrl_step.png``). The
envelope measurement is ``codgm3/envelope.py`` with its tests in ``tests/test_envelope.py``.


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
- The first cascade model was 3.8 dB better than the transistors at tt, because the stage's fixture
  drives purely differential tones and missed the balun's beat on the common mode, which the auxiliary
  pair mixes onto the IM3 bins. With the beat added and every term in phase it was 2.47 dB worse, and
  with the phases kept it agrees within 1.1 dB at every corner (see the cascade model).
- The model's common-mode tone and buffer drive first sat in the shared DMGTR fixture at zero amplitude.
  Seven idle sine sources slowed the trim's scan by 15% (26.7 against 23.2 s of CPU at tt), and the
  trim test's 40 s bound failed in CI at 43.9 s. The model bench now writes its own copy of the fixture
  with those sources, and the trim runs on the fixture without them.
- The nodal estimate of the drawn wiring put the step shift from its resistance at 0.03 dB, but the steps
  bench on Magic's RC extraction at ss_hot moved the range by 1.10 dB and the step error from 0.334 to
  0.544 dB (see wiring resistance). Not fixed yet: it stays on signoff/pending as core-wiring-rc.
- A copy of a model run's deck outside signoff stopped on the merged tail (one device of 1600 um),
  because the kit's model bins need ``set ngbehavior=hsa``, which signoff writes into each run folder's
  .spiceinit. Decks run by hand need the same line.
- The first drawn core lost 4 dB of chain gain at 670 MHz on its C-only extraction (15.46 dB against
  about 19.5 dB on the schematic at tt). Its bank alternated P and N units with the OUTP and OUTN
  trunks side by side and 8 um metal4 spines crossing every row, so the two outputs coupled by 869 fF,
  which a differential signal sees twice. Shared trunks, crossings dropped to metal2 under the other
  output's spines, rails beyond the unit heads and 4 um spines cut it to 343 fF, and the chain gain at
  tt came back to 16.9 dB. Most of what is left is the source-to-drain stripe coupling inside the
  switches (177 fF).
- Magic extracts every finger of a generated transistor as a device of its own (832 in the core
  against 197 in the schematic). The trim took 375 s of CPU on that netlist against 22 s on the
  schematic, and a sign-off run would not fit CI. ``codgm3/fingers.py`` merges parallel fingers into
  one device each (74 devices) and keeps every extracted capacitor, and the benches simulate that
  netlist through the ``extracted`` key. The ac bench at tt gave 16.87 dB on both netlists.
- With ``extracted`` set, ``signoff extract`` checks the given netlist rather than writing Magic's, so
  ``make extracted`` calls it on a copy of signoff/dmgtr.toml without that key.
- Shunt 6 at 0.504 um units broke Magic's P+poly.1a rule (0.34 um body against 0.35 um). The netlist
  now has 0.51 um units for shunts 5 and 6.
- On the extracted core the top gain steps shrink at every corner (12 to 13 was 1.44 dB at ss_hot),
  because the output pole at 570 MHz weighs most at the highest load resistance. The step error at
  ss_hot read 0.56 dB. We refitted the shunts on the extracted core's tt steps, with each step set to
  the middle of its spread over the five extracted corners, and the largest step error fell to
  0.35 dB.

Revision after the drawn core
=============================

The drawn core met every row but gain_max and function at ss_cold, ss_hot and ff_hot_lowv (14.85 dB at
worst) and nf at ss_hot and ff_hot_lowv (6.18 dB at worst). The revision keeps every device of the stage
and takes the gain back from the capacitance of the drawn core and from the balun's second output.

Where the gain went
-------------------

``make caps`` (``codgm3/capacitance.py``) runs the whole chain at code 13 once with the schematic core and
once with the merged C-only extraction, with zero-volt probes between the balun and the core, and sums the
extracted capacitors of the core by part. Before the revision, at ss_cold and auxiliary code 8
(runs/capacitance_ss_cold.txt of commit 760d22f, first balun):

.. list-table:: Chain at ss_cold, code 13, before the revision (make caps)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at 470 / 670 MHz
     - schematic core
     - extracted core
     - lost
   * - chain gain (dB)
     - 20.15 / 18.16
     - 18.13 / 14.85
     - 2.02 / 3.31
   * - balun gain, RFIN to its outputs (dB)
     - 16.97 / 15.59
     - 16.31 / 14.42
     - 0.66 / 1.17
   * - DMGTR stage gain (dB)
     - 3.83 / 3.50
     - 2.47 / 1.35
     - 1.36 / 2.15
   * - DMGTR input on each balun output (pF)
     - 0.80 / 0.83
     - 1.15 / 1.21
     -

So two thirds of the band-edge loss is at the DMGTR output and one third on the balun outputs. On the
redrawn core of attempt 1, deleting every extracted capacitor of the output groups (OUTP, OUTN and the
shunt nodes) from the netlist gives the stage 3.33 dB at 670 MHz, near the schematic's 3.50 dB, and
deleting those of the gate nets takes the input to 0.95 pF.

Cheaper knobs were tried first, as what-ifs on the same deck (ss_cold, 670 MHz, extracted core):

- A longer gain trim (XRDP and XRDN from 1.6 to 2.0 and 2.6 um, about 330 to 520 ohm) gives 0.25 and
  0.55 dB, because the higher resistance sees the same output capacitance. It also costs the auxiliary
  drains their headroom at ss_cold (D1), so the trim stays.
- Larger neutralisation capacitors (16 and 20 um against 12 um) lower the chain gain by about 0.15 and 0.45 dB,
  and none at all raises it by 0.05 dB. At a stage gain of 1.2 at 670 MHz the negative capacitance they
  present is small and their load on the outputs outweighs it. They stay at 12 um for the phase of the
  cancellation (DMGTR iteration 4).
- A lower balun output resistance cannot keep the balun gain, because the CG transconductance is set by
  the match.

Attempt 1: the input and output side of the drawn core
------------------------------------------------------

The layout script changed in four steps, each measured with the chain at ss_cold, code 13, auxiliary
code 8, on the rebuilt extraction:

.. list-table:: Layout steps (chain .ac at ss_cold, first balun)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change
     - chain 470 / 570 / 670 MHz (dB)
     - stage 470 / 570 / 670 MHz (dB)
     - input P / N at 670 MHz (pF)
   * - drawn core before the revision
     - 18.13 / 16.53 / 14.85
     - 2.47 / 1.93 / 1.35
     - 1.211 / 1.240
   * - drain and source metal of every transistor only at the finger end of its bus
     - 18.39 / 16.89 / 15.29
     - 2.70 / 2.23 / 1.73
     - 1.188 / 1.218
   * - gate channels inside the outer spines, auxiliary channels straight up into their coupling plates
     - 18.51 / 17.02 / 15.43
     - 2.74 / 2.27 / 1.77
     - 1.158 / 1.183
   * - one gate line per pair row side, each beside the output in phase with it
     - 18.69 / 17.22 / 15.65
     - 2.80 / 2.34 / 1.83
     - 1.111 / 1.128
   * - unit straps 1.5 um with a 0.5 um neck
     - 18.74 / 17.30 / 15.74
     - 2.85 / 2.40 / 1.91
     - 1.107 / 1.124
   * - shunt switches back to full-length drain and source metal (kept)
     - 18.55 / 17.03 / 15.41
     - 2.68 / 2.17 / 1.62
     - 1.121 / 1.140

Short stripe metal on the shunt switches halves the coupling between the two sides of each switch (194
to 92 fF) and is worth 0.3 dB, but it leaves local interconnect along most of each finger. On the RC
extraction at ss_hot the range then moved by 1.60 dB instead of 1.1 dB (``python3 -m codgm3.wiring`` on
a copy of that commit), so the switches keep their metal and only the pair drains end theirs at the bus.
Narrower trunks, spines, gate lines and channels and a wider bank each gave 0.05 dB or less and were
left out. The cell is now 265.6 x 264.0 um (70,120 um2, from 76,351 um2). The two pair rows are drawn by
one procedure, ``pair_row``, and the shunt branches and their drivers by loops over the table of sizes.

The bank keeps its rows of interleaved P and N units. The remaining output capacitance (below) is spread
over six trunks, ten rails and 59 unit heads per side, and a bank with the P units on one half and the N
units mirrored on the other, switches on the centre line, is the one change left that removes most of it.
We have not drawn it.

Attempt 2: the balun's second output
------------------------------------

``.noise`` at ss_hot, 670 MHz, code 13, split by device and referred to the noise factor (F - 1), before
and after this attempt (scratch decks on the drawn core before the revision):

.. list-table:: Noise factor contributions at 670 MHz, code 13
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Contributor
     - ss_hot before
     - ss_hot after
     - ff_hot_lowv before
     - ff_hot_lowv after
   * - CS device XMCS
     - 0.994
     - 1.203
     - 0.926
     - 1.005
   * - OUTP load (292 ohm)
     - 0.244
     - 0.178
     - 0.302
     - 0.271
   * - RFIN sink
     - 0.166
     - 0.166
     - 0.219
     - 0.219
   * - OUTN load
     - 0.092
     - 0.112
     - 0.102
     - 0.111
   * - CG device, uncancelled part
     - 0.087
     - 0.011
     - 0.034
     - 0.024
   * - CS cascode and balun bias
     - 0.018
     - 0.023
     - 0.031
     - 0.034
   * - DMGTR stage, buffer, mixer load
     - 0.80, 0.71, 0.05
     - 0.54, 0.47, 0.03
     - 0.72, 0.73, 0.04
     - 0.62, 0.62, 0.04
   * - NF
     - 6.18 dB
     - 5.72 dB
     - 6.14 dB
     - 5.96 dB

XMCS dominates. Its excess noise factor is about 1.7 at L 0.15 at ss_hot and grows with L (1.9 at 0.18,
2.2 at 0.25). Twice its width at the same current raised the NF to 6.36 dB and S11 to -12.0 dB, because
its gate loads RFIN through the coupling divider. So the CS stage took the balun's 1 mA of allowance:
XMCS 552 um (69 units of XMB2, 8.0 mA at tt), XMCC 828 um, the OUTN load 61 ohm (7 units of 6.2 um) for
equal gain, and XCC 48 um for the same divider with the wider gate.

The phase trim XCP had kept the OUTN pole at the OUTP pole. With R_P/R_N = 4.46 and each output's own
capacitance (OUTP 0.150 pF, OUTN 0.594 pF without XCP, at ss_cold, 670 MHz) equal poles need
XCP = 4.46 (0.150 pF + C_P) - 0.594 pF - C_N, where C_P and C_N are the DMGTR input on each output, about
3.46 C_in + 0.08 pF for equal inputs: 3.9 pF on the drawn core before the revision and 2.8 pF with
0.3 pF less input. Equal poles cost about 2 dB of gain and 0.6 dB of NF at 670 MHz against a small XCP,
and the NF at the hot corners stays flat for XCP from 0.15 to 1.3 pF, so XCP is now 0.3 pF (12 x 12 um).
The phase error between the balun outputs is then about 25 degree at 670 MHz, and its common-mode part
meets a stage whose CMRR is about 9 dB. On the old core the worst IIP3 at ss_cold fell from -7.86 to
-8.48 dBm with this attempt, mostly because the gain at 500 MHz rose by 1 dB. We have not separated the
two causes.

Result
------

With both attempts the rows gain_max, function and nf are met at the five corners of the sign-off run
(chain table at the top of these notes) and at every grid point (Crossings). At ss_cold, code 13, the
chain now gives 19.45, 18.28 and 17.00 dB at 470, 570 and 670 MHz (make caps, runs/capacitance_ss_cold.txt),
against 18.13, 16.53 and 14.85 dB before. The balun gives 16.30 dB at 670 MHz against 14.42 dB, and the
stage 1.62 dB against 1.35 dB. The worst IIP3 fell to -9.04 dBm at ss_cold and -9.22 dBm over the grid,
because the gain at 500 MHz rose by about 1.5 dB, so the IIP3 row now has less than 1 dB of margin at the
cold, high-resistor, low-supply points.

Capacitance by part
-------------------

From ``make caps`` at ss_cold before (commit 760d22f, first balun) and after the revision
(runs/capacitance_ss_cold.txt). The input figures are .ac probes, the others sums of the extracted
capacitors of build/extracted/dmgtr.spice. A capacitor between the P and N sides counts half on each.

.. list-table:: Capacitance of the drawn core, P side (N side within a few percent)
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - before
     - after
   * - DMGTR input on the balun output at 670 MHz, schematic core (devices)
     - 0.830 pF
     - 0.748 pF
   * - DMGTR input on the balun output at 670 MHz, extracted core
     - 1.211 pF
     - 1.030 pF
   * - gate nets GMP and GAP to VSS, coupling plates included
     - 182.2 fF
     - 137.5 fF
   * - of which coupling plates (Magic's metal3 field capacitance, estimate)
     - 67.8 fF
     - 67.8 fF
   * - gate nets to other nets (tail, outputs, the other side)
     - 103.6 fF
     - 69.2 fF
   * - INP to VSS and to other nets
     - 26.2 fF
     - 26.9 fF
   * - output group P (OUTP and S1P to S13P) to VSS
     - 485.2 fF
     - 456.0 fF
   * - output group P to the N group, half
     - 185.2 fF
     - 171.2 fF
   * - output group P to other nets (TAIL, switch gates, gate nets)
     - 229.9 fF
     - 192.2 fF

The input on the schematic core falls from 0.83 to 0.75 pF without any change to the stage, because the
neutralisation capacitors see the balun's new output phases. The coupling between the two sides of each
shunt switch (194 fF in all) is set by the finger count and stays.

Budgets of the revision
-----------------------

Against the budgets of the revision after the drawn core, from the grid run on the extracted core (see
Crossings):

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Budget
     - Figure
     - Status
   * - chain gain at code 13, lowest over the band, 16.8 dB at every grid point
     - 16.54 dB at worst (ff_lv_hot_rlow)
     - missed at three low-passive, 1.62 V points
   * - flatness at code 13, at most 2 dB at every grid point
     - 1.39 to 2.55 dB
     - missed at every high-passive point
   * - NF at most 5.5 dB at every grid point
     - 5.82 dB at worst (ff_lv_hot_rlow)
     - missed at seven hot points
   * - at most 0.9 pF on each balun output from the DMGTR input with its wiring
     - 1.03 and 1.19 pF at 670 MHz at ss_cold (P and N)
     - missed
   * - range and step error on the RC extraction within 0.1 dB of the C-only figures
     - -1.12 and +0.22 dB at ss_hot
     - missed, core-wiring-rc on signoff/pending
   * - IIP3, improvement and power as before
     - -9.22 dBm, 5.29 dB at worst; power in the sign-off run
     - met

The P and N inputs differ because the neutralisation capacitors see the two balun outputs at different
phases now that XCP no longer equalises their poles. The remaining gain and flatness sit in the output
capacitance of the bank (what-if on the redrawn core: without any extracted output capacitor the stage
gives 3.33 dB at 670 MHz at ss_cold against 1.62 dB) and in the input plates and gate wiring.

Wiring resistance
-----------------

``make core-rc`` runs the steps bench on Magic's RC extraction of the core and on the C-only one, with
the auxiliary code held at the C-only run's trim, and ``python3 -m codgm3.wiring --corner ff_hot_lowv``
does the same at the fast, hot, low-supply corner. On the redrawn core (commit 86b178c for ss_hot,
ce6c48f for ff_hot_lowv, first balun, runs/core_rc.txt and runs/core_rc_ff_hot_lowv.txt):

.. list-table:: Steps on the RC extraction against the C-only one
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - range C only / RC (dB)
     - change (dB)
     - step error C only / RC (dB)
     - change (dB)
   * - ss_hot, before the revision
     - 25.20 / 24.10
     - -1.10
     - 0.334 / 0.544
     - +0.21
   * - ss_hot
     - 25.45 / 24.34
     - -1.12
     - 0.282 / 0.501
     - +0.22
   * - ff_hot_lowv
     - 24.93 / 23.66
     - -1.27
     - 0.322 / 0.557
     - +0.24

The design review asks for 0.1 dB, so core-wiring-rc stays on signoff/pending. On the RC extraction
step_error would miss at both corners and gain_range at ff_hot_lowv. The attempts of this revision made
it no better: narrower unit straps changed nothing, and shorter stripe metal on the switches made it
worse (-1.60 dB at ss_hot).

We solved the resistor network of the RC netlist at ff_hot_lowv for the resistance from the OUTP pin to
each group of units with their terminals joined (``scipy.sparse``, scratch script, not in the project):
1.2 ohm to the twelve units of shunt 1, 1.3 ohm to the nine of shunt 2, 6.5 ohm to the single unit of
shunt 13, 4.1 ohm to the four loads and 7.1 ohm to the gain trim. Against shunt 1's 5 ohm or so per side
the first is a quarter, which matches the 0.9 dB that code 0 gains. Two things are not yet separated:

- The OUTP pin sits at the foot of the outer spine, and the pair current reaches the bank through other
  spines. Resistance between the pair drains and the bank is in series with a current source and does
  not matter, while resistance between the bank and the buffer's tap does, so the pin's place is part of
  the answer.
- The kit's res_high_po model already carries its head resistance (345.8 ohm um over the width, about
  59 ohm for a 5.73 um unit). How much of the 6.5 ohm to a single unit is its own head poly and contacts,
  counted again by the extraction, we have not measured.

The next steps are the pins at the middle of the bank's trunks, wider trunks to the low shunts, and then
a refit of the low shunts on the RC extraction if a real wiring resistance is left.

Third attempt (commit bc3a9d4). The bank trunks went from 3 to 4 um and the switch buses from 0.8 to
1.2 um high. Each was priced with the ac bench on the C-only extraction (auxiliary code 9 at ss_cold and
4 at ff_hot_lowv):

.. list-table:: Wiring steps of the third attempt, ac bench, C-only extraction
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - ss_cold gain / flatness (dB)
     - ff_hot_lowv gain / flatness (dB)
   * - before (commit 57df9d1)
     - 17.108 / 2.453
     - 16.539 / 1.546
   * - switch buses 1.2 um, alone
     - 17.082 / 2.464
     - 16.522 / 1.554
   * - trunks 4 um, alone
     - 17.072 / 2.469
     - 16.517 / 1.557
   * - both (reverted)
     - 17.046 / 2.480
     - 16.500 / 1.565
   * - unit straps 3 um without the neck (not kept)
     - 16.988 / 2.504
     - 16.464 / 1.582
   * - trunks 5 um (not kept)
     - 17.037 / 2.484
     - 16.495 / 1.567

Steps on the RC extraction of commit bc3a9d4 (runs/core_rc.txt and runs/core_rc_ff_hot_lowv.txt), against
the runs recorded before this attempt:

.. list-table:: Steps on the RC extraction, third attempt
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - range C only / RC (dB)
     - change (dB)
     - step error C only / RC (dB)
     - change (dB)
   * - ss_hot, before
     - 25.45 / 24.34
     - -1.12
     - 0.282 / 0.501
     - +0.22
   * - ss_hot
     - 25.45 / 24.37
     - -1.08
     - 0.282 / 0.494
     - +0.21
   * - ff_hot_lowv, before
     - 24.93 / 23.66
     - -1.27
     - 0.322 / 0.557
     - +0.24
   * - ff_hot_lowv
     - 24.89 / 23.65
     - -1.23
     - 0.329 / 0.558
     - +0.23

The change is 0.03 to 0.04 dB smaller. At ff_hot_lowv the RC range itself did not move (23.65 against
23.66 dB), and the change is smaller only because the C-only range fell by 0.05 dB with the added
capacitance. For 0.04 to 0.06 dB of gain at the two corners shortest of it, that is not worth keeping
ahead of the attenuator's bypass, so the trunks and buses went back to 3 and 0.8 um (commit ed1b4a9). The largest RC step error stays at codes 11 to 12 (1.51 dB at ss_hot), where shunt 12
is a single unit with a 15 um switch.

To see where the change comes from we estimated the steps at DC on the RC netlist (scratch script, not in
the project): a differential current into the pair drains, each unit at its model value, each switch
finger at a fixed on-resistance, and the extracted resistors kept or shorted. Before this attempt it moves
the range by -0.93 dB against the bench's -1.12 dB, and it gives the same 4.3 to 8.6 ohm from the OUTP pin
to the units. Zeroing one kind of resistance in a copy of Magic's tech file took off 0.45 dB for the licon
contacts of the switches' sources and drains (185 ohm a cut in Magic's tech), 0.16 dB for their n+
diffusion, 0.14 dB for local interconnect and 0.18 dB for metal1 to metal4 with mcon and vias together.
Most of the change is therefore in the switches' own contacts, which the C-only netlist leaves to the nfet
model, and not in the wiring. The local interconnect is mostly the unit heads, which Magic extracts as
local interconnect from the body edge to the middle of the mcon array (about 2.4 ohm a head), although the
kit's 68.05 ohm of ends already covers the head. In the steps bench at ss_hot on the RC netlist of
commit bc3a9d4 (scratch decks, auxiliary code 9), shorting the extracted resistors that touch the switches'
source and drain terminals brings the RC range from 24.37 to 24.90 dB and the step error from 0.494 to
0.385 dB. Shorting those that touch the unit terminals instead gives 24.74 and 0.436 dB. On the core of
commit 044503d, -2.5 ohm in series with both ends of every unit of the RC netlist (a what-if for the
heads, run as the project's own extraction through ``signoff sim``, steps at ss_hot, auxiliary code held
at 9) gave 24.51 dB and 0.467 dB against 24.34 and 0.501 dB as extracted, the same 0.17 dB share.

Rails of 2.5 um, 4 um via landings on trunks and rails, and rails widened where they cross a spine in
metal2 each took 0.03 dB or less off the estimate for 12 to 55 fF more on each output group, and were not
drawn. Pins at the middle of the lowest trunk of each output made the estimate better with the label on
metal2 (-0.80 against -0.87 dB) and worse with it on metal3 (-1.01 dB), on the same drawing, because
Magic builds the resistor network outward from the port. The steps bench with the metal3 label gave
24.31 dB of RC range at ss_hot against 24.37 dB, so the pins stay at the foot of the outer spines.

The review's 0.1 dB cannot be reached through the wiring, and core-wiring-rc stays on signoff/pending
after three recorded attempts. The kit's nfet_01v8 model carries its lightly doped extension (rdsw 66
ohm um, rdsmod 0) and a diffusion sheet of 1 ohm per square, not its contacts, so the 185 ohm licon cuts
on the switches' sources and drains are a real resistance that the C-only sign-off does not see. The head
share, by contrast, sits inside the resistor model's 68.05 ohm of ends and is counted twice. The next
step is therefore in the switches, not the metal: more contacted width on the low shunts' switches (more
fingers at a shorter stripe, which costs switch capacitance at the output pole), or the low shunts refit
with their switch contacts counted.

Grid on the extracted core
--------------------------

``make crossings`` ran once on the redrawn core with the revised balun (commit 354cbb1). Its table is
in the Crossings section above and in runs/crossings. Every point meets every row of the specification,
so no point needs a new row or corner. The points that miss a budget are listed there.

Matching of the bias distribution
=================================

The chain met every row at the five corners and over the grid on the extracted core, but the mismatch
set at ss_cold (twotone bench, 10 fixed seeds, extracted core, commit 57df9d1) spread the tone gain
from 15.37 to 17.53 dB (sigma 0.61 dB) and IIP3 from -10.02 to -8.48 dBm (sigma 0.45 dB), against
16.76 dB and -9.04 dBm without mismatch. Sample 2 missed iip3_mismatch, which now runs the set at tt and
at ss_cold, and sample 1 missed 16 dB of gain. The RF devices average over hundreds of um and were not the
cause. The spread came from every level of the bias distribution, from the bias cell's lines to the twins
that the RF devices copy.

Bias bench
----------

``benches/bias.py`` runs the whole amplifier with the bias cell at code 13 and the trimmed auxiliary
code, and reads every current from the end of a 300 ns transient, because a failed operating point would
silently become a transient one. A meter in each IB line at the block that takes it gives the four lines.
The RF currents are found in the netlist by their nets, so the bench reads the C-only extraction of the
drawn core as well as the schematics: XMN2 (gate IB into PBIAS), the PBIAS mirror into the CS reference
and the CG replica, XMCS, XMCG, the DMGTR tail, each follower's source and each auxiliary device. A second
run with mismatch off gives the auxiliary current's nominal value, so the bench prints the auxiliary
current in LSBs of its trimmed code (the nominal current over the code). The rows of the configuration
hold each current's sigma over mean over 30 fixed seeds at ss_cold, and the auxiliary current's sigma
at tt and ss_cold. The trace reading and the LSB arithmetic have their own tests (tests/test_currents.py).

.. list-table:: Bias distribution at ss_cold, 30 samples (bias bench, DMGTR core extracted, schematic blocks)
   :header-rows: 1
   :widths: 34 14 14 14

   * - Current (sigma over mean)
     - Before, 57df9d1
     - After, 0d6d289
     - Budget
   * - IB_BAL line
     - 3.43%
     - 0.37%
     - 0.5%
   * - IB_DMG line
     - 4.67%
     - 0.40%
     - 0.5%
   * - IB_BUF line
     - 4.73%
     - 0.40%
     - 0.5%
   * - IB_DAC line
     - 3.62%
     - 0.37%
     - 0.5%
   * - balun XMB to XMN2
     - 4.08%
     - 0.32%
     - 0.5%
   * - balun PBIAS mirror into the CS reference
     - 1.54%
     - 0.31%
     - 0.5%
   * - balun PBIAS mirror into the CG replica
     - 1.92%
     - 0.40%
     - 0.5%
   * - XMCS
     - 6.67%
     - 2.43%
     - 3%
   * - XMCG
     - 4.26%
     - 1.05%
     - 1.5%
   * - DMGTR tail
     - 6.30%
     - 1.21%
     - 1.5%
   * - OUTP follower source
     - 5.60%
     - 1.45%
     - 1.5%
   * - OUTN follower source
     - 5.31%
     - 1.63%
     - 1.5%
   * - auxiliary current, OUTP (LSB, sigma)
     - 0.557 (code 9)
     - 0.183 (code 11)
     - 0.333
   * - auxiliary current, OUTN (LSB, sigma)
     - 0.534 (code 9)
     - 0.196 (code 11)
     - 0.333

Every row of the set is met except the OUTN follower's source, 1.63% against 1.5% (the OUTP source
gives 1.45%). The tail and the OUTP source hold their rows on these 30 seeds only: a reviewer's
operating-point decks over seeds 31 to 60 gave 1.60% and 1.52% (design review B1), so both stay
marked on signoff/pending as tail-match-margin. The subsections below give each block's changes and the
runs behind them.

Tail and followers
------------------

The DMGTR tail copied a 10/0.25 diode 160 times, and each follower's source a 20/0.25 diode 37 times.
Both diodes are twins of RF devices, so they keep their device's L and current density and their area
costs current. At ss_cold the stages took 4.2% (tail) and 3.0% (followers) beside their IB lines.

- The tail reference XMB is 90/0.25 at 450 uA at tt (22.5 um2), split between the two tail rows of the
  drawn core at the middle of each. It leaves the tail's copy about 1.4% at ss_cold. DRC and LVS of the
  core pass (``signoff run signoff/dmgtr.toml --only drc,lvs``, commit 000c8a8), and the cell's area
  stays 70,120 um2.
- The follower reference XMDIODE went to 100/0.25 at 250 uA first, which left each source at 1.8 to
  2.0%: at ss_cold the pfet runs at gm/ID 16, so 1.2 mV of threshold difference is 2%. It is now
  240/0.25 at 600 uA (60 um2). The sources then give 1.45% and 1.63%, and the rest of their spread comes
  through their output conductance at L 0.25 from the output level, which the DMGTR stage and the
  follower's own threshold set. A further doubling would cost 1.1 mW, which the power row does not leave,
  so source_n_match stays on signoff/pending after these two attempts.
- The bias cell sinks both lines, 390 uA on IB_DMG and 516 uA on IB_BUF at tt (XMDMG 270/10, XMBUF
  360/10).

The two references cost 0.88 mA at tt between them. Power at tt went from 38.6 mW to 40.88 mW with every
change of this section (power bench, commit 4288a00 with the bias cell and balun of their branches).

Chain over the mismatch set
---------------------------

.. list-table:: Twotone bench over the fixed-seed mismatch set (10 samples, DMGTR core extracted)
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ss_cold, before (57df9d1)
     - ss_cold, after (0d6d289)
     - Budget or row
   * - tone gain, lowest sample
     - 15.37 dB
     - 16.63 dB
     - 16 dB (gain_mismatch)
   * - tone gain, sigma
     - 0.61 dB
     - 0.087 dB
     - 0.2 dB
   * - IIP3, lowest sample
     - -10.02 dBm
     - -9.79 dBm
     - -10 dBm (iip3_mismatch), -9.5 dBm budget
   * - IIP3, sigma
     - 0.45 dB
     - 0.18 dB
     -
   * - IIP3 and tone gain without mismatch
     - -9.04 dBm, 16.76 dB
     - -9.50 dBm, 16.78 dB
     -

The spread is a quarter of what it was, and every sample meets both rows. IIP3 at ss_cold without
mismatch lost 0.46 dB on the way. About 0.25 dB is the balun's, whose CS device now carries 5% more at
ss_cold to keep NF at ff_hot_lowv under its row, and the rest follows the trimmed code, which moved from
9 to 11 at the slow process with the new DAC and bias cell. The worst sample therefore misses the
architecture's -9.5 dBm budget by 0.29 dB, while it holds the locked -10 dBm.

The DMGTR bench over the same set at ss_cold (fixture with the bias cell, auxiliary code 11, commit
0d6d289) shows where the remaining IIP3 spread sits. Seven of the ten samples finished before the run
was stopped to give the machine to the clean-clone check. With the auxiliary pair on, the stage's IIP3
spreads by 0.28 dB (sigma, -4.22 to -3.39 dBm), and with it off by 0.08 dB (-9.89 to -9.67 dBm). The
auxiliary pair therefore takes nearly all of the stage's spread, about 0.27 dB of 0.28 dB in quadrature,
which is its current's residual 0.18 to 0.20 LSB and the pair's own offset. The improvement spreads from
5.67 to 6.28 dB.

Load drop at the slow, hot crossing
-----------------------------------

The first clean-clone run with the new bias cell (commit 1afe546) missed crossing_drop: the DMGTR load
drop at ss_hot with the resistors on their low side read 0.501 V against 0.5 V (0.497 V before). The
long-L core runs its lines about 2% higher at ss_hot than the old one, and the tail follows IB_DMG. We
took IB_DMG 0.8% down at every corner (XMDMG 268/10 instead of 270/10, commit 27d67d8). The tail current
trades the drop against IIP3 at ss_cold, where less tail current leaves the main pair less overdrive:
with XMDMG at 266/10 the drop was 0.494 V and IIP3 at ss_cold -9.63 dBm against -9.50 dBm (crossing
and twotone benches, scratch runs), so we took the smaller step.

Trim budget
-----------

The trim's 40 s of CPU passed on one machine and failed on another (59 to 72 s), so its verdict followed
the machine rather than the design (M2). Its budget is now its count of accepted time points, 22,632 at
tt (tests/test_trim.py), and the CPU-seconds test is gone. The trim still logs its CPU time.

CI time
-------

The clean-clone ``.ci/run`` of f545d1d took 29 minutes and 182 CPU-minutes on 8 cores. Two later
clean-clone runs with the same circuits and benches, of 7dc577c and 6535517 (empty HOME), took 70 and 77
minutes and 457 and 503 CPU-minutes, with the same verdicts (codgm3 SIGNOFF OPEN with source_n_match
open, faults 5 of 5, dmgtr SIGNOFF PASS) and, in the run of 6535517, the row figures of the README's table.
The work was the same: in that run every trim accepted the same 22,632 time points and took 43 to 123 s
of CPU, against 22 to 31 s in earlier sign-off runs (above), so the machine did the same work two to four
times slower. The run stays inside the 120-minute cut-off but not inside the budget of about 200
CPU-minutes, so ci-time is back on signoff/pending. That run trimmed 96 times (91 in the rows, every
mismatch sample included, and 5 in the faults), 124 of its 503 CPU-minutes, although the code depends
only on the process (the trim forces 27 C, 1.8 V and no mismatch) and came out 7, 11 or 5 every time. The
next cut is to trim once per process and hand the code to the other benches. We have not made or
measured that cut.

Matching of the bias cell and the auxiliary DAC
-----------------------------------------------

The bias cell keeps its beta multiplier (XM1 against eight units of it in XM2, over a res_high_po) and
its currents at tt, and every line now carries less than 0.5% of threshold and resistor
mismatch at ss_cold. The auxiliary replica is four times wider, so the auxiliary current at the trimmed
code spreads by less than a third of an LSB. Every figure below is from the whole amplifier with the
bias cell, the DMGTR core being the C-only extraction of the drawn cell (``make core``,
``make extracted``) and every other block its schematic.

Where the spread came from
~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~

- XM1 and XM2 go from L 1 to L 6 at the same W/L (96/6 and 768/6). The resistor is a 4 by 4 array of
  the old unit, so the head's share of the resistance stays that of one unit. The unit is 13.8 um long
  instead of 14.3, which takes back the 4% that the longer core lost at tt.
- XM3, XM4, XMBAL and XMDAC go to L 14 at W/L 8 (gm/ID 8.5 at ss_cold instead of 16). This is as low as
  the headroom allows: VP sits 0.24 V above VSS at ss_cold and XM2 keeps 0.18 V across it.
- The sinks no longer mirror XM1. XMCOPY (a copy of XMBAL) feeds the diode XMREF at gm/ID 5.5 and
  L 10, and XMDMG and XMBUF mirror it. XMREF is 1.3% narrower than 30 um, which put the sunk lines back at their
  old values at tt (XMBUF was then 150/10; it is now 360/10 for the larger follower reference). IB_DMG's 0.46 V at ss_cold leaves XMDMG 0.24 V above vdsat.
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
~~~~~~~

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
tail's own row improves with it, from 4.58% to 1.39% (met), while each follower's source stayed at
1.8% against 1.5% until its reference was widened again (see Tail and followers).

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
~~~~~~~~~~~~~~~~~~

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

Matching of the balun's bias
----------------------------

The balun takes IB_BAL from the bias cell into the diode XMB. XMN2 copies it into the PMOS diode XMP1,
and the PBIAS line feeds two copies: XMP2 into the CS reference XMB2 (with its cascode XMBC), and XMP3
into the CG replica XMREP and its resistor chain. XMCS copies XMB2, and XMCG copies the replica through
the ratio of its sink to the chain. We sized each stage against its share of the mismatch budget, in two
ways:

- A mirror that carries bias alone gets its area at the W/L it had at short L. This costs no current
  and keeps its gm/ID. XMB and XMN2 go from L 0.5 to L 5, and the PBIAS mirror goes from
  pfet_01v8_lvt at L 1 to pfet_01v8 at L 2.4, whose matching constant is 5.9 mV um against 10.9.
- A twin of an RF device keeps that device's L and current density, so that it tracks it over process and
  temperature, and its area costs current. XMB2 goes from 8 to 48 um at L 0.15 (1.2 to 7.2 um2), and
  the replica from 12.8 to 25.6 um at L 0.18, one tenth of XMCG, with its chain halved to two
  parallel strings of the sink's own unit.

Every copy is one device of the total width, or separate instances, so each draws its own mismatch.
XMP2 is six instances of 816 um, because plain ngspice (``make dc``) bins on total width and the kit has
no bin above 1010 um.

Spread at ss_cold
~~~~~~~~~~~~~~~~~

Each sigma is over the 30 fixed-seed samples of the bias bench at ss_cold, DMGTR core extracted. The
kit's mismatch acts on the threshold alone, so a stage's spread is its gm/ID times the threshold
difference of its two devices. The gm/ID figures are from the operating point of the bench's own deck
at ss_cold with mismatch off.

.. list-table:: Spread of the balun's currents at ss_cold (sigma over mean, 30 samples)
   :header-rows: 1
   :widths: 28 9 9 9 27 18

   * - Stage or current
     - Before
     - After
     - Budget
     - gm/ID at ss_cold, gate areas
     - Current at tt, before and after
   * - XMN2 over IB_BAL (XMB to XMN2)
     - 4.08%
     - 0.38%
     - 0.5%
     - 15 then 16, 4 and 8 um2 then 400 and 800 um2
     - XMN2 104 uA, then 99 uA
   * - XMP2 over XMN2 (PBIAS into XMB2)
     - 1.54%
     - 0.33%
     - 0.5%
     - 17 (lvt) then 19, 320 and 320 um2 then 1730 and 11750 um2
     - 114 uA, then 676 uA
   * - XMP3 over XMN2 (PBIAS into the replica)
     - 1.92%
     - 0.34%
     - 0.5%
     - 17 (lvt) then 19, 320 and 176 um2 then 1730 and 1900 um2
     - 59 uA, then 109 uA
   * - XMCS over XMP2 (the twin with its cascodes)
     - 6.22%
     - 2.70%
     - 2.87%
     - 16, XMB2 1.2 um2 then 7.2 um2, XMCS 83 um2
     - XMB2 as XMP2
   * - XMCG over XMP3 (the replica with its chain)
     - 1.13%
     - 0.71%
     - 1.22%
     - 21, XMREP 2.3 um2 then 4.6 um2, XMCG 46 um2
     - XMREP as XMP3
   * - XMCS over IB_BAL
     - 6.76%
     - 2.84%
     -
     -
     -
   * - XMCG over IB_BAL
     - 4.15%
     - 0.79%
     -
     -
     -
   * - XMCS (row xmcs_match)
     - 6.67%
     - 3.22%
     - 3%
     -
     - 8.02 mA, then 7.96 mA
   * - XMCG (row xmcg_match)
     - 4.26%
     - 3.09%
     - 1.5%
     -
     - 1.20 mA, then 1.11 mA
   * - IB_BAL line (bias cell)
     - 3.43%
     - 3.43%
     - 0.5%
     -
     -

The shares of the two twins are what is left of the XMCS and XMCG budgets when IB_BAL and each of the
two mirror stages take 0.5%. XMCS and XMCG miss their rows only because IB_BAL still spreads 3.43%.
With the line at its own 0.5%, the balun's share gives XMCS about 2.9% and XMCG about 0.9%, so XMCS
meets its 3% with little margin.

The review estimated about 14 um2 for the CS twin. The measured 6.22% of the 1.2 um2 twin scales to
about 2.5% at 7.2 um2, and we took that size because its current is the whole price of this stage. The
30-sample figure moves with the draw: with XMP2 as a single device, the same seeds gave 2.45% for the
twin and 2.48% for XMCS over IB_BAL, and splitting XMP2 drew new numbers for every device netlisted
after it. A twin of 56 um (one seventh more area) would bring the expected figure to about 2.3% for
about 0.2 mW more.

Cost in current and power
~~~~~~~~~~~~~~~~~~~~~~~~~

The currents at tt come from ``make dc``. The power bench gives the total, 39.73 mW before and 40.73 mW
after (+1.00 mW).

==========================================  ==================
Change                                      Balun supply at tt
==========================================  ==================
XMB2 and XMP2, the twin six times wider     +562 uA
XMREP and XMP3, the replica twice as wide   +50 uA
XMN2 at L 5                                 -5 uA
XMCS                                        -56 uA
XMCG                                        -83 uA
Whole balun                                 +468 uA
==========================================  ==================

The lvt mirror at L 1 copied 8 to 13% high at tt and at the fast corners, and 1% high at ss_cold,
because channel-length modulation acted on the drain voltage difference between its diode and its
copies. The pfet_01v8 mirror at L 2.4 copies within 0.5% at every corner. At the plain copy ratio
XMCS fell 4% and XMCG 6% at ff_hot_lowv, and NF there rose from 5.94 to 6.00 dB, over its row (noise
bench at commit 04b615c). XMP2 is therefore 6% wider than the copy ratio. This brings NF at
ff_hot_lowv back to 5.94 dB and XMCS at tt back to within 1%, but runs XMCS 5% higher than before at
ss_cold. XMCG is within 0.2% of its old current at ss_cold and 6 to 7% lower at tt and ff_hot_lowv.

DC levels and headroom
~~~~~~~~~~~~~~~~~~~~~~

From ``make dc`` (balun deck, IB from the bias cell, schematic). PBIAS is the drain of XMN2, and each
margin is the device's drain-source voltage less its saturation voltage. Every device of the balun
stays saturated at every corner.

======================================  ===========  ===========  ===========  ===========
Node or margin (V)                      ss_cold      ss_cold      ff_hot_lowv  ff_hot_lowv
                                        before       after        before       after
======================================  ===========  ===========  ===========  ===========
PBIAS                                   0.896        0.422        1.252        0.628
XMN2 margin                             0.800        0.319        1.059        0.418
XMP2 margin                             0.698        0.695        0.688        0.718
XMP3 margin                             0.483        0.484        0.301        0.373
XMB2 margin                             0.144        0.139        0.242        0.210
XMBC margin                             0.560        0.565        0.281        0.318
XMCS margin                             0.158        0.153        0.265        0.231
XMCC margin                             0.970        0.953        0.543        0.570
XMCG margin                             1.032        1.031        0.635        0.694
RFIN                                    0.287        0.288        0.474        0.444
OUTP                                    1.368        1.368        1.206        1.232
OUTN                                    1.265        1.246        1.041        1.036
======================================  ===========  ===========  ===========  ===========

The pfet_01v8 mirror needs more gate drive, so PBIAS falls by 0.47 V at ss_cold. W/L 300 is the
lowest that keeps it at 0.42 V there. RFIN and OUTP stay within 1 mV at ss_cold, and OUTN falls by
19 mV because XMCS carries 5% more. At ff_hot_lowv RFIN falls by 30 mV and OUTP rises by 26 mV with the
lower XMCG current.

Rows before and after
~~~~~~~~~~~~~~~~~~~~~

=============================================  ===========  ===========  =========
Figure                                         Before       After        Limit
=============================================  ===========  ===========  =========
ac gain at code 13, ss_cold                    17.20 dB     17.39 dB     >= 16 dB
ac gain at code 13, ff_hot_lowv                16.66 dB     16.52 dB     >= 16 dB
flatness, ss_cold and ff_hot_lowv              2.45, 1.54   2.44, 1.54   printed
S11, ss_cold and ff_hot_lowv                   -13.2, -13.9 -13.2, -14.1 <= -9 dB
NF, ss_hot                                     5.64 dB      5.62 dB      <= 6 dB
NF, ff_hot_lowv                                5.945 dB     5.944 dB     <= 6 dB
IIP3, ss_cold                                  -9.23 dBm    -9.48 dBm    >= -10 dBm
tone gain, ss_cold                             16.87 dB     17.06 dB     >= 16 dB
IIP3 and tone gain, ff_hot_lowv                -0.01, 16.59 -0.17, 16.44 as above
power at tt                                    39.73 mW     40.73 mW     <= 42 mW
start-up settling, worst (ss_cold)             0.651 us     0.651 us     <= 10 us
=============================================  ===========  ===========  =========

Start-up at the other corners stays under 0.09 us. IIP3 at ss_cold loses 0.25 dB to the 0.19 dB of gain
that the higher XMCS current adds there, which is the price of NF at ff_hot_lowv. It now sits at the
-9.5 dBm budget of the mismatch set without mismatch, so iip3_mismatch at ss_cold needs its own run on
this balun.

Runs
----

Every run is a ``signoff sim signoff/codgm3.toml`` bench with the DMGTR core extracted and every other
block schematic. Before is commit 000c8a8 and after is commit 6e78d75.

- ``bias --corner ss_cold -j 2``, 30 samples
- ``ac --corner ss_cold,ff_hot_lowv``
- ``noise --corner ss_hot,ff_hot_lowv``
- ``twotone --corner ss_cold,ff_hot_lowv --samples 0``
- ``power startup --corner tt`` and ``startup --corner ss_hot,ff_cold,ss_cold,ff_hot_lowv``
- ``make dc`` (``python3 -m codgm3.dc``), with the balun DC deck of 6e78d75 and the lvt model names for
  the run at 000c8a8

Rows once missed and the attempts behind them
=============================================

gain_max and function at ss_cold, ss_hot and ff_hot_lowv and nf at ss_hot and ff_hot_lowv were missed on
the first drawn core. The revision after the drawn core meets them at every corner and every grid point
(attempts 5 and 6 below), and they have left signoff/pending. What follows is the record of the earlier
attempts.

The band-edge gain was lost at the DMGTR output. Its resistance at code 13 is about 70 ohm per side (the
loads, the gain trim and the main pair's output resistance), and the drawn core adds about 1.4 pF of
differential load to the 1 pF of the schematic, so the output pole falls from about 2.3 GHz to about
1 GHz. The NF follows it, because with less stage gain at the band edge the noise of the output buffer
and the loads counts more.

The attempts since the revision, each with the bench and netlist behind it:

1. First fit of the revised stage (850 ohm trim, fixture at 71 mV per tone, schematic). Gain 19.8 to
   22.0 dB and NF 3.8 to 5.5 dB at the five corners, every row met on the schematic. At the fixture
   level of the new balun the improvement at ss_cold fell to 2.89 dB.
2. Gain trim of 330 ohm (schematic). Improvement 5.02 dB at ss_cold, gain 17.3 dB at ff_hot_lowv, NF
   5.66 dB at ss_hot. The first drawn core then gave 15.46 dB at tt (ac bench, extracted core).
3. Core redrawn for low output coupling (P to N coupling 869 to 343 fF). ac bench on the extracted
   core: 16.87 dB at tt, 15.55 dB at ff_hot_lowv, 15.02 dB at ss_cold; noise bench 6.13 dB at ss_hot.
4. Trims from 276 to 508 ohm (dmgtr bench at ss_cold, schematic): 5.43, 5.02, 4.64, 4.41 and 3.88 dB
   of improvement at 276, 327, 400, 418 and 508 ohm. The 508 ohm trim would give back about 1.2 dB of
   gain but miss the improvement row at ss_cold, which has been met since the first circuit, so we kept
   327 ohm. On the extracted core the improvement at ss_cold is 5.93 dB.

By analysis, closing the gain without losing the improvement at ss_cold needs one of:

- a DMGTR output with less capacitance, for example the bank with its P units on one half and the N
  units mirrored on the other (about 0.26 pF less differential load) and switches whose source and
  drain stripes are shorter than the 5 um fingers;
- more auxiliary current when cold, so the trim can come off: the optimum code at -40 C is 14 against 8
  at 27 C, and a CTAT share in the DAC reference (VGS over R, with its own start-up) would give it;
- a return node for the loads held at a fixed low level (CV1, CV2), which separates the output level
  from the gain and gives the auxiliary drains their headroom at ss_cold.

The attempts of the revision after the drawn core (see that section):

5. Drawn core with shorter gate runs, one gate line per pair row side and pair drain metal at the bus end
   (chain .ac at ss_cold, first balun): 15.41 dB at 670 MHz, input 1.12 pF on each balun output.
6. Balun CS stage at 8.0 mA and XCP at 0.3 pF: 17.00 dB at 670 MHz at ss_cold with the core of attempt 5
   (chain .ac), and on the grid 16.54 dB of gain and 5.82 dB of NF at worst (make crossings, commit
   354cbb1), so the three rows are met.

Two items stay open on signoff/pending. core-wiring-rc is the steps on the RC extraction (see Wiring
resistance in the revision after the drawn core). trim-cpu is the trim's 40 s CPU budget: on this machine
the trim takes 59 to 72 s of CPU at tt, the landed commit c4594a8 as well, against 34 s when the budget
was set. The work of one trim is now held by its count of accepted time points (22,632 at tt) in
tests/test_trim.py, and the seconds stay there as a listed miss.
