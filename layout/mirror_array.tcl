# Mirror array layout

set root [pwd]
source [file join $root layout mirror_array_params.tcl]
set out [file join $root build layout]
file mkdir $out

# ------------------------------------------------------------------ devices

# matched devices: name -> n (fingers) half d g s
set devices [dict create]
proc matched {name n half d g s} {
    global devices
    dict set devices $name [dict create n $n half $half d $d g $g s $s]
}
# classes: {class half1-device half2-device}, two devices of one size
set classes {}
set nweights [llength $weight_fingers]
for {set k 0} {$k < $nweights} {incr k} {
    set n [lindex $weight_fingers $k]
    foreach h {1 2} {
        set drain [expr {$k in $drain_switch_weights ? "h${h}_$k" : "d$h"}]
        matched w${h}_$k $n $h $drain g${h}_$k s${h}_$k
    }
    lappend classes [list weight$k w1_$k w2_$k]
}
foreach h {1 2} o {outn outp} {
    matched sink$h $sink_fingers $h $o d$h ssink$h
    matched stand$h $standing_fingers $h $o d$h sstand$h
    matched feedt$h $feed_fingers $h fd$h d$h mfeed$h
    matched feed$h $feed_fingers $h mfeed$h d$h sfeed$h
}
lappend classes {sink sink1 sink2} {stand stand1 stand2} {feedt feedt1 feedt2} {feed feed1 feed2}
# the limiters: lim1a (to t1) and lim2a (to t2) on gate line d1, lim1b and lim2b on d2
matched lim1a $limiter_fingers 1 t1 d1 slim1a
matched lim2a $limiter_fingers 1 t2 d1 slim2a
matched lim1b $limiter_fingers 2 t1 d2 slim1b
matched lim2b $limiter_fingers 2 t2 d2 slim2b
lappend classes {lim1 lim1a lim1b} {lim2 lim2a lim2b}

# ------------------------------------------------------------------ placement

# The matched array: every finger (finger_w by finger_l) sits on a slot of a uniform
# grid, rows y = -m..m, slots x = -hw..hw. A slot between two devices is a break: no diffusion, a poly line over field, so the poly
# is regular along each row. Each row ends in a break and a dummy finger whose gate,
# source and drain are on vss. Each device's fingers are point twins, (x,y) with (-x,-y),
# but for three fingers of each odd device, a kernel (-2s,ya) (s,yb) (s,yc) with
# ya+yb+yc = 0 whose other-half device takes the mirror in x; a second odd class takes the
# point mirror of both. Rows y and -y are stacked mirrored about row 0, and the kernels'
# rows on an even pitch, so every weight, sink, standing sink and feed device of each half has
# its centroid at the array's centre; the single-finger limiters sit in row 0, each gate
# line's pair centred. The largest weights fill the outer rows, a half a row, and the
# small devices the rows of the kernels.


namespace eval place {
    variable cell
    variable m
    variable hw
}

proc place::free {x y} {
    variable cell
    return [expr {[info exists cell($x,$y)] && $cell($x,$y) eq ""}]
}

# a single finger fits where its slot is free and no device is beside it
proc place::fits {x y} {
    variable cell
    if {![free $x $y]} { return 0 }
    foreach dx {-1 1} {
        set key [expr {$x + $dx}],$y
        if {[info exists cell($key)] && $cell($key) ni {"" |}} { return 0 }
    }
    return 1
}

proc place::single {name x y} {
    variable cell
    if {![fits $x $y]} { error "placement: slot $x,$y is not free for $name" }
    set cell($x,$y) $name
    foreach dx {-1 1} {
        set key [expr {$x + $dx}],$y
        if {[info exists cell($key)]} { set cell($key) | }
    }
}

proc place::kernel_slots {s ya yb yc} {
    return [list [list [expr {-2 * $s}] $ya] [list $s $yb] [list $s $yc]]
}

proc place::row_devices {y} {
    variable cell
    variable hw
    set found {}
    for {set x [expr {-$hw}]} {$x <= $hw} {incr x} {
        if {$cell($x,$y) ni {"" |}} { lappend found $cell($x,$y) }
    }
    return [lsort -unique $found]
}

# slots x1..x2 of row y are free, with no device beside them
proc place::span_free {x1 x2 y} {
    variable cell
    for {set x $x1} {$x <= $x2} {incr x} { if {![free $x $y]} { return 0 } }
    foreach x [list [expr {$x1 - 1}] [expr {$x2 + 1}]] {
        if {[info exists cell($x,$y)] && $cell($x,$y) ni {"" |}} { return 0 }
    }
    return 1
}

proc place::better {a b} {
    foreach u $a v $b { if {$u < $v} { return 1 } elseif {$u > $v} { return 0 } }
    return 0
}

proc place::by_size {devices a b} {
    return [expr {[dict get $devices [lindex $a 1] n] - [dict get $devices [lindex $b 1] n]}]
}

