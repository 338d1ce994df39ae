# DEVICE TABLE
# Sizes follow the stage netlist: w is the total width of one device, nf its fingers, count the number
# of identical devices in parallel, parts the pieces each device is cut into for the common centroid.
# An empty entry (neutral) is not drawn.
set table {
    main      {w 320  l 0.18 nf 64  count 1 parts 4}
    aux       {w 320  l 0.25 nf 40  count 1 parts 2}
    tail      {w 800  l 0.25 nf 160 count 2 parts 8 rows 2}
    reference {w 90   l 0.25 nf 18}
    dummy     {nf 2}
    shunt_switch {l 0.15}
    couple_main {w 42 l 42}
    couple_aux  {w 50 l 50}
    neutral     {w 12 l 12}
    sense     {w 0.35 l 20}
    divider   {w 0.35 l 8}
    bias_main {w 0.35 l 20}
    bias_aux  {w 0.35 l 20}
    load      {w 5.73 l 7.6 units 4}
    trim      {w 5.73 l 1.6 units 1}
    first_inverter  {l 0.15 wp 8 nfp 2 wn 8 nfn 2}
    second_inverter {l 0.15 wp 8 nfp 2 wn 8 nfn 2}
}

# One entry per shunt, 1 to 13: unit length, units per side, switch width and fingers
set shunts {
    {1.022 12 260 52}
    {0.827 9  185 37}
    {0.714 7  130 26}
    {0.512 5  105 21}
    {0.757 5  65  13}
    {0.914 4  60  12}
    {0.723 3  45  9}
    {1.317 3  40  8}
    {0.843 2  30  6}
    {1.374 2  20  4}
    {0.516 1  20  4}
    {0.922 1  15  3}
    {1.551 1  20  4}
}

# LAYOUT KNOBS (um)
set unit_space  1.3    ;# between resistor units of the bank
set dummy_shortest 0.51 ;# shortest dummy unit, a 0.35 um body (P+poly.1a in Magic's rules)
set part_gap    0.6    ;# between transistor parts of a row
set trunk_width 3.0    ;# OUTP and OUTN trunks of the bank, metal2 and metal3
set trunk_gap   2.0    ;# trunk to the switch rail of its row, with a substrate strip between
set rail_offset 2.2    ;# switch rails clear of the unit heads, from the body end
set rail_width  1.5    ;# switch rails, metal3
set strap_width 1.5    ;# metal1 strap from a unit head to its trunk
set strap_neck  0.5    ;# the strap where it passes under the rail of the other side
set spine_clear 1.0    ;# trunks and rails in metal2 only this far either side of a spine of the other output
set spine_width 4.0    ;# metal4 spines from the bank to the pairs
set spine_pairs 3
set switch_span 4      ;# units per side served by one part of a shunt switch
set switch_bus  0.8    ;# switch buses at the finger ends, so little of each stripe runs under the other
set bias_pitch 2.0
set bias_segment 10.0  ;# longer bias resistors are folded into an odd number of series segments
set bank_width  200    ;# longest bank row before a new row starts
set cap_gap     4.0
set gate_width  1.5    ;# gate lines of the transistor rows, metal2
set channel_width 2.0  ;# gate channels on both sides, metal3
set vdd_width   3.0    ;# VDD strap, metal3, from the drivers up to the tail
set vss_width   4.0    ;# VSS strap, metal3, beside the bank up to the bias resistors
set driver_columns 2   ;# switch driver columns left of the bank

# PRIMITIVES
proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

array set level_name {0 locali 1 metal1 2 metal2 3 metal3 4 metal4}
array set cut_name {0 mcon 1 via1 2 via2 3 via3}

# Metal and via stack, level 0 (li) to 4
proc stack {bottom top x1 y1 x2 y2} {
    global level_name cut_name
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    for {set level $bottom} {$level <= $top} {incr level} {
        rect $level_name($level) [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect $cut_name($level) $x1 $y1 $x2 $y2
    }
}

# Substrate or well tap
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali $x1 $y1 $x2 $y2
}

# Tap ring, 0.5 um wide
proc ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + 0.5}]
    tap $kind $x1 [expr {$y2 - 0.5}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + 0.5}] $y2
    tap $kind [expr {$x2 - 0.5}] $y1 $x2 $y2
}

