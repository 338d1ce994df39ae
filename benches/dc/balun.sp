balun operating point with IB from the bias cell

* BENCH
VDD VDD 0 {vdd}
VSS VSS 0 0
Vdd_bias vdd_bias 0 {vdd}
Vsource SOURCE VSS 0
Rsource SOURCE PIN 50
Cexternal PIN RFIN 1n
Cpad RFIN VSS 0.3p
Cload_p OUTP VSS 0.9p
Cload_n OUTN VSS 0.9p
Cwire_load_p OUTP VSS 5f
Cwire_load_n OUTN VSS 5f
XDUT VDD VSS RFIN OUTP OUTN IB balun

* BIAS CELL
* IB_BAL rises at the hot corners and falls to about 35 uA at ss_cold, so the levels below follow the
* chain. The other outputs end in kit diodes as the blocks hold them.
Xbias vdd_bias VSS ib_bal bias_dmg bias_buf bias_dac bias
Vammeter_ib ib_bal IB 0
Xdiode_dac bias_dac bias_dac VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdiode_dmg bias_dmg bias_dmg vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdiode_buf bias_buf bias_buf vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
op

* NODE VOLTAGES
echo "v_rfin = $&v(rfin)"
echo "v_gcg = $&v(xdut.gcg)"
echo "v_grep = $&v(xdut.grep)"
echo "v_srep = $&v(xdut.srep)"
echo "v_gcs = $&v(xdut.gcs)"
echo "v_gcc = $&v(xdut.gcc)"
echo "v_mid = $&v(xdut.mid)"
echo "v_bmid = $&v(xdut.bmid)"
echo "v_ib = $&v(ib)"
echo "v_pbias = $&v(xdut.pbias)"
echo "v_outp = $&v(outp)"
echo "v_outn = $&v(outn)"
let gate_room = v(vdd) - v(xdut.gcg)
echo "v_gcg_below_vdd = $&gate_room"

* BRANCH CURRENTS
let i_supply = -i(vdd)
echo "i_vdd = $&i_supply"
echo "i_ib = $&i(vammeter_ib)"
echo "i_cg = $&@m.xdut.xmcg.msky130_fd_pr__nfet_01v8[id]"
echo "i_cs = $&@m.xdut.xmcs.msky130_fd_pr__nfet_01v8[id]"
echo "i_replica = $&@m.xdut.xmrep.msky130_fd_pr__nfet_01v8[id]"
echo "i_cs_bias = $&@m.xdut.xmb2.msky130_fd_pr__nfet_01v8[id]"
echo "i_pmos_mirror = $&@m.xdut.xmn2.msky130_fd_pr__nfet_01v8[id]"

* SATURATION MARGINS
let margin_cg = @m.xdut.xmcg.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmcg.msky130_fd_pr__nfet_01v8[vdsat]
let margin_cs = @m.xdut.xmcs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmcs.msky130_fd_pr__nfet_01v8[vdsat]
let margin_cascode = @m.xdut.xmcc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmcc.msky130_fd_pr__nfet_01v8[vdsat]
let margin_cs_bias = @m.xdut.xmb2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
let margin_bias_cascode = @m.xdut.xmbc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmbc.msky130_fd_pr__nfet_01v8[vdsat]
let margin_replica_source = @m.xdut.xmp3.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmp3.msky130_fd_pr__pfet_01v8[vdsat]
let margin_cs_bias_source = @m.xdut.xmp2a.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmp2a.msky130_fd_pr__pfet_01v8[vdsat]
let margin_pmos_mirror = @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
echo "vmargin_cg = $&margin_cg"
echo "vmargin_cs = $&margin_cs"
echo "vmargin_cascode = $&margin_cascode"
echo "vmargin_cs_bias = $&margin_cs_bias"
echo "vmargin_bias_cascode = $&margin_bias_cascode"
echo "vmargin_replica_source = $&margin_replica_source"
echo "vmargin_cs_bias_source = $&margin_cs_bias_source"
echo "vmargin_pmos_mirror = $&margin_pmos_mirror"

* GM/ID OF THE SIGNAL DEVICES
let gmid_cg = @m.xdut.xmcg.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xmcg.msky130_fd_pr__nfet_01v8[id]
let gmid_cs = @m.xdut.xmcs.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xmcs.msky130_fd_pr__nfet_01v8[id]
echo "gmid_cg = $&gmid_cg"
echo "gmid_cs = $&gmid_cs"
.endc
.end
