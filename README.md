# codgm3

codgm3 is a UHF programmable-gain amplifier for a mobile digital-TV tuner, designed at transistor level on
SKY130 at 1.8 V for 470 to 670 MHz. A noise-cancelling common-gate plus common-source balun matches the
50 ohm input and turns it differential. The DMGTR stage follows. Its tail-fed PMOS main pair keeps the
CMRR, and an AC-coupled pseudo-differential NMOS auxiliary pair biased near threshold, with its sources at
VSS and its drains on the same loads, adds the positive gm3 that cancels the main pair's negative gm3. The
main gates are biased from a fraction of the stage's own output level. Thirteen switched res_high_po
shunts across the DMGTR loads set 14 gains 2 dB apart. A PMOS source follower drives the mixer. One
constant-gm reference biases every block, and a 5-bit PMOS current DAC into an NMOS diode replica of the
auxiliary device, its drain held at the output level, holds the auxiliary gates near threshold.

```
 50 ohm                                  AC coupling                                   mixer load
 source --> RFIN --[ balun ]--- diff ---||--[ dmgtr: PMOS main pair + tail, loads to VSS ]--[ obuf ]--> OUTP/OUTN
                    CG + CS                  [ NMOS aux pair to VSS, gates from VAUX      ]
                                             [ main gates from the output level           ]
                                                  ^ VAUX                    ^ T1..T13
                  [ auxdac: PMOS DAC + NMOS replica ] <- A[4:0]           [ gdec ] <- G[3:0]
                  [ bias: beta multiplier + start-up ] -> IB to every block
```

## Results

Figures from `.ci/run` on a clean clone of commit 27d67d8 with an empty HOME (`signoff run` on
signoff/codgm3.toml and signoff/dmgtr.toml). The DMGTR core is the C-only extraction of the drawn cell
(`make core`, `make extracted`) in every bench, and every other block is its schematic with junction
areas and estimated wire capacitors. No figure of this table comes from the model. "Worst" is the worst
of the five corners (tt, ss_hot, ff_cold, ss_cold and ff_hot_lowv, the last being ff, 1.62 V, 105 C with
low passives). The mismatch sets use fixed seeds: 10 samples of the twotone bench at tt and ss_cold, 30
of the bias bench at ss_cold (and 10 at tt for the auxiliary current). That `.ci/run` took 52 minutes and
247 CPU-minutes on 8 cores. After it, the planted buffer fault was aimed at gain_max (the ac bench) rather
than function (the twotone bench), and the auxiliary rows at tt run 10 samples rather than 30. A second
`.ci/run` on a clean clone of f545d1d, whose circuits are those of 27d67d8, then took 29 minutes and
182 CPU-minutes on 8 cores, with the same verdicts (codgm3 SIGNOFF OPEN with source_n_match open, dmgtr
SIGNOFF PASS) and every planted fault caught. A third `.ci/run`, on a clean clone of 6535517 with an empty
HOME, whose circuits and benches are still those of f545d1d (the later commits change documents, the
pending list, the limits' descriptions and one sentence of the datasheet generator), gave the same
verdicts and the figures of this table's rows (the auxiliary current at tt, now over 10 samples, reads
0.131 LSB). It took 77 minutes and 503 CPU-minutes on 8 cores: every trim in it took 43 to 123 s of CPU
for the same 22,632 time points that took 22 to 31 s in earlier sign-off runs. That is over the CI budget
of about 200 CPU-minutes, which signoff/pending keeps as ci-time.

