whole amplifier operating point at maximum gain and auxiliary code 16

* BOARD
Vdd VDD 0 {vdd}
Rsource rfin_board 0 50
Ccouple rfin_board RFIN 1n
Cpad RFIN 0 0.3p
Xdut VDD 0 RFIN OUTP OUTN G0 G1 G2 G3 A0 A1 A2 A3 A4 codgm3
Rmixer OUTP OUTN 1k
Cmixer_p OUTP 0 0.5p
Cmixer_n OUTN 0 0.5p
Vg0 G0 0 {vdd}
Vg1 G1 0 0
Vg2 G2 0 {vdd}
Vg3 G3 0 {vdd}
Va0 A0 0 0
Va1 A1 0 0
Va2 A2 0 0
Va3 A3 0 0
Va4 A4 0 {vdd}

.control
op
let supply = -i(vdd)
echo "i_supply = $&supply"
echo "v_rfin = $&v(rfin)"
echo "v_balun_outp = $&v(xdut.bal_p)"
echo "v_balun_outn = $&v(xdut.bal_n)"
echo "v_dmgtr_outp = $&v(xdut.dmg_p)"
echo "v_dmgtr_outn = $&v(xdut.dmg_n)"
echo "v_dmgtr_tail = $&v(xdut.xdmgtr.tail)"
echo "v_vaux = $&v(xdut.vaux)"
echo "v_outp = $&v(outp)"
echo "v_outn = $&v(outn)"
echo "v_ib_bal = $&v(xdut.ib_bal)"
echo "v_ib_dmg = $&v(xdut.ib_dmg)"
echo "v_ib_buf = $&v(xdut.ib_buf)"
echo "v_ib_dac = $&v(xdut.ib_dac)"
.endc
.end
