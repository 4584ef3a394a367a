# Cascade layout

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
drc off
units microns
snap internal
crashbackups stop

# Basic painting

proc q {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}

# Metal patches of 0.3 um keep the endcap rule of every via
proc via {level x y} {
    set lower [expr {$level == 1 ? "metal1" : "metal$level"}]
    set upper metal[expr {$level + 1}]
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} { via $level $x $y }
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

proc pin {net layer x y} {
    box [q $x] [q $y] [q $x] [q $y]
    label $net c $layer
    port make
}

# Device cells from the kit's generators
# Each size is generated once in a scratch cell, which is never written.

set ::scratch scratch
cellname create $::scratch
array set ::made {}

proc generated {kind parameters} {
    if {[info exists ::made($kind,$parameters)]} { return $::made($kind,$parameters) }
    set here [cellname list self]
    load $::scratch
    box 0 0 0 0
    set instance [magic::gencell_create $kind sg13g2 $parameters]
    set name [instance list celldef $instance]
    load $here
    set ::made($kind,$parameters) $name
    return $name
}

proc place {name x y} {
    box [q $x] [q $y] [q $x] [q $y]
    return [getcell $name]
}

# Cells whose outline is symmetric about their origin go by their centre
array set ::centre {}

proc place_centred {name x y} {
    if {![info exists ::centre($name)]} {
        set instance [place $name 0 0]
        select cell $instance
        lassign [box values] x1 y1 x2 y2
        delete
        select clear
        set ::centre($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    lassign $::centre($name) cx cy
    return [place $name [expr {$x - $cx}] [expr {$y - $cy}]]
}

# MOS rows
#
# A row holds single-finger devices side by side, each on its own diffusion.
# Items are {side drain source} with side t or b for the gate contact, or
# "dummy". Gates on one side share a Metal1 bus with via1 at its left end.
# A strip net named in tracks gets via1 onto a Metal2 track at that height;
# "rail" runs Metal1 down to the tap rail below. Dummies tie every terminal
# to the tap rail above. Returns the exits {net y x} that leave to the left.

proc mos_row {type w l x0 yd items gates tracks} {
    set space 0.34
    set half [expr {$l / 2.0 + 0.34}]
    set pitch [expr {2 * $half + $space}]
    set sd [expr {$l / 2.0 + 0.19}]
    set strip [expr {$w / 2.0 - 0.07}]
    set n [llength $items]
    set x1 [expr {$x0 - 0.6}]
    set x2 [expr {$x0 + $n * $pitch - $space + 0.6}]
    set well [expr {$type eq "pmos" ? "nwell" : ""}]

    # tap rails
    set tapdiff [expr {$type eq "pmos" ? "nsubdiff" : "psubdiff"}]
    set tapcont [expr {$type eq "pmos" ? "nsubdiffcont" : "psubdiffcont"}]
    set rails {}
    foreach sign {1 -1} {
        set inner [expr {$yd + $sign * ($w / 2.0 + 0.65)}]
        set outer [expr {$yd + $sign * ($w / 2.0 + 1.25)}]
        rect $tapdiff $x1 $inner $x2 $outer
        set middle [expr {($inner + $outer) / 2.0}]
        rect $tapcont [expr {$x1 + 0.15}] [expr {$middle - 0.15}] [expr {$x2 - 0.15}] [expr {$middle + 0.15}]
        lappend rails $middle
    }
    lassign $rails railtop railbottom
    if {$well ne ""} {
        rect nwell [expr {$x1 - 0.4}] [expr {$yd - $w / 2.0 - 1.65}] [expr {$x2 + 0.4}] [expr {$yd + $w / 2.0 + 1.65}]
    }

    # devices
    set kind sg13_lv_$type
    set firstpad(t) ""
    set firstpad(b) ""
    set lastpad(t) ""
    set lastpad(b) ""
    set index 0
    foreach item $items {
        set xc [expr {$x0 + $index * $pitch + $half}]
        lassign $item side drain source
        set dummy [expr {$side eq "dummy"}]
        if {$dummy} { set side t }
        set top [expr {$side eq "t"}]
        set name [generated $kind [list w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0 topc $top botc [expr {!$top}]]]
        if {$type eq "pmos"} {
            set margin 0.31
            set lift [expr {$top ? 0.31 : 0.37}]
        } else {
            set margin 0.0
            set lift [expr {$top ? 0.18 : 0.37}]
        }
        set bottom [expr {$yd - $w / 2.0 - $lift}]
        place $name [expr {$xc - $half - $margin}] $bottom
        set sign [expr {$top ? 1 : -1}]
        set padnear [expr {$yd + $sign * ($w / 2.0 + 0.14)}]
        set padfar [expr {$yd + $sign * ($w / 2.0 + 0.30)}]
        if {$dummy} {
            rect metal1 [expr {$xc - $sd - 0.13}] $padnear [expr {$xc + $sd + 0.13}] $padfar
            foreach x [list [expr {$xc - $sd}] [expr {$xc + $sd}]] {
                rect metal1 [expr {$x - 0.13}] [expr {$yd + $strip - 0.1}] [expr {$x + 0.13}] [expr {$railtop}]
            }
        } else {
            if {$firstpad($side) eq ""} { set firstpad($side) $xc }
            set lastpad($side) $xc
            foreach {net x} [list $drain [expr {$xc - $sd}] $source [expr {$xc + $sd}]] {
                if {$net eq "rail"} {
                    rect metal1 [expr {$x - 0.13}] [expr {$yd - $strip + 0.1}] [expr {$x + 0.13}] $railbottom
                } elseif {[dict exists $tracks $net]} {
                    via 1 $x [expr {$yd + [dict get $tracks $net]}]
                    lappend reach($net) $x
                } else {
                    error "mos_row: strip net $net has no track"
                }
            }
        }
        incr index
    }

    # tracks and exits
    set exits [list]
    dict for {net dy} $tracks {
        if {![info exists reach($net)]} continue
        set y [expr {$yd + $dy}]
        hwire metal2 $y $x1 [tcl::mathfunc::max {*}$reach($net)]
        lappend exits [list $net $y $x1]
    }
    foreach {side sign} {t 1 b -1} {
        if {$firstpad($side) eq ""} continue
        set near [expr {$yd + $sign * ($w / 2.0 + 0.22)}]
        set far [expr {$yd + $sign * ($w / 2.0 + 0.52)}]
        rect metal1 [expr {$firstpad($side) - $l / 2.0 + 0.02}] $near [expr {$lastpad($side) + $l / 2.0 - 0.02}] $far
        set y [expr {($near + $far) / 2.0}]
        via 1 $firstpad($side) $y
        hwire metal2 $y $x1 $firstpad($side)
        lappend exits [list [dict get $gates $side] $y $x1]
    }
    set railnet [expr {$type eq "pmos" ? "vdd" : "vss"}]
    foreach y $rails {
        via 1 [expr {$x1 + 0.3}] $y
        hwire metal2 $y $x1 [expr {$x1 + 0.3}]
        lappend exits [list $railnet $y $x1]
    }
    return [list $exits $x2]
}

# Resistor blocks
#
# Resistors stand side by side with their guard rings overlapping. Items are
# {top bottom} terminal nets, or "dummy", which ties both ends to the ring.
# The channel lies to the right: a bottom terminal that another one would
# cross jogs 1 um lower first. Returns the exits {net y x}.

proc res_block {w l x0 yc items} {
    set pitch [expr {$w + 1.12}]
    set ring [expr {$w / 2.0 + 0.41}]
    set exits [list]
    set tops [list]
    set count [llength $items]
    set index 0
    foreach item $items {
        set xc [expr {$x0 + $ring + $index * $pitch}]
        set dummy [expr {$item eq "dummy"}]
        set name [generated rppd [list w $w l $l bar 0 vias [expr {!$dummy}]]]
        place_centred $name $xc $yc
        set end [expr {$l / 2.0 + 0.24}]
        if {$dummy} {
            foreach sign {1 -1} {
                rect metal1 [expr {$xc - $w / 2.0 + 0.02}] [expr {$yc + $sign * ($l / 2.0 + 0.1)}] \
                    [expr {$xc + $w / 2.0 - 0.02}] [expr {$yc + $sign * ($l / 2.0 + 1.0)}]
            }
        } else {
            lassign $item top bottom
            lappend tops [list $top $xc]
            set y [expr {$yc - $end}]
            set later [lrange $items [expr {$index + 1}] end]
            set crossed [expr {[llength [lsearch -all -not $later dummy]] > 0}]
            if {$crossed} {
                vwire metal2 $xc $y [expr {$y - 1.0}]
                set y [expr {$y - 1.0}]
            }
            hwire metal2 $y $xc [expr {$x0 + $count * $pitch}]
            lappend exits [list $bottom $y [expr {$x0 + $count * $pitch}]]
        }
        incr index
    }

    # top terminals of one net share a wire
    set y [expr {$yc + $l / 2.0 + 0.24}]
    set nets [lsort -unique [lmap entry $tops {lindex $entry 0}]]
    if {[llength $nets] > 1} { error "res_block: top terminals on several nets: $nets" }
    if {[llength $nets] == 1} {
        set first [lindex $tops 0 1]
        hwire metal2 $y $first [expr {$x0 + $count * $pitch}]
        lappend exits [list [lindex $nets 0] $y [expr {$x0 + $count * $pitch}]]
    }

    # guard ring to vss at mid height of the last ring
    set xr [expr {$x0 + $ring + ($count - 1) * $pitch + $w / 2.0 + 0.56}]
    via 1 $xr $yc
    lappend exits [list vss $yc $xr]
    return [list $exits [expr {$x0 + $count * $pitch - $pitch + 2 * $ring + 0.3}]]
}

# MIM capacitor
#
# The bottom plate leaves by a Metal5 tab on the lower left, the top plate by
# a TopMetal1 tab on the upper left onto a Metal5 island; both drop to Metal4.
# Returns the exits {net y x} on Metal4.

proc mim {w l x0 y0 top bottom} {
    set name [generated cap_cmim [list w $w l $l]]
    place $name $x0 $y0
    set cx [expr {$x0 + $w / 2.0 + 0.6}]
    set cy [expr {$y0 + $l / 2.0 + 0.6}]
    set edge [expr {$cx - $w / 2.0 - 0.6}]

    # bottom plate
    set yb [expr {$cy - $l / 2.0 + 0.6}]
    rect metal5 [expr {$edge - 1.5}] [expr {$yb - 0.3}] [expr {$edge + 0.1}] [expr {$yb + 0.3}]
    via 4 [expr {$edge - 1.2}] $yb

    # top plate
    set yt [expr {$cy + $l / 2.0 - 1.5}]
    rect metal6 [expr {$edge - 1.9}] [expr {$yt - 0.82}] [expr {$cx - $w / 2.0 + 0.4}] [expr {$yt + 0.82}]
    set xv [expr {$edge - 1.0}]
    rect metal5 [expr {$xv - 0.5}] [expr {$yt - 0.5}] [expr {$xv + 0.5}] [expr {$yt + 0.5}]
    rect via5 [expr {$xv - 0.31}] [expr {$yt - 0.31}] [expr {$xv + 0.31}] [expr {$yt + 0.31}]
    via 4 $xv $yt
    return [list [list $bottom $yb [expr {$edge - 1.2}]] [list $top $yt $xv]]
}

# Channels
#
# Every net of a cell has a Metal3 column; exits reach it on Metal2 (and the
# capacitor's on Metal4). The script refuses two exits that would touch.

proc channel {x0 nets exits {upper {}}} {
    set columns [dict create]
    set index 0
    foreach net $nets {
        dict set columns $net [expr {$x0 + $index * 1.0}]
        incr index
    }
    foreach {layer list level} [list metal2 $exits 2 metal4 $upper 3] {
        set spans [list]
        foreach exit $list {
            lassign $exit net y x
            if {![dict exists $columns $net]} { error "channel: no column for $net" }
            set column [dict get $columns $net]
            set lo [expr {min($x, $column) - 0.15}]
            set hi [expr {max($x, $column) + 0.15}]
            foreach span $spans {
                lassign $span other yo lo2 hi2
                if {abs($y - $yo) < 0.51 && $lo < $hi2 + 0.21 && $lo2 < $hi + 0.21} {
                    error "channel: exits of $net and $other meet near y $y"
                }
            }
            lappend spans [list $net $y $lo $hi]
            hwire $layer $y $x $column
            via $level $column $y
            lappend ys($net) $y
        }
    }
    dict for {net column} $columns {
        if {![info exists ys($net)]} continue
        set low [tcl::mathfunc::min {*}$ys($net)]
        set high [tcl::mathfunc::max {*}$ys($net)]
        set high [expr {max($high, $low + 0.4)}]
        vwire metal3 $column $low $high
        dict set columns $net [list $column $low $high]
    }
    return $columns
}

proc label_columns {columns nets} {
    foreach net $nets {
        lassign [dict get $columns $net] x low high
        pin $net metal3 $x [expr {($low + $high) / 2.0}]
    }
}

# Limiting stage
#
# Input pair interdigitated ABBA with a dummy at each end, tail row below,
# loads with end dummies on the left, band-limit capacitor above the pair.

proc lim_stage {name fingers tails load_w load_l cap} {
    cellname create $name
    load $name
    set left 0.0
    lassign [res_block $load_w $load_l $left 7.6 {dummy {vtop outp} {vtop outn} dummy}] res_exits res_end
    set nets {outp vtop outn vss inp tail inn vbn}
    set start [expr {$res_end + 1.0}]
    set rows [expr {$start + [llength $nets] + 0.5}]

    # input pair
    set items [list dummy]
    for {set i 0} {$i < $fingers / 2} {incr i} {
        lappend items {t outn tail} {b outp tail} {b outp tail} {t outn tail}
    }
    lappend items dummy
    lassign [mos_row nmos 10 0.3 $rows 9.1 $items {t inp b inn} {outn 3.0 tail 0.0 outp -3.0}] pair_exits pair_end

    # tail
    set items [list dummy {*}[lrepeat $tails {t tail rail}] dummy]
    lassign [mos_row nmos 2 2 $rows 0.0 $items {t vbn} {tail 0.0}] tail_exits

    # band limit
    set cap_exits [mim $cap $cap [expr {$rows + 4.0}] 17.0 outp outn]

    set columns [channel $start $nets [concat $res_exits $pair_exits $tail_exits] $cap_exits]
    label_columns $columns {vtop vss inp inn outp outn vbn}
    return $columns
}

# Full-wave rectifier
#
# Rows are strings of a (pair a large), b (pair b large), s (pair a small) and
# t (pair b small); every row gets a dummy at each end. Rows come in mirrored
# twos, so both pairs share one centroid, with the small devices one above
# the other. The two tails sit in a row of their own below.

proc rectifier {name w l rows drain_a drain_b} {
    cellname create $name
    load $name
    set nets {inp vbr inn isum taila tailb vss}
    if {"vdd" in [list $drain_a $drain_b]} { lappend nets vdd }
    set start 0.0
    set rows_x [expr {$start + [llength $nets] + 0.5}]
    set kinds [dict create a [list t $drain_a taila] b [list b $drain_b tailb] s {b isum taila} t {t isum tailb}]
    set half [expr {$w / 2.0 - 0.3}]
    set step [expr {2 * $half / 4.0}]
    set tracks [dict create $drain_a $half taila [expr {$half - $step}] isum 0.0 tailb [expr {-$half + $step}] $drain_b [expr {-$half}]]
    if {$drain_a eq $drain_b} {
        set step [expr {2 * $half / 3.0}]
        set tracks [dict create $drain_a $half isum [expr {$half - $step}] taila [expr {-$half + $step}] tailb [expr {-$half}]]
    }

    # tails
    lassign [mos_row nmos 1 4 $rows_x 0.0 {dummy {t taila rail} {t tailb rail} dummy} {t vbr} {taila 0.255 tailb -0.255}] exits

    # pairs
    set yd [expr {1.75 + 0.6 + $w / 2.0 + 1.25}]
    foreach row $rows {
        set items [list dummy]
        foreach letter [split $row ""] { lappend items [dict get $kinds $letter] }
        lappend items dummy
        lassign [mos_row nmos $w $l $rows_x $yd $items {t inp b inn} $tracks] row_exits
        lappend exits {*}$row_exits
        set yd [expr {$yd + $w + 2.5 + 0.6}]
    }

    set columns [channel $start $nets $exits]
    label_columns $columns [lsearch -all -inline -not -regexp $nets {^tail}]
    return $columns
}

# Small blocks of the cascade

proc resistor_cell {name w l items nets {rows {}}} {
    cellname create $name
    load $name
    lassign [res_block $w $l 0.0 4.0 $items] exits end
    set start [expr {$end + 1.0}]
    set rows_x [expr {$start + [llength $nets] + 0.5}]
    foreach row $rows {
        lassign $row type rw rl yd items gates tracks
        lappend exits {*}[lindex [mos_row $type $rw $rl $rows_x $yd $items $gates $tracks] 0]
    }
    set columns [channel $start $nets $exits]
    label_columns $columns $nets
    return $columns
}

proc device_cell {name nets rows} {
    cellname create $name
    load $name
    set start 0.0
    set rows_x [expr {$start + [llength $nets] + 0.5}]
    set exits [list]
    foreach row $rows {
        lassign $row type rw rl yd items gates tracks
        lappend exits {*}[lindex [mos_row $type $rw $rl $rows_x $yd $items $gates $tracks] 0]
    }
    set columns [channel $start $nets $exits]
    label_columns $columns [lsearch -all -inline -not -regexp $nets {^tail}]
    return $columns
}

proc leaves {} {
    puts "layout: drawing stages and rectifiers"
    set ::columns(lim_stage_in) [lim_stage lim_stage_in 16 8 2 51.2 16]
    set ::columns(lim_stage) [lim_stage lim_stage 8 4 1 49.6 5]
    set ::columns(rectifier_in) [rectifier rectifier_in 3 8.33 {abasbab babtaba ababab bababa} vdd vdd]
    set ::columns(rectifier) [rectifier rectifier 5 5 {absba batab} inn inp]
    puts "layout: drawing bias and replica blocks"
    set ::columns(head) [resistor_cell head 4 27 {{vdd vtop}} {vdd vtop vss}]
    set ::columns(input_bias) [resistor_cell input_bias 0.5 100 {dummy {vcm inp} {vcm inn} dummy} {vcm inp inn vss}]
    set ::columns(replica_load) [resistor_cell replica_load 1 73 {{vtop vrep}} {vtop vrep vss}]
    set ::columns(common_mode) [resistor_cell common_mode 1 49.6 {{vtop vcm}} {vtop vcm vbn vss} \
        [list {nmos 2 2 -20.0 {dummy {t vcm rail} {t vcm rail} dummy} {t vbn} {vcm 0.0}}]]
    set ::columns(extra_pair) [device_cell extra_pair {vrep irep tailx vbr vss} [list \
        {nmos 1 4 0.0 {dummy {t tailx rail} dummy} {t vbr} {tailx 0.0}} \
        {nmos 5 5 6.1 {dummy {t vrep tailx} {t vrep tailx} {t irep tailx} {t vrep tailx} {t vrep tailx} dummy} {t vrep} {vrep 1.5 tailx 0.0 irep -1.5}}]]
    set pmos [list dummy]
    for {set i 0} {$i < 4} {incr i} { lappend pmos {t irep rail} {t isum rail} {t isum rail} {t irep rail} }
    lappend pmos dummy
    set ::columns(replica_mirror) [device_cell replica_mirror {irep isum vdd} [list [list pmos 10 2 0.0 $pmos {t irep} {irep 2.0 isum -2.0}]]]
}

# Cascade
#
# Blocks stand in two tiers about a band of Metal4 tracks, one track for
# each net. Block columns of the lower tier rise on Metal3 to their tracks;
# those of the upper tier come down on Metal5, so that the two never meet.

proc block_size {name} {
    load $name
    select top cell
    set size [box values]
    select clear
    return $size
}

proc cascade {} {
    set lower {
        head {vdd vdd vtop vtop vss vss}
        common_mode {vtop vtop vcm vcm vbn vbn vss vss}
        input_bias {vcm vcm inp inp inn inn vss vss}
        lim_stage_in {vtop vtop vss vss inp inp inn inn outp s1p outn s1n vbn vbn}
        lim_stage {vtop vtop vss vss inp s1p inn s1n outp s2p outn s2n vbn vbn}
        lim_stage {vtop vtop vss vss inp s2p inn s2n outp s3p outn s3n vbn vbn}
        lim_stage {vtop vtop vss vss inp s3p inn s3n outp s4p outn s4n vbn vbn}
        lim_stage {vtop vtop vss vss inp s4p inn s4n outp s5p outn s5n vbn vbn}
        lim_stage {vtop vtop vss vss inp s5p inn s5n outp s6p outn s6n vbn vbn}
        replica_load {vtop vtop vrep vrep vss vss}
        rectifier {vss vss inp vrep inn vrep isum irep vbr vbr}
        rectifier {vss vss inp vrep inn vrep isum irep vbr vbr}
        rectifier {vss vss inp vrep inn vrep isum irep vbr vbr}
        rectifier {vss vss inp vrep inn vrep isum irep vbr vbr}
        rectifier {vss vss inp vrep inn vrep isum irep vbr vbr}
    }
    set upper {
        rectifier_in {vss vss inp inp inn inn isum isum vbr vbr vdd vdd}
        rectifier {vss vss inp s1p inn s1n isum isum vbr vbr}
        rectifier {vss vss inp s2p inn s2n isum isum vbr vbr}
        rectifier {vss vss inp s3p inn s3n isum isum vbr vbr}
        rectifier {vss vss inp s4p inn s4n isum isum vbr vbr}
        rectifier {vss vss inp s5p inn s5n isum isum vbr vbr}
        rectifier {vss vss inp s6p inn s6n isum isum vbr vbr}
        extra_pair {vrep vrep irep irep vbr vbr vss vss}
        replica_mirror {irep irep isum isum vdd vdd}
    }
    set ports {vdd vss inp inn vbn vbr isum s1p s1n s6p s6n}
    set gap 3.0

    cellname create cascade
    load cascade

    # lower tier, tops aligned
    set x 0.0
    set taps [list]
    foreach {name nets} $lower {
        lassign [block_size $name] x1 y1 x2 y2
        load cascade
        place $name $x [expr {-($y2 - $y1)}]
        set dx [expr {$x - $x1}]
        set dy [expr {-$y2}]
        dict for {net top} $nets {
            lassign [dict get $::columns($name) $net] column low high
            lappend taps [list $top lower [expr {$column + $dx}] [expr {$high + $dy}]]
        }
        set x [expr {$x + ($x2 - $x1) + $gap}]
    }

    # one track for each net, in the order of first use
    set band_nets [list]
    foreach {name nets} [concat $lower $upper] {
        dict for {net top} $nets { if {$top ni $band_nets} { lappend band_nets $top } }
    }
    # Supply tracks are wide, since the tails of every stage return through them.
    # Signal tracks keep 2 um apart, to hold the coupling between the two sides
    # of a stage, and between stages, small.
    set widths [dict create vss 4.0 vdd 2.0 vtop 2.0]
    set tracks [dict create]
    set y 2.5
    foreach net $band_nets {
        set width [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.4}]
        set space [expr {[regexp {^(in[pn]|s[0-9][pn])$} $net] ? 2.0 : 0.6}]
        dict set tracks $net [list [expr {$y + $width / 2.0}] $width]
        set y [expr {$y + $width + $space}]
    }
    set band_top [expr {$y + 2.0}]

    # upper tier, bottoms aligned
    set x 0.0
    foreach {name nets} $upper {
        lassign [block_size $name] x1 y1 x2 y2
        load cascade
        place $name $x $band_top
        set dx [expr {$x - $x1}]
        set dy [expr {$band_top - $y1}]
        dict for {net top} $nets {
            lassign [dict get $::columns($name) $net] column low high
            lappend taps [list $top upper [expr {$column + $dx}] [expr {$low + $dy}]]
        }
        set x [expr {$x + ($x2 - $x1) + $gap}]
    }

    # drops to the tracks
    foreach tap $taps {
        lassign $tap net tier x y
        set track [lindex [dict get $tracks $net] 0]
        if {$tier eq "lower"} {
            vwire metal3 $x $y $track
            via 3 $x $track
        } else {
            stack 3 5 $x $y
            rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            vwire metal5 $x $track $y
            via 4 $x $track
        }
        lappend reach($net) $x
    }

    # tracks
    foreach net $band_nets {
        lassign [dict get $tracks $net] y width
        set left [tcl::mathfunc::min {*}$reach($net)]
        set right [tcl::mathfunc::max {*}$reach($net)]
        hwire metal4 $y $left $right $width
        if {$net in $ports} { pin $net metal4 $left $y }
    }
}

# Draw and write
if {[catch {
    leaves
    puts "layout: blocks drawn"
    cascade
    load cascade
    gds write $out/cascade_magic.gds
} problem]} {
    puts "layout failed: $problem"
} else {
    puts "layout: cascade written to $out/cascade_magic.gds"
}
quit -noprompt
