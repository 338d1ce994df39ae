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

@RESULTS@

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
four corners, and `make gdec` the decoder's transistor netlist.

## Tools

The project needs ngspice 45, Yosys with read_slang, Icarus Verilog, GNU make, Python 3.11 with the
packages of requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest), the SKY130 kit under
PDK_ROOT, and `signoff`, the sign-off command installed on the machine. `make test` ends with `signoff run`
on every configuration in signoff/. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists what is not met or not
built yet.
