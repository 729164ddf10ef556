# ----------------------------------------------------------------------------
# core.tcl    Filter and replica resonator core, drawn in Magic
# ----------------------------------------------------------------------------

# ============================================================================
# Sizes
# ============================================================================

# ota_gm2 devices, as in design/ota_gm2.spice
# Each is drawn as one finger of its full width. The kit's models are binned
# by width, so fingers would simulate differently from the schematic. A MIM
# line gives its top plate as drain and its bottom plate as gate.
#   name    drain  gate   source kind  w      l
set ota_devices {
    m1a     outp   inp    sa     nfet  8.0    20.0
    m1b     outn   inn    sb     nfet  8.0    20.0
    mra1    sa     vcm    ra     nfet  5.3    20.0
    mra2    ra     vcm    m      nfet  5.3    20.0
    mrb1    sb     vcm    rb     nfet  5.3    20.0
    mrb2    rb     vcm    m      nfet  5.3    20.0
    mta1    sa     vbn    ta     nfet  21.3   20.0
    mta2    ta     vbn    vss    nfet  21.3   20.0
    mtb1    sb     vbn    tb     nfet  21.3   20.0
    mtb2    tb     vbn    vss    nfet  21.3   20.0
    mtm1    m      vbn    tm     nfet  28.35  20.0
    mtm2    tm     vbn    vss    nfet  28.35  20.0
    mla_1   ya     vload  vdd    pfet  2.0    8.0
    mla_2   ya     vload  vdd    pfet  2.0    8.0
    mla_3   ya     vload  vdd    pfet  2.0    8.0
    mla_4   ya     vload  vdd    pfet  2.0    8.0
    mla_5   ya     vload  vdd    pfet  2.0    8.0
    mlb_1   yb     vload  vdd    pfet  2.0    8.0
    mlb_2   yb     vload  vdd    pfet  2.0    8.0
    mlb_3   yb     vload  vdd    pfet  2.0    8.0
    mlb_4   yb     vload  vdd    pfet  2.0    8.0
    mlb_5   yb     vload  vdd    pfet  2.0    8.0
    mca     outp   vpc    ya     pfet  32.0   4.0
    mcb     outn   vpc    yb     pfet  32.0   4.0
}
set row_width  300.0

# MIM units
set unit_side   31.5
set small_side  29.8
set unit_pitch  35.0

# routing
set track_pitch  1.0
set riser_pitch  1.0
set line_pitch   3.4

set out build/layout/core.gds
if {[info exists env(CORE_GDS)]} {set out $env(CORE_GDS)}

# ============================================================================
# Drawing procedures
# ============================================================================

snap internal
proc i {um} {expr {int(round($um * 200.0))}}

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
}

proc centred {x y w h} {
    box values [i [expr {$x - $w/2}]] [i [expr {$y - $h/2}]] \
        [i [expr {$x + $w/2}]] [i [expr {$y + $h/2}]]
}

proc via1 {x y} {centred $x $y 0.26 0.26; sky130::via1_draw}
proc via2 {x y} {centred $x $y 0.28 0.28; sky130::via2_draw}
proc via3 {x y} {centred $x $y 0.32 0.32; sky130::via3_draw}
proc mcon {x y} {centred $x $y 0.17 0.17; sky130::mcon_draw vert}

proc via4 {x y} {
    centred $x $y 1.56 1.56
    paint m4
    centred $x $y 1.18 1.18
    sky130::via4_draw
}

# ============================================================================
# Device cells
# ============================================================================

# Each device keeps the generator's own guard ring. Neighbours sit one ring
# pitch apart, so their rings overlap into one tap strip along the group.
proc device_cell {name kind w l} {
    load $name
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] \
        [list w $w l $l nf 1 guard 1]]
    sky130::sky130_fd_pr__${kind}_01v8_draw $params

    # terminal and ring offsets of the generator's drawing
    if {$kind eq "nfet"} {
        set gate [expr {$w/2 + 0.275}]
        set ring [expr {$w/2 + 0.785}]
        set edge [expr {$ring + 0.085}]
    } else {
        set gate [expr {$w/2 + 0.32}]
        set ring [expr {$w/2 + 0.83}]
        set edge [expr {$w/2 + 1.095}]
    }
    set ::device($name) [dict create kind $kind w $w l $l \
        sd [expr {$l/2 + 0.145}] gate $gate ring $ring edge $edge \
        pitch [expr {$l + 1.43}]]
}

proc cap_cell {name w l} {
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
}

