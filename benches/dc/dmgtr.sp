dmgtr operating point at maximum gain, VAUX from the auxiliary DAC at code 11

* BENCH
Vdd VDD 0 {vdd}
Iib IB 0 50u
Idac 0 ib_dac 50u
Va_high a_high 0 {vdd}
Xdac VDD 0 a_high a_high 0 a_high 0 ib_dac VAUX auxdac
Vinp INP 0 1.5
Vinn INN 0 1.5
Vlines lines 0 0
Xdut VDD 0 INP INN OUTP OUTN VAUX lines lines lines lines lines lines lines lines lines lines lines lines lines IB dmgtr
Cload_p OUTP 0 0.1p
Cload_n OUTN 0 0.1p

.control
op
let supply = -i(vdd)
echo "i_supply = $&supply"
echo "v_outp = $&v(outp)"
echo "v_outn = $&v(outn)"
echo "v_tail = $&v(xdut.tail)"
echo "v_ib = $&v(ib)"
echo "v_vaux = $&v(vaux)"
echo "v_main_gate = $&v(xdut.gmp)"
echo "v_aux_gate = $&v(xdut.gap)"
echo "i_main = $&@m.xdut.xmmp.msky130_fd_pr__pfet_01v8[id]"
echo "i_aux = $&@m.xdut.xmap0.msky130_fd_pr__pfet_01v8[id]"
echo "i_tail = $&@m.xdut.xmt0.msky130_fd_pr__pfet_01v8[id]"
let margin_tail = @m.xdut.xmt0.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmt0.msky130_fd_pr__pfet_01v8[vdsat]
let margin_main = @m.xdut.xmmp.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmmp.msky130_fd_pr__pfet_01v8[vdsat]
let switch_drive = v(vdd) - v(outp)
echo "vmargin_tail = $&margin_tail"
echo "vmargin_main = $&margin_main"
echo "v_switch_drive = $&switch_drive"
.endc
.end