| Figure | Typical target | tt | Worst | Limit | Status |
|---|---|---|---|---|---|
| gain at code 13, lowest over 470-670 MHz (ac, extracted core) | 19 dB | 17.98 dB | 16.61 dB (ff_hot_lowv) | >= 16 dB | met |
| flatness at code 13, 470-670 MHz (ac, extracted core) | 2 dB | 1.92 dB | 2.54 dB (ss_hot) | no row | printed |
| balun gain at 670 MHz in the chain (ac, extracted core) | | 16.78 dB | 16.24 dB (ss_cold) | no row | printed |
| tone gain in the two-tone run (twotone, extracted core) | | 17.90 dB | 16.54 dB (ff_hot_lowv) | >= 16 dB | met |
| tone gain over the mismatch set at ss_cold (twotone, extracted core) | | | 16.59 dB, sigma 0.088 dB | >= 16 dB | met |
| IIP3 at code 13, worst pair and side (twotone, extracted core) | -5.6 dBm | -3.07 dBm | -9.57 dBm (ss_cold) | >= -10 dBm | met |
| IIP3 over the mismatch set (twotone, extracted core) | | -3.34 dBm worst | -9.86 dBm (ss_cold), sigma 0.18 dB | >= -10 dBm | met |
| DMGTR improvement over auxiliary off, stage alone, balanced 50 ohm per side (dmgtr, extracted core) | 5 dB | 12.37 dB | 6.11 dB (ss_cold) | >= 4 dB | met, also as iip3_improvement_core of the drawn core |
| NF at code 13, highest over the band (noise, extracted core) | 4.5 dB | 4.82 dB | 5.83 dB (ff_hot_lowv) | <= 6 dB | met |
| S11, highest over the band and codes (ac, extracted core) | -12 dB | -14.1 dB | -12.7 dB (ss_hot) | <= -9 dB | met |
| gain range at 570 MHz (steps, extracted core) | 26 dB | 27.12 dB | 24.90 dB (ff_hot_lowv) | >= 24 dB | met |
| step error at 570 MHz (steps, extracted core) | 0.25 dB | 0.18 dB | 0.41 dB (ff_cold) | <= 0.5 dB | met |
| power at code 13, auxiliary code 31 (power, extracted core) | 35 mW | 40.77 mW | tt only | <= 42 mW | met |
| start-up settling, 1 us and 10 ms ramps (startup, extracted core) | | 3.05 us | 5.74 us (ss_hot) | <= 10 us | met |
| lowest mu, 10 MHz to 10 GHz, codes 0 and 13 (stability, extracted core) | | 1.010 | 1.009 (ss_cold) | >= 1 | met |
| adjacent auxiliary codes with 6 dB improvement, same drive (trim, extracted core) | 4 | 27 | tt only | >= 4 (stretch) | met |
| DMGTR load drop and switch drive, slow transistors with low resistors (crossing) | | | 0.498 V and 1.12 V (ss_hot) | <= 0.5 V, >= 1.1 V | met |
| IB lines of the bias cell, sigma over mean (bias, 30 samples at ss_cold) | | | 0.37 to 0.40% | <= 0.5% | met |
| the balun's bias mirror stages, sigma over mean (bias, ss_cold) | | | 0.31 to 0.40% | <= 0.5% | met |
| XMCS and XMCG currents, sigma over mean (bias, ss_cold) | | | 2.43% and 1.05% | <= 3% and 1.5% | met |
| DMGTR tail current, sigma over mean (bias, ss_cold) | | | 1.21% | <= 1.5% | met |
| follower sources, OUTP and OUTN, sigma over mean (bias, ss_cold) | | | 1.45% and 1.63% | <= 1.5% | OUTN missed, pending |
| auxiliary current at the trimmed code, sigma (bias, tt and ss_cold) | | 0.131 LSB (code 7, 10 samples, run of 6535517) | 0.196 LSB (ss_cold, code 11) | <= 0.333 LSB | met |
| DRC and LVS of the drawn core (signoff/dmgtr.toml) | | | | zero errors, match | met |
| CMRR of the DMGTR stage at 570 MHz, on and off (ac, extracted core) | within 5 dB | 9.6 and 13.6 dB | 8.4 (ss_hot) and 12.2 dB (ff_hot_lowv) | no row | printed |
| trimmed auxiliary code (twotone, extracted core) | 4 to 27 | 7 | 5 to 11 | | |

Behind the balun, whose two outputs differ in impedance, the auxiliary pair improves the stage's IIP3 much
less than in this fixture, so the whole amplifier's IIP3 is the figure that holds in use.

