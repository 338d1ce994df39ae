dmgtr operating point at maximum gain, VAUX from the auxiliary DAC at code 8

* BENCH
Vdd VDD 0 {vdd}
Iib IB 0 50u
Idac 0 ib_dac 50u
Va_high a_high 0 {vdd}
Xdac VDD 0 0 0 0 a_high 0 ib_dac VAUX auxdac
Vinp INP 0 0.9
Vinn INN 0 0.9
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
echo "v_sense = $&v(xdut.cms)"
echo "v_main_gate = $&v(xdut.gmp)"
echo "v_aux_gate = $&v(xdut.gap)"
echo "i_main = $&@m.xdut.xmmp.msky130_fd_pr__pfet_01v8[id]"
echo "i_aux = $&@m.xdut.xmap.msky130_fd_pr__nfet_01v8[id]"
echo "i_tail = $&@m.xdut.xmt0.msky130_fd_pr__pfet_01v8[id]"
let gm_main = @m.xdut.xmmp.msky130_fd_pr__pfet_01v8[gm]
let gm_aux = @m.xdut.xmap.msky130_fd_pr__nfet_01v8[gm]
let share = gm_aux/(gm_aux + gm_main)
echo "gm_main = $&gm_main"
echo "gm_aux = $&gm_aux"
echo "aux_share = $&share"
let copy = @m.xdut.xmap.msky130_fd_pr__nfet_01v8[id] / (10*@m.xdac.xmrep.msky130_fd_pr__nfet_01v8[id])
echo "aux_copy_ratio = $&copy"
let margin_tail = @m.xdut.xmt0.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmt0.msky130_fd_pr__pfet_01v8[vdsat]
let margin_main = @m.xdut.xmmp.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmmp.msky130_fd_pr__pfet_01v8[vdsat]
let switch_drive = v(vdd) - v(outp)
echo "vmargin_tail = $&margin_tail"
echo "vmargin_main = $&margin_main"
echo "v_switch_drive = $&switch_drive"
.endc
.end
