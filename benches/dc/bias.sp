bias operating point with a kit diode on every output, as the blocks hold them
Vdd VDD 0 {vdd}
Vammeter_supply VDD vdd_bias 0

* BLOCK
Xbias vdd_bias 0 bias_bal bias_dmg bias_buf bias_dac bias

* OUTPUT DIODES AND AMMETERS
Vammeter_bal bias_bal diode_bal 0
Vammeter_dac bias_dac diode_dac 0
Vammeter_dmg diode_dmg bias_dmg 0
Vammeter_buf diode_buf bias_buf 0
Xdiode_bal diode_bal diode_bal 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdiode_dac diode_dac diode_dac 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdiode_dmg diode_dmg diode_dmg VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdiode_buf diode_buf diode_buf VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
op
let i_supply = i(vammeter_supply)
let i_core = abs(@m.xbias.xm1.msky130_fd_pr__nfet_01v8[id])
let i_sense = abs(@m.xbias.xmsense.msky130_fd_pr__nfet_01v8[id])
let i_inject = abs(@m.xbias.xminject.msky130_fd_pr__pfet_01v8[id])
echo "i_bal = $&i(vammeter_bal)"
echo "i_dac = $&i(vammeter_dac)"
echo "i_dmg = $&i(vammeter_dmg)"
echo "i_buf = $&i(vammeter_buf)"
echo "i_core = $&i_core"
echo "i_supply = $&i_supply"
echo "i_sense = $&i_sense"
echo "i_inject = $&i_inject"
echo "v_bal = $&v(bias_bal)"
echo "v_dac = $&v(bias_dac)"
echo "v_dmg = $&v(bias_dmg)"
echo "v_buf = $&v(bias_buf)"
echo "v_vn = $&v(xbias.vn)"
echo "v_vp = $&v(xbias.vp)"
echo "v_vr = $&v(xbias.vr)"
echo "v_run = $&v(xbias.run)"
.endc
.end