# Fill the grid; returns 0 where the devices do not fit
proc place::run {devices classes m hw} {
    variable cell
    set place::m $m
    set place::hw $hw
    array unset cell
    for {set y [expr {-$m}]} {$y <= $m} {incr y} {
        for {set x [expr {-$hw}]} {$x <= $hw} {incr x} { set cell($x,$y) "" }
    }
    # the centre slot is its own twin
    set cell(0,0) |
    set odd3 {}
    set odd1 {}
    set rest [dict create]
    foreach c $classes {
        lassign $c cname X Y
        if {[dict get $devices $X n] != [dict get $devices $Y n]} { error "placement: $X and $Y differ in size" }
        set n [dict get $devices $X n]
        dict set rest $X $n
        dict set rest $Y $n
        if {$n % 2 == 0} continue
        if {$n >= 3} { lappend odd3 $c } else { lappend odd1 $c }
    }
    # single-finger classes in row 0: each class's half-1 device at -t and the next class's
    # at +t, so that each gate line's pair is centred; their half-2 devices at -+(t+2)
    set t 1
    for {set i 0} {$i < [llength $odd1]} {incr i 2} {
        lassign [lindex $odd1 $i] an AX AY
        set B [lindex $odd1 [expr {$i + 1}]]
        if {[catch {
            single $AX [expr {-$t}] 0
            if {$B ne ""} {
                lassign $B bn BX BY
                single $BX $t 0
                single $AY [expr {$t + 2}] 0
                single $BY [expr {-$t - 2}] 0
                dict set rest $BX 0
                dict set rest $BY 0
            } else {
                single $AY $t 0
            }
        }]} { return 0 }
        dict set rest $AX 0
        dict set rest $AY 0
        incr t 4
    }
    # kernels of the odd classes, two classes a quad, in the rows nearest the centre
    set triples {}
    for {set a 1} {$a <= $m} {incr a} {
        for {set b [expr {$a + 1}]} {$a + $b <= $m} {incr b} {
            lappend triples [list $a $b [expr {-$a - $b}]]
        }
    }
    variable central 0
    for {set i 0} {$i < [llength $odd3]} {incr i 2} {
        set A [lindex $odd3 $i]
        set B [lindex $odd3 [expr {$i + 1}]]
        lassign $A an AX AY
        set ranked {}
        if {$B ne ""} {
            foreach tr $triples { lappend ranked [list 0 [expr {abs([lindex $tr 2])}] $tr] }
        } else {
            # a class alone: its kernel goes through row 0, (-2s,0) (s,y) (s,-y)
            for {set y 1} {$y <= $m} {incr y} { lappend ranked [list 0 $y [list 0 $y [expr {-$y}]]] }
        }
        set done 0
        foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $ranked]] {
            set tr [lindex $entry 2]
            lassign $tr ya yb yc
            for {set s 1} {2 * $s + 1 <= $hw} {incr s} {
                set slots {}
                foreach p [kernel_slots $s $ya $yb $yc] {
                    lassign $p x y
                    lappend slots [list $AX $x $y] [list $AY [expr {-$x}] $y]
                }
                if {$B ne ""} {
                    lassign $B bn BX BY
                    foreach p [kernel_slots $s $ya $yb $yc] {
                        lassign $p x y
                        lappend slots [list $BX [expr {-$x}] [expr {-$y}]] [list $BY $x [expr {-$y}]]
                    }
                }
                set ok 1
                set keys {}
                foreach sl $slots {
                    lassign $sl nm x y
                    if {![fits $x $y]} { set ok 0; break }
                    foreach dx {-1 0 1} { lappend keys [expr {$x + $dx}],$y }
                }
                # no two fingers of a kernel side by side
                if {$ok && [llength [lsort -unique $keys]] == [llength $keys]} {
                    foreach sl $slots { single {*}$sl }
                    foreach y $tr { set central [expr {max($central, abs($y))}] }
                    set done 1
                    break
                }
            }
            if {$done} break
        }
        if {!$done} { return 0 }
        foreach d [list $AX $AY] { dict set rest $d [expr {[dict get $rest $d] - 3}] }
        if {$B ne ""} { foreach d [list $BX $BY] { dict set rest $d [expr {[dict get $rest $d] - 3}] } }
    }
    # point twins: half of each remainder in the upper region (rows above 0 and the left of
    # row 0), the other half its point mirror. Small remainders first, each whole in the
    # central row (those of the kernels) with the fewest devices, nearest the centre; then
    # the large ones, largest first, fill the rest row by row from the outermost row in,
    # the two halves alternating a row each, so that most rows hold one device.
    set small {}
    set large {}
    foreach c [lsort -decreasing -command [list place::by_size $devices] $classes] {
        lassign $c cname X Y
        set half [expr {[dict get $rest $X] / 2}]
        if {$half == 0} continue
        if {$half <= $hw / 3} {
            lappend small [list $X $half] [list $Y $half]
            continue
        }
        set chunk [expr {2 * $hw + 1}]
        while {$half > 0} {
            set take [expr {min($half, $chunk)}]
            lappend large [list $X $take] [list $Y $take]
            set half [expr {$half - $take}]
        }
    }
    foreach it $small {
        lassign $it dev count
        set best ""
        for {set y 0} {$y <= $m} {incr y} {
            set load [llength [row_devices $y]]
            if {$y > 0} { set load [expr {max($load, [llength [row_devices [expr {-$y}]]])}] }
            set xmax [expr {$y == 0 ? -1 : $hw}]
            for {set x1 [expr {-$hw}]} {$x1 + $count - 1 <= $xmax} {incr x1} {
                set x2 [expr {$x1 + $count - 1}]
                if {![span_free $x1 $x2 $y]} continue
                set key [list [expr {$y > $central}] $load [expr {abs($x1 + $x2)}] $y $x1]
                if {$best eq "" || [better $key $best]} { set best $key }
            }
        }
        if {$best eq ""} { return 0 }
        lassign $best outside load dist y x1
        for {set x $x1} {$x < $x1 + $count} {incr x} {
            set cell($x,$y) $dev
            set cell([expr {-$x}],[expr {-$y}]) $dev
        }
        foreach x [list [expr {$x1 - 1}] [expr {$x1 + $count}]] {
            if {[info exists cell($x,$y)] && $cell($x,$y) eq ""} {
                set cell($x,$y) |
                set cell([expr {-$x}],[expr {-$y}]) |
            }
        }
    }
    set upper {}
    for {set y $m} {$y >= 1} {incr y -1} {
        set slots {}
        for {set x [expr {-$hw}]} {$x <= $hw} {incr x} { lappend slots [list $x $y] }
        lappend upper $slots
    }
    set slots {}
    for {set x -1} {$x >= -$hw} {incr x -1} { lappend slots [list $x 0] }
    lappend upper $slots
    set item 0
    set left [lindex $large 0 1]
    foreach row $upper {
        set prev ""
        foreach p $row {
            lassign $p x y
            if {$cell($x,$y) ne ""} {
                set prev [expr {$cell($x,$y) eq "|" ? "" : "#"}]
                continue
            }
            if {$item >= [llength $large]} break
            set dev [lindex $large $item 0]
            if {$prev ne "" && $prev ne $dev} {
                set cell($x,$y) |
                set cell([expr {-$x}],[expr {-$y}]) |
                set prev ""
                continue
            }
            set cell($x,$y) $dev
            set cell([expr {-$x}],[expr {-$y}]) $dev
            set prev $dev
            incr left -1
            if {$left == 0} {
                incr item
                set left [lindex $large $item 1]
            }
        }
    }
    if {$item < [llength $large]} { return 0 }
    foreach key [array names cell] { if {$cell($key) eq ""} { set cell($key) | } }
    return 1
}

# {device {fingers sum_x sum_y}} in slots
proc place::centroids {} {
    variable cell
    set sum [dict create]
    foreach key [lsort [array names cell]] {
        set d $cell($key)
        if {$d eq "|"} continue
        lassign [split $key ,] x y
        if {![dict exists $sum $d]} { dict set sum $d {0 0 0} }
        lassign [dict get $sum $d] n sx sy
        dict set sum $d [list [incr n] [expr {$sx + $x}] [expr {$sy + $y}]]
    }
    return $sum
}

# ------------------------------------------------------------------ geometry rules (um)

set grid 0.005
set sd_width 0.46          ;# source/drain region between two gates
set sd_end 0.38            ;# diffusion beyond the outer gate edge
set poly_over 0.20         ;# gate poly beyond the diffusion
set poly_bottom -0.53      ;# gate poly bottom (under the gate contacts)
set pc_y {-0.46 -0.22}     ;# gate contact box
set gstrip_y {-0.51 -0.17} ;# Metal1 over the gate contacts of a segment
set head_w 0.30            ;# poly head under a gate contact, for gates under 0.30 um
set strap_w 0.22           ;# Metal1 strap over a source/drain contact
set track_w 0.28           ;# Metal2 track
set track_pitch 0.56
set sd_track0 0.30         ;# centre of the first source/drain track over the diffusion
set gate_track0 -0.34      ;# centre of the first gate track, on the gate contacts
set col_w 0.28             ;# Metal3 column
set col_pitch 0.56
set via 0.20               ;# via1 and via2 box (0.19 cut)
set tie_h 0.60             ;# substrate tie row
set tie_gap 0.34           ;# tie row to the metal of a row
set finger_max 2.0         ;# widest finger of a folded switch

