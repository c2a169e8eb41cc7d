# coordinates in um, snapped to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# metal surround of each contact, lower layer then upper layer
array set surround {
    mcon {0.0 0.06}
    via1 {0.09 0.09}
    via2 {0.09 0.09}
    via3 {0.09 0.09}
    via4 {0.19 0.31}
}
array set below {mcon li via1 m1 via2 m2 via3 m3 via4 m4}
array set above {mcon m1 via1 m2 via2 m3 via3 m4 via4 m5}

proc via {type x1 y1 x2 y2} {
    global surround below above
    lassign $surround($type) lower upper
    rect $below($type) [expr {$x1 - $lower}] [expr {$y1 - $lower}] [expr {$x2 + $lower}] [expr {$y2 + $lower}]
    rect $above($type) [expr {$x1 - $upper}] [expr {$y1 - $upper}] [expr {$x2 + $upper}] [expr {$y2 + $upper}]
    rect $type $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Places a kit generator cell with its origin at x y and returns the
# device's terminal geometry in cell coordinates.
proc device {name type x y args} {
    set params [dict merge [sky130::${type}_defaults] $args]
    set params [sky130::${type}_check $params]
    set cell [magic::gencell_makecell sky130::$type {*}$params]
    load $::top
    box values 0 0 0 0
    box position [grid $x]um [grid $y]um
    getcell $cell child 0 0
    identify $name
    set bbox [cellname list property $cell FIXED_BBOX]
    set result [dict create x $x y $y cell $cell params $params \
        ring [list [magic::i2u [lindex $bbox 2]] [magic::i2u [lindex $bbox 3]]]]
    if {[string match *fet* $type]} {
        set result [dict merge $result [mos_terminals $type $x $y $params]]
    }
    return $result
}

# Finger geometry as the kit's mos generator draws it: contact strips at a
# pitch of l + 0.29, even strips on one net and odd strips on the other, gate
# contacts 0.275 (nfet) or 0.32 (pfet) beyond the channel, alternating
# bottom and top by finger when l is under 0.26. It holds only with gate
# contacts on both sides: with one side, the generator shifts the device off
# its origin, and rows.tcl measures the drawn cell instead.
proc mos_terminals {type x y params} {
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [dict get $params nf]
    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set reach [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set half [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set interleaved [expr {$nf > 1 && $l < 0.26}]
    set gates {}
    for {set j 0} {$j < $nf} {incr j} {
        set gx [expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}]
        set sides {}
        if {$interleaved} {
            lappend sides [expr {$j % 2 ? 1 : -1}]
        } else {
            if {[dict get $params topc]} {lappend sides 1}
            if {[dict get $params botc]} {lappend sides -1}
        }
        foreach side $sides {
            lappend gates [list [expr {$gx - $half}] [expr {$gx + $half}] \
                [expr {$y + $side * ($w / 2.0 + $reach)}] $side]
        }
    }
    return [list strips $strips low [expr {$y - $w / 2.0}] high [expr {$y + $w / 2.0}] gates $gates]
}
