# dac_array drawn in Magic: the common-centroid MIM array, its trims and feedback capacitors, and
# their switches in rows beside it, joined through channels of Metal2 buses.

drc off
undo disable
snap internal

# grid and layers (um)
set pitch 3.6
set columns 51
set rows 66
set strip 1.64
set tracks {-1.125 -0.675 -0.225 0.225 0.675 1.125}
set centre_tracks {-1.23 -0.82 -0.41 0.0 0.41 0.82 1.23}
set channel_top -12.0
set bus_pitch 0.5
set slot_pitch 0.5

# --- drawing primitives ---

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc hole {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    erase $layer
}

# centres are snapped first, so that a via keeps its exact size
proc square {layer x y size} {
    set x [grid $x]
    set y [grid $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 width} {
    set x [grid $x]
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2 width} {
    set y [grid $y]
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc tag {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}

# Metal4 down to Metal3, then Metal2, at one point
proc m4_to_m2 {x y} {
    square via3 $x $y 0.2
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    square via2 $x $y 0.2
}

proc m2_to_m4 {x y} {
    square via2 $x $y 0.2
    rect metal3 [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]
    square via3 $x $y 0.2
}

# TopMetal1 down to Metal3 through a pad on each level
proc tm1_to_m3 {x y} {
    square via5 $x $y 0.62
    square metal5 $x $y 0.82
    square via4 $x $y 0.2
    square metal4 $x $y 0.38
    square via3 $x $y 0.2
}

# --- the array ---

# column kinds: ring, then pairs of A and of B columns, each pair between two T columns, mirrored
# about the centre T column. No A column touches a B column: in the weight measurement C_FB floats,
# and a plate of C_FA beside one of C_FB would couple the step of out into x through it.
proc column_kind {j} {
    global columns
    set centre [expr {($columns - 1) / 2}]
    if {$j == 0 || $j == $columns - 1} { return ring }
    if {$j == $centre} { return T }
    set k [expr {abs($j - $centre) - 1}]
    return [lindex {A A T B B T} [expr {$k % 6}]]
}

proc xc {j} { global pitch; return [expr {$j * $pitch}] }
proc yc {i} { global pitch; return [expr {$i * $pitch}] }

set t_columns {}
for {set j 0} {$j < $columns} {incr j} {
    if {[column_kind $j] eq "T"} { lappend t_columns $j }
}
set t_count [llength $t_columns]
set t_centre [expr {($t_count - 1) / 2}]

# partners of the single cells under point reflection
array set mirror_net {}
foreach bit {6 7 8 9} {
    set mirror_net(tm$bit) tb${bit}_1
    set mirror_net(tb${bit}_1) tm$bit
}
foreach {one other} {tb6_2 tb7_2 tb8_2 tb9_2} {
    set mirror_net($one) $other
    set mirror_net($other) $one
}
set mirror_net(b0) bx
set mirror_net(bx) b0
proc mirrored {net} {
    global mirror_net
    if {[info exists mirror_net($net)]} { return $mirror_net($net) }
    return $net
}

# small nets of the left T columns (index from the left edge), at the middle rows
set extras {
    0 {tb9_3}
    1 {tm9 tb9_4 tb9_4}
    2 {tb8_3 tb8_2}
    3 {tm8 tb8_4 tb8_4}
    4 {tb7_4 tb7_4 tb7_3}
    5 {tm7 tb6_2}
    6 {tb6_4 tb6_4 tb6_3}
    7 {tm6}
}
# The centre column (lower half here, the upper half mirrors it) holds bits 0 to 5 and the dummy,
# all 64 of their units, between two columns of C_FA, so that they see the same neighbours as the
# units of C_FA. b0 sits at the bottom, because the weights are measured against the step of its
# plate, which its 1 um switches settle in time only on a short wire.
set centre_half {b0 b5 b4 b5 b3 b5 b4 b5 b2 b5 b4 b5 b3 b5 b4 b5 b1 b5 b4 b5 b3 b5 b4 b5 b2 b5 b4 b5 b3 b5 b4 b5}

# big bits of the left half, dealt so that each is spread over every row and column
set wanted {b9 254 b8 126 b7 62 b6 30 spare 22}
array set cell_net {}
set free {}
for {set c 0} {$c < $t_centre} {incr c} {
    set j [lindex $t_columns $c]
    set middle 30
    foreach net [dict get $extras $c] {
        set cell_net([expr {$middle + 1}],$j) $net
        incr middle
    }
    for {set r 0} {$r < 64} {incr r} {
        set row [expr {($c % 2) ? 63 - $r : $r}]
        if {![info exists cell_net([expr {$row + 1}],$j)]} { lappend free [list [expr {$row + 1}] $j] }
    }
}
set total [llength $free]
set dealt [dict create]
set count 0
foreach cell $free {
    incr count
    set best ""
    set best_gap -1e9
    dict for {net number} $wanted {
        set gap [expr {$number * $count / double($total) - ([dict exists $dealt $net] ? [dict get $dealt $net] : 0)}]
        if {$gap > $best_gap} { set best $net; set best_gap $gap }
    }
    dict incr dealt $best
    set cell_net([lindex $cell 0],[lindex $cell 1]) $best
}
set j [lindex $t_columns $t_centre]
for {set r 0} {$r < 32} {incr r} {
    set cell_net([expr {$r + 1}],$j) [lindex $centre_half $r]
}
foreach key [array names cell_net] {
    lassign [split $key ,] i j
    set cell_net([expr {$rows - 1 - $i}],[expr {$columns - 1 - $j}]) [mirrored $cell_net($key)]
}

proc half_unit {net} {
    return [regexp {^(tm[6-9]|tb[6-9]_1)$} $net]
}

# what each grid cell holds: top net, bottom net, size
proc cell_of {i j} {
    global rows cell_net
    set kind [column_kind $j]
    if {$kind eq "ring"} { return {vss vss full} }
    set top [dict get {T t A fax B fbx} $kind]
    if {$i == 0 || $i == $rows - 1} { return [list $top vss full] }
    switch $kind {
        A { return {fax fao full} }
        B { return {fbx fbo full} }
    }
    set net $cell_net($i,$j)
    if {$net eq "spare"} { return {t vss full} }
    return [list t $net [expr {[half_unit $net] ? "half" : "full"}]]
}

# track of each bottom net in each column
array set track_x {}
array set track_top {}
for {set j 1} {$j < $columns - 1} {incr j} {
    set nets {}
    for {set i 1} {$i < $rows - 1} {incr i} {
        set bottom [lindex [cell_of $i $j] 1]
        if {$bottom ne "vss" && [lsearch $nets $bottom] < 0} { lappend nets $bottom }
    }
    set column_tracks [expr {$j == [lindex $t_columns $t_centre] ? $centre_tracks : $tracks}]
    if {[llength $nets] > [llength $column_tracks]} { error "column $j needs [llength $nets] tracks" }
    set offsets [expr {[llength $nets] == 1 ? {0.0} : $column_tracks}]
    # b0 and bx on the outer tracks, beside one neighbour each
    foreach single {b0 bx} end {0 end} {
        set at [lsearch $nets $single]
        if {$at >= 0} { set nets [linsert [lreplace $nets $at $at] [expr {$end eq "end" ? [llength $nets] : 0}] $single] }
    }
    set index 0
    foreach net $nets offset [lrange $offsets 0 [expr {[llength $nets] - 1}]] {
        set track_x($j,$net) [expr {[xc $j] + $offset}]
        # in the centre column every other track runs on Metal2, so that tracks of one layer keep 0.82 um apart
        set track_layer($j,$net) [expr {[llength $offsets] == 7 && $index % 2 ? "metal2" : "metal3"}]
        incr index
    }
}

# --- the channel: one Metal2 bus per net ---

# The plates of C_FB sit at the top, away from everything that steps, and static buses part the
# groups (the small bits from C_FA, out from the nets on the side of x). The bottom plates of the
# small bits lie between trim plates, which rest on vss while the weights are measured.
set channel_nets {fbo fbx vdds b9 b8 b7 b6 tm6 tm7 tm8 tm9 tb6_0 b5 tb6_1 tb6_2 b4 tb6_3 tb6_4 b3 tb7_0 tb7_1
    b2 tb7_2 tb7_3 b1 tb7_4 tb8_0 b0 tb8_1 tb8_2 bx tb8_3 tb8_4 tb9_0 tb9_1 tb9_2 tb9_3 tb9_4 vref fao}
foreach key {0 1 2 3 4 5 6 7 8 9 x} {
    lappend channel_nets br$key bg$key br_n$key
}
foreach bit {6 7 8 9} {
    foreach index {0 1 2 3 4} { lappend channel_nets trim${bit}_$index trim_n${bit}_$index }
}
lappend channel_nets gfa gfa_o gfa_b gfa_r gfb gfb_o gfb_b gfb_r gt gx gx_b out vss t x fax
array set bus_y {}
set y [expr {$channel_top - 0.5}]
foreach net $channel_nets {
    set width [expr {$net in {vdds vref vss} ? 1.0 : 0.25}]
    # the plates of the small bits keep a wider space on each side, and fao, which loads out, some too;
    # so do the boosted reset gates, whose level falls with every femtofarad beside them
    set room [expr {$net in {b0 b1 b2 b3 b4 b5 bx gfa_r gfb_r} ? 1.5 : ($net eq "fao" ? 0.5 : 0.0)}]
    set y [expr {$y - $width / 2.0 - $room}]
    set bus_y($net) $y
    set bus_width($net) $width
    set y [expr {$y - $width / 2.0 - $room - $bus_pitch + 0.25}]
}
set channel_bottom [expr {$y - 0.5}]

# a via onto a bus; each bus is drawn later over the span of its vias only
array set reach {}
proc drop {net x} {
    global bus_y reach
    square via2 $x $bus_y($net) 0.2
    lappend reach($net) $x
}

# --- switches: generated devices, read back for their stripes and gates ---

proc read_cell {name} {
    set stripes {}
    set gates {}
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    set layer ""
    set file [open $name.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} continue
        if {$layer eq "checkpaint"} continue
        foreach {a b c d} [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]] {}
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        if {$layer in {ndiffc pdiffc}} { lappend stripes [list $a $b $c $d] }
        if {$layer eq "polycont"} { lappend gates [list $a $b $c $d] }
    }
    close $file
    return [dict create stripes [lsort -real -index 0 $stripes] gates [lsort -real -index 0 $gates] box [list $x1 $y1 $x2 $y2]]
}

