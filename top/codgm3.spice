.subckt codgm3 VDD VSS RFIN OUTP OUTN G0 G1 G2 G3 A0 A1 A2 A3 A4
Xbias VDD VSS ib_bal ib_dmg ib_buf ib_dac bias
Xbalun VDD VSS RFIN bal_p bal_n ib_bal balun
Xdmgtr VDD VSS bal_p bal_n dmg_p dmg_n vaux t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 ib_dmg dmgtr
Xobuf VDD VSS dmg_p dmg_n OUTP OUTN ib_buf obuf
Xauxdac VDD VSS A0 A1 A2 A3 A4 ib_dac vaux auxdac
Xgdec VDD VSS G0 G1 G2 G3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 gdec

* WIRE ESTIMATES
Cwire_bal_p bal_p VSS 15f
Cwire_bal_n bal_n VSS 15f
Cwire_dmg_p dmg_p VSS 10f
Cwire_dmg_n dmg_n VSS 10f
Cwire_vaux vaux VSS 20f
Cwire_ib_bal ib_bal VSS 20f
Cwire_ib_dmg ib_dmg VSS 20f
Cwire_ib_buf ib_buf VSS 20f
Cwire_ib_dac ib_dac VSS 20f
.ends codgm3
