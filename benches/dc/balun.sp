balun operating point

* BENCH
VDD VDD 0 {vdd}
VSS VSS 0 0
IIB VDD IB 50u
Vsource SOURCE VSS 0
Rsource SOURCE PIN 50
Cexternal PIN RFIN 1n
Cpad RFIN VSS 0.3p
Cload_p OUTP VSS 0.7p
Cload_n OUTN VSS 0.7p
Cwire_load_p OUTP VSS 5f
Cwire_load_n OUTN VSS 5f
XDUT VDD VSS RFIN OUTP OUTN IB balun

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

* BRANCH CURRENTS
let i_supply = -i(vdd)
echo "i_vdd = $&i_supply"
echo "i_cg = $&@m.xdut.xmcg.msky130_fd_pr__nfet_01v8[id]"
echo "i_cs = $&@m.xdut.xmcs.msky130_fd_pr__nfet_01v8[id]"
echo "i_replica = $&@m.xdut.xmrep.msky130_fd_pr__nfet_01v8[id]"
echo "i_cs_bias = $&@m.xdut.xmb2.msky130_fd_pr__nfet_01v8[id]"
echo "i_pmos_mirror = $&@m.xdut.xmn2.msky130_fd_pr__nfet_01v8[id]"
echo "i_ib_diode = $&@m.xdut.xmb.msky130_fd_pr__nfet_01v8[id]"

* SATURATION MARGINS
let margin_cg = @m.xdut.xmcg.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmcg.msky130_fd_pr__nfet_01v8[vdsat]
let margin_cs = @m.xdut.xmcs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmcs.msky130_fd_pr__nfet_01v8[vdsat]
let margin_cascode = @m.xdut.xmcc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmcc.msky130_fd_pr__nfet_01v8[vdsat]
let margin_replica_source = @m.xdut.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "vmargin_cg = $&margin_cg"
echo "vmargin_cs = $&margin_cs"
echo "vmargin_cascode = $&margin_cascode"
echo "vmargin_replica_source = $&margin_replica_source"
.endc
.end