# a coordinate on the 5 nm grid, in um (the units that box values takes here)
proc q {v} {
    return [format %.3f [expr {round($v / $::grid) * $::grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}

proc viabox {layer x y} {
    set h [expr {$::via / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ------------------------------------------------------------------ rows

# Structure, bottom to top: a PMOS row (gate switches, inverters) in an n-well, an NMOS row
# of gate switches, pull-downs, inverters and cascodes, rows of source switches and
# always-on source devices, the last with the drain-switch hub at its two ends, then the
# matched array. Every row is a line of islands, one device segment each, all gates
# vertical, with gate contacts under the diffusion. Over each row a band of horizontal
# Metal2 tracks takes the sources and drains, under it a second band takes the gates. Each
# track runs straight to a vertical Metal3 column of its net, left or right of the rows
# (every net has one side); a track to the left and one to the right share a level where
# they do not meet. A substrate tie row (p+, Metal1 on vss) lies under every row, and
# vertical Metal1 rails at both sides join them: vss is the one net on the substrate.


# A row is a dict: kind (n|p), islands, polys (x of poly lines over field, of length Lpoly,
# up to wpoly), then sd and gates (its tracks: net -> {level side}), then y (diffusion
# bottom). An island: x (centre of its first gate), L, pitch, nf, w (finger), terms (nf+1
# nets, left to right), gate.

proc island {x L nf w terms gate} {
    if {[llength $terms] != $nf + 1} { error "island: $nf fingers and [llength $terms] terminals" }
    set L [expr {double($L)}]
    return [dict create x $x L $L pitch [expr {$L + $::sd_width}] nf $nf w [expr {double($w)}] terms $terms gate $gate]
}

proc island_width {L nf} {
    return [expr {2 * $::sd_end + $nf * $L + ($nf - 1) * $::sd_width}]
}

proc island_end {isl} {
    dict with isl {}
    return [expr {$x + ($nf - 1) * $pitch + $L / 2 + $::sd_end}]
}

proc shift_islands {islands dx} {
    return [lmap isl $islands { dict set isl x [expr {[dict get $isl x] + $dx}] }]
}

proc supply_of {row} {
    return [expr {[dict get $row kind] eq "n" ? "vss" : "vdd"}]
}

# x of each source/drain contact of an island
proc sd_x {isl i} {
    dict with isl {}
    if {$i == 0} { return [expr {$x - $L / 2 - $::sd_end + 0.15}] }
    if {$i == $nf} { return [expr {$x + ($nf - 1) * $pitch + $L / 2 + $::sd_end - 0.15}] }
    return [expr {$x - $L / 2 - $::sd_width / 2 + $i * $pitch}]
}

# the vias each track must reach: {sd {net {x ...}} gates {net {x ...}}}
proc row_vias {row} {
    set supply [supply_of $row]
    set sd [dict create]
    set gates [dict create]
    foreach isl [dict get $row islands] {
        set g [dict get $isl gate]
        if {$g ne "vss"} { dict lappend gates $g [dict get $isl x] }
        set terms [dict get $isl terms]
        for {set i 0} {$i < [llength $terms]} {incr i} {
            set net [lindex $terms $i]
            if {$net ne $supply} { dict lappend sd $net [sd_x $isl $i] }
        }
    }
    return [dict create sd $sd gates $gates]
}

# Tracks of one band: each net's track runs from its vias to a column of its net, at the
# left or at the right of the rows, and a left-going and a right-going track share a level
# where they do not meet. Pairs go first: the left-going track reaching least far right
# with the right-going one reaching least far left. A track that finds no partner goes to
# its net's own side (main_side), else the nearer one. Returns net -> {level side}.
proc assign_tracks {vias} {
    global main_side
    set ivs {}
    dict for {net xs} $vias {
        lappend ivs [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set gap [expr {$::track_pitch + 0.4}]
    set tracks [dict create]
    set level 0
    set left [lsort -real -index 2 $ivs]
    while {[llength $left]} {
        set a [lindex $left 0]
        set partner ""
        # once each net has its own side, only a left-side net and a right-side one pair
        set na [lindex $a 0]
        if {![info exists main_side($na)] || $main_side($na) eq "left"} {
            foreach b [lsort -real -decreasing -index 1 $left] {
                set nb [lindex $b 0]
                if {$nb eq $na || ([info exists main_side($nb)] && $main_side($nb) ne "right")} continue
                if {[lindex $b 1] > [lindex $a 2] + $gap} { set partner $b }
            }
        }
        if {$partner ne ""} {
            dict set tracks [lindex $a 0] [list $level left]
            dict set tracks [lindex $partner 0] [list $level right]
            set left [lsearch -all -inline -not -exact $left $partner]
        } else {
            set net [lindex $a 0]
            set mid [expr {([lindex $a 1] + [lindex $a 2]) / 2.0}]
            set sd [expr {$mid < $::array_mid ? "left" : "right"}]
            if {[info exists main_side($net)]} { set sd $main_side($net) }
            dict set tracks $net [list $level $sd]
        }
        set left [lrange $left 1 end]
        incr level
    }
    return $tracks
}

proc levels {tracks} {
    set n 0
    dict for {net t} $tracks { set n [expr {max($n, [lindex $t 0] + 1)}] }
    return $n
}

# vertical extent of a row relative to its diffusion bottom: {below above}
proc row_extent {row} {
    if {[dict exists $row levels]} {
        lassign [dict get $row levels] nsd ngates
    } else {
        set nsd [levels [dict get $row sd]]
        set ngates [levels [dict get $row gates]]
    }
    set wmax 0
    foreach isl [dict get $row islands] { set wmax [expr {max($wmax, [dict get $isl w])}] }
    if {[dict exists $row wpoly]} { set wmax [expr {max($wmax, [dict get $row wpoly])}] }
    set above [expr {max($wmax + $::poly_over, $::sd_track0 + (max($nsd, 1) - 1) * [sd_pitch $row] + $::track_w / 2 + 0.16)}]
    set below [expr {min($::poly_bottom, $::gate_track0 - (max($ngates, 1) - 1) * $::track_pitch - $::track_w / 2 - 0.16)}]
    return [list $below $above]
}

# Source/drain track levels are spread over the diffusion's height where there is room,
# so that few tracks run far apart (the track-to-track coupling falls with the space)
proc sd_pitch {row} {
    set n [expr {[dict exists $row levels] ? [lindex [dict get $row levels] 0] : [levels [dict get $row sd]]}]
    if {$n < 2} { return $::track_pitch }
    set wmax 0
    foreach isl [dict get $row islands] { set wmax [expr {max($wmax, [dict get $isl w])}] }
    if {[dict exists $row wpoly]} { set wmax [expr {max($wmax, [dict get $row wpoly])}] }
    set room [expr {$wmax + $::poly_over - $::track_w / 2 - 0.16 - $::sd_track0}]
    set spread [expr {floor($room / ($n - 1) / $::grid) * $::grid}]
    return [expr {max($::track_pitch, $spread)}]
}

proc sd_track_y {row net} {
    return [expr {[dict get $row y] + $::sd_track0 + [lindex [dict get $row sd $net] 0] * [sd_pitch $row]}]
}

proc gate_track_y {row net} {
    return [expr {[dict get $row y] + $::gate_track0 - [lindex [dict get $row gates $net] 0] * $::track_pitch}]
}

# Draw one row. Each track's vias go into reach(net,y,side), a list of x. The row's supply
# (vss in an NMOS row, vdd in a PMOS row) goes up to the tie row above it, and a dummy's
# gate (on vss) down to the tie row below.
proc draw_row {row} {
    global reach
    set kind [dict get $row kind]
    set y0 [dict get $row y]
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set dcon [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set supply [supply_of $row]
    lassign [row_extent $row] below above
    set ytop [expr {$y0 + $above}]
    set ybot [expr {$y0 + $below}]
    lassign $::pc_y pc1 pc2
    lassign $::gstrip_y g1 g2
    set h [expr {$::strap_w / 2}]
    # poly lines over field
    set wpoly [expr {[dict exists $row wpoly] ? [dict get $row wpoly] : 0}]
    foreach px [dict get $row polys] {
        set L [dict get $row Lpoly]
        rect poly [expr {$px - $L / 2}] [expr {$y0 + $::poly_bottom}] [expr {$px + $L / 2}] [expr {$y0 + $wpoly + $::poly_over}]
    }
    foreach isl [dict get $row islands] {
        dict with isl {}
        set first [expr {$x - $L / 2}]
        set last [expr {$x + ($nf - 1) * $pitch + $L / 2}]
        set d0 $y0
        rect $diff [expr {$first - $::sd_end}] $d0 [expr {$last + $::sd_end}] [expr {$d0 + $w}]
        # gates, with a poly head under the contact where the gate is short
        set ptop [expr {$y0 + max($w, $wpoly) + $::poly_over}]
        for {set i 0} {$i < $nf} {incr i} {
            set cx [expr {$x + $i * $pitch}]
            if {$L >= $::head_w} {
                rect poly [expr {$cx - $L / 2}] [expr {$y0 + $::poly_bottom}] [expr {$cx + $L / 2}] $ptop
                rect pc [expr {$cx - $L / 2 + 0.07}] [expr {$y0 + $pc1}] [expr {$cx + $L / 2 - 0.07}] [expr {$y0 + $pc2}]
            } else {
                rect poly [expr {$cx - $L / 2}] [expr {$y0 - 0.14}] [expr {$cx + $L / 2}] $ptop
                rect poly [expr {$cx - $::head_w / 2}] [expr {$y0 + $::poly_bottom}] [expr {$cx + $::head_w / 2}] [expr {$y0 - 0.14}]
                rect pc [expr {$cx - 0.08}] [expr {$y0 + $pc1}] [expr {$cx + 0.08}] [expr {$y0 + $pc2}]
            }
        }
        # the segment's gate strip, and its stub to the gate track
        set gx1 [expr {$L >= $::head_w ? $first + 0.02 : $x - 0.15}]
        set gx2 [expr {$L >= $::head_w ? $last - 0.02 : $x + ($nf - 1) * $pitch + 0.15}]
        rect m1 $gx1 [expr {$y0 + $g1}] $gx2 [expr {$y0 + $g2}]
        if {$gate eq "vss"} {
            # down into the tie row below, wherever the stack put it
            set tie_top [expr {[dict exists $row tie_below] ? [dict get $row tie_below] : $ybot - $::tie_gap}]
            rect m1 [expr {$x - $h}] [expr {$tie_top - 0.3}] [expr {$x + $h}] [expr {$y0 + $g2}]
        } else {
            set gy [gate_track_y $row $gate]
            rect m1 [expr {$x - $h}] [expr {$gy - 0.16}] [expr {$x + $h}] [expr {$y0 + $g2}]
            viabox via1 $x $gy
            lappend reach($gate,$gy,[lindex [dict get $row gates $gate] 1]) $x
        }
        # sources and drains: a contact column and a Metal1 strap up to the net's track
        for {set i 0} {$i <= $nf} {incr i} {
            set net [lindex $terms $i]
            set sx [sd_x $isl $i]
            rect $dcon [expr {$sx - 0.08}] [expr {$d0 + 0.07}] [expr {$sx + 0.08}] [expr {$d0 + $w - 0.07}]
            if {$net eq $supply} {
                rect m1 [expr {$sx - $h}] [expr {$d0 + 0.02}] [expr {$sx + $h}] [expr {$ytop + $::tie_gap + 0.3}]
            } else {
                set ty [sd_track_y $row $net]
                rect m1 [expr {$sx - $h}] [expr {min($ty - 0.16, $d0 + 0.02)}] [expr {$sx + $h}] [expr {max($ty + 0.16, $d0 + $w - 0.02)}]
                viabox via1 $sx $ty
                lappend reach($net,$ty,[lindex [dict get $row sd $net] 1]) $sx
            }
        }
    }
}

# a tie row from x1 to x2 with its bottom at y: p+ on vss, or n+ on vdd in an n-well
proc tie_row {x1 x2 y {net vss}} {
    set diff [expr {$net eq "vss" ? "psd" : "nsd"}]
    set con [expr {$net eq "vss" ? "psc" : "nsc"}]
    rect $diff $x1 $y $x2 [expr {$y + $::tie_h}]
    rect $con [expr {$x1 + 0.1}] [expr {$y + 0.22}] [expr {$x2 - 0.1}] [expr {$y + $::tie_h - 0.22}]
    rect m1 $x1 [expr {$y + 0.12}] $x2 [expr {$y + $::tie_h - 0.12}]
}

# ------------------------------------------------------------------ the matched array

# (params may be integers: Tcl divides those as integers)
set L [expr {double($finger_l)}]
set pitch [expr {$L + $sd_width}]

# x of slot j of a row: 0 the dummy, 1 a break, 2.. the grid from -hw, then a break and
# the other dummy
set x_left 0.0
proc slot_x {j} {
    return [expr {$::x_left + $::sd_end + $::L / 2 + $j * $::pitch}]
}

proc matched_row {y} {
    global devices hw nslots L finger_w finger_l
    set islands {}
    set polys [list [slot_x 1] [slot_x [expr {$nslots + 2}]]]
    lappend islands [island [slot_x 0] $L 1 $finger_w {vss vss} vss]
    lappend islands [island [slot_x [expr {$nslots + 3}]] $L 1 $finger_w {vss vss} vss]
    set x [expr {-$hw}]
    while {$x <= $hw} {
        set d $place::cell($x,$y)
        if {$d eq "|"} {
            lappend polys [slot_x [expr {$x + $hw + 2}]]
            incr x
            continue
        }
        set x1 $x
        while {$x <= $hw && $place::cell($x,$y) eq $d} { incr x }
        set nf [expr {$x - $x1}]
        set info [dict get $devices $d]
        # the lower half's segments are point mirrors of the upper half's
        set lower [expr {$y < 0 || ($y == 0 && $x1 > 0)}]
        set terms {}
        for {set i 0} {$i <= $nf} {incr i} {
            set src [expr {($i % 2 == 0) != ($lower && $nf % 2 == 1)}]
            lappend terms [dict get $info [expr {$src ? "s" : "d"}]]
        }
        lappend islands [island [slot_x [expr {$x1 + $hw + 2}]] $L $nf $finger_w $terms [dict get $info g]]
        dict lappend ::segments $d [list $y $x1 $nf]
    }
    return [dict create kind n islands $islands polys $polys Lpoly $L wpoly $finger_w gy $y]
}

# Reorder a band's levels: those of the nets in first, in that order, then the others,
# then those of the nets in last, in that order; an empty level goes beside each level of
# the gate lines d1 and d2 that has another level next to it: their coupling to a
# neighbour at one pitch is the largest part of their wiring capacitance.
proc order_levels {tracks first last} {
    set keyed {}
    for {set level 0} {$level < [levels $tracks]} {incr level} {
        set nets [dict keys [dict filter $tracks script {net t} { expr {[lindex $t 0] == $level} }]]
        set key [llength $first]
        foreach net $nets {
            if {$net in $first} { set key [lsearch -exact $first $net] }
            if {$net in $last} { set key [expr {100 + [lsearch -exact $last $net]}] }
        }
        lappend keyed [list $key $level [expr {"d1" in $nets || "d2" in $nets}]]
    }
    set keyed [lsort -integer -index 0 $keyed]
    set new [dict create]
    set next 0
    set prev 0
    foreach entry $keyed {
        lassign $entry key level line
        if {$next > 0 && ($line || $prev)} { incr next }
        dict set new $level $next
        incr next
        set prev $line
    }
    return [dict map {net t} $tracks { list [dict get $new [lindex $t 0]] [lindex $t 1] }]
}

# A row's tracks. In the source/drain band the gate lines d1 and d2 go to the bottom and to
# the top, away from each other (their coupling counts twice for a differential signal)
# and, in a row of few tracks, far from the sources between them; which one goes down
# alternates from row to row (flip), so that both see the same surroundings. In the gate
# band the first level, which runs over the gate contacts' Metal1, takes the gate with the
# most fingers in the row; the gate line that went down comes next, and the other last.
proc with_tracks {row {flip 0}} {
    set vias [row_vias $row]
    lassign [expr {$flip ? {d2 d1} : {d1 d2}}] low high
    dict set row sd [order_levels [assign_tracks [dict get $vias sd]] [list $low] [list $high]]
    set most ""
    dict for {net xs} [dict get $vias gates] {
        if {$net ni {d1 d2} && ($most eq "" || [llength $xs] > [llength [dict get $vias gates $most]])} { set most $net }
    }
    dict set row gates [order_levels [assign_tracks [dict get $vias gates]] [concat $most $low] [list $high]]
    return $row
}

# The rows of the array for grid m hw; rows y and -y get the same bands, the larger of the
# two, so that every point twin lies at the mirrored height
proc grid_rows {m hw} {
    global nslots array_right array_mid segments
    set ::hw $hw
    set nslots [expr {2 * $hw + 1}]
    set array_right [expr {[slot_x [expr {$nslots + 3}]] + $::L / 2 + $::sd_end}]
    set array_mid [expr {($::x_left + $array_right) / 2.0}]
    set segments [dict create]
    set rows_by_y [dict create]
    for {set y [expr {-$m}]} {$y <= $m} {incr y} {
        set row [matched_row $y]
        dict set row flip [expr {($y + $m) % 2}]
        dict set rows_by_y $y [with_tracks $row [dict get $row flip]]
    }
    set rows {}
    for {set y [expr {-$m}]} {$y <= $m} {incr y} {
        set row [dict get $rows_by_y $y]
        set twin [dict get $rows_by_y [expr {-$y}]]
        dict set row levels [list [expr {max([levels [dict get $row sd]], [levels [dict get $twin sd]])}] \
                                [expr {max([levels [dict get $row gates]], [levels [dict get $twin gates]])}]]
        lappend rows $row
    }
    return $rows
}

# ------------------------------------------------------------------ switch rows

# fold a width into fingers no wider than finger_max, on the grid
proc fold {w} {
    set nf [expr {int(ceil(double($w) / $::finger_max - 1e-9))}]
    set wf [expr {round(double($w) / $nf / $::grid) * $::grid}]
    return [list $nf $wf]
}

# pack devices {name L nf w terms-pattern gate} into rows between x1 and x2; a device too
# long for the room left is split into segments (parallel, merged by LVS)
proc pack_rows {kind items x1 x2} {
    set rows {}
    set islands {}
    set x [expr {$x1 + $::sd_end}]
    set limit [expr {$x2 - $::sd_end}]
    foreach item $items {
        lassign $item name L nf w pattern gate
        set pitch [expr {$L + $::sd_width}]
        while {$nf > 0} {
            set room [expr {int(floor(($limit - $x - $L / 2 + 1e-9) / $pitch)) + 1}]
            if {$room < 1 || ($room < $nf && $room < 2 && $nf > 1)} {
                lappend rows $islands
                set islands {}
                set x [expr {$x1 + $::sd_end}]
                continue
            }
            set take [expr {min($nf, $room)}]
            set terms {}
            for {set i 0} {$i <= $take} {incr i} { lappend terms [lindex $pattern [expr {$i % 2}]] }
            lappend islands [island [expr {$x + $L / 2}] $L $take $w $terms $gate]
            set x [expr {$x + [island_width $L $take] + 0.40}]
            set nf [expr {$nf - $take}]
        }
    }
    if {[llength $islands]} { lappend rows $islands }
    return $rows
}

# source switches and always-on source devices: source vss, drain the weight's source
set source_items {}
for {set k [expr {$nweights - 1}]} {$k >= 0} {incr k -1} {
    set nf [lindex $weight_fingers $k]
    set w [expr {round(double([lindex $source_switch_w $k]) / $nf / $grid) * $grid}]
    foreach h {1 2} { lappend source_items [list Ms${h}_$k $switch_l $nf $w [list vss s${h}_$k] en$k] }
}
foreach h {1 2} {
    foreach {name nf wt} [list sink $sink_fingers $sink_source_w stand $standing_fingers $standing_source_w \
                              feed $feed_fingers $feed_source_w] {
        lappend source_items [list Mon$name$h $switch_l $nf [expr {round(double($wt) / $nf / $grid) * $grid}] [list vss s$name$h] vdd]
    }
}
foreach lim {lim1a lim1b lim2a lim2b} {
    lappend source_items [list Mon$lim $switch_l $limiter_fingers [expr {round(double($limiter_source_w) / $limiter_fingers / $grid) * $grid}] [list vss s$lim] vdd]
}

# the hub: drain switches of x^5, x^7 and x^9
set hub_items {}
foreach k $drain_switch_weights nf $drain_switch_fingers w $drain_switch_w {
    foreach h {1 2} { lappend hub_items [list Md${h}_$k $switch_l $nf [expr {round(double($w) / $nf / $grid) * $grid}] [list h${h}_$k d$h] en$k] }
}

# NMOS gate switches, pull-downs, inverters and cascodes, a weight after the other
set nswitch_items {}
for {set k 0} {$k < $nweights} {incr k} {
    foreach h {1 2} {
        lassign [fold [lindex $gate_switch_n_w $k]] nf wf
        lappend nswitch_items [list Mtn${h}_$k $switch_l $nf $wf [list d$h g${h}_$k] en$k]
        lappend nswitch_items [list Mpd${h}_$k $switch_l 1 $pull_down_w [list vss g${h}_$k] enb$k]
    }
    lappend nswitch_items [list Min$k $switch_l 1 $inverter_n_w [list vss enb$k] en$k]
}
foreach h {1 2} {
    lassign [fold $cascode_w] nf wf
    set nf [expr {max($nf, $cascode_fingers)}]
    set wf [expr {round(double($cascode_w) / $nf / $grid) * $grid}]
    lappend nswitch_items [list Mcas$h $cascode_l $nf $wf [list fd$h pm$h] vcas]
}

# PMOS gate switches and inverters, in an n-well
set pswitch_items {}
for {set k 0} {$k < $nweights} {incr k} {
    foreach h {1 2} {
        lassign [fold [lindex $gate_switch_p_w $k]] nf wf
        lappend pswitch_items [list Mtp${h}_$k $switch_l $nf $wf [list d$h g${h}_$k] enb$k]
    }
    lappend pswitch_items [list Mip$k $switch_l 1 $inverter_p_w [list vdd enb$k] en$k]
}

# the switch rows, as wide as the array, with their tracks, bottom to top
proc switch_rows {} {
    set rows {}
    set packed {}
    set i 0
    foreach kind {p n n} items [list $::pswitch_items $::nswitch_items $::source_items] {
        foreach islands [pack_rows $kind $items $::x_left $::array_right] {
            lappend packed [dict create kind $kind islands $islands polys {} Lpoly 0]
        }
    }

    # Split the hub over the ends of the last source row, each half's drain switches on the
    # side where finish_rows puts that half's gate line and switched drains.
    set left [lindex [pack_rows n [lsearch -all -inline $::hub_items Md1_*] $::x_left $::array_right] 0]
    set right [lindex [pack_rows n [lsearch -all -inline $::hub_items Md2_*] $::x_left $::array_right] 0]
    set left_w [expr {[island_end [lindex $left end]] - $::x_left + 0.40}]
    set right_w [expr {[island_end [lindex $right end]] - $::x_left + 0.40}]
    set right [shift_islands $right [expr {$::array_right - $right_w + 0.40 - $::x_left}]]
    set last [lindex $packed end]
    set islands [dict get $last islands]
    if {[island_end [lindex $islands end]] + $left_w + $right_w <= $::array_right} {
        lset packed end [dict set last islands [concat $left [shift_islands $islands $left_w] $right]]
    } else {
        lappend packed [dict create kind n islands [concat $left $right] polys {} Lpoly 0]
    }

    foreach row $packed {
        dict set row flip [expr {[incr i] % 2}]
        lappend rows [with_tracks $row [dict get $row flip]]
    }
    return $rows
}

# ------------------------------------------------------------------ stacking

# Positions of the rows, bottom to top, each over a tie row. The array's rows are stacked so
# that rows y and -y lie mirrored about row 0: the space between the diffusions of rows j
# and j+1 is the larger of its own least space and that of the mirrored pair, and the
# kernels' rows (|y| up to place::central) lie on an even pitch, as the kernels' balance
# ya + yb + yc = 0 holds in length only there. The PMOS row sits in an n-well with an n+
# tie on vdd over it. Returns {rows ties vdd_tie well top}.
proc diffusion_space {least j} {
    lassign [dict get $least $j] b1 a1
    lassign [dict get $least [expr {$j + 1}]] b2 a2
    return [expr {$a1 + 2 * $::tie_gap + $::tie_h - $b2}]
}

proc stack {rows} {
    set least [dict create]
    set m 0
    foreach row $rows {
        if {![dict exists $row gy]} continue
        dict set least [dict get $row gy] [row_extent $row]
        set m [expr {max($m, [dict get $row gy])}]
    }
    set even 0.0
    for {set j [expr {-$place::central}]} {$j < $place::central} {incr j} {
        set even [expr {max($even, [diffusion_space $least $j])}]
    }
    set y 0.0
    set ties [list $y]
    set y [expr {$y + $::tie_h}]
    set placed {}
    set prev ""
    set vdd_tie ""
    set well ""
    foreach row $rows {
        lassign [row_extent $row] below above
        if {[dict exists $row gy] && $prev ne "" && [dict get $row gy] > -$m} {
            set j [expr {[dict get $row gy] - 1}]
            if {$j >= -$place::central && $j < $place::central} {
                set space $even
            } else {
                set space [expr {max([diffusion_space $least $j], [diffusion_space $least [expr {-$j - 1}]])}]
            }
            set y0 [expr {$prev + $space}]
            dict set row tie_below $y
            set y [expr {$y0 + $above + $::tie_gap}]
        } elseif {[dict get $row kind] eq "p"} {
            # the n-well starts half a micron over the tie below and ends over the n+ tie
            set wbot [expr {$y + 0.5}]
            set y0 [expr {$wbot + 0.4 - $below}]
            set vdd_tie [expr {$y0 + $above + $::tie_gap}]
            set well [list $wbot [expr {$vdd_tie + $::tie_h + 0.5}]]
            set y [expr {[lindex $well 1] + 0.6}]
        } else {
            set y0 [expr {$y + $::tie_gap - $below}]
            set y [expr {$y0 + $above + $::tie_gap}]
        }
        set prev $y0
        dict set row y $y0
        lappend placed $row
        lappend ties $y
        set y [expr {$y + $::tie_h}]
    }
    return [dict create rows $placed ties $ties vdd_tie $vdd_tie well $well top $y]
}

# the nets of some rows (one column each)
proc row_net_count {rows} {
    set nets {}
    foreach row $rows {
        foreach band {sd gates} { foreach net [dict keys [dict get $row $band]] { if {$net ni $nets} { lappend nets $net } } }
    }
    return [llength $nets]
}

# Each net gets one side, where most of its first-pass tracks went (main_side), except
# that d1, d2 and the switched drains take their half's side of the hub; the second pass pairs a left-going and a right-going track only where both go to their own
# sides. Then each twin pair of the array's rows gets the larger of its two bands again.
proc finish_rows {rows} {
    global main_side
    array unset main_side
    set votes [dict create]
    foreach row $rows {
        foreach band {sd gates} {
            dict for {net t} [dict get $row $band] { dict lappend votes $net [lindex $t 1] }
        }
    }
    dict for {net sides} $votes {
        set nl [llength [lsearch -all -exact $sides left]]
        set main_side($net) [expr {$nl * 2 >= [llength $sides] ? "left" : "right"}]
    }
    # pin the hub's nets to their half's side
    foreach net [array names main_side -regexp {^[dh][12](_\d+)?$}] {
        set main_side($net) [expr {[string index $net 1] == 1 ? "left" : "right"}]
    }
    set rows [lmap row $rows { with_tracks $row [dict get $row flip] }]
    set bands [dict create]
    foreach row $rows {
        if {![dict exists $row gy]} continue
        set y [expr {abs([dict get $row gy])}]
        set now [list [levels [dict get $row sd]] [levels [dict get $row gates]]]
        if {[dict exists $bands $y]} {
            set now [lmap a $now b [dict get $bands $y] { expr {max($a, $b)} }]
        }
        dict set bands $y $now
    }
    return [lmap row $rows {
        if {[dict exists $row gy]} { dict set row levels [dict get $bands [expr {abs([dict get $row gy])}]] }
        set row
    }]
}

# ------------------------------------------------------------------ the grid

# For each number of rows, the fewest slots that fit; of those, the least area of the whole
# stack with its columns, weighted towards a square
set fingers 0
dict for {name info} $devices { incr fingers [dict get $info n] }
set best ""
for {set m 4} {$m <= 30} {incr m} {
    set hw [expr {max(8, int($fingers / (2.0 * (2 * $m + 1))) - 2)}]
    while {$hw <= 300 && ![place::run $devices $classes $m $hw]} { incr hw }
    if {$hw > 300} continue
    array unset main_side
    set matched [grid_rows $m $hw]
    set rows [finish_rows [concat [switch_rows] $matched]]
    set height [dict get [stack $rows] top]
    set width [expr {$array_right + 5.2 + ([row_net_count $rows] + 4) * $col_pitch}]
    set area [expr {$width * $height * (1 + 0.3 * abs(log($height / $width)))}]
    if {[info exists ::env(GRID_DEBUG)]} { puts "grid m=$m hw=$hw width=[format %.1f $width] height=[format %.1f $height] score=[format %.0f $area]" }
    if {$height > 2 * $width || $width > 2 * $height} continue
    if {$best eq "" || $area < [lindex $best 0]} { set best [list $area $m $hw] }
}
if {$best eq ""} { error "placement: no grid fits the array" }
lassign $best area m hw
if {![place::run $devices $classes $m $hw]} { error "placement failed" }
array unset main_side
set matched [grid_rows $m $hw]
set all_rows [finish_rows [concat [switch_rows] $matched]]
puts "mirror_array: matched array of [expr {2 * $m + 1}] rows of $nslots slots"


# ------------------------------------------------------------------ stack and draw

set ports {vdd vss vcas en0 en1 en2 en3 en4 en5 d1 d2 pm1 pm2 outp outn t1 t2}

drc off
cellname rename (UNNAMED) mirror_array
load mirror_array
units microns
snap internal
box values 0 0 0 0

# the columns each side needs, in the order met (the n+ tie's vdd goes right)
set cols {left {} right {}}
foreach row $all_rows {
    foreach band {sd gates} {
        dict for {net t} [dict get $row $band] {
            set sd [lindex $t 1]
            if {$net ni [dict get $cols $sd]} { dict lappend cols $sd $net }
        }
    }
}
foreach net $ports {
    if {$net ne "vss" && $net ni [dict get $cols left] && $net ni [dict get $cols right]} { dict lappend cols left $net }
}
set vdd_side [expr {"vdd" in [dict get $cols left] ? "left" : "right"}]
# the gate lines d1 and d2 take the innermost columns, with a free column beside them
set col_x [dict create]
foreach side {left right} {
    set nets [dict get $cols $side]
    set inner [lsearch -all -inline -regexp $nets {^d[12]$}]
    set offset 0.8
    foreach net [concat $inner [lsearch -all -inline -not -regexp $nets {^d[12]$}]] {
        dict set col_x $net,$side [expr {$side eq "left" ? $x_left - $offset : $array_right + $offset}]
        set offset [expr {$offset + ($net in $inner ? 2 : 1) * $col_pitch}]
    }
    set rail_$side [expr {$side eq "left" ? $x_left - $offset - 0.8 : $array_right + $offset + 0.8}]
}
set rail_w 1.0

set placed [stack $all_rows]
set placed_rows [dict get $placed rows]
set top [dict get $placed top]
set vdd_tie [dict get $placed vdd_tie]
foreach y [dict get $placed ties] { tie_row [expr {$rail_left - $rail_w}] [expr {$rail_right + $rail_w}] $y }
foreach row $placed_rows { draw_row $row }
tie_row $x_left $array_right $vdd_tie vdd
lassign [dict get $placed well] wbot wtop
rect nwell [expr {$x_left - 0.5}] $wbot [expr {$array_right + 0.5}] $wtop

# vss rails join the tie rows at both sides
rect m1 [expr {$rail_left - $rail_w}] 0 $rail_left $top
rect m1 $rail_right 0 [expr {$rail_right + $rail_w}] $top

# the n+ tie on vdd reaches the vdd column through a via stack
set vx [dict get $col_x vdd,$vdd_side]
set vy [expr {$vdd_tie + $tie_h / 2}]
if {$vdd_side eq "right"} {
    rect m1 [expr {$array_right - 0.5}] [expr {$vdd_tie + 0.12}] [expr {$vx + 0.2}] [expr {$vdd_tie + $tie_h - 0.12}]
} else {
    rect m1 [expr {$vx - 0.2}] [expr {$vdd_tie + 0.12}] [expr {$x_left + 0.5}] [expr {$vdd_tie + $tie_h - 0.12}]
}
viabox via1 $vx $vy
rect m2 [expr {$vx - 0.3}] [expr {$vy - 0.14}] [expr {$vx + 0.3}] [expr {$vy + 0.14}]
viabox via2 $vx $vy
set col_span [dict create vdd,$vdd_side [list $vy $vy]]

proc span {key y} {
    global col_span
    if {[dict exists $col_span $key]} {
        lassign [dict get $col_span $key] lo hi
        dict set col_span $key [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    } else {
        dict set col_span $key [list $y $y]
    }
}

# each track runs from its vias to its column
set hw_track [expr {$track_w / 2}]
foreach key [array names reach] {
    lassign [split $key ,] net ty side
    set xs $reach($key)
    set cx [dict get $col_x $net,$side]
    if {$side eq "left"} {
        set x1 [expr {$cx - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    } else {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {$cx + 0.2}]
    }
    rect m2 $x1 [expr {$ty - $hw_track}] $x2 [expr {$ty + $hw_track}]
    viabox via2 $cx $ty
    span $net,$side $ty
}

# every net has its one column
foreach net [dict get $cols left] {
    if {$net in [dict get $cols right]} { error "net $net has columns on both sides" }
}

# the columns; a port's column runs to the top edge, where its label is
set hc [expr {$col_w / 2}]
set label_at [dict create]
dict for {key x} $col_x {
    lassign [split $key ,] net side
    if {![dict exists $col_span $key]} { error "net $net has a column and no track" }
    lassign [dict get $col_span $key] lo hi
    if {$net in $ports && ![dict exists $label_at $net]} {
        set hi [expr {$top - 0.3}]
        dict set label_at $net $x
    }
    rect m3 [expr {$x - $hc}] [expr {$lo - 0.2}] [expr {$x + $hc}] [expr {$hi + 0.2}]
    # the other nets' names on their columns, so that the extracted netlist reads
    if {$net ni $ports} {
        box values [q [expr {$x - $hc}]] [q [expr {$hi}]] [q [expr {$x + $hc}]] [q [expr {$hi + 0.2}]]
        label $net c metal3
    }
}

# port labels on metal, in this cell
foreach net $ports {
    if {$net eq "vss"} {
        box values [q [expr {$rail_left - $rail_w}]] [q [expr {$top - 1.0}]] [q $rail_left] [q [expr {$top - 0.2}]]
        label vss c metal1
    } else {
        set x [dict get $label_at $net]
        box values [q [expr {$x - $hc}]] [q [expr {$top - 0.5}]] [q [expr {$x + $hc}]] [q [expr {$top - 0.2}]]
        label $net c metal3
    }
    port make
}

# ------------------------------------------------------------------ report and write

set fh [open [file join $out mirror_array_placement.txt] w]
puts $fh "mirror_array placement, written by layout/mirror_array.tcl"
puts $fh "matched array: [expr {2 * $m + 1}] rows (y = -$m..$m) of $nslots slots (x = -$hw..$hw), slot pitch $pitch um"
puts $fh "row y, its slots and its devices: . a break, 0-5 a weight of half 1 and A-F of half 2, s sink,"
puts $fh "t standing sink, f and e the feed's lower and upper devices, p and q the limiters to t1 and t2"
puts $fh "(lower case on d1, upper case on d2)"
for {set y $m} {$y >= -$m} {incr y -1} {
    set line ""
    for {set x [expr {-$hw}]} {$x <= $hw} {incr x} {
        set d $place::cell($x,$y)
        if {$d eq "|"} { append line . ; continue }
        set h [dict get $devices $d half]
        switch -regexp -matchvar mm -- $d {
            {^w\d_(\d+)$} { set c [expr {$h == 1 ? [lindex $mm 1] : [format %c [expr {65 + [lindex $mm 1]}]]}] }
            {^sink} { set c s }
            {^stand} { set c t }
            {^feedt} { set c e }
            {^feed} { set c f }
            {^lim(\d)} { set c [expr {[lindex $mm 1] == 1 ? "p" : "q"}] }
            default { set c ? }
        }
        if {$h == 2 && ![string is digit $c] && ![string is upper $c]} { set c [string toupper $c] }
        append line $c
    }
    puts $fh [format "%4d %s  %s" $y $line [place::row_devices $y]]
}
# centroids from the drawn rows: each finger's channel centre, from the centre of the
# array's middle slot; x over the fingers' gate width
set row_y0 [dict create]
foreach row $placed_rows { if {[dict exists $row gy]} { dict set row_y0 [dict get $row gy] [dict get $row y] } }
set cx0 [slot_x [expr {$hw + 2}]]
set cy0 [expr {[dict get $row_y0 0] + $finger_w / 2.0}]
puts $fh "\ncentroid of each device's channel area from the array's centre, um (every finger is one"
puts $fh "slot of $pitch um; the rows y and -y are mirrored about row 0)"
puts $fh [format "%-7s %7s %8s %9s %9s" device fingers segments x y]
set cent [dict create]
foreach key [lsort [array names place::cell]] {
    set d $place::cell($key)
    if {$d eq "|"} continue
    lassign [split $key ,] x y
    set px [expr {[slot_x [expr {$x + $hw + 2}]] - $cx0}]
    set py [expr {[dict get $row_y0 $y] + $finger_w / 2.0 - $cy0}]
    if {![dict exists $cent $d]} { dict set cent $d {0 0.0 0.0} }
    lassign [dict get $cent $d] n sx sy
    dict set cent $d [list [incr n] [expr {$sx + $px}] [expr {$sy + $py}]]
}
foreach d [lsort [dict keys $devices]] {
    lassign [dict get $cent $d] n sx sy
    set segs [llength [dict get $segments $d]]
    puts $fh [format "%-7s %7d %8d %+9.4f %+9.4f" $d $n $segs [expr {$sx / $n}] [expr {$sy / $n}]]
}
foreach pair {{lim1a lim2a d1} {lim1b lim2b d2}} {
    lassign $pair a b line
    lassign [dict get $cent $a] na xa ya
    lassign [dict get $cent $b] nb xb yb
    puts $fh [format "limiters on %s  %7d %8s %+9.4f %+9.4f" $line [expr {$na + $nb}] "" [expr {($xa + $xb) / ($na + $nb)}] [expr {($ya + $yb) / ($na + $nb)}]]
}
set nseg 0
dict for {d list} $segments { incr nseg [llength $list] }
puts $fh "\n$nseg segments of [dict size $devices] matched devices, [expr {2 * (2 * $m + 1)}] dummy fingers at the row ends"
close $fh

set width [expr {$rail_right - $rail_left + 2 * $rail_w}]
puts "mirror_array: [format %.1f $width] um by [format %.1f $top] um, [format %.0f [expr {$width * $top}]] um2, [llength $placed_rows] rows"
set here [pwd]
cd $out
save mirror_array
gds write mirror_array
puts "mirror_array: wrote [file join $out mirror_array.gds]"

# Magic's flat extraction with wiring capacitance, as signoff's: one device a finger, which
# layout/merge_fingers.py merges into one device a set of parallel fingers
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o mirror_array_fingers.spice
cd $here
puts "mirror_array: wrote [file join $out mirror_array_fingers.spice]"