# one cell for each kind, width and length in the table
set classes {}
foreach {name drain gate source kind w l} $ota_devices {
    set key "$kind $w $l"
    if {![dict exists $classes $key]} {
        set cellname core_[dict size $classes]
        if {$kind eq "mim"} {
            cap_cell $cellname $w $l
            set device($cellname) [dict create kind mim w $w l $l \
                pitch [expr {$w + 4.0}] edge [expr {$l / 2 + 2.0}]]
        } else {
            device_cell $cellname $kind $w $l
        }
        dict set classes $key [dict create cell $cellname]
    }
    set class_of($name) $key
}
cap_cell core_unit  $unit_side  $unit_side
cap_cell core_small $small_side $small_side

load core
box values 0 0 0 0

# ============================================================================
# Nets of the four OTAs
# ============================================================================

array set ota {
    f2 {inp fbpp inn fbpn outp flpp outn flpn vload fctllp vbn fvbn vpc fvpc vcm fvcm}
    f3 {inp flpp inn flpn outp fbpn outn fbpp vload fctlbp vbn fvbn vpc fvpc vcm fvcm}
    r2 {inp rbpp inn rbpn outp rlpp outn rlpn vload rctllp vbn rvbn vpc rvpc vcm rvcm}
    r3 {inp rlpp inn rlpn outp rbpn outn rbpp vload rctlbp vbn rvbn vpc rvpc vcm rvcm}
}
set cap_nets {fbpp fbpn flpp flpn rbpp rbpn rlpp rlpn}

proc net {amp name} {
    if {$name in {vdd vss}} {return $name}
    if {[dict exists $::ota($amp) $name]} {return [dict get $::ota($amp) $name]}
    return ${amp}_$name
}

# Units of one class, one OTA, as {source gate drain}. Units with the same
# number in their name come together, and the pairs so formed alternate in
# order (a1 b1 b2 a2), so the two sides of an OTA share their centroid.
proc units_of {key amp} {
    set names {}
    foreach {name drain gate source kind w l} $::ota_devices {
        if {$::class_of($name) ne $key} continue
        regexp {(\d*)$} $name -> number
        if {$number eq ""} {set number 0}
        lappend names [list $number $name \
            [list [net $amp $source] [net $amp $gate] [net $amp $drain]]]
    }
    set ordered [lmap n [lsort -integer -index 0 [lsort -index 1 $names]] {lindex $n 2}]
    set units {}
    for {set k 0} {$k < [llength $ordered]} {incr k 2} {
        set pair [lrange $ordered $k [expr {$k + 1}]]
        if {($k / 2) % 2} {set pair [lreverse $pair]}
        lappend units {*}$pair
    }
    return $units
}

# Filter and replica units side by side, in ABBA order. Where a class holds an
# even number of pairs per OTA (the degeneration and tail stacks), every side
# of both OTAs then has its centroid at the group's centre.
proc interleave {first second} {
    set units {}
    foreach a $first b $second {
        if {[llength $units] % 4 == 0} {lappend units $a $b} else {lappend units $b $a}
    }
    return $units
}

# ============================================================================
# Rows and channels
# ============================================================================

set pins {}
set channels {}

# A group is a run of one device cell between two dummies. Every terminal
# gets via1 and an m2 stub that climbs to its net's track above the row.
proc group {cellname x0 yc units} {
    set c $::device($cellname)
    set half [expr {[dict get $c pitch] / 2}]
    if {[dict get $c kind] eq "mim"} {return [mim_group $cellname $x0 $yc $units]}
    set rail [expr {[dict get $c kind] eq "nfet" ? "vss" : "vdd"}]
    set dummy [list $rail $rail $rail]
    set units [list $dummy {*}$units $dummy]
    set x [expr {$x0 + $half}]
    set last [expr {[llength $units] - 1}]
    set k 0
    foreach u $units {
        box values 0 0 0 0
        getcell $cellname child 0 0 parent [i $x] [i $yc]
        lassign $u s g d
        set sd [dict get $c sd]
        lappend ::pins [list $s [expr {$x - $sd}] $yc m1]
        lappend ::pins [list $g $x [expr {$yc + [dict get $c gate]}] m1]
        lappend ::pins [list $d [expr {$x + $sd}] $yc m1]
        if {$k == 0 || $k == $last} {
            set tx [expr {$x - [dict get $c l] / 4}]
            set ty [expr {$yc + [dict get $c ring]}]
            mcon $tx $ty
            lappend ::pins [list $rail $tx $ty m1]
        }
        set x [expr {$x + 2 * $half}]
        incr k
    }
    return [expr {$x - $half}]
}