The same chain over the 24-point grid of process, supply ends, temperature ends and passive extremes
(`make crossings`, DMGTR core extracted, commit 354cbb1) met every row at every point, with 16.54 dB of
gain, 5.82 dB of NF and -9.22 dBm of IIP3 at worst. That run predates the matched bias distribution,
which moved the balun's levels by up to 30 mV at ff_hot_lowv, and the grid has not been run again since.
Its table is in runs/crossings and in doc/design_notes.rst, which also records the attempts behind every
missed row and budget.
Plots of the gain by code, the gain over the band and the improvement by auxiliary code at tt are in
doc/plots (`make plots`, from the sign-off run's ngspice output), beside a picture of the drawn core
(`make core-plot`).

The steps bench on Magic's RC extraction of the drawn core (`make core-rc`, outside CI) gives a range of
24.34 dB and a step error of 0.501 dB at ss_hot, against 25.45 and 0.282 dB on the C-only extraction
that the sign-off uses, and 23.66 and 0.557 dB at ff_hot_lowv against 24.93 and 0.322 dB. A third
attempt with wider trunks and switch buses took only 0.03 to 0.04 dB off that change for 0.04 to 0.06 dB
of gain and was reverted (runs/core_rc.txt and runs/core_rc_ff_hot_lowv.txt hold its runs). Most of
the change sits in the shunt switches' own source and drain contacts and diffusion (about 0.6 dB of the
1.12 dB at ss_hot), which the transistor model does not hold, and only 0.18 dB in the metal; the rest is
the resistor heads, which the resistor model already holds. signoff/pending keeps it as core-wiring-rc
with the next step, more contacted width on the low shunts' switches.

The datasheet, doc/datasheet.rst (`make datasheet`), gives every figure with its minimum, typical and
maximum over the five corners and its source, the pinout, the control interface, and the main curves. Its
characteristics and plots were rebuilt from the sign-off run of 27d67d8 above and the model filled at
that commit, with the datasheet generator as it now stands, which reads the ac bench's balun column and
tabulates the rows of the bias bench. The plots of doc/plots other than gm_id.png and dmgtr_core.png come from the
same run (`make plots`).

## Model, logic and flow