proc make_device {model w l nf} {
    if {$model eq "rppd"} {
        set name [magic::gencell_makecell sg13g2::rppd w $w l $l guard 0 bar 0]
    } else {
        set name [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf guard 0 conn_gates 1 botc 0 viagate 0]
    }
    load $name
    save $name
    if {$model eq "rppd"} {
        # Magic writes no EXTBlock (111/0) for the generated rppd, so it is given as a mask hint
        lassign [dict get [read_cell $name] box] x1 y1 x2 y2
        property MASKHINTS_EXTBLOCK "[expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]"
        save $name
    }
    return $name
}

# bottom-plate switch sizes per bit, as in the schematic
set ref_width {9 77 8 38.5 7 19.25 6 9.6 5 4.8 4 2.4 3 1.2 2 1 1 1 0 1 x 1}
set gnd_width {9 16 8 8 7 4 6 2 5 1 4 0.5 3 0.3 2 0.3 1 0.3 0 0.3 x 0.3}
proc fingers {width} { return [expr {max(1, int(ceil($width / 5.0)))}] }
proc finger {width count} { return [format %.2f [expr {double($width) / $count}]] }

# device table: row, name, model, finger width, length, fingers, and its nets (d g s)
set devices {}
foreach side {a b} {
    lappend devices [list no MF${side}x sg13_lv_nmos 5 0.13 4 f${side}x gf$side x]
    lappend devices [list no RF${side}o rppd 0.5 20 1 gf$side - gf${side}_o]
    lappend devices [list no MF${side}o sg13_lv_nmos 5 0.13 8 f${side}o gf${side}_o out]
    lappend devices [list pd MF${side}p sg13_lv_pmos 5 0.13 12 f${side}o gf${side}_b out]
    lappend devices [list nr MF${side}rx sg13_lv_nmos 5 0.13 4 f${side}x gf${side}_r vref]
    lappend devices [list nr MF${side}ro sg13_lv_nmos 5 0.13 4 f${side}o gf${side}_r vref]
}
lappend devices [list nr MST sg13_lv_nmos 5 0.13 4 t gt vref]
lappend devices [list no MSX sg13_lv_nmos 5 0.13 4 t gx x]
lappend devices [list no MSXD sg13_lv_nmos 5 0.13 2 x gx_b x]

