auxdac operating point at code 8

* BENCH
Vdd VDD 0 {vdd}
Iib 0 IB 50u
Va0 A0 0 0
Va1 A1 0 0
Va2 A2 0 0
Va3 A3 0 {vdd}
Va4 A4 0 0
Xdut VDD 0 A0 A1 A2 A3 A4 IB VAUX auxdac

.control
op
let supply = -i(vdd)
echo "i_supply = $&supply"
echo "v_vaux = $&v(vaux)"
echo "v_ib = $&v(ib)"
echo "v_replica_drain = $&v(xdut.x)"
echo "v_hold = $&v(xdut.h)"
echo "i_replica = $&@m.xdut.xmrep.msky130_fd_pr__nfet_01v8[id]"
let lsb = @m.xdut.xmsrc3.msky130_fd_pr__pfet_01v8[id]/8
echo "i_lsb = $&lsb"
.endc
.end
