supply power at maximum gain, full-scale auxiliary code
.include top/codgm3.spice
.include benches/common/board.spice
Vdd VDD 0 {vdd}
Vsource emf 0 0
.param gcode=13 acode=31
.control
save v(vdd) i(vdd)
tran 0.1n 300n 0 0.1n
let supply = -v(vdd)*i(vdd)
meas tran power avg supply from=200n to=300n
let power_mw = power*1000
print power_mw
.endc
.end