foreach bit {6 7 8 9} {
    lappend devices [list nvA MTK$bit sg13_lv_nmos 0.15 0.13 1 tm$bit vss vss]
    foreach index {0 1 2 3 4} {
        set trim trim${bit}_$index
        lappend devices [list pv MIPT${bit}_$index sg13_lv_pmos 0.3 0.13 1 trim_n${bit}_$index $trim vdds]
        lappend devices [list nvB MINT${bit}_$index sg13_lv_nmos 0.15 0.13 1 trim_n${bit}_$index $trim vss]
        lappend devices [list no MP${bit}_$index sg13_lv_nmos 2 0.5 1 tb${bit}_$index $trim b$bit]
        lappend devices [list nvB MK${bit}_$index sg13_lv_nmos 0.3 0.13 1 tb${bit}_$index trim_n${bit}_$index vss]
    }
}

# the small bits come last, at the right ends of the rows, where their wires are shortest
foreach key {9 8 7 6 5 4 3 2 1 0 x} {
    set ref [dict get $ref_width $key]
    set gnd [dict get $gnd_width $key]
    set inverter [format %.2f [expr {max(0.15, 1.5 * $ref / 77)}]]
    set nr [fingers $ref]
    set ng [fingers $gnd]
    # bit 9 is two devices of bit 8 in parallel, so that one generated cell serves both
    set halves [expr {$nr > 8 ? 2 : 1}]
    # the small bits stay in the lower rows, so that their plates keep clear of the upper channel
    set small [expr {$key in {0 1 2 3 4 5 x}}]
    for {set part 0} {$part < $halves} {incr part} {
        set count [expr {$nr / $halves}]
        lappend devices [list [expr {$small ? "no" : "nr"}] MRN$key.$part sg13_lv_nmos [finger $ref $nr] 0.5 $count b$key br$key vref]
        lappend devices [list [expr {$small ? "pd" : "pr"}] MRP$key.$part sg13_lv_pmos [finger $ref $nr] 0.25 $count b$key br_n$key vref]
    }
    lappend devices [list nvA MG$key sg13_lv_nmos [finger $gnd $ng] 0.13 $ng b$key bg$key vss]
    lappend devices [list pv MIP$key sg13_lv_pmos [format %.2f [expr {2 * $inverter}]] 0.13 1 br_n$key br$key vdds]
    lappend devices [list nvA MIN$key sg13_lv_nmos $inverter 0.13 1 br_n$key br$key vss]
}