# MIM units inside the OTAs, each on its own bottom plate. The top plate
# reaches past the bottom plate's upper edge for its via, and the bottom plate
# is picked up beside its capm.
proc mim_group {cellname x0 yc units} {
    set c $::device($cellname)
    set w [dict get $c w]
    set l [dict get $c l]
    set x [expr {$x0 + [dict get $c pitch] / 2}]
    foreach u $units {
        lassign $u unused bottom top
        box values 0 0 0 0
        getcell $cellname child 0 0 parent [i [expr {$x + 0.73}]] [i $yc]
        set ty [expr {$yc + $l / 2 + 1.6}]
        rect m4 [expr {$x - 0.5}] [expr {$yc + $l / 2 - 1.0}] [expr {$x + 0.5}] [expr {$ty + 0.3}]
        via3 $x $ty
        rect m3 [expr {$x - 0.3}] [expr {$ty - 0.21}] [expr {$x + 0.3}] [expr {$ty + 0.21}]
        lappend ::pins [list $top $x $ty m3]
        lappend ::pins [list $bottom [expr {$x + $w / 2 + 0.6}] $yc m3]
        set x [expr {$x + [dict get $c pitch]}]
    }
    return [expr {$x - [dict get $c pitch] / 2}]
}

# Tracks of one channel, bottom up. The top channel also carries every MIM
# net, and vss last, where it meets the MIM plane.
proc channel {base {extra {}} {top_net ""}} {
    set nets [lsort -unique [concat [lmap p $::pins {lindex $p 0}] $extra]]
    if {$top_net ne ""} {
        set nets [lsearch -all -inline -not -exact $nets $top_net]
        lappend nets $top_net
    }
    set y $base
    set tracks [dict create]
    foreach n $nets {
        set y [expr {$y + $::track_pitch}]
        dict set tracks $n [list $y {}]
    }
    foreach p $::pins {
        lassign $p n x py start
        set ty [lindex [dict get $tracks $n] 0]
        if {$start eq "m1"} {via1 $x $py} else {via2 $x $py}
        rect m2 [expr {$x - 0.14}] $py [expr {$x + 0.14}] $ty
        via2 $x $ty
        set entry [dict get $tracks $n]
        dict set tracks $n [list $ty [concat [lindex $entry 1] $x]]
    }
    lappend ::channels $tracks
    set ::pins {}
    return [expr {$y + $::track_pitch}]
}

# groups of every class, nfet first, cut to the row width
set groups {}
foreach kind {nfet mim pfet} {
    dict for {key class} $classes {
        if {[lindex $key 0] ne $kind} continue
        set cellname [dict get $class cell]
        set pitch [dict get $device($cellname) pitch]
        set most [expr {max(2, int($row_width / $pitch) - 2)}]
        set units {}
        foreach {a b} {f2 r2 f3 r3} {
            lappend units {*}[interleave [units_of $key $a] [units_of $key $b]]
            if {[llength $units] > $most / 2} {
                for {set k 0} {$k < [llength $units]} {incr k $most} {
                    lappend groups [list $cellname [lrange $units $k [expr {$k + $most - 1}]]]
                }
                set units {}
            }
        }
        if {[llength $units] > 0} {lappend groups [list $cellname $units]}
    }
}

# pack groups into rows
set rows {}
set row {}
set width 0.0
foreach g $groups {
    lassign $g cellname units
    set w [expr {([llength $units] + 2) * [dict get $device($cellname) pitch] + 5.0}]
    set kind [dict get $device($cellname) kind]
    if {[llength $row] > 0 && ($width + $w > $row_width + 5.0 || $kind ne $row_kind)} {
        lappend rows $row
        set row {}
        set width 0.0
    }
    lappend row $g
    set row_kind $kind
    set width [expr {$width + $w}]
}
lappend rows $row

set x0 10.0
set y  0.0
set last [expr {[llength $rows] - 1}]
foreach row $rows index [lsearch -all $rows *] {
    set edge 0.0
    foreach g $row {
        set edge [expr {max($edge, [dict get $device([lindex $g 0]) edge])}]
    }
    set yc [expr {$y + $edge + 1.0}]
    set x $x0
    foreach g $row {
        set x [expr {[group [lindex $g 0] $x $yc [lindex $g 1]] + 5.0}]
    }
    if {$index == $last} {
        set y [channel [expr {$yc + $edge}] $cap_nets vss]
    } else {
        set y [channel [expr {$yc + $edge}]]
    }
}
set plane_y $y

# ============================================================================
# MIM array
# ============================================================================

# Inner 7 x 7 units hold both resonators, and a ring of dummies surrounds them.
# Positions pair up through the centre, p on one side and n on the other, and
# filter and replica pairs alternate.
set kinds {}
foreach {total kind} {5 fbp 6 rbp 6 flp 6 rlp} {set remaining($kind) $total}
set k 0
while {[llength $kinds] < 24} {
    set kind [lindex {fbp rbp flp rlp} [expr {$k % 4}]]
    if {$remaining($kind) > 0} {
        lappend kinds $kind
        incr remaining($kind) -1
    } else {
        lappend kinds dummy
    }
    incr k
}

