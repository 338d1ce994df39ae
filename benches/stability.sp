two-port S parameters at minimum and maximum gain with the mixer load
.include top/codgm3.spice
.include benches/common/codes.spice
.param gcode=13 acode=31
Vdd VDD 0 {vdd}
Vport1 rfin_board 0 dc 0 ac 1 portnum 1 z0 50
Ccouple rfin_board RFIN 1n
Cpad RFIN 0 0.3p
Xdut VDD 0 RFIN OUTP OUTN G0 G1 G2 G3 A0 A1 A2 A3 A4 codgm3
* The differential port stands in for the mixer's 1 kohm; its capacitance stays.
Vport2 OUTP OUTN dc 0 ac 0 portnum 2 z0 1000
Cmixer_p OUTP 0 0.5p
Cmixer_n OUTN 0 0.5p
.control
alterparam gcode = 13
reset
sp dec 20 10e6 10e9
wrdata stability_13.txt s_1_1 s_1_2 s_2_1 s_2_2
destroy all
alterparam gcode = 0
reset
sp dec 20 10e6 10e9
wrdata stability_0.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