array set made {}
array set shape {}
foreach device $devices {
    lassign $device row name model w l nf
    set key "$model $w $l $nf"
    if {![info exists made($key)]} {
        set made($key) [make_device $model $w $l $nf]
        set shape($key) [read_cell $made($key)]
    }
}

load dac_array
box values 0 0 0 0

# --- cells of the array ---

set x_left [expr {[xc 0] - 1.6}]
set x_right [expr {[xc [expr {$columns - 1}]] + 1.6}]
set y_low -9.5
set y_high [expr {[yc [expr {$rows - 1}]] + 1.6}]

# grounded Metal4 between the bottom nets and everything above them
rect metal4 $x_left $y_low $x_right $y_high

# No plane under the live units of C_FA and C_FB: their bottom plates hang on out, and a ground there
# loads the buffer. The ring rows keep it for their grounded dummies, and beside the centre column the
# hole stops 0.05 um short so that the Metal4 left there is 0.2 um wide.
set live_low [expr {[yc 1] - 1.8}]
set live_high [expr {[yc [expr {$rows - 2}]] + 1.8}]
set centre_column [expr {($columns - 1) / 2}]
for {set j 1} {$j < $columns - 2} {incr j} {
    if {[column_kind $j] in {A B} && [column_kind [expr {$j - 1}]] eq "T"} {
        set left [expr {[xc $j] - ($j - 1 == $centre_column ? 1.75 : 1.8)}]
        set right [expr {[xc [expr {$j + 1}]] + ($j + 2 == $centre_column ? 1.75 : 1.8)}]
        hole metal4 $left $live_low $right $live_high
    }
}

