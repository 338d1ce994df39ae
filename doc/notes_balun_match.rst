Matching of the balun's bias
============================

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
-----------------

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
-------------------------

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
----------------------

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
---------------------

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
