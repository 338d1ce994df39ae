* BALUN STAND-IN
* Two tones per side at half the differential level that the balun delivers, through 50 ohm per side.
* 56 mV per side and tone is what the balun gives for -25 dBm at the pin.
.param tone_level=56m
.param acode=0 gcode=13 side_amplitude={tone_level} second_amplitude={tone_level} f1=500e6 f2=505e6 common=0
Vtone1_p drive_p tone_p dc 0 ac 0.5 sin(0 {side_amplitude} {f1})
Vtone2_p tone_p bias_in dc 0 sin(0 {second_amplitude} {f2})
Vtone1_n drive_n tone_n dc 0 ac 0.5 {180*(1-common)} sin(0 {-side_amplitude} {f1})
Vtone2_n tone_n bias_in dc 0 sin(0 {-second_amplitude} {f2})
Vbias_in bias_in 0 {vdd-0.2}
Rdrive_p drive_p INP 50
Rdrive_n drive_n INN 50

* CODE DRIVERS
.include codes.spice

* STAGE AT MAXIMUM GAIN WITH ITS OWN BIAS, CONTROL AND LOAD
* The gain lines are held low by a bench source, because the decoder is static here and its cells would
* triple the CPU time of every trim.
Vlines_low lines_low 0 0
Xbias VDD 0 ib_bal ib_dmg ib_buf ib_dac bias
XMbalun_bias ib_bal ib_bal 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdmgtr VDD 0 INP INN DMGP DMGN vaux lines_low lines_low lines_low lines_low lines_low lines_low lines_low lines_low lines_low lines_low lines_low lines_low lines_low ib_dmg dmgtr
Xobuf VDD 0 DMGP DMGN OUTP OUTN ib_buf obuf
Xauxdac VDD 0 A0 A1 A2 A3 A4 ib_dac vaux auxdac

* MIXER LOAD
Rmixer OUTP OUTN 1k
Cmixer_p OUTP 0 0.5p
Cmixer_n OUTN 0 0.5p
