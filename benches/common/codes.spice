Vg0 g0_drive 0 {vdd*(floor(gcode)-2*floor(gcode/2))}
Vg1 g1_drive 0 {vdd*(floor(gcode/2)-2*floor(gcode/4))}
Vg2 g2_drive 0 {vdd*(floor(gcode/4)-2*floor(gcode/8))}
Vg3 g3_drive 0 {vdd*(floor(gcode/8)-2*floor(gcode/16))}
Va0 a0_drive 0 {vdd*(floor(acode)-2*floor(acode/2))}
Va1 a1_drive 0 {vdd*(floor(acode/2)-2*floor(acode/4))}
Va2 a2_drive 0 {vdd*(floor(acode/4)-2*floor(acode/8))}
Va3 a3_drive 0 {vdd*(floor(acode/8)-2*floor(acode/16))}
Va4 a4_drive 0 {vdd*(floor(acode/16)-2*floor(acode/32))}
Rg0 g0_drive G0 200
Rg1 g1_drive G1 200
Rg2 g2_drive G2 200
Rg3 g3_drive G3 200
Ra0 a0_drive A0 200
Ra1 a1_drive A1 200
Ra2 a2_drive A2 200
Ra3 a3_drive A3 200
Ra4 a4_drive A4 200
