start-up from an all-zero supply with a fast and a slow ramp
.param ramp=1u
Vdd VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* CIRCUIT WITH AMMETERS IN THE BIAS LINES
* Codes are tied to the supply so they rise with it (gain code 13, auxiliary code 16).
Xbias VDD 0 bias_bal bias_dmg bias_buf bias_dac bias
Vammeter_bal bias_bal ib_bal 0
Vammeter_dmg ib_dmg bias_dmg 0
Vammeter_buf ib_buf bias_buf 0
Vammeter_dac bias_dac ib_dac 0
Rsource rfin_board 0 50
Ccouple rfin_board RFIN 1n
Cpad RFIN 0 0.3p
Xbalun VDD 0 RFIN bal_p bal_n ib_bal balun
Xdmgtr VDD 0 bal_p bal_n dmg_p dmg_n vaux t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 ib_dmg dmgtr
Xobuf VDD 0 dmg_p dmg_n OUTP OUTN ib_buf obuf
Xauxdac VDD 0 A0 A1 A2 A3 A4 ib_dac vaux auxdac
Xgdec VDD 0 G0 G1 G2 G3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 gdec
Rg0 G0 VDD 200
Rg1 G1 0 200
Rg2 G2 VDD 200
Rg3 G3 VDD 200
Ra0 A0 0 200
Ra1 A1 0 200
Ra2 A2 0 200
Ra3 A3 0 200
Ra4 A4 VDD 200
Rmixer OUTP OUTN 1k
Cmixer_p OUTP 0 0.5p
Cmixer_n OUTN 0 0.5p

.control
save i(vammeter_bal) i(vammeter_dmg) i(vammeter_buf) i(vammeter_dac)
op
echo "operating point $&i(vammeter_bal) $&i(vammeter_dmg) $&i(vammeter_buf) $&i(vammeter_dac)"
destroy all
tran 5n 41u 0 5n uic
wrdata startup_fast.txt i(vammeter_bal) i(vammeter_dmg) i(vammeter_buf) i(vammeter_dac)
destroy all
alterparam ramp = 10m
reset
tran 200n 10.04m 0 500n uic
wrdata startup_slow.txt i(vammeter_bal) i(vammeter_dmg) i(vammeter_buf) i(vammeter_dac)
.endc
.end