The cascade model (`codgm3/model.py`, `make model`) is filled at each corner from block simulations of
the balun, the DMGTR stage and the output buffer, each in a fixture that loads it with its real next
stage. It carries each block's cubic, the tone pair's beat on the common mode that the balun and the
stage put out, and the common-mode to differential mixing of the stage and the buffer, with their
phases. The model bench compares it with its own whole-chain two-tone at code 13. All four planted faults
of the specification are caught in the same `.ci/run`: `bias_startup_open` and `obuf_body_to_supply` in
the circuits (the second moves the model's buffer figures and fails function), `core_missing_via`
in the layout, and `gdec_off_by_one`, `ctrl_level_strobe` and `ctrl_aux_no_reset` in the logic.

| Figure | tt | Worst | Limit | Status |
|---|---|---|---|---|
| model IIP3 at code 13 less the transistors', magnitude (model, extracted core) | 1.11 dB | 1.26 dB (ss_cold), 0.51 dB at best (ff_hot_lowv) | <= 2 dB | met |
| lowest IIP3 over every gain code (model) | -2.08 dBm | -8.24 dBm (ss_cold) | >= -10 dBm (stretch) | met |
| logic bench failures, RTL and cells (logic) | 0 | | 0 | met |
| unknown outputs in the reset test (logic) | 0 | | 0 | met |
| routing and antenna violations (flow) | 0 | | 0 | met |
| worst setup slack, slow and fast with 5% derate (flow) | 14.14 ns | | >= 0 | met |
| worst hold slack, slow and fast with 5% derate (flow) | 0.10 ns | | >= 0 | met |
| gain step 12 to 13 through the registers (ctrlpath, extracted core) | 2.17 dB | tt only | 1.5 to 2.5 dB | met |
| strobe to output settled within 0.2 dB (ctrlpath, extracted core) | 59.8 ns | tt only | <= 100 ns | met |

## Control interface

codgm3_ctrl (`rtl/codgm3_ctrl.sv`) sits in front of the code pins. Both codes are held in registers that
load together once on the rising edge of LOAD, which is synchronised to the 50 MHz clock by two flops
and an edge detector. RST_N is asynchronous and active low, and sets gain code 0 (minimum gain) and
auxiliary code 0. The RF benches drive the code pins directly, because the registers are static during an
RF run.

| Timing, T = 20 ns | Value |
|---|---|
| LOAD high, at least | 25 ns |
| LOAD low, at least | 25 ns |
| gain and auxiliary codes valid before LOAD rises | 0 ns |
| code hold time after LOAD rises | 65 ns |
| LOAD rise to LOAD rise, at least | 65 ns |
| first LOAD rise after RST_N rises, at least | 65 ns |
| LOAD rise to the new code at the pins | 39.5 to 62 ns |

A new code takes effect two to three clock periods after LOAD rises, because the strobe passes the
synchroniser and the edge detector first. The output amplitude then settles within 0.2 dB in under 2 ns,
so the gain is settled at most about 62 ns after a strobe that changes the gain code alone (59.7 ns in the
ctrlpath run at tt). After a new auxiliary code the amplitude settles over microseconds, so a trim step or
a measurement waits that long.

## Pinout

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| RFIN | input | single-ended RF input, 50 ohm, AC-coupled off chip |
| OUTP, OUTN | output | differential output into the mixer (1 kohm differential, 0.5 pF per side) |
| G0 to G3 | input | gain code, CMOS levels; 0 is minimum gain, 13 to 15 maximum |
| A0 to A4 | input | auxiliary bias code, CMOS levels; 0 turns the auxiliary pair off |

The auxiliary code is chosen once per process corner at 27 C and 1.8 V (`codgm3/trim.py`) and then held.
It is the code with the highest IIP3 of the DMGTR stage alone in its fixture, of the three with the lowest
one-tone HD3 (at typical the two-tone scan of all 32 codes peaks at the same code): 7 for typical, 11 for
slow and 5 for fast transistors. A code chosen instead for the best IIP3 of the whole amplifier comes out
higher at fast process, and with it the DMGTR improvement falls below 4 dB at fast, hot corners.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: balun, dmgtr, obuf, bias, auxdac |
| layout/ | the Magic script that draws the DMGTR core from the kit's device generators |
| rtl/ | the control registers codgm3_ctrl, the gain decoder gdec and the block of both, in SystemVerilog, with their Yosys scripts |
| flow/ | the ORFS sky130hd configuration and constraints of the control logic |
| top/ | codgm3.spice, which connects the blocks |
| benches/ | the sign-off benches (among them the bias bench of every bias current over the mismatch set), their fixtures and the operating-point decks |
| codgm3/ | gm/ID tables, measurements, trim, cascade model, cell netlister, DC tables, grid runs, finger merging, plots and the datasheet generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, the model, the trim, the grid table, the netlister, the datasheet generator and the finger merging; planted faults |
| runs/ | recorded runs outside CI (the grid of crossings) |
| doc/ | datasheet, design notes and the design review, with their plots |

## Use

```
make typ     # twotone, ac and noise at tt: gain, IIP3, NF, S11, CMRR and aux_code
make test    # measurement tests, the decoder bench, then signoff run on every configuration
```

`make typ` runs the typical corner alone, without the mismatch set, and takes about one twotone run.

`make corners` and `make mc` repeat the typical runs at the other corners and over the mismatch set and
record them under runs/. `make crossings` runs ac, noise, dmgtr and twotone once over the 24-point grid
with the drawn core extracted and records the table under runs/crossings (about an hour on 7 cores).
`make caps` compares the capacitance that the drawn core puts on the balun outputs, and the chain's
gain, with those of the schematic core at ss_cold, and sums the extracted capacitors by part. `make core` draws the DMGTR core
into build/core, `make extracted` extracts it with Magic through `signoff extract` and merges each
transistor's fingers into one device for the benches, `make core-plot` draws its picture, and `make
core-rc` compares the steps at ss_hot on Magic's RC extraction with the C-only one. `make gmid` builds
the gm/ID tables, `make dc` the DC table of every block at the five corners, `make gdec` and `make ctrl`
the transistor netlists of the decoder and the control registers, and `make plots` the plots under
doc/plots from the last sign-off run. `make model` fills the cascade model at tt at -40, 27 and 105 C
(about 4 minutes on 3 cores), `make flow` takes the control logic through the stock ORFS flow, and
`make datasheet` writes doc/datasheet.rst and its plots from the last sign-off run and the model. GDS and
extraction output are built, never committed.

## Tools

The project needs ngspice 45, Magic, netgen and KLayout for the drawn core, Yosys with read_slang, Icarus Verilog,
OpenROAD with the OpenROAD flow scripts under FLOW_HOME for the control logic, GNU make, Python 3.11 with the
packages of requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest), the SKY130 kit under
PDK_ROOT, and `signoff`, the sign-off command installed on the machine. `make test` ends with `signoff run`
on every configuration in signoff/. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists what is not met or not
built yet.
