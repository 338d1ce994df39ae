obuf operating point with the dmgtr output level, the mixer load and a 50 uA bench bias
Vdd VDD 0 {vdd}
Vammeter_supply VDD vdd_obuf 0

* SOURCE AT THE DMGTR OUTPUT LEVEL
Vcommon common 0 0.27
Rsource_p common INP 100
Rsource_n common INN 100

* BLOCK
Xobuf vdd_obuf 0 INP INN OUTP OUTN IB obuf
Ibench IB 0 50u

* MIXER LOAD
Rmixer OUTP OUTN 1k
Cmixer_p OUTP 0 0.5p
Cmixer_n OUTN 0 0.5p

.control
op
let i_supply = i(vammeter_supply)
let i_source_p = abs(@m.xobuf.xmsource_p.msky130_fd_pr__pfet_01v8[id])
let i_boost_p = abs(@m.xobuf.xmboost_p.msky130_fd_pr__pfet_01v8[id])
let i_follow_p = abs(@m.xobuf.xmfollow_p.msky130_fd_pr__pfet_01v8[id])
let i_follow_n = abs(@m.xobuf.xmfollow_n.msky130_fd_pr__pfet_01v8[id])
let vsg_follow_p = v(outp) - v(inp)
let vsd_source_p = v(vdd_obuf) - v(outp)
let vdsat_source_p = abs(@m.xobuf.xmsource_p.msky130_fd_pr__pfet_01v8[vdsat])
let vsg_diode = v(vdd_obuf) - v(ib)
echo "v_inp = $&v(inp)"
echo "v_outp = $&v(outp)"
echo "v_outn = $&v(outn)"
echo "v_ib = $&v(ib)"
echo "v_boost_p = $&v(xobuf.boost_p)"
echo "vsg_diode = $&vsg_diode"
echo "vsg_follow_p = $&vsg_follow_p"
echo "vsd_source_p = $&vsd_source_p"
echo "vdsat_source_p = $&vdsat_source_p"
echo "i_supply = $&i_supply"
echo "i_source_p = $&i_source_p"
echo "i_boost_p = $&i_boost_p"
echo "i_follow_p = $&i_follow_p"
echo "i_follow_n = $&i_follow_n"
.endc
.end