set census [dict create]
for {set i 0} {$i < $rows} {incr i} {
    for {set j 0} {$j < $columns} {incr j} {
        lassign [cell_of $i $j] top bottom size
        set x [xc $j]
        set y [yc $i]
        rect metal5 [expr {$x - 1.6}] [expr {$y - 1.6}] [expr {$x + 1.6}] [expr {$y + 1.6}]
        if {$size eq "full"} {
            rect mimcap [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
            rect mimcc [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        } else {
            rect mimcap [expr {$x - 0.857}] [expr {$y - 0.57}] [expr {$x + 0.857}] [expr {$y + 0.57}]
            rect mimcc [expr {$x - 0.657}] [expr {$y - 0.57}] [expr {$x + 0.657}] [expr {$y + 0.57}]
        }
        dict incr census "$top $bottom $size"
        if {$bottom eq "vss"} {
            square via4 $x $y 0.2
        } else {
            set tx $track_x($j,$bottom)
            hole metal4 [expr {$tx - 0.4}] [expr {$y - 0.4}] [expr {$tx + 0.4}] [expr {$y + 0.4}]
            square metal4 $tx $y 0.38
            square via4 $tx $y 0.2
            square via3 $tx $y 0.2
            if {$track_layer($j,$bottom) eq "metal2"} {
                rect metal3 [expr {$tx - 0.1}] [expr {$y - 0.36}] [expr {$tx + 0.1}] [expr {$y + 0.36}]
                square via2 $tx $y 0.2
            }
            if {![info exists track_top($j,$bottom)]} { set track_top($j,$bottom) $y }
            set track_top($j,$bottom) [expr {max($track_top($j,$bottom), $y)}]
        }
    }
}

puts "UNITS by top plate, bottom plate and size: $census"

# bottom-net tracks down to their buses
foreach key [array names track_x] {
    lassign [split $key ,] j net
    set x $track_x($key)
    set turn [expr {$channel_top + 1.4}]
    if {$track_layer($key) eq "metal2"} {
        vline metal2 $x [expr {$track_top($key) + 0.15}] [expr {$turn - 0.15}] 0.2
        rect metal3 [expr {$x - 0.1}] [expr {$turn - 0.36}] [expr {$x + 0.1}] [expr {$turn + 0.36}]
        square via2 $x $turn 0.2
        vline metal3 $x [expr {$turn + 0.15}] [expr {$bus_y($net) - 0.15}] 0.2
    } else {
        vline metal3 $x [expr {$track_top($key) + 0.19}] [expr {$bus_y($net) - 0.15}] 0.2
    }
    drop $net $x
}

# the grounded Metal4 joins vss through column gaps
foreach j {4 14 24 34 44} {
    set x [expr {[xc $j] + $pitch / 2.0}]
    square via3 $x [expr {$y_low + 0.4}] 0.2
    vline metal3 $x [expr {$y_low + 0.55}] [expr {$bus_y(vss) - 0.15}] 0.2
    drop vss $x
}

# --- top plates on TopMetal1, and their buses ---

set y_top_ring [expr {[yc [expr {$rows - 1}]] + 1.0}]
set t_bus_low [expr {$y_top_ring + 1.7}]
set t_bus_high [expr {$t_bus_low + 3.0}]
set fbx_y -3.0
set fax_high -5.6
set fax_low -8.6
set t_spine -18.0
set fax_stack -12.0
set fbx_stack -6.0

set a_columns {}
set b_columns {}
for {set j 0} {$j < $columns} {incr j} {
    set x [xc $j]
    set half [expr {$strip / 2.0}]
    switch [column_kind $j] {
        T {
            rect metal6 [expr {$x - $half}] -1.0 [expr {$x + $half}] $t_bus_high
        }
        A {
            lappend a_columns $j
            rect metal6 [expr {$x - $half}] [expr {$fax_low + 1.0}] [expr {$x + $half}] $y_top_ring
        }
        B {
            lappend b_columns $j
            rect metal6 [expr {$x - $half}] [expr {$fbx_y}] [expr {$x + $half}] $y_top_ring
            square via6 $x $fbx_y 1.9
        }
        ring {
            # a dummy column: its plates are shorted to vss through TopVia1 below the ring
            rect metal6 [expr {$x - $half}] -2.95 [expr {$x + $half}] $y_top_ring
            rect metal5 [expr {$x - 1.6}] -2.6 [expr {$x + 1.6}] -1.6
            square via5 $x -2.2 0.62
        }
    }
}
set last_t [lindex $t_columns end]
rect metal6 [expr {$t_spine - 1.0}] $t_bus_low [expr {[xc $last_t] + $strip / 2.0}] $t_bus_high
rect metal6 [expr {$fax_stack - 1.0}] $fax_low [expr {[xc [lindex $a_columns end]] + $strip / 2.0}] $fax_high
rect metal7 [expr {$fbx_stack - 2.5}] [expr {$fbx_y - 1.0}] [expr {[xc [lindex $b_columns end]] + 1.0}] [expr {$fbx_y + 1.0}]

# T down the left side, then each top net to its bus
rect metal6 [expr {$t_spine - 1.0}] [expr {$channel_top + 1.0}] [expr {$t_spine + 1.0}] $t_bus_high
tm1_to_m3 $t_spine [expr {$channel_top + 1.8}]
vline metal3 $t_spine [expr {$channel_top + 1.95}] [expr {$bus_y(t) - 0.15}] 0.2
drop t $t_spine

tm1_to_m3 $fax_stack [expr {($fax_low + $fax_high) / 2.0}]
vline metal3 $fax_stack [expr {($fax_low + $fax_high) / 2.0 + 0.15}] [expr {$bus_y(fax) - 0.15}] 0.2
drop fax $fax_stack

square via6 $fbx_stack $fbx_y 1.9
rect metal6 [expr {$fbx_stack - 2.5}] [expr {$fbx_y - 0.95}] [expr {$fbx_stack + 0.95}] [expr {$fbx_y + 0.95}]
tm1_to_m3 [expr {$fbx_stack - 1.8}] $fbx_y
vline metal3 [expr {$fbx_stack - 1.8}] [expr {$fbx_y + 0.15}] [expr {$bus_y(fbx) - 0.15}] 0.2
drop fbx [expr {$fbx_stack - 1.8}]

# --- the series half units of the 0.25-unit trims, beside the array ---

set index 0
foreach bit {6 7 8 9} {
    set x -24.0
    set y [expr {-8.0 + 6.0 * $index}]
    set top_x [expr {-25.4 + 0.42 * $index}]
    set bottom_x [expr {-23.72 + 0.42 * $index}]
    rect metal5 -26.0 [expr {$y - 1.6}] -22.0 [expr {$y + 1.6}]
    rect mimcap [expr {$x - 0.857}] [expr {$y - 0.57}] [expr {$x + 0.857}] [expr {$y + 0.57}]
    rect mimcc [expr {$x - 0.657}] [expr {$y - 0.57}] [expr {$x + 0.657}] [expr {$y + 0.57}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 1.6}]
    rect metal6 -26.2 [expr {$y + 1.6}] -21.8 [expr {$y + 3.3}]
    tm1_to_m3 $top_x [expr {$y + 2.45}]
    vline metal3 $top_x [expr {$y + 2.6}] [expr {$bus_y(tm$bit) - 0.15}] 0.2
    drop tm$bit $top_x
    square via4 $bottom_x $y 0.2
    square metal4 $bottom_x $y 0.38
    square via3 $bottom_x $y 0.2
    vline metal3 $bottom_x [expr {$y + 0.15}] [expr {$bus_y(tb${bit}_0) - 0.15}] 0.2
    drop tb${bit}_0 $bottom_x
    incr index
}

# --- rows of switches ---

# Rows below the middle send their risers down to the channel, rows above it up to a second
# channel, so that the two sets of risers never meet. Lines right of the rows join the channels.
set row_table {
    nvA -4.0 down vss
    nvB 12.0 down vss
    no 28.0 down {}
    pd 44.0 down {}
    nr 60.0 up {}
    pv 76.0 up vdds
    pr 92.0 up {}
}
# nets of the upper channel, and the lines that join it to the lower one, right of the rows
set top_nets {}
foreach device $devices {
    lassign $device row name model w l nf d g s
    set pool [lindex $row_table [expr {[lsearch $row_table $row] + 2}]]
    set body [lindex $row_table [expr {[lsearch $row_table $row] + 3}]]
    if {$pool ne "up"} continue
    foreach net [expr {$body eq "" ? [list $d $g $s] : [list $d $g]}] {
        if {$net ne "-" && [lsearch $top_nets $net] < 0} { lappend top_nets $net }
    }
}
foreach net {vss vdds} { if {[lsearch $top_nets $net] < 0} { lappend top_nets $net } }
set join_pitch 0.6

# joins of fao and fbo, which load out, and of the boosted reset gates keep a free place on each side
set x -30.5
foreach net $top_nets {
    set room [expr {$net in {fao fbo gfa_r gfb_r} ? $join_pitch : 0.0}]
    set join_x($net) [expr {$x - $room}]
    set x [expr {$x - $join_pitch - 2 * $room}]
}
# on the riser slot grid
set row_right [expr {$slot_pitch * floor(($x - 0.5) / $slot_pitch + 1e-6)}]
set used(down) {}
set used(up) {}
set x_rows 0.0

# a slot for a riser; the plates of the small bits, and the nets on the side of x, keep the slots
# beside theirs empty, because any net that steps while the weights are measured must not couple into x
proc take_slot {pool x1 x2 {apart 0}} {
    global used slot_pitch
    set k [expr {int(ceil(($x1 + 0.35) / $slot_pitch))}]
    while {$k * $slot_pitch <= $x2 - 0.35} {
        set around [expr {$apart ? [list [expr {$k - 1}] $k [expr {$k + 1}]] : [list $k]}]
        set free 1
        foreach one $around {
            if {[lsearch -exact $used($pool) $one] >= 0} { set free 0 }
        }
        if {$free} {
            lappend used($pool) {*}$around
            return [expr {$k * $slot_pitch}]
        }
        incr k
    }
    error "no free riser slot between $x1 and $x2"
}

# a riser from a Metal2 bar to the net's bus in the channel below or above
set risers {}
proc riser {pool net x1 x2 y} {
    global risers
    set x [take_slot $pool $x1 $x2 [expr {$net in {b0 b1 b2 b3 b4 b5 bx t x fax}}]]
    m2_to_m4 $x $y
    lappend risers [list $pool $net $x $y]
}

proc width_of {key} {
    global shape
    lassign [dict get $shape($key) box] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc footprint {model w l nf} {
    if {$model eq "rppd"} { return 28.0 }
    return [expr {max([width_of "$model $w $l $nf"] + 4.2, 5.6)}]
}

# every row spreads over the same width
set widest 0.0
foreach {row y pool body} $row_table {
    set span 0.0
    foreach device [lsearch -all -inline -index 0 $devices $row] {
        lassign $device - name model w l nf
        set span [expr {$span + [footprint $model $w $l $nf]}]
    }
    set natural($row) $span
    set widest [expr {max($widest, $span)}]
}
# room for the risers of the rows above
set widest [expr {1.3 * $widest}]

# rows that hold only switches of plates stand packed at their right ends, near the array
set packed {pd}
foreach {row y pool body} $row_table {
    set members [lsearch -all -inline -index 0 $devices $row]
    set spare [expr {($widest - $natural($row)) / [llength $members]}]
    if {$row in $packed} { set spare 6.0 }
    set top 0.0
    set bottom 0.0
    foreach device $members {
        lassign $device - name model w l nf
        if {$model eq "rppd"} continue
        set key "$model $w $l $nf"
        lassign [dict get $shape($key) box] x1 y1 x2 y2
        set top [expr {max($top, [lindex [lindex [dict get $shape($key) gates] 0] 3])}]
        set bottom [expr {min($bottom, $y1)}]
    }
    set d_bar [expr {$y + $top + 0.45}]
    set g_bar [expr {$d_bar + 0.65}]
    set s_bar [expr {$y + $bottom - 0.45}]
    set tap_y [expr {$s_bar - 0.8}]
    set x [expr {$row_right - $widest}]
    set row_left $x
    if {$row in $packed} { set x [expr {$row_right - $natural($row) - 6.0 * [llength $members]}] }

    foreach device $members {
        lassign $device - name model w l nf d g s
        set key "$model $w $l $nf"
        set cell $made($key)
        if {$model eq "rppd"} {
            # turned to lie along the row, with its ends on the bars above and below
            set origin [expr {$x + 14.0}]
            box values 0 0 0 0
            getcell $cell 90 child 0 0 parent [grid $origin]um [grid $y]um
            set left [expr {$origin - 10.28}]
            set right [expr {$origin + 10.28}]
            vline metal2 $left $y $d_bar 0.3
            hline metal2 $d_bar [expr {$left - 2.5}] [expr {$left + 2.5}] 0.3
            vline metal2 $right $y $s_bar 0.3
            hline metal2 $s_bar [expr {$right - 2.5}] [expr {$right + 2.5}] 0.3
            riser $pool $d [expr {$left - 2.5}] [expr {$left + 2.5}] $d_bar
            riser $pool $s [expr {$right - 2.5}] [expr {$right + 2.5}] $s_bar
            set x [expr {$x + 28.0 + $spare}]
            continue
        }
        lassign [dict get $shape($key) box] x1 y1 x2 y2
        set origin [expr {$x + 1.0 - $x1}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [grid $origin]um [grid $y]um
        set left [expr {$origin + $x1}]
        set right [expr {$x + [footprint $model $w $l $nf] + $spare - 1.0}]

        # drains up, sources down, on Metal2 over each stripe
        set index 0
        foreach stripe [dict get $shape($key) stripes] {
            lassign $stripe a b c e
            set sx [expr {$origin + ($a + $c) / 2.0}]
            rect metal1 [expr {$origin + $a - 0.05}] [expr {$y + min($b, $e - 0.45) - 0.01}] [expr {$origin + $c + 0.05}] [expr {$y + $e + 0.01}]
            if {$index % 2 == 0} {
                vline metal2 $sx [expr {$y + $b}] [expr {$d_bar + 0.15}] 0.2
            } else {
                vline metal2 $sx [expr {$y + $e}] [expr {$s_bar - 0.15}] 0.2
            }
            incr index
        }
        hline metal2 $d_bar [expr {$left - 0.8}] $right 0.3
        if {$body eq ""} { hline metal2 $s_bar [expr {$left - 0.8}] $right 0.3 }

        # gates out to the left on Metal1, then up to their own bar
        lassign [lindex [dict get $shape($key) gates] 0] a b c e
        set gx [expr {$left - 0.6}]
        rect metal1 [expr {$gx - 0.1}] [expr {$y + $b}] [expr {$origin + $c}] [expr {$y + $e}]
        vline metal1 $gx [expr {$y + $b}] [expr {$g_bar + 0.15}] 0.2
        rect metal1 [expr {$gx - 0.15}] [expr {$g_bar - 0.16}] [expr {$gx + 0.15}] [expr {$g_bar + 0.16}]
        square via1 $gx $g_bar 0.2
        hline metal2 $g_bar [expr {$gx - 0.2}] $right 0.3

        riser $pool $g [expr {$gx - 0.2}] $right $g_bar
        riser $pool $d [expr {$left - 0.8}] $right $d_bar
        if {$body eq ""} { riser $pool $s [expr {$left - 0.8}] $right $s_bar }
        set x [expr {$x + [footprint $model $w $l $nf] + $spare}]
    }

    # body ties along the row; in a row of one source net they carry it too
    set tap_left [expr {$row_left - 0.5}]
    if {[string index $row 0] eq "p"} {
        rect nwell [expr {$tap_left - 0.6}] [expr {$tap_y - 0.7}] [expr {$row_right + 0.6}] [expr {$y + $top + 0.6}]
        rect nsd $tap_left [expr {$tap_y - 0.25}] $row_right [expr {$tap_y + 0.25}]
        rect nsc [expr {$tap_left + 0.1}] [expr {$tap_y - 0.1}] [expr {$row_right - 0.1}] [expr {$tap_y + 0.1}]
        set tie vdds
    } else {
        rect psd $tap_left [expr {$tap_y - 0.25}] $row_right [expr {$tap_y + 0.25}]
        rect psc [expr {$tap_left + 0.1}] [expr {$tap_y - 0.1}] [expr {$row_right - 0.1}] [expr {$tap_y + 0.1}]
        set tie vss
    }
    if {$body ne ""} {
        hline metal2 $s_bar $tap_left $row_right 0.3
        vline metal2 [expr {$tap_left + 0.15}] $tap_y $s_bar 0.3
    }
    hline metal1 $tap_y $tap_left $row_right 0.3
    rect via1 [expr {$tap_left + 0.2}] [expr {$tap_y - 0.1}] [expr {$tap_left + 11.8}] [expr {$tap_y + 0.1}]
    hline metal2 $tap_y $tap_left [expr {$tap_left + 12.0}] 0.3
    riser $pool $tie $tap_left [expr {$tap_left + 12.0}] $tap_y
    set x_rows [expr {min($x_rows, $row_left)}]
    set row_top [expr {$g_bar + 1.0}]
}

# --- the channels, joined at their left ends, with every port labelled there ---

set y [expr {$row_top + 1.0}]
foreach net $top_nets {
    set width $bus_width($net)
    # in the upper channel too, fao and fbo keep some space, the boosted reset gates more
    set room [expr {$net in {fao fbo} ? 0.5 : ($net in {gfa_r gfb_r} ? 1.5 : 0.0)}]
    set y [expr {$y + $width / 2.0 + $room}]
    set top_y($net) $y
    set y [expr {$y + $width / 2.0 + $room + $bus_pitch - 0.15}]
}
foreach item $risers {
    lassign $item pool net x y
    set end [expr {$pool eq "up" ? $top_y($net) : $bus_y($net)}]
    set sign [expr {$pool eq "up" ? 1 : -1}]
    vline metal4 $x [expr {$y - 0.2 * $sign}] [expr {$end + 0.2 * $sign}] 0.28
    m4_to_m2 $x $end
    if {$pool eq "down"} { lappend reach($net) $x } else { lappend top_reach($net) $x }
}

set x_start [expr {$x_rows - 2.0}]
foreach net $top_nets {
    set x $join_x($net)
    vline metal3 $x [expr {$bus_y($net) - 0.15}] [expr {$top_y($net) + 0.15}] 0.2
    drop $net $x
    square via2 $x $top_y($net) 0.2
    set xs [lsort -real $top_reach($net)]
    hline metal2 $top_y($net) [expr {[lindex $xs 0] - 0.3}] [expr {$x + 0.3}] $bus_width($net)
}
set ports {x out gt gx gx_b gfa gfa_b gfa_r gfb gfb_b gfb_r}
foreach key {0 1 2 3 4 5 6 7 8 9 x} { lappend ports br$key }
foreach key {0 1 2 3 4 5 6 7 8 9 x} { lappend ports bg$key }
foreach bit {6 7 8 9} {
    foreach index {0 1 2 3 4} { lappend ports trim${bit}_$index }
}
lappend ports vref vdds vss
foreach net $ports {
    lappend reach($net) [expr {$x_start + 0.3}]
    tag $net metal2 [expr {$x_start + 0.3}] $bus_y($net)
}
foreach net {b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bx t} {
    tag $net metal2 [lindex [lsort -real $reach($net)] 0] $bus_y($net)
}
foreach net $channel_nets {
    set xs [lsort -real $reach($net)]
    hline metal2 $bus_y($net) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $bus_width($net)
}

select top cell
puts "AREA [box values]"
save dac_array
gds write dac_array
if {[feedback count] > 0} {
    feedback find 1
    error "Magic reported [feedback count] problems, the first at [box values]: [feedback why]"
}
