# codgm3

codgm3 is a UHF programmable-gain amplifier for a mobile digital-TV tuner, designed at transistor level on
SKY130 at 1.8 V for 470 to 670 MHz. A noise-cancelling common-gate plus common-source balun matches the
50 ohm input and turns it differential. The DMGTR stage follows. Its tail-fed PMOS main pair keeps the
CMRR, and an AC-coupled pseudo-differential PMOS auxiliary pair biased near threshold adds the positive
gm3 that cancels the main pair's negative gm3. Thirteen switched res_high_po shunts across the DMGTR loads
set 14 gains 2 dB apart. A PMOS source follower drives the mixer. One constant-gm reference biases every
block, and a 5-bit current DAC into a diode replica of the auxiliary device holds the auxiliary gates near
threshold.

```
 50 ohm                                  AC coupling                                 mixer load
 source --> RFIN --[ balun ]--- diff ---||--[ dmgtr: PMOS main pair + tail ]--[ obuf ]--> OUTP/OUTN
                    CG + CS                  [    PMOS aux pair, loads to VSS ]
                                                  ^ VAUX          ^ T1..T13
                            [ auxdac ] <- A[4:0]                [ gdec ] <- G[3:0]
                            [ bias: beta multiplier + start-up ] -> IB to every block
```

## Results

Figures from `signoff run signoff/codgm3.toml` on a clean clone of this tree (`.ci/run`), every block as
transistors, on the schematics with junction areas and estimated wire capacitors.
No layout is drawn yet and no figure comes from the model. "Worst" is the worst of the four corners (tt,
ss_hot, ff_cold, ss_cold).

| Figure | Typical target | tt | Worst | Limit | Status |
|---|---|---|---|---|---|
| gain at code 13, lowest over 470-670 MHz (ac) | 19 dB | 17.10 dB | 15.66 dB (ss_cold) | >= 16 dB | missed at ss_cold and ss_hot, pending |
| tone gain in the two-tone run (twotone) | | 17.07 dB | 15.58 dB (ss_cold) | >= 16 dB | met at tt, missed at ss_cold and ss_hot, pending |
| IIP3 at code 13, worst pair and side (twotone) | -6 dBm | -1.40 dBm | -3.44 dBm (ss_cold) | >= -10 dBm | met |
| IIP3 over 10 mismatch samples at tt (twotone) | | -1.70 dBm worst | | >= -10 dBm | met |
| DMGTR improvement over auxiliary off (dmgtr) | 8 dB | 9.09 dB | 4.78 dB (ss_hot) | >= 4 dB | met |
| NF at code 13, highest over the band (noise) | 4.5 dB | 5.80 dB | 6.96 dB (ss_hot) | <= 6 dB | missed at ss_hot, pending |
| S11, highest over the band and codes (ac) | -12 dB | -16.1 dB | -14.2 dB (ss_hot) | <= -9 dB | met |
| gain range at 570 MHz (steps) | 26 dB | 26.59 dB | 24.84 dB (ss_hot) | >= 24 dB | met |
| step error at 570 MHz (steps) | 0.25 dB | 0.06 dB | 0.17 dB (ff_cold) | <= 0.5 dB | met |
| power at code 13, auxiliary code 31 (power) | 35 mW | 35.5 mW | tt only | <= 42 mW | met |
| start-up settling, 1 us and 10 ms ramps (startup) | | 0.006 us | 0.39 us (ss_cold) | <= 10 us | met |
| lowest mu, 10 MHz to 10 GHz, codes 0 and 13 (stability) | | 1.010 | 1.009 | >= 1 | met |
| adjacent auxiliary codes with 6 dB improvement (trim) | 4 | 17 | tt only | >= 4 (stretch) | met |
| CMRR of the DMGTR stage at 570 MHz (ac) | | 7.5 dB | | no row | printed |
| trimmed auxiliary code | 4 to 27 | 10 | 8 to 10 | | |

Plots of the gain by code, the gain over the band and the improvement by auxiliary code at tt are in
doc/plots (`make plots`, from the same run's ngspice output).

The cascade model, the registered control logic with its reset test and flow, the drawn core and the
datasheet are not built yet. signoff/pending lists them with every missed row, and doc/design_notes.rst
records the attempts behind each miss.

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

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: balun, dmgtr, obuf, bias, auxdac |
| rtl/ | the gain decoder gdec in SystemVerilog and its Yosys script |
| top/ | codgm3.spice, which connects the blocks |
| benches/ | the sign-off benches, their fixtures and the operating-point decks |
| codgm3/ | gm/ID tables, measurements, trim, decoder netlister and DC tables |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code and the trim; planted faults |
| doc/ | design notes and the design review |

## Use

```
make typ     # twotone, ac and noise at tt: gain, IIP3, NF, S11, CMRR and aux_code
make test    # measurement tests, the decoder bench, then signoff run on every configuration
```

`make corners` and `make mc` repeat the typical runs at the other corners and over the mismatch set and
record them under runs/. `make gmid` builds the gm/ID tables, `make dc` the DC table of every block at the
four corners, `make gdec` the decoder's transistor netlist, and `make plots` the plots under doc/plots from the last sign-off run.

## Tools

The project needs ngspice 45, Yosys with read_slang, Icarus Verilog, GNU make, Python 3.11 with the
packages of requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest), the SKY130 kit under
PDK_ROOT, and `signoff`, the sign-off command installed on the machine. `make test` ends with `signoff run`
on every configuration in signoff/. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists what is not met or not
built yet.