set units {}
set pair 0
for {set r 1} {$r <= 7} {incr r} {
    for {set c 1} {$c <= 7} {incr c} {
        if {$pair == 24} break
        set kind [lindex $kinds $pair]
        incr pair
        set count($kind) [expr {[info exists count($kind)] ? $count($kind) + 1 : 1}]
        set unit_cell core_unit
        if {$kind eq "rbp" && $count($kind) == 6} {set unit_cell core_small}
        if {$count($kind) % 2} {set here p; set there n} else {set here n; set there p}
        if {$kind eq "dummy"} {set here ""; set there ""}
        lappend units [list $r $c $kind$here $unit_cell]
        lappend units [list [expr {8 - $r}] [expr {8 - $c}] $kind$there $unit_cell]
    }
}
lappend units {4 4 dummy core_unit}
for {set r 0} {$r <= 8} {incr r} {
    for {set c 0} {$c <= 8} {incr c} {
        if {$r == 0 || $r == 8 || $c == 0 || $c == 8} {
            lappend units [list $r $c dummy core_unit]
        }
    }
}

set array_y [expr {$plane_y + 1.0}]
set side [expr {9 * $unit_pitch}]
rect m3 0 [expr {$plane_y - $track_pitch - 0.2}] $side [expr {$array_y + $side}]

# dummies tie the top plate to the bottom contact strip beside it
set column_nets {}
foreach u $units {
    lassign $u r c name cellname
    set cx [expr {($c + 0.5) * $unit_pitch}]
    set cy [expr {$array_y + ($r + 0.5) * $unit_pitch}]
    box values 0 0 0 0
    getcell $cellname child 0 0 parent [i [expr {$cx + 0.73}]] [i $cy]
    set cap_side [expr {$cellname eq "core_small" ? $small_side : $unit_side}]
    if {[string match dummy* $name]} {
        set edge [expr {$cx + $cap_side / 2}]
        rect m4 [expr {$edge - 1.0}] [expr {$cy - 1.0}] [expr {$edge + 1.64}] [expr {$cy + 1.0}]
    } else {
        dict lappend column_nets $c [list $name $cy]
    }
}

# one m5 line for each net of a column, down to its track in the top channel
set top_tracks [lindex $channels end]
dict for {c entries} $column_nets {
    set nets [lsort -unique [lmap e $entries {lindex $e 0}]]
    set cx [expr {($c + 0.5) * $unit_pitch}]
    set k 0
    foreach n $nets {
        set lx [expr {$cx + ($k - ([llength $nets] - 1) / 2.0) * $line_pitch}]
        set ty [lindex [dict get $top_tracks $n] 0]
        set high $ty
        foreach e $entries {
            lassign $e en ey
            if {$en ne $n} continue
            via4 $lx $ey
            if {$ey > $high} {set high $ey}
        }
        rect m5 [expr {$lx - 0.8}] [expr {$ty - 0.8}] [expr {$lx + 0.8}] [expr {$high + 0.8}]
        via4 $lx $ty
        via3 $lx $ty
        set entry [dict get $top_tracks $n]
        dict set top_tracks $n [list $ty [concat [lindex $entry 1] $lx]]
        incr k
    }
}
lassign [dict get $top_tracks vss] ty xs
dict set top_tracks vss [list $ty [concat $xs [expr {$side - 1.0}]]]
lset channels end $top_tracks

# ============================================================================
# Risers and tracks
# ============================================================================

# A net on more than one channel climbs an m4 riser right of the array.
set seen [dict create]
foreach tracks $channels {
    dict for {n entry} $tracks {dict lappend seen $n [lindex $entry 0]}
}
set riser_x [expr {$side + 5.0}]
set risers [dict create]
dict for {n ys} $seen {
    if {[llength $ys] < 2} continue
    dict set risers $n $riser_x
    rect m4 [expr {$riser_x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$riser_x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach ry $ys {via3 $riser_x $ry}
    set riser_x [expr {$riser_x + $riser_pitch}]
}

set label_at [dict create]
foreach tracks $channels {
    dict for {n entry} $tracks {
        lassign $entry ty xs
        if {[dict exists $risers $n]} {lappend xs [dict get $risers $n]}
        set left [tcl::mathfunc::min {*}$xs]
        rect m3 [expr {$left - 0.3}] [expr {$ty - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + 0.2}]
        if {![dict exists $label_at $n]} {dict set label_at $n [list $left $ty]}
    }
}

# ============================================================================
# Ports
# ============================================================================

set ports {fbpp fbpn flpp flpn fctlbp fctllp fvbn fvpc fvcm
           rbpp rbpn rlpp rlpn rctlbp rctllp rvbn rvpc rvcm vdd vss}
set index 1
foreach n $ports {
    lassign [dict get $label_at $n] lx ly
    centred [expr {$lx - 0.15}] $ly 0.2 0.2
    label $n c metal3
    port make $index
    incr index
}

select top cell
puts "core size [expr {[box width] / 200.0}] x [expr {[box height] / 200.0}] um"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