# Ring side up to metal
proc ring_tie {top x y} {
    stack 0 $top [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
}

# DEVICES FROM THE KIT GENERATORS
# The kit's procedures always draw at the origin of the edit cell, so each distinct device is drawn
# once into its own cell, placed by its centre and flattened with the rest at the end.
proc device {generator parameters x y} {
    global device_cells work_cell
    set key "$generator $parameters"
    if {![info exists device_cells($key)]} {
        set name device_[array size device_cells]
        set device_cells($key) $name
        load $name
        box values 0 0 0 0
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
        load $work_cell
    }
    units internal
    getcell $device_cells($key) child 0 0 parent [um $x] [um $y]
}

# Stripe pitch of the generator: multi-finger gates are spaced as if at least 0.185 long
proc finger_pitch {l {nf 2}} {
    if {$nf > 1 && $l < 0.185} {set l 0.185}
    return [expr {2 * ceil(($l / 2.0 + 0.145) * 100 - 1e-6) / 100.0}]
}

# Poly contact row offset from the diffusion edge
proc gate_offset {type} {
    return [expr {$type eq "pfet" ? 0.155 : 0.11}]
}

# Part width, diffusion edge to edge
proc part_width {l nf} {
    return [expr {$nf * [finger_pitch $l $nf] + 0.29}]
}

# Source or drain metal of the generator, only from the finger end that holds the stripe's bus, so
# that the metal1 stripes of the two nets do not face each other. The rest of the stripe is li, a few
# hundred ohms per stripe, so rows use it only on pair drains, never on a switch or a source.
proc stripe_cover {result net yc half} {
    if {![dict exists $result bus,$net]} {return 100}
    lassign [dict get $result bus,$net] low high
    set contact [expr {2 * $half - 0.12}]
    if {$low > $yc} {
        set reach [expr {$yc + $half - 0.06 - $low + 0.1}]
        set sign -
    } elseif {$high < $yc} {
        set reach [expr {$high - $yc + $half - 0.06 + 0.1}]
        set sign +
    } else {
        return 100
    }
    set percent [expr {int(ceil(100.0 * $reach / $contact))}]
    if {$percent >= 100} {return 100}
    return $sign$percent
}

# ROW OF TRANSISTOR PARTS
# parts: {nf gate even odd}, even and odd being the nets of the even and odd stripes. A part whose
# gate is its even net is a dummy. buses: metal2 over the fingers, top first. lines: gate lines above
# and below the row, nearest first, a pair {upper lower} taking one net above and the other below.
# slot: bus height, spread from the top to the bottom of the fingers; 0 fills the fingers.
proc mos_row {type l finger parts buses lines x0 yc {slot 0} {short 0}} {
    global part_gap gate_width
    set offset [gate_offset $type]
    set half [expr {$finger / 2.0}]
    set result [dict create]

    set count [llength $buses]
    if {$slot > 0 && $count > 1} {
        set step [expr {($finger - 0.2 - $slot) / ($count - 1)}]
    } else {
        set slot [expr {($finger - 0.2 - 0.3 * ($count - 1)) / $count}]
        set step [expr {$slot + 0.3}]
    }
    set index 0
    foreach net $buses {
        set top [expr {$yc + $half - 0.1 - $index * $step}]
        dict set result bus,$net [list [expr {$top - $slot}] $top]
        incr index
    }
    set index 0
    foreach line $lines {
        lassign [concat $line $line] upper lower
        set low [expr {$yc + $half + $offset + 0.9 + $index * ($gate_width + 0.5)}]
        dict set result top,$upper [list $low [expr {$low + $gate_width}]]
        dict set result bottom,$lower [list [expr {2 * $yc - $low - $gate_width}] [expr {2 * $yc - $low}]]
        incr index
    }

    set x $x0
    foreach part $parts {
        lassign $part nf gate even odd
        set width [part_width $l $nf]
        set pitch [finger_pitch $l $nf]
        set xc [expr {$x + $width / 2.0}]
        set cover {100 100}
        if {$short} {
            set cover [list [stripe_cover $result $even $yc $half] [stripe_cover $result $odd $yc $half]]
        }
        # the generator's even stripes are drains
        device sky130_fd_pr__${type}_01v8 [list w $finger l $l nf $nf guard 0 min_allc 0 topc 1 botc 1 \
            viasrc [lindex $cover 1] viadrn [lindex $cover 0]] $xc $yc

        # gate bars on both ends; min_allc 0 puts a contact on every finger end, and the heads sit
        # closer than the poly and li spacing, so the bars must merge them
        set first [expr {$xc - ($nf - 1) / 2.0 * $pitch}]
        set last [expr {$xc + ($nf - 1) / 2.0 * $pitch}]
        foreach side {1 -1} {
            set edge [expr {$yc + $side * ($half + $offset)}]
            rect poly [expr {$first - 0.165}] $edge [expr {$last + 0.165}] [expr {$edge + $side * 0.33}]
            rect locali [expr {$first - 0.165}] [expr {$edge + $side * 0.08}] [expr {$last + 0.165}] [expr {$edge + $side * 0.25}]
            rect metal1 [expr {$first - 0.145}] [expr {$edge + $side * 0.05}] [expr {$last + 0.145}] [expr {$edge + $side * 0.6}]
        }

        # stripes onto their buses
        for {set stripe 0} {$stripe <= $nf} {incr stripe} {
            set sx [expr {$xc + ($stripe - $nf / 2.0) * $pitch}]
            set net [expr {$stripe % 2 ? $odd : $even}]
            if {![dict exists $result bus,$net]} continue
            lassign [dict get $result bus,$net] y1 y2
            rect metal1 [expr {$sx - 0.13}] [expr {$y1 - 0.05}] [expr {$sx + 0.13}] [expr {$y2 + 0.05}]
            rect via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
        }

        if {$gate eq $even} {
            # dummy gate to its rail
            set sx [expr {$xc - $nf / 2.0 * $pitch}]
            foreach side {1 -1} {
                rect metal1 [expr {$sx - 0.115}] [expr {$yc + $side * ($half - 0.2)}] [expr {$sx + 0.115}] [expr {$yc + $side * ($half + $offset + 0.3)}]
                rect metal1 [expr {$sx - 0.115}] [expr {$yc + $side * ($half + $offset + 0.05)}] $first [expr {$yc + $side * ($half + $offset + 0.6)}]
            }
        } else {
            # gate bars to the gate lines
            foreach side {top bottom} sign {1 -1} {
                if {![dict exists $result $side,$gate]} continue
                lassign [dict get $result $side,$gate] y1 y2
                set bar [expr {$yc + $sign * ($half + $offset + 0.3)}]
                set far [expr {$sign > 0 ? $y2 : $y1}]
                rect metal1 [expr {$xc - 0.25}] $bar [expr {$xc + 0.25}] $far
                rect via1 [expr {$xc - 0.18}] [expr {$y1 + 0.1}] [expr {$xc + 0.18}] [expr {$y2 - 0.1}]
            }
        }
        set x [expr {$x + $width + $part_gap}]
    }
    set x1 $x0
    set x2 [expr {$x - $part_gap}]
    dict set result x1 $x1
    dict set result x2 $x2
    dict set result device_top [expr {$yc + $half + $offset + 0.6}]
    dict set result device_bottom [expr {$yc - $half - $offset - 0.6}]
    set outer [expr {$half + $offset + 0.9 + [llength $lines] * ($gate_width + 0.5)}]
    dict set result top [expr {$yc + $outer}]
    dict set result bottom [expr {$yc - $outer}]

    # buses and gate lines along the row
    foreach key [dict keys $result bus,*] {
        lassign [dict get $result $key] y1 y2
        rect metal2 [expr {$x1 - 0.5}] $y1 [expr {$x2 + 0.5}] $y2
    }
    foreach key [concat [dict keys $result top,*] [dict keys $result bottom,*]] {
        lassign [dict get $result $key] y1 y2
        rect metal2 [expr {$x1 - 0.5}] $y1 [expr {$x2 + 0.5}] $y2
    }
    return $result
}

# Fingers of one part; a device must split evenly
proc part_fingers {device} {
    set total [expr {[dict get $device nf] * [dict get $device count]}]
    if {$total % [dict get $device parts]} {
        error "$total fingers do not split into [dict get $device parts] parts"
    }
    return [expr {$total / [dict get $device parts]}]
}

# ABBA parts with end dummies
proc pair_parts {nf_part parts gate_a drain_a gate_b drain_b source} {
    global dummy_nf
    set list [list [list $dummy_nf $source $source $source]]
    for {set index 0} {$index < 2 * $parts} {incr index} {
        if {[lindex {0 1 1 0} [expr {$index % 4}]] == 0} {
            lappend list [list $nf_part $gate_a $source $drain_a]
        } else {
            lappend list [list $nf_part $gate_b $source $drain_b]
        }
    }
    lappend list [list $dummy_nf $source $source $source]
    return $list
}

proc row_width {l parts} {
    global part_gap
    set width [expr {-$part_gap}]
    foreach part $parts {
        set width [expr {$width + [part_width $l [lindex $part 0]] + $part_gap}]
    }
    return $width
}

# Row line out to a metal3 vertical of half width half
proc line_to {row key x {half 0.4}} {
    lassign [dict get $row $key] y1 y2
    set x1 [dict get $row x1]
    set x2 [dict get $row x2]
    if {$x < $x1} {
        rect metal2 [expr {$x - $half}] $y1 $x1 $y2
    } else {
        rect metal2 $x2 $y1 [expr {$x + $half}] $y2
    }
    stack 2 3 [expr {$x - $half + 0.2}] [expr {$y1 + 0.07}] [expr {$x + $half - 0.2}] [expr {$y2 - 0.07}]
}

# RESISTOR UNITS
proc resistor {w l x y} {
    set suffix [string map {. p} [format %.2f $w]]
    device sky130_fd_pr__res_high_po_$suffix [list w $w l $l guard 0] $x $y
}

# Half length of the drawn body; the generator draws l - 0.16 between the contact heads
proc body_half {l} {
    return [expr {($l - 0.16) / 2.0}]
}

# START
# The last build is removed first, so that a run that stops on an error leaves no stale GDS behind.
file delete -force dmgtr.gds dmgtr.mag
set work_cell dmgtr_work
load $work_cell
units internal
set dummy_nf [dict get $table dummy nf]
set switch_l [dict get $table shunt_switch l]
foreach name [dict keys $table] {
    set $name [dict get $table $name]
}

# SHUNT BANK GROUPS
# A group is the load, the gain trim or one shunt: units interleaved P and N. The switch is cut into
# parts spread along the group, so that no unit sits more than switch_span units from a switch.
set unit_width [dict get $load w]
set unit_pitch [expr {$unit_width + $unit_space}]
set groups {}
lappend groups [list load [dict get $load l] [dict get $load units] 0 0]
set trim_group [list trim [dict get $trim l] [dict get $trim units] 0 0]
set index 1
foreach shunt $shunts {
    lassign $shunt l units w nf
    lappend groups [list $index $l $units $w $nf]
    incr index
}

proc switch_parts {units nf} {
    global switch_span
    if {$nf == 0} {return {}}
    set count [expr {min($nf, int(ceil(double($units) / $switch_span)))}]
    set parts {}
    for {set part 0} {$part < $count} {incr part} {
        set fingers [expr {$nf / $count + ($part < $nf % $count ? 1 : 0)}]
        lappend parts [list [expr {int(round((2.0 * $part + 1) * $units / $count))}] $fingers]
    }
    return $parts
}

proc group_width {group} {
    global unit_pitch switch_l
    lassign $group name l units w nf
    set width [expr {2 * $units * $unit_pitch}]
    foreach part [switch_parts $units $nf] {
        set width [expr {$width + [part_width $switch_l [lindex $part 1]] + 2.0}]
    }
    return $width
}

# pack the groups into rows, widest first, the load last in its row so its rail meets the VSS strap
set order [lsort -command {apply {{a b} {
    expr {[group_width $b] > [group_width $a] ? 1 : ([group_width $b] < [group_width $a] ? -1 : 0)}
}}} $groups]
set rows {}
set widths {}
foreach group $order {
    set placed 0
    for {set row 0} {$row < [llength $rows]} {incr row} {
        if {[lindex $widths $row] + [group_width $group] <= $bank_width} {
            lset rows $row [concat [lindex $rows $row] [list $group]]
            lset widths $row [expr {[lindex $widths $row] + [group_width $group]}]
            set placed 1
            break
        }
    }
    if {!$placed} {
        lappend rows [list $group]
        lappend widths [group_width $group]
    }
}
# the gain trim sits beside the load, in its row
for {set row 0} {$row < [llength $rows]} {incr row} {
    set loads {}
    set others {}
    foreach group [lindex $rows $row] {
        if {[lindex $group 0] eq "load"} {
            set loads [list $trim_group $group]
            lset widths $row [expr {[lindex $widths $row] + [group_width $trim_group]}]
        } else {
            lappend others $group
        }
    }
    lset rows $row [concat $others $loads]
}

set widest 0
foreach width $widths {
    if {$width > $widest} {set widest $width}
}
set bank_x1 [expr {-($widest + 2 * $unit_pitch) / 2.0}]
set bank_x2 [expr {-$bank_x1}]
set vss_x [expr {$bank_x2 + 2.0 + $vss_width / 2.0}]

# spines, alternately OUTP and OUTN, mirror symmetric about x = 0
set spine_pitch [expr {($bank_x2 - $bank_x1) / (2.0 * $spine_pairs)}]
set spines {}
for {set index 0} {$index < 2 * $spine_pairs} {incr index} {
    set x [expr {$bank_x1 + ($index + 0.5) * $spine_pitch}]
    lappend spines [list [expr {$index % 2 ? "OUTN" : "OUTP"}] $x]
}

proc spine_via {net x1 x2 y1 y2 {bottom 2}} {
    global spines spine_width
    foreach spine $spines {
        lassign $spine name x
        if {$name ne $net} continue
        set left [expr {$x - $spine_width / 2.0 + 0.1}]
        set right [expr {$x + $spine_width / 2.0 - 0.1}]
        if {$right < $x1 || $left > $x2} continue
        if {$left < $x1} {set left $x1}
        if {$right > $x2} {set right $x2}
        stack $bottom 4 $left [expr {$y1 + 0.1}] $right [expr {$y2 - 0.1}]
    }
}

# Stretches of [x1, x2] clear of the spines of the other output, and whether x lies under one
proc opposite_spans {net x1 x2} {
    global spines spine_width spine_clear
    set spans {}
    set from $x1
    foreach spine [lsort -real -index 1 $spines] {
        lassign $spine name x
        if {$name eq $net} continue
        set left [expr {$x - $spine_width / 2.0 - $spine_clear}]
        set right [expr {$x + $spine_width / 2.0 + $spine_clear}]
        if {$right < $from || $left > $x2} continue
        if {$left > $from} {lappend spans [list $from $left]}
        set from $right
    }
    if {$from < $x2} {lappend spans [list $from $x2]}
    return $spans
}

proc under_opposite {net x1 x2} {
    global spines spine_width spine_clear
    foreach spine $spines {
        lassign $spine name x
        if {$name eq $net} continue
        if {$x2 > $x - $spine_width / 2.0 - $spine_clear && $x1 < $x + $spine_width / 2.0 + $spine_clear} {
            return 1
        }
    }
    return 0
}

# switch gate channel, one metal3 vertical per shunt left of the bank
set shunt_count [llength $shunts]
for {set k 1} {$k <= $shunt_count} {incr k} {
    set gate_x($k) [expr {$bank_x1 - 3.5 - ($shunt_count - $k + 1) * 1.1}]
}

# Trunk of one output along the bank. Its metal3 stops short of the other output's spines, which
# it passes under in metal2.
proc trunk {net low high} {
    global bank_x1 bank_x2
    rect metal2 $bank_x1 $low $bank_x2 $high
    foreach span [opposite_spans $net $bank_x1 $bank_x2] {
        lassign $span left right
        rect metal3 $left $low $right $high
        rect via2 [expr {$left + 0.2}] [expr {$low + 0.2}] [expr {$right - 0.2}] [expr {$high - 0.2}]
    }
    spine_via $net $bank_x1 $bank_x2 $low $high 3
}

# Switch rail of one side, metal3 but metal2 under the other output's spines. pads: metal2 of the
# rail's own contacts, which a metal2 stretch takes in rather than end beside.
proc rail {side x1 x2 low high pads} {
    if {$low > $high} {lassign [list $low $high] high low}
    set stretches {}
    set from $x1
    foreach span [opposite_spans OUT$side $x1 $x2] {
        lassign $span left right
        # a sliver of metal3 would not hold its via2
        if {$right - $left < 1.2} continue
        rect metal3 $left $low $right $high
        if {$left > $from} {lappend stretches [list $from $left]}
        set from $right
    }
    if {$from < $x2} {lappend stretches [list $from $x2]}
    foreach stretch $stretches {
        lassign $stretch left right
        set a [expr {max($left - 1.0, $x1)}]
        set b [expr {min($right + 1.0, $x2)}]
        foreach pad $pads {
            lassign $pad p1 p2
            if {$a > $p1 - 0.3 && $a < $p2 + 0.3} {set a [expr {min($a, $p1)}]}
            if {$b > $p1 - 0.3 && $b < $p2 + 0.3} {set b [expr {max($b, $p2)}]}
        }
        rect metal2 $a $low $b $high
        if {$left > $x1} {
            rect via2 [expr {$left - 0.8}] [expr {$low + 0.2}] [expr {$left - 0.2}] [expr {$high - 0.2}]
        }
        if {$right < $x2} {
            rect via2 [expr {$right + 0.2}] [expr {$low + 0.2}] [expr {$right + 0.8}] [expr {$high - 0.2}]
        }
    }
}

# SHUNT BANK ROWS
# Every other row is flipped, so that neighbouring rows share the trunk between them: OUTN below the
# first row, then OUTP, OUTN and so on. No trunk faces a trunk of the other output.
set switch_rows {}
set y [expr {0.0}]
set bank_bottom $y
set row_index 0
set below [list $y [expr {$y + $trunk_width}]]
trunk OUTN {*}$below
foreach row $rows {
    set flip [expr {$row_index % 2}]
    set top_net [expr {$flip ? "OUTN" : "OUTP"}]
    set bottom_net [expr {$flip ? "OUTP" : "OUTN"}]
    # row height from the tallest unit or switch
    set half 3.6
    set tracks 0
    foreach group $row {
        lassign $group name l units w nf
        set h [expr {[body_half $l] + $rail_offset + $rail_width}]
        if {$h > $half} {set half $h}
        if {$nf > 0} {incr tracks}
    }
    # substrate strips on both sides keep the switches within the latch-up distance
    lassign $below low high
    tap p $bank_x1 [expr {$high + 0.75}] $bank_x2 [expr {$high + 1.25}]
    # row axis on the 0.01 grid, so that the generated devices and the drawn bars meet exactly
    set half [expr {ceil($half * 100.0 - 1e-6) / 100.0}]
    set yc [expr {$high + $trunk_gap + $half}]
    set strip [expr {$yc + $half + 0.75}]
    tap p $bank_x1 $strip $bank_x2 [expr {$strip + 0.5}]
    set track [expr {$strip + 1.25}]
    set above_low [expr {$track + $tracks * 1.2 + 0.5}]
    set above [list $above_low [expr {$above_low + $trunk_width}]]
    trunk $top_net {*}$above
    set trunk_of($top_net) $above
    set trunk_of($bottom_net) $below

    # dummy units at both row ends, shorted and tied to the ring; the row with the load is pushed to
    # the right so that the load current has the shortest way to the VSS strap
    set x [expr {$bank_x1 + $unit_pitch / 2.0}]
    if {[lindex [lindex $row end] 0] eq "load"} {
        set x [expr {$x + $widest - [lindex $widths $row_index]}]
    }
    set end_l [expr {max([lindex [lindex $row 0] 1], $dummy_shortest)}]
    set slots [list [list dummy $end_l]]
    foreach group $row {
        lassign $group name l units w nf
        set pattern {}
        for {set index 0} {$index < 2 * $units} {incr index} {
            lappend pattern [expr {[lindex {0 1 1 0} [expr {$index % 4}]] ? "N" : "P"}]
        }
        set finger [expr {$nf > 0 ? double($w) / $nf : 0}]
        set cuts [switch_parts $units $nf]
        set index 0
        foreach side $pattern {
            foreach cut $cuts {
                if {[lindex $cut 0] == $index} {
                    lappend slots [list switch $name $finger [lindex $cut 1] $l]
                }
            }
            lappend slots [list $side $l $name]
            incr index
        }
    }
    lappend slots [list dummy [expr {max([lindex [lindex $row end] 1], $dummy_shortest)}]]

    set groups_x {}
    set pads {}
    set slot_index -1
    foreach slot $slots {
        incr slot_index
        set kind [lindex $slot 0]
        if {$kind eq "switch"} {
            lassign $slot kind name finger nf l
            set width [expr {[part_width $switch_l $nf] + 2.0}]
            set xs [expr {$x - $unit_pitch / 2.0 + $width / 2.0}]
            set buses [expr {$flip ? [list S${name}P S${name}N] : [list S${name}N S${name}P]}]
            set switch [mos_row nfet $switch_l $finger [list [list $nf D$name S${name}P S${name}N]] \
                $buses {} [expr {$xs - $width / 2.0 + 1.0}] $yc $switch_bus]
            dict set switch buses $buses
            foreach kind {P N} {
                dict lappend pads $name,$kind [list [expr {[dict get $switch x1] - 1.0}] [expr {[dict get $switch x2] + 1.0}]]
            }
            dict set switch name $name
            dict set switch xc $xs
            lappend switch_rows [list $row_index $switch]
            set x [expr {$x + $width}]
            continue
        }
        lassign $slot kind l name
        set bh [body_half $l]
        resistor $unit_width $l $x $yc
        set hx [expr {$unit_width / 2.0 - 0.02}]
        if {$kind eq "dummy"} {
            rect metal1 [expr {$x - $hx}] [expr {$yc - $bh - 2.1}] [expr {$x + $hx}] [expr {$yc + $bh + 2.1}]
            set first [expr {$slot_index == 0}]
            set toward [expr {$first ? $bank_x1 - 1.5 : $bank_x2 + 1.5}]
            rect metal1 $x [expr {$yc - 0.5}] $toward [expr {$yc + 0.5}]
            ring_tie 1 [expr {$first ? $bank_x1 - 1.25 : $bank_x2 + 1.25}] $yc
        } else {
            # P: OUTP head toward the OUTP trunk, the other head to the rail. N: the mirror image.
            set out_net [expr {$kind eq "P" ? "OUTP" : "OUTN"}]
            set out_side [expr {$out_net eq $top_net ? 1 : -1}]
            set head [expr {$yc + $out_side * ($bh + 1.0)}]
            lassign $trunk_of($out_net) low high
            set far [expr {$out_side > 0 ? $high - 0.1 : $low + 0.1}]
            # the strap necks down where it passes under the rail of the other side
            set neck_low [expr {$yc + $out_side * ($bh + $rail_offset - 0.4)}]
            set neck_high [expr {$yc + $out_side * ($bh + $rail_offset + $rail_width + 0.4)}]
            set strap [expr {$strap_width / 2.0}]
            rect metal1 [expr {$x - $strap}] $head [expr {$x + $strap}] $neck_low
            rect metal1 [expr {$x - $strap_neck / 2.0}] $neck_low [expr {$x + $strap_neck / 2.0}] $neck_high
            rect metal1 [expr {$x - $strap}] $neck_high [expr {$x + $strap}] $far
            set top_level [expr {[under_opposite $out_net [expr {$x - $strap}] [expr {$x + $strap}]] ? 2 : 3}]
            stack 1 $top_level [expr {$x - $strap + 0.2}] [expr {$low + 0.2}] [expr {$x + $strap - 0.2}] [expr {$high - 0.2}]
            set head_low [expr {$yc - $out_side * ($bh + 0.2)}]
            set rail_low [expr {$yc - $out_side * ($bh + $rail_offset + 0.1)}]
            set rail_high [expr {$yc - $out_side * ($bh + $rail_offset + $rail_width - 0.1)}]
            rect metal1 [expr {$x - 1.0}] $head_low [expr {$x + 1.0}] $rail_low
            set own [expr {$kind eq "P" ? "OUTP" : "OUTN"}]
            set rail_level [expr {[under_opposite $own [expr {$x - 1.0}] [expr {$x + 1.0}]] ? 2 : 3}]
            stack 1 $rail_level [expr {$x - 0.93}] $rail_low [expr {$x + 0.93}] $rail_high
        }
        dict lappend groups_x $name $x
        if {$kind ne "dummy"} {dict lappend pads $name,$kind [list [expr {$x - 1.0}] [expr {$x + 1.0}]]}
        set x [expr {$x + $unit_pitch}]
    }

    # rail lines beyond the heads, SkP on the side of the OUTN trunk and SkN on the side of the OUTP
    # trunk. Both rails of the load are VSS and run in metal2 and metal3 on to the VSS strap.
    foreach group $row {
        lassign $group name l
        set bh [body_half $l]
        set xs [dict get $groups_x $name]
        set left [expr {[lindex [lsort -real $xs] 0] - $unit_width / 2.0}]
        set right [expr {[lindex [lsort -real $xs] end] + $unit_width / 2.0}]
        if {$name eq "load"} {
            # wider than a switch rail, for the 3.5 mA of each side
            foreach sign {1 -1} {
                set low [expr {$yc + $sign * ($bh + $rail_offset - 0.9)}]
                set high [expr {$yc + $sign * ($bh + $rail_offset + $rail_width)}]
                rect metal2 $left $low $vss_x $high
                rect metal3 $left $low $vss_x $high
            }
            continue
        }
        # clear of the heads, so that the output straps of the other side pass under only a neck
        foreach sign {1 -1} {
            set low [expr {$yc + $sign * ($bh + $rail_offset)}]
            set high [expr {$yc + $sign * ($bh + $rail_offset + $rail_width)}]
            set side [expr {($sign > 0) == ($top_net eq "OUTP") ? "N" : "P"}]
            if {$name eq "trim"} {
                rect metal3 $left $low $right $high
            } else {
                rail $side $left $right $low $high [dict get $pads $name,$side]
            }
        }
        if {$name eq "trim"} {
            # both rails are DMID, joined between the units
            foreach gap_x [lrange [lsort -real $xs] 1 end] {
                set gap_x [expr {$gap_x - $unit_pitch / 2.0}]
                set reach [expr {$bh + $rail_offset + $rail_width}]
                rect metal2 [expr {$gap_x - 0.5}] [expr {$yc - $reach}] [expr {$gap_x + 0.5}] [expr {$yc + $reach}]
                rect metal3 [expr {$gap_x - 0.5}] [expr {$yc - $reach}] [expr {$gap_x + 0.5}] [expr {$yc + $reach}]
            }
        }
    }
    foreach item $switch_rows {
        lassign $item index switch
        if {$index != $row_index} continue
        set name [dict get $switch name]
        foreach group $row {
            if {[lindex $group 0] eq $name} {set l [lindex $group 1]}
        }
        set bh [body_half $l]
        set x1 [dict get $switch x1]
        set x2 [dict get $switch x2]
        lassign [dict get $switch buses] upper lower
        lassign [dict get $switch bus,$upper] low high
        set near [expr {$bh + $rail_offset}]
        set reach [expr {$near + $rail_width}]
        rect metal2 [expr {$x1 - 1.0}] $low [expr {$x2 + 1.0}] [expr {$yc + $reach}]
        foreach span [opposite_spans OUT[string index $upper end] [expr {$x1 - 0.8}] [expr {$x2 + 0.8}]] {
            lassign $span left right
            stack 2 3 $left [expr {$yc + $near + 0.2}] $right [expr {$yc + $reach - 0.2}]
        }
        lassign [dict get $switch bus,$lower] low high
        rect metal2 [expr {$x1 - 1.0}] [expr {$yc - $reach}] [expr {$x2 + 1.0}] $high
        foreach span [opposite_spans OUT[string index $lower end] [expr {$x1 - 0.8}] [expr {$x2 + 0.8}]] {
            lassign $span left right
            stack 2 3 $left [expr {$yc - $reach + 0.2}] $right [expr {$yc - $near - 0.2}]
        }
    }

    # switch gate lines between the upper strip and the trunk above
    foreach item $switch_rows {
        lassign $item index switch
        if {$index != $row_index} continue
        set name [dict get $switch name]
        set xs [dict get $switch xc]
        set bar [expr {[dict get $switch device_top] - 0.3}]
        if {![info exists gate_track($name)]} {
            set gate_track($name) [list $track [expr {$track + 0.6}]]
            stack 2 3 [expr {$gate_x($name) - 0.2}] [expr {$track + 0.1}] [expr {$gate_x($name) + 0.2}] [expr {$track + 0.5}]
            set track [expr {$track + 1.2}]
        }
        lassign $gate_track($name) low high
        rect metal1 [expr {$xs - 0.25}] $bar [expr {$xs + 0.25}] $high
        rect via1 [expr {$xs - 0.18}] [expr {$low + 0.1}] [expr {$xs + 0.18}] [expr {$high - 0.1}]
        rect metal2 [expr {$gate_x($name) - 0.4}] $low [expr {$xs + 0.4}] $high
    }
    set below $above
    incr row_index
}
set bank_top [expr {[lindex $below 1] + 1.0}]

# BANK GUARD RING AND VSS
set ring_x1 [expr {$bank_x1 - 1.5}]
set ring_x2 [expr {$bank_x2 + 1.5}]
set ring_y1 [expr {$bank_bottom - 2.0}]
set ring_y2 [expr {$bank_top + 0.5}]
ring p $ring_x1 $ring_y1 $ring_x2 $ring_y2

# SWITCH DRIVERS
# Two inverters per shunt, the second above the first, PMOS left in one n-well strip and NMOS right.
# Wide fingers are joined by metal2 buses, single narrow fingers by metal1 straps at mid height.
set stages {}
foreach stage [list $first_inverter $second_inverter] {
    set l [dict get $stage l]
    set fp [expr {double([dict get $stage wp]) / [dict get $stage nfp]}]
    set fn [expr {double([dict get $stage wn]) / [dict get $stage nfn]}]
    set buses [expr {min($fp, $fn) >= 1.2}]
    if {!$buses && ([dict get $stage nfp] > 1 || [dict get $stage nfn] > 1)} {
        error "inverter fingers under 1.2 um must be single"
    }
    dict set stage fp $fp
    dict set stage fn $fn
    dict set stage buses $buses
    dict set stage finger [expr {max($fp, $fn)}]
    lappend stages $stage
}
set p_width 0
set n_width 0
foreach stage $stages {
    set p_width [expr {max($p_width, [part_width [dict get $stage l] [dict get $stage nfp]])}]
    set n_width [expr {max($n_width, [part_width [dict get $stage l] [dict get $stage nfn]])}]
}
# offsets from the left edge of the column
set p_left 3.2
set middle_offset [expr {$p_left + $p_width + 1.0}]
set n_left [expr {$p_left + $p_width + 2.0}]
set n_right [expr {$n_left + $n_width}]
set driver_x [expr {$gate_x(1) - 1.5 - ($n_right + 3.5)}]
set vdd_x [expr {$driver_x + 1.0}]
set middle_x [expr {$driver_x + $middle_offset}]
set driver_vss_x [expr {$driver_x + $n_right + 2.0}]
# gate channels inside the outer spines, under the outer coupling capacitors
set w_main [dict get $couple_main w]
set w_aux [dict get $couple_aux w]
set x_main [expr {$cap_gap / 2.0 + $w_main / 2.0 + 0.93}]
set x_aux [expr {$x_main + $w_main / 2.0 + 0.93 + $cap_gap + $w_aux / 2.0 + 0.93}]
set channel_gap_x [expr {max([lindex [lindex $spines 0] 1] + $spine_width / 2.0 + 2.0 + $channel_width / 2.0,
    $channel_width - $x_aux - $w_aux / 2.0)}]
set channel_gmp_x [expr {$channel_gap_x + $channel_width + 0.6}]
set driver_pitch 0.4
foreach stage $stages {
    set driver_pitch [expr {$driver_pitch + [dict get $stage finger] + 1.81 + 0.4}]
}

# One inverter with its gate centre at yc; returns the input line
proc inverter {stage yc} {
    global driver_x p_left n_left vdd_x middle_x driver_vss_x
    dict with stage {}
    set px [expr {$driver_x + $p_left + [part_width $l $nfp] / 2.0}]
    set nx [expr {$driver_x + $n_left + [part_width $l $nfn] / 2.0}]
    if {$buses} {
        set p_row [mos_row pfet $l $fp [list [list $nfp IN VDD OUT]] {OUT VDD} {} [expr {$px - [part_width $l $nfp] / 2.0}] $yc]
        set n_row [mos_row nfet $l $fn [list [list $nfn IN VSS OUT]] {OUT VSS} {} [expr {$nx - [part_width $l $nfn] / 2.0}] $yc]
        set top [expr {$yc + min($fp, $fn) / 2.0 - 0.1}]
        rect metal2 [dict get $p_row x2] [expr {$yc + 0.15}] [dict get $n_row x1] $top
        rect metal2 [expr {$middle_x - 0.3}] [expr {$yc - 0.3}] [expr {$middle_x + 0.3}] $top
        stack 1 2 [expr {$middle_x - 0.2}] [expr {$yc - 0.2}] [expr {$middle_x + 0.2}] [expr {$yc + 0.2}]
        # supply buses to the straps and taps
        lassign [dict get $p_row bus,VDD] low high
        set low [expr {min($low, $high - 0.6)}]
        rect metal2 [expr {$vdd_x - 0.3}] $low [dict get $p_row x1] $high
        stack 2 3 [expr {$vdd_x - 0.2}] [expr {$low + 0.07}] [expr {$vdd_x + 0.2}] [expr {$high - 0.07}]
        tap n [expr {$driver_x + 2.0}] [expr {($low + $high) / 2.0 - 0.3}] [expr {$driver_x + 2.6}] [expr {($low + $high) / 2.0 + 0.3}]
        stack 0 2 [expr {$driver_x + 2.15}] [expr {$low + 0.07}] [expr {$driver_x + 2.45}] [expr {$high - 0.07}]
        lassign [dict get $n_row bus,VSS] low high
        set low [expr {min($low, $high - 0.6)}]
        rect metal2 [dict get $n_row x2] $low [expr {$driver_vss_x + 0.3}] $high
        stack 2 3 [expr {$driver_vss_x - 0.2}] [expr {$low + 0.07}] [expr {$driver_vss_x + 0.2}] [expr {$high - 0.07}]
        set tap_x [expr {[dict get $n_row x2] + 0.6}]
        tap p $tap_x [expr {($low + $high) / 2.0 - 0.3}] [expr {$tap_x + 0.6}] [expr {($low + $high) / 2.0 + 0.3}]
        stack 0 2 [expr {$tap_x + 0.15}] [expr {$low + 0.07}] [expr {$tap_x + 0.45}] [expr {$high - 0.07}]
    } else {
        set p_row [mos_row pfet $l $fp [list [list 1 IN VDD OUT]] {} {} [expr {$px - [part_width $l 1] / 2.0}] $yc]
        set n_row [mos_row nfet $l $fn [list [list 1 IN OUT VSS]] {} {} [expr {$nx - [part_width $l 1] / 2.0}] $yc]
        set half [expr {[finger_pitch $l 1] / 2.0}]
        set h [expr {min($fp, $fn, 0.5) / 2.0}]
        rect metal1 [expr {$px + $half - 0.115}] [expr {$yc - $h}] [expr {$nx - $half + 0.115}] [expr {$yc + $h}]
        rect metal1 [expr {$middle_x - 0.2}] [expr {$yc - 0.3}] [expr {$middle_x + 0.2}] [expr {$yc + 0.3}]
        rect metal1 [expr {$vdd_x - 0.3}] [expr {$yc - $h}] [expr {$px - $half + 0.115}] [expr {$yc + $h}]
        stack 1 3 [expr {$vdd_x - 0.2}] [expr {$yc - 0.2}] [expr {$vdd_x + 0.2}] [expr {$yc + 0.2}]
        tap n [expr {$driver_x + 2.0}] [expr {$yc - 0.3}] [expr {$driver_x + 2.6}] [expr {$yc + 0.3}]
        stack 0 1 [expr {$driver_x + 2.15}] [expr {$yc - 0.15}] [expr {$driver_x + 2.45}] [expr {$yc + 0.15}]
        rect metal1 [expr {$nx + $half - 0.115}] [expr {$yc - $h}] [expr {$driver_vss_x + 0.3}] [expr {$yc + $h}]
        stack 1 3 [expr {$driver_vss_x - 0.2}] [expr {$yc - 0.2}] [expr {$driver_vss_x + 0.2}] [expr {$yc + 0.2}]
        set tap_x [expr {[dict get $n_row x2] + 0.6}]
        tap p $tap_x [expr {$yc - 0.3}] [expr {$tap_x + 0.6}] [expr {$yc + 0.3}]
        stack 0 1 [expr {$tap_x + 0.15}] [expr {$yc - 0.15}] [expr {$tap_x + 0.45}] [expr {$yc + 0.15}]
    }
    # input line under both bottom gate bars
    set line [expr {$yc - $finger / 2.0 - 0.155 - 0.6}]
    foreach row [list $p_row $n_row] {
        rect metal1 [expr {[dict get $row x1] + 0.1}] [expr {$line - 0.3}] [expr {[dict get $row x2] - 0.1}] [dict get $row device_bottom]
    }
    rect metal1 [expr {[dict get $p_row x1] + 0.1}] [expr {$line - 0.3}] [expr {[dict get $n_row x2] - 0.1}] $line
    return [list [expr {$line - 0.3}] $line]
}

# Columns side by side, the first shunts in the inner one. Every other column sits half a row lower,
# so that its metal4 gate lines pass between those of its inner neighbour.
if {$driver_columns > 2} {error "a third driver column would cross the gate lines of the first"}
set driver_top $bank_top
set per_column [expr {int(ceil(double($shunt_count) / $driver_columns))}]
set driver_bottom [expr {$driver_top - $per_column * $driver_pitch}]
set column_pitch [expr {$n_right + 3.5 + 0.6 + 2.0}]
set inner_x $driver_x
for {set column 0} {$column < $driver_columns} {incr column} {
    set shift [expr {($column % 2) * 0.5 * $driver_pitch}]
    set first_k [expr {$column * $per_column + 1}]
    set last_k [expr {min($shunt_count, ($column + 1) * $per_column)}]
    set driver_x [expr {$inner_x - $column * $column_pitch}]
    set vdd_x [expr {$driver_x + 1.0}]
    set middle_x [expr {$driver_x + $middle_offset}]
    set driver_vss_x [expr {$driver_x + $n_right + 2.0}]
    set top [expr {$driver_top - $shift}]
    set bottom [expr {$top - ($last_k - $first_k + 1) * $driver_pitch}]
    rect nwell [expr {$driver_x + 1.4}] [expr {$bottom + 0.1}] [expr {$driver_x + $p_left + $p_width + 0.6}] [expr {$top - 0.1}]
    for {set k $first_k} {$k <= $last_k} {incr k} {
        set y [expr {$top - ($k - $first_k + 1) * $driver_pitch + 0.4}]
        set first [lindex $stages 0]
        set second [lindex $stages 1]
        set yc [expr {$y + [dict get $first finger] / 2.0 + 1.055}]
        set input [inverter $first $yc]
        set y [expr {$yc + [dict get $first finger] / 2.0 + 0.755 + 0.4}]
        set yc2 [expr {$y + [dict get $second finger] / 2.0 + 1.055}]
        set between [inverter $second $yc2]

        # input pin at the left edge, first output up to the second input line
        lassign $input low high
        rect metal1 [expr {$driver_x - 0.5}] $low [expr {$driver_x + $p_left + 0.2}] $high
        set input_pin($k) [list [expr {$driver_x - 0.5}] $low [expr {$driver_x + 0.3}] $high]
        rect metal1 [expr {$middle_x - 0.15}] $yc [expr {$middle_x + 0.15}] [lindex $between 1]

        # switch gate line in metal4 over the columns and the gate channel
        stack 1 4 [expr {$middle_x - 0.2}] [expr {$yc2 - 0.2}] [expr {$middle_x + 0.2}] [expr {$yc2 + 0.2}]
        set low [expr {$yc2 - 0.3}]
        set high [expr {$yc2 + 0.3}]
        rect metal4 [expr {$middle_x - 0.3}] $low [expr {$gate_x($k) + 0.4}] $high
        stack 3 4 [expr {$gate_x($k) - 0.2}] [expr {$low + 0.07}] [expr {$gate_x($k) + 0.2}] [expr {$high - 0.07}]
        lassign $gate_track($k) track_low track_high
        rect metal3 [expr {$gate_x($k) - 0.27}] [expr {min($low, $track_low)}] [expr {$gate_x($k) + 0.27}] [expr {max($high, $track_high)}]
    }

    # substrate ring around the column, tied to its VSS strap
    set y1 [expr {$bottom - 1.5}]
    ring p [expr {$driver_x - 0.6}] $y1 [expr {$driver_x + $n_right + 3.5}] [expr {$top + 1.5}]
    lappend column_vss [list $driver_vss_x $y1 $top]
    if {$column > 0} {
        # VDD strap of an outer column, over its top into the main strap
        set jog [expr {$top + 3.0}]
        rect metal3 [expr {$vdd_x - $vdd_width / 2.0}] [expr {$bottom - 0.5}] [expr {$vdd_x + $vdd_width / 2.0}] [expr {$jog + $vdd_width}]
        rect metal3 [expr {$vdd_x - $vdd_width / 2.0}] $jog [expr {$inner_x + 1.0}] [expr {$jog + $vdd_width}]
    }
}
set driver_x $inner_x
set vdd_x [expr {$driver_x + 1.0}]
set middle_x [expr {$driver_x + $middle_offset}]
set driver_vss_x [expr {$driver_x + $n_right + 2.0}]

set vss_bottom [expr {min($ring_y1, $driver_bottom - 1.5) - 6.0}]
foreach item $column_vss {
    lassign $item x y1 top
    rect metal3 [expr {$x - 0.5}] $vss_bottom [expr {$x + 0.5}] $top
    ring_tie 3 $x [expr {$y1 + 0.25}]
    stack 2 3 [expr {$x - 0.4}] [expr {$vss_bottom + 0.2}] [expr {$x + 0.4}] [expr {$vss_bottom + 2.8}]
}

# VSS strap on the right, VSS line along the bottom to the drivers
set outer_vss_x [lindex [lindex $column_vss end] 0]
rect metal2 [expr {$outer_vss_x - 0.5}] $vss_bottom [expr {$vss_x + $vss_width / 2.0}] [expr {$vss_bottom + 3.0}]
stack 2 3 [expr {$vss_x - 0.5}] [expr {$vss_bottom + 0.2}] [expr {$vss_x + 0.5}] [expr {$vss_bottom + 2.8}]
foreach yt [list [expr {$ring_y1 + 0.25}] [expr {$ring_y2 - 0.25}]] {
    rect metal3 [expr {$ring_x2 - 0.5}] [expr {$yt - 0.5}] $vss_x [expr {$yt + 0.5}]
    ring_tie 3 [expr {$ring_x2 - 0.25}] $yt
}

proc row_outer {type finger lines} {
    global gate_width
    return [expr {$finger / 2.0 + [gate_offset $type] + 0.9 + $lines * ($gate_width + 0.5)}]
}

foreach spine $spines {
    lassign $spine name x
    if {![info exists inner_spine($name)] || abs($x) < abs($inner_spine($name))} {
        set inner_spine($name) $x
    }
}

# OUTP and OUTN buses onto the inner spine of their side only
proc row_to_spines {row} {
    global inner_spine spine_width
    foreach net {OUTP OUTN} {
        lassign [dict get $row bus,$net] y1 y2
        set x $inner_spine($net)
        set left [expr {min([dict get $row x1] - 0.5, $x - $spine_width / 2.0)}]
        set right [expr {max([dict get $row x2] + 0.5, $x + $spine_width / 2.0)}]
        rect metal2 $left $y1 $right $y2
        spine_via $net [expr {$x - $spine_width / 2.0}] [expr {$x + $spine_width / 2.0}] $y1 $y2
    }
}

# PAIR ROWS
# The P gate line runs above the row, beside the OUTP bus that is in phase with it, and the N gate
# line below beside OUTN, so neither gate line lies along the output it drives.
proc pair_row {type device gates rail channel bottom} {
    global channel_width
    lassign $gates p_gate n_gate
    set finger [expr {double([dict get $device w]) / [dict get $device nf]}]
    set parts [pair_parts [part_fingers $device] [dict get $device parts] $p_gate OUTN $n_gate OUTP $rail]
    set width [row_width [dict get $device l] $parts]
    set yc [expr {$bottom + [row_outer $type $finger 2]}]
    set row [mos_row $type [dict get $device l] $finger $parts [list OUTP $rail OUTN] [list $gates] \
        [expr {-$width / 2.0}] $yc 0 1]
    row_to_spines $row
    set x1 [expr {[dict get $row x1] - 2.0}]
    set x2 [expr {[dict get $row x2] + 2.0}]
    set y1 [expr {[dict get $row device_bottom] - 1.0}]
    set y2 [expr {[dict get $row device_top] + 1.0}]
    if {$type eq "nfet"} {
        ring p $x1 $y1 $x2 $y2
    } else {
        ring n $x1 $y1 $x2 $y2
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
    line_to $row top,$p_gate $channel [expr {$channel_width / 2.0}]
    line_to $row bottom,$n_gate [expr {-$channel}] [expr {$channel_width / 2.0}]
    dict set row ring [list $x1 $y1 $x2 $y2]
    return $row
}

# AUXILIARY PAIR
set aux_row [pair_row nfet $aux {GAP GAN} VSS $channel_gap_x [expr {$ring_y2 + 2.0}]]
lassign [dict get $aux_row ring] x1 y1 x2 y2
line_to $aux_row bus,VSS $vss_x
ring_tie 2 [expr {$x2 - 0.25}] [expr {[lindex [dict get $aux_row bus,VSS] 0] + 0.4}]
set gap_low [lindex [dict get $aux_row bottom,GAN] 0]
set y [dict get $aux_row top]

# GATE BIAS AND SENSE RESISTORS
# Left to right, with the net of the top head and of the bottom head
set bias_list [list \
    [list dummy $bias_aux VSS VSS] \
    [list RAP $bias_aux GAP VAUX] \
    [list RMP $bias_main GMP SENSE] \
    [list RSP $sense OUTP SENSE] \
    [list RDIV $divider VSS SENSE] \
    [list RSN $sense OUTN SENSE] \
    [list RMN $bias_main GMN SENSE] \
    [list RAN $bias_aux GAN VAUX] \
    [list dummy $bias_aux VSS VSS]]
set longest 0
set slots {}
foreach item $bias_list {
    lassign $item name size top_net bottom_net
    set l [dict get $size l]
    set count [expr {int(ceil($l / $bias_segment))}]
    if {$count % 2 == 0} {incr count}
    set segment [expr {round(200.0 * $l / $count) / 200.0}]
    for {set index 0} {$index < $count} {incr index} {
        lappend slots [list $name [dict get $size w] $segment $index $count $top_net $bottom_net]
    }
    set h [expr {[body_half $segment] + 2.16}]
    if {$h > $longest} {set longest $h}
}
set bias_x1 [expr {-([llength $slots] - 1) * $bias_pitch / 2.0}]
set yc [expr {$y + 2.0 + 2 * 1.2 + 1.7 + $longest}]
set ring_top [expr {$yc + $longest + 1.5}]
set ring_bottom [expr {$yc - $longest - 1.5}]
ring p [expr {$bias_x1 - 2.5}] $ring_bottom [expr {-$bias_x1 + 2.5}] $ring_top
array set top_track {OUTP 0 OUTN 0 GMP 1 GMN 1 GAP 2 GAN 2 VSS 3}
array set bottom_track {SENSE 0 VAUX 1}

# segments of one resistor sit side by side; on the right half their order is mirrored
set index 0
foreach slot $slots {
    lassign $slot name w l segment count
    lappend slot_x($name) [expr {$bias_x1 + $index * $bias_pitch}]
    incr index
}
foreach name [array names slot_x] {
    if {[lindex $slot_x($name) 0] + [lindex $slot_x($name) end] > 0} {
        set slot_x($name) [lreverse $slot_x($name)]
    }
}
set outp_spines [lmap spine $spines {expr {[lindex $spine 0] eq "OUTP" ? [lindex $spine 1] : 1e6}}]
set rsp_x [lindex $slot_x(RSP) 0]
set net_x(OUTP) [lindex [lsort -real -command [list apply {{x a b} {
    expr {abs($a - $x) > abs($b - $x) ? 1 : -1}}} $rsp_x] $outp_spines] 0]
set net_x(OUTN) [expr {-$net_x(OUTP)}]
set net_x(GMP) $channel_gmp_x
set net_x(GMN) [expr {-$channel_gmp_x}]
set net_x(GAP) $channel_gap_x
set net_x(GAN) [expr {-$channel_gap_x}]
set net_x(VSS) $vss_x

foreach slot $slots {
    lassign $slot name w l segment count top_net bottom_net
    set x [lindex $slot_x($name) $segment]
    set bh [body_half $l]
    resistor $w $l $x $yc
    if {$name eq "dummy"} {
        rect metal1 [expr {$x - 0.125}] [expr {$yc - $bh - 2.1}] [expr {$x + 0.125}] [expr {$yc + $bh + 2.1}]
        set ring_x [expr {$x < 0 ? $bias_x1 - 2.25 : -$bias_x1 + 2.25}]
        rect metal1 $x [expr {$yc - 0.3}] $ring_x [expr {$yc + 0.3}]
        ring_tie 1 $ring_x $yc
        continue
    }
    # fold: bottom heads joined after even segments, top heads after odd ones
    if {$segment < $count - 1} {
        set next [lindex $slot_x($name) [expr {$segment + 1}]]
        set sign [expr {$segment % 2 ? 1 : -1}]
        rect metal1 [expr {min($x, $next) - 0.125}] [expr {$yc + $sign * ($bh + 0.055)}] \
            [expr {max($x, $next) + 0.125}] [expr {$yc + $sign * ($bh + 2.1)}]
    }
    if {$segment == 0} {
        # first head up to the track of its net
        set track [expr {$ring_top + 0.6 + $top_track($top_net) * 1.2}]
        rect metal1 [expr {$x - 0.2}] [expr {$yc + $bh + 1.0}] [expr {$x + 0.2}] [expr {$track + 0.6}]
        stack 1 2 [expr {$x - 0.13}] [expr {$track + 0.1}] [expr {$x + 0.13}] [expr {$track + 0.5}]
        set to $net_x($top_net)
        rect metal2 [expr {min($x, $to) - 0.4}] $track [expr {max($x, $to) + 0.4}] [expr {$track + 0.6}]
        if {$top_net eq "OUTP" || $top_net eq "OUTN"} {
            spine_via $top_net [expr {$to - $spine_width}] [expr {$to + $spine_width}] $track [expr {$track + 0.6}]
        } else {
            stack 2 3 [expr {$to - 0.2}] [expr {$track + 0.1}] [expr {$to + 0.2}] [expr {$track + 0.5}]
        }
        set bias_track($top_net) [list $track [expr {$track + 0.6}]]
    }
    if {$segment == $count - 1} {
        # last head down to the track of its net
        set track [expr {$ring_bottom - 1.2 - $bottom_track($bottom_net) * 1.2}]
        rect metal1 [expr {$x - 0.2}] [expr {$track}] [expr {$x + 0.2}] [expr {$yc - $bh - 1.0}]
        stack 1 2 [expr {$x - 0.13}] [expr {$track + 0.1}] [expr {$x + 0.13}] [expr {$track + 0.5}]
        lappend bottom_x($bottom_net) $x
        set bottom_y($bottom_net) $track
    }
}
foreach net {SENSE VAUX} {
    set xs [lsort -real $bottom_x($net)]
    rect metal2 [expr {[lindex $xs 0] - 0.4}] $bottom_y($net) [expr {[lindex $xs end] + 0.4}] [expr {$bottom_y($net) + 0.6}]
}
set vaux_pin [list [expr {[lindex [lsort -real $bottom_x(VAUX)] end] - 0.4}] $bottom_y(VAUX) \
    [expr {[lindex [lsort -real $bottom_x(VAUX)] end] + 0.4}] [expr {$bottom_y(VAUX) + 0.6}]]
# ring to the VSS track
set tie_x [expr {-$bias_x1 + 2.25}]
ring_tie 1 $tie_x [expr {$ring_top - 0.25}]
lassign $bias_track(VSS) low high
rect metal1 [expr {$tie_x - 0.2}] [expr {$ring_top - 0.5}] [expr {$tie_x + 0.2}] $high
stack 1 2 [expr {$tie_x - 0.13}] [expr {$low + 0.1}] [expr {$tie_x + 0.13}] [expr {$high - 0.1}]
set gmp_low [lindex $bias_track(GMP) 0]
set y [expr {$ring_top + 0.6 + 4 * 1.2}]

# MAIN PAIR, in its own n-well on TAIL
set main_row [pair_row pfet $main {GMP GMN} TAIL $channel_gmp_x [expr {$y + 3.0}]]
set spine_top [expr {max([lindex [dict get $main_row bus,OUTN] 1], [lindex [dict get $main_row bus,OUTP] 1])}]
lassign [dict get $main_row ring] x1 y1 x2 y2
lassign [dict get $main_row bus,TAIL] low high
rect metal2 [expr {$x1 - 0.2}] $low [expr {$x2 + 0.2}] $high
ring_tie 2 [expr {$x1 + 0.25}] [expr {($low + $high) / 2.0}]
ring_tie 2 [expr {$x2 - 0.25}] [expr {($low + $high) / 2.0}]
set main_tail [dict get $main_row bus,TAIL]
set main_well_top [expr {$y2 + 0.4}]
set y [dict get $main_row top]

# TAIL MIRROR AND REFERENCE, in the VDD n-well
set tail_l [dict get $tail l]
set tail_parts [dict get $tail parts]
set tail_rows [dict get $tail rows]
set nf_part [part_fingers $tail]
if {$tail_parts % $tail_rows} {error "tail parts do not fill $tail_rows rows"}
set finger [expr {double([dict get $tail w]) / [dict get $tail nf]}]
set reference_nf [dict get $reference nf]
set per_row [expr {$tail_parts / $tail_rows}]
set y [expr {max($y, $main_well_top + 2.5)}]
set tail_list {}
# the reference is split between the rows, at the middle of each
if {$reference_nf % $tail_rows} {error "reference fingers do not fill $tail_rows rows"}
for {set row 0} {$row < $tail_rows} {incr row} {
    set parts [list [list $dummy_nf VDD VDD VDD]]
    for {set index 0} {$index < $per_row} {incr index} {
        if {$index == $per_row / 2} {
            lappend parts [list [expr {$reference_nf / $tail_rows}] IB VDD IB]
        }
        lappend parts [list $nf_part IB VDD TAIL]
    }
    lappend parts [list $dummy_nf VDD VDD VDD]
    set buses {VDD TAIL IB}
    set width [row_width $tail_l $parts]
    set yc [expr {$y + 3.0 + [row_outer pfet $finger 1]}]
    set tail_row [mos_row pfet $tail_l $finger $parts $buses {IB} [expr {-$width / 2.0}] $yc]
    lappend tail_list $tail_row
    set y [dict get $tail_row top]
}
set x1 1e6
set x2 -1e6
foreach row $tail_list {
    set x1 [expr {min($x1, [dict get $row x1] - 2.0)}]
    set x2 [expr {max($x2, [dict get $row x2] + 2.0)}]
}
set y1 [expr {[dict get [lindex $tail_list 0] device_bottom] - 1.0}]
set y2 [expr {[dict get [lindex $tail_list end] device_top] + 1.0}]
ring n $x1 $y1 $x2 $y2
rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
set tail_box [list $x1 $y1 $x2 $y2]
set ib_x [expr {$x2 + 2.0}]
foreach row $tail_list {
    line_to $row bus,VDD $vdd_x
    lassign [dict get $row bus,VDD] low high
    ring_tie 2 [expr {$x1 + 0.25}] [expr {($low + $high) / 2.0}]
    line_to $row top,IB $ib_x
    line_to $row bottom,IB $ib_x
    if {[dict exists $row bus,IB]} {line_to $row bus,IB $ib_x}
}
set ib_low [lindex [dict get [lindex $tail_list 0] bottom,IB] 0]
set ib_high [lindex [dict get [lindex $tail_list end] top,IB] 1]
rect metal3 [expr {$ib_x - 0.4}] $ib_low [expr {$ib_x + 0.4}] $ib_high

# TAIL STRAPS
# metal3 from every tail row down to the main pair
set tail_top [lindex [dict get [lindex $tail_list end] bus,TAIL] 1]
set main_half [expr {([dict get $main_row x2] - [dict get $main_row x1]) / 2.0}]
foreach x [list [expr {-$main_half * 0.85}] 0 [expr {$main_half * 0.85}]] {
    rect metal3 [expr {$x - 1.0}] [lindex $main_tail 0] [expr {$x + 1.0}] $tail_top
    stack 2 3 [expr {$x - 0.9}] [expr {[lindex $main_tail 0] + 0.1}] [expr {$x + 0.9}] [expr {[lindex $main_tail 1] - 0.1}]
    foreach row $tail_list {
        lassign [dict get $row bus,TAIL] low high
        stack 2 3 [expr {$x - 0.9}] [expr {$low + 0.1}] [expr {$x + 0.9}] [expr {$high - 0.1}]
    }
}
set y [expr {$y2 + 0.4}]

# COUPLING CAPACITORS
# One row: auxiliary couplers outside, main couplers inside, P side left and N side right. The
# outer plates reach the inner (GAP) channel directly; the inner plates pass under them in metal2
# to the outer (GMP) channel.
set y [expr {$y + 4.0}]
set cap_bottom $y
set height [expr {max([dict get $couple_main l], [dict get $couple_aux l]) + 0.4}]
set yc [expr {$cap_bottom + 5.0 + $height / 2.0}]
foreach sign {-1 1} {
    foreach size [list $couple_aux $couple_main] xc [list $x_aux $x_main] {
        set x [expr {$sign * $xc}]
        device sky130_fd_pr__cap_mim_m3_1 [list w [dict get $size w] l [dict get $size l]] $x $yc
        lappend plates($sign) [list [expr {$x - [dict get $size w] / 2.0 - 0.535}] [expr {$x + [dict get $size w] / 2.0 - 0.925}]]
    }
    # the GAP channel runs on up into the outer bottom plate
    set channel_top([expr {$sign < 0 ? "GAP" : "GAN"}]) [expr {$yc - [dict get $couple_aux l] / 2.0 + 2.0}]
    # inner plate down, under the outer one in metal2, to the GMP channel
    set tab [expr {$sign * ($x_main - $w_main / 4.0)}]
    set low [expr {$cap_bottom + 0.2}]
    set plate_low [expr {$yc - [dict get $couple_main l] / 2.0}]
    rect metal3 [expr {$tab - 1.0}] $low [expr {$tab + 1.0}] $plate_low
    stack 2 3 [expr {$tab - 0.8}] [expr {$low + 0.2}] [expr {$tab + 0.8}] [expr {$low + 1.8}]
    set channel_x [expr {-$sign * $channel_gmp_x}]
    rect metal2 $channel_x $low $tab [expr {$low + 2.0}]
    set half [expr {$channel_width / 2.0 - 0.2}]
    stack 2 3 [expr {$channel_x - $half}] [expr {$low + 0.2}] [expr {$channel_x + $half}] [expr {$low + 1.8}]
    set channel_top([expr {$sign < 0 ? "GMP" : "GMN"}]) [expr {$low + 2.0}]
    # input plates joined over the top, clear of the bottom plate contact strip that the generator
    # draws in metal4 along the right edge of each capacitor
    lassign [lsort -real [concat {*}$plates($sign)]] a b c d
    set low [expr {$yc + $height / 2.0 + 1.0}]
    set input_plate($sign) [list [expr {$b - 3.5}] $low [expr {$c + 3.5}] [expr {$low + 2.0}]]
    rect metal4 {*}$input_plate($sign)
    rect metal4 [expr {$b - 3.5}] $yc [expr {$b - 1.5}] $low
    rect metal4 [expr {$c + 1.5}] $yc [expr {$c + 3.5}] $low
    set input_join($sign) [list [expr {$sign * $x_aux}] [expr {$yc - [dict get $couple_aux l] / 2.0 + 1.0}]]
}

# NEUTRALISATION CAPACITORS, INP to OUTP and INN to OUTN, beside the tail when the table has them
if {[dict size $neutral] > 0} {
    set w [dict get $neutral w]
    set l [dict get $neutral l]
    lassign $tail_box x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    foreach sign {-1 1} spine [list [lindex $spines 0] [lindex $spines end]] {
        set spine_x [expr {abs([lindex $spine 1])}]
        set inner [expr {max($x2 + 4.0, $spine_x + $spine_width / 2.0 + 2.0)}]
        set x [expr {$sign * ($inner + $w / 2.0 + 0.93)}]
        device sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] $x $yc
        # bottom plate to the outermost spine of its side, which runs on up to here
        set edge [expr {$x - $sign * ($w / 2.0 + 0.93)}]
        set spine_x [expr {$sign * $spine_x}]
        rect metal4 [expr {$spine_x - $spine_width / 2.0}] $spine_top [expr {$spine_x + $spine_width / 2.0}] [expr {$yc + 2.0}]
        rect metal3 $edge [expr {$yc - 2.0}] $spine_x [expr {$yc + 2.0}]
        stack 3 4 [expr {$spine_x - $spine_width / 2.0 + 0.2}] [expr {$yc - 1.8}] [expr {$spine_x + $spine_width / 2.0 - 0.2}] [expr {$yc + 1.8}]
        # top plate up and across to the input plates
        set plate [expr {$x + $sign * 0.2}]
        set level [expr {$cap_bottom - 3.0}]
        lassign $input_join($sign) middle join_y
        rect metal4 [expr {$plate - 1.0}] $yc [expr {$plate + 1.0}] [expr {$level + 2.0}]
        rect metal4 [expr {$plate - 1.0}] $level [expr {$middle + 1.0}] [expr {$level + 2.0}]
        rect metal4 [expr {$middle - 1.0}] $level [expr {$middle + 1.0}] $join_y
    }
}

# GATE CHANNELS
foreach net {GAP GMP} low [list $gap_low $gmp_low] x [list $channel_gap_x $channel_gmp_x] {
    set half [expr {$channel_width / 2.0}]
    rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $channel_top($net)
    rect metal3 [expr {-$x - $half}] $low [expr {-$x + $half}] $channel_top([string map {P N} $net])
}

# SPINES AND SUPPLY STRAPS
# Only the inner spines go on up to the pairs and the outer ones to the neutralisation capacitors.
# The others end at the bank, where the trunks need them.
foreach spine $spines {
    lassign $spine name x
    if {$x == $inner_spine($name) || $spine eq [lindex $spines 0] || $spine eq [lindex $spines end]} {
        set top $spine_top
    } else {
        set top $bank_top
    }
    rect metal4 [expr {$x - $spine_width / 2.0}] $bank_bottom [expr {$x + $spine_width / 2.0}] $top
}
set vdd_top [lindex [dict get [lindex $tail_list end] bus,VDD] 1]
set vdd_bottom [expr {min($bank_bottom, $driver_bottom)}]
rect metal3 [expr {$vdd_x - $vdd_width / 2.0}] $vdd_bottom [expr {$vdd_x + $vdd_width / 2.0}] $vdd_top
set vss_top [lindex $bias_track(VSS) 1]
rect metal3 [expr {$vss_x - $vss_width / 2.0}] $vss_bottom [expr {$vss_x + $vss_width / 2.0}] $vss_top

# FLATTEN AND LABEL
select top cell
flatten dmgtr
load dmgtr
units internal

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

set outp_x [lindex [lindex $spines 0] 1]
set outn_x [lindex [lindex $spines end] 1]
# supply pins where the large currents are: VDD by the tail, VSS by the loads and the auxiliary pair
pin VDD 1 metal3 [expr {$vdd_x - $vdd_width / 2.0}] [expr {$vdd_top - 2.0}] [expr {$vdd_x + $vdd_width / 2.0}] $vdd_top
pin VSS 2 metal3 [expr {$vss_x - $vss_width / 2.0}] [expr {$bank_top - 1.0}] [expr {$vss_x + $vss_width / 2.0}] [expr {$bank_top + 1.0}]
pin INP 3 metal4 {*}$input_plate(-1)
pin INN 4 metal4 {*}$input_plate(1)
pin OUTP 5 metal4 [expr {$outp_x - 1.0}] $bank_bottom [expr {$outp_x + 1.0}] [expr {$bank_bottom + 2.0}]
pin OUTN 6 metal4 [expr {$outn_x - 1.0}] $bank_bottom [expr {$outn_x + 1.0}] [expr {$bank_bottom + 2.0}]
pin VAUX 7 metal2 {*}$vaux_pin
for {set k 1} {$k <= $shunt_count} {incr k} {
    pin T$k [expr {7 + $k}] metal1 {*}$input_pin($k)
}
pin IB [expr {8 + $shunt_count}] metal3 [expr {$ib_x - 0.4}] $ib_low [expr {$ib_x + 0.4}] [expr {$ib_low + 2.0}]

save dmgtr
gds write dmgtr.gds
quit -noprompt
