* BOARD
* Command benches set source_dtemp to 16.85 C less the circuit temperature, so the source resistor is at
* 290 K. An instance temp= reads 27 K hot in ngspice 45.
.param source_dtemp=0
Rsource emf rfin_board 50 dtemp={source_dtemp}
Ccouple rfin_board RFIN 1n
Cpad RFIN 0 0.3p

* CODE DRIVERS
.param gcode=13 acode=0
.include codes.spice

* DEVICE UNDER TEST
Xdut VDD 0 RFIN OUTP OUTN G0 G1 G2 G3 A0 A1 A2 A3 A4 codgm3

* MIXER LOAD
Rmixer OUTP OUTN 1k
Cmixer_p OUTP 0 0.5p
Cmixer_n OUTN 0 0.5p
