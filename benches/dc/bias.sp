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
* The input diodes of balun, auxdac, dmgtr and obuf
Xdiode_bal diode_bal diode_bal 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
Xdiode_dac diode_dac diode_dac 0 0 sky130_fd_pr__nfet_01v8 w=256 l=4 nf=32 ad=38.28 as=38.28 pd=273.6 ps=273.6
Xdiode_dmg diode_dmg diode_dmg VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=0.25 nf=18 ad=13.78 as=13.78 pd=100.5 ps=100.5
Xdiode_buf diode_buf diode_buf VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=20 ad=15.23 as=15.23 pd=111.1 ps=111.1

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
echo "v_vm = $&v(xbias.vm)"
* Saturation margins, drain-source voltage above vdsat
let sat_xm2 = @m.xbias.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let sat_xmbal = abs(@m.xbias.xmbal.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmbal.msky130_fd_pr__pfet_01v8[vdsat])
let sat_xmcopy = abs(@m.xbias.xmcopy.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmcopy.msky130_fd_pr__pfet_01v8[vdsat])
let sat_xmdmg = @m.xbias.xmdmg.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmdmg.msky130_fd_pr__nfet_01v8[vdsat]
let sat_xmbuf = @m.xbias.xmbuf.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmbuf.msky130_fd_pr__nfet_01v8[vdsat]
echo "sat_xm2 = $&sat_xm2"
echo "sat_xmbal = $&sat_xmbal"
echo "sat_xmcopy = $&sat_xmcopy"
echo "sat_xmdmg = $&sat_xmdmg"
echo "sat_xmbuf = $&sat_xmbuf"
.endc
.end
