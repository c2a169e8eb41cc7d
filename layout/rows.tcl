# spacing of tracks, channels, blocks and spines
set track_space 0.45
set channel_margin 0.6
set block_gap 0.6
set spine_space 0.45

array set spec {}
set rows {}
set wide {}

proc mos {name type w l nf nets args} {
    set ::spec($name) [dict merge {flip 0 swap 0 stack 0 guard 1 inner {}} \
        [dict create kind mos type $type w $w l $l nf $nf nets $nets] $args]
}

proc res {name type l nets args} {
    set ::spec($name) [dict merge {flip 0} [dict create kind res type $type l $l nets $nets] $args]
}

proc mim {name w l nets args} {
    set ::spec($name) [dict merge {flip 0} [dict create kind mim w $w l $l nets $nets] $args]
}

proc row {args} {
    lappend ::rows $args
}

# bounding box in um of the paint of one layer inside a box of a cell, or {}
proc paint_box {cell layer x1 y1 x2 y2} {
    load $cell
    box ${x1}um ${y1}um ${x2}um ${y2}um
    select clear
    select area $layer
    set found [lindex [what -list] 0]
    set result {}
    if {[llength $found]} {
        set result [lmap value [select bbox] {magic::i2u $value}]
    }
    select clear
    return $result
}

proc generate {type params} {
    set params [dict merge [sky130::${type}_defaults] $params]
    set params [sky130::${type}_check $params]
    return [magic::gencell_makecell sky130::$type {*}$params]
}

proc riser {net x y side layer} {
    return [list net $net x $x y $y side $side layer $layer]
}

# geometry of one device in the coordinates of its generator cell
proc measure {name} {
    set s $::spec($name)
    set kind [dict get $s kind]
    set terms {}
    set rects {}
    if {$kind eq "mos"} {
        set w [dict get $s w]
        set l [dict get $s l]
        set nf [dict get $s nf]
        set flip [dict get $s flip]
        lassign [dict get $s nets] d g src b
        if {[dict get $s swap]} {lassign [list $d $src] src d}
        set cell [generate sky130_fd_pr__[dict get $s type] [dict create w $w l $l nf $nf \
            topc [expr {!$flip}] botc $flip guard [dict get $s guard]]]
        set pitch [expr {$l + 0.29}]
        set x0 [expr {-$nf / 2.0 * $pitch}]
        lassign [paint_box $cell metal1 [expr {$x0 - 0.01}] -100 [expr {$x0 + 0.01}] 100] - sy1 - sy2
        set inner [dict get $s inner]
        if {[dict get $s swap]} {set inner [lreverse $inner]}
        set labels {}
        set i 0
        foreach net $inner {
            incr i
            lappend labels [list $net [expr {$x0 + $i * $pitch}] [expr {$sy1 + 0.1}] [expr {$sy2 - 0.1}]]
        }
        set side [expr {$flip ? "up" : "down"}]
        set other [expr {$flip ? "down" : "up"}]
        set start [expr {$flip ? $sy2 - 0.1 : $sy1 + 0.1}]
        for {set i 0} {$i <= $nf} {incr i} {
            if {[dict get $s stack]} {
                set net [expr {$i == 0 ? $d : ($i == $nf ? $src : "")}]
            } else {
                set net [expr {$i % 2 ? $d : $src}]
            }
            if {$net ne ""} {
                lappend terms [riser $net [expr {$x0 + $i * $pitch}] $start $side m1]
            }
        }
        set gates {}
        for {set j 0} {$j < $nf} {incr j} {
            lappend gates [expr {$x0 + ($j + 0.5) * $pitch}]
        }
        set gx [lindex $gates [expr {$nf / 2}]]
        if {$flip} {
            lassign [paint_box $cell metal1 [expr {$gx - 0.01}] -100 [expr {$gx + 0.01}] $sy1] - gy1 - gy2
        } else {
            lassign [paint_box $cell metal1 [expr {$gx - 0.01}] $sy2 [expr {$gx + 0.01}] 100] - gy1 - gy2
        }
        if {$nf > 1} {
            lappend rects [list m1 [expr {[lindex $gates 0] - 0.1}] $gy1 [expr {[lindex $gates end] + 0.1}] $gy2]
        }
        lappend terms [riser $g $gx [expr {($gy1 + $gy2) / 2.0}] $other m1]
        if {[dict get $s guard]} {
            lassign [cellname list property $cell FIXED_BBOX] - - rx ry
            set rx [magic::i2u $rx]
            set ry [magic::i2u $ry]
            set cy [expr {$flip ? $ry : -$ry}]
            lappend rects [list mcon [expr {-$rx - 0.085}] [expr {$cy - 0.085}] [expr {-$rx + 0.085}] [expr {$cy + 0.085}]]
            lappend rects [list m1 [expr {-$rx - 0.115}] [expr {$cy - 0.145}] [expr {-$rx + 0.115}] [expr {$cy + 0.145}]]
            lappend terms [riser $b [expr {-$rx}] $cy $side m1]
            set ext [list [expr {-$rx - 0.6}] [expr {-$ry - 0.6}] [expr {$rx + 0.6}] [expr {$ry + 0.6}]]
        } else {
            set ext {}
        }
        return [dict create cell $cell ext $ext terms $terms rects $rects labels $labels pitch $pitch nf $nf]
    }
    if {$kind eq "res"} {
        set type sky130_fd_pr__[dict get $s type]
        set width [dict get [sky130::${type}_defaults] w]
        set cell [generate $type [dict create w $width l [dict get $s l]]]
        lassign [dict get $s nets] r1 r2 b
        set flip [dict get $s flip]
        lassign [paint_box $cell metal1 -100 0 100 100] tx1 ty1 tx2 ty2
        lassign [paint_box $cell metal1 -100 -100 100 0] bx1 by1 bx2 by2
        lassign [cellname list property $cell FIXED_BBOX] - - rx ry
        set rx [magic::i2u $rx]
        set ry [magic::i2u $ry]
        set up [expr {$flip ? "down" : "up"}]
        set down [expr {$flip ? "up" : "down"}]
        lappend terms [riser $r1 [expr {($tx1 + $tx2) / 2.0}] [expr {($ty1 + $ty2) / 2.0}] $up m1]
        lappend terms [riser $r2 [expr {($bx1 + $bx2) / 2.0}] [expr {($by1 + $by2) / 2.0}] $down m1]
        set cy [expr {$flip ? $ry : -$ry}]
        lappend rects [list mcon [expr {-$rx - 0.085}] [expr {$cy - 0.085}] [expr {-$rx + 0.085}] [expr {$cy + 0.085}]]
        lappend rects [list m1 [expr {-$rx - 0.115}] [expr {$cy - 0.145}] [expr {-$rx + 0.115}] [expr {$cy + 0.145}]]
        lappend terms [riser $b [expr {-$rx}] $cy [expr {$flip ? "up" : "down"}] m1]
        set ext [list [expr {-$rx - 0.6}] [expr {-$ry - 0.6}] [expr {$rx + 0.6}] [expr {$ry + 0.6}]]
        return [dict create cell $cell ext $ext terms $terms rects $rects labels {}]
    }
    # a capacitor: the top plate climbs to metal 3 beside the bottom plate
    set cell [generate sky130_fd_pr__cap_mim_m3_1 [dict create w [dict get $s w] l [dict get $s l]]]
    lassign [dict get $s nets] top bottom
    set flip [dict get $s flip]
    lassign [paint_box $cell metal3 -100 -100 100 100] px1 py1 px2 py2
    lassign [paint_box $cell mimcap -100 -100 100 100] cx1 cy1 cx2 cy2
    set tx [expr {($cx1 + $cx2) / 2.0}]
    # the bottom plate leaves at its corner, beyond the capacitor's keep-out
    set bx [expr {$px2 - 0.15}]
    if {$flip} {
        set edge $py1
        set via [expr {$py1 - 1.4}]
        lappend rects [list m4 [expr {$tx - 0.25}] [expr {$via - 0.6}] [expr {$tx + 0.25}] [expr {$cy1 + 1}]]
        lappend rects [list via3 [expr {$tx - 0.16}] [expr {$via - 0.32}] [expr {$tx + 0.16}] $via]
        lappend rects [list m3 [expr {$tx - 0.25}] [expr {$via - 0.41}] [expr {$tx + 0.25}] [expr {$via + 0.09}]]
        lappend terms [riser $top $tx [expr {$via - 0.16}] down m3]
        lappend terms [riser $bottom $bx [expr {$py2 - 0.1}] up m3]
        set ext [list [expr {$px1 - 0.6}] [expr {$via - 1.2}] [expr {$px2 + 0.6}] [expr {$py2 + 0.6}]]
    } else {
        set via [expr {$py2 + 1.4}]
        lappend rects [list m4 [expr {$tx - 0.25}] [expr {$cy2 - 1}] [expr {$tx + 0.25}] [expr {$via + 0.6}]]
        lappend rects [list via3 [expr {$tx - 0.16}] $via [expr {$tx + 0.16}] [expr {$via + 0.32}]]
        lappend rects [list m3 [expr {$tx - 0.25}] [expr {$via - 0.09}] [expr {$tx + 0.25}] [expr {$via + 0.41}]]
        lappend terms [riser $top $tx [expr {$via + 0.16}] up m3]
        lappend terms [riser $bottom $bx [expr {$py1 + 0.1}] down m3]
        set ext [list [expr {$px1 - 0.6}] [expr {$py1 - 0.6}] [expr {$px2 + 0.6}] [expr {$via + 1.2}]]
    }
    return [dict create cell $cell ext $ext terms $terms rects $rects labels {}]
}

# a row entry is a device name, or "group NAME ..." for devices drawn without
# rings, abutted on a shared end strip, and closed by one ring
proc block {entry} {
    if {[lindex $entry 0] ne "group"} {
        set geometry [measure $entry]
        return [dict create ext [dict get $geometry ext] terms [dict get $geometry terms] \
            rects [dict get $geometry rects] labels [dict get $geometry labels] \
            cells [list [list [dict get $geometry cell] 0 0]] rings {}]
    }
    set names [lrange $entry 1 end]
    set origin 0
    set previous 0
    set terms {}
    set rects {}
    set labels {}
    set cells {}
    foreach name $names {
        dict set ::spec($name) guard 0
        set geometry [measure $name]
        set nf [dict get $geometry nf]
        set pitch [dict get $geometry pitch]
        if {$cells ne {}} {set origin [expr {$origin + ($previous + $nf) / 2.0 * $pitch}]}
        set previous $nf
        lappend cells [list [dict get $geometry cell] $origin 0]
        foreach term [dict get $geometry terms] {
            dict set term x [expr {[dict get $term x] + $origin}]
            lappend terms $term
        }
        foreach rect [dict get $geometry rects] {
            lassign $rect layer x1 y1 x2 y2
            lappend rects [list $layer [expr {$x1 + $origin}] $y1 [expr {$x2 + $origin}] $y2]
        }
        foreach label [dict get $geometry labels] {
            lassign $label net x y1 y2
            lappend labels [list $net [expr {$x + $origin}] $y1 $y2]
        }
    }
    set first [lindex $names 0]
    set s $::spec($first)
    set reference [generate sky130_fd_pr__[dict get $s type] [dict create w [dict get $s w] \
        l [dict get $s l] nf 1 topc [expr {![dict get $s flip]}] botc [dict get $s flip]]]
    set ry [magic::i2u [lindex [cellname list property $reference FIXED_BBOX] 3]]
    set left [expr {-[dict get $::spec($first) nf] / 2.0 * $pitch}]
    set right [expr {$origin + $nf / 2.0 * $pitch}]
    set cx [expr {($left + $right) / 2.0}]
    set rx [expr {($right - $left) / 2.0 + 0.57}]
    set flip [dict get $s flip]
    set cy [expr {$flip ? $ry : -$ry}]
    lappend rects [list mcon [expr {$cx - $rx - 0.085}] [expr {$cy - 0.085}] [expr {$cx - $rx + 0.085}] [expr {$cy + 0.085}]]
    lappend rects [list m1 [expr {$cx - $rx - 0.115}] [expr {$cy - 0.145}] [expr {$cx - $rx + 0.115}] [expr {$cy + 0.145}]]
    lappend terms [riser [lindex [dict get $s nets] 3] [expr {$cx - $rx}] $cy [expr {$flip ? "up" : "down"}] m1]
    set ext [list [expr {$cx - $rx - 0.6}] [expr {-$ry - 0.6}] [expr {$cx + $rx + 0.6}] [expr {$ry + 0.6}]]
    set pmos [string match pfet* [dict get $s type]]
    return [dict create ext $ext terms $terms rects $rects labels $labels cells $cells \
        rings [list [list $cx $rx $ry $pmos]]]
}

proc guard {x y rx ry pmos} {
    if {$pmos} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set params [dict merge $sky130::ruleset $types {full_metal 1}]
    box values 0 0 0 0
    box position [grid $x]um [grid $y]um
    sky130::guard_ring [expr {2 * $rx}] [expr {2 * $ry}] $params
    if {$pmos} {
        rect nwell [expr {$x - $rx - 0.265}] [expr {$y - $ry - 0.265}] [expr {$x + $rx + 0.265}] [expr {$y + $ry + 0.265}]
    }
}

proc width {net kind} {
    if {$net in $::wide} {return [expr {$kind eq "track" ? 0.5 : 0.6}]}
    return 0.3
}

# nets closer to zero sit nearer the middle of a channel
proc rank {net} {
    if {[info exists ::rank($net)]} {return $::rank($net)}
    return 5
}

proc by_rank {a b} {
    set difference [expr {[rank $a] - [rank $b]}]
    if {$difference != 0} {return [expr {$difference < 0 ? -1 : 1}]}
    return [string compare $a $b]
}

# Places the rows from y0 upward between x0 and x1. Every contact strip, gate
# and guard ring is brought out on metal 1 (metal 3 for capacitor plates) into
# the channel below or above its row, where each net has a metal 2 track. A net
# on more than one track, or named in reaches with the heights it must reach,
# gets a metal 3 spine in a column from x = spine0 rightward. Returns the spine
# positions and the top of the last channel.
proc build {x0 x1 y0 spine0 {reaches {}} {spine_order {}}} {
    global track_space channel_margin block_gap spine_space

    # horizontal placement
    set placed {}
    foreach entries $::rows {
        set blocks {}
        set cursor $x0
        foreach entry $entries {
            set b [block $entry]
            lassign [dict get $b ext] ex1 ey1 ex2 ey2
            dict set b x [expr {$cursor - $ex1}]
            set cursor [expr {$cursor - $ex1 + $ex2 + $block_gap}]
            lappend blocks $b
        }
        if {$cursor - $block_gap > $x1} {
            error "row [join $entries] ends at x = $cursor, beyond $x1"
        }
        lappend placed $blocks
    }

    # nets of each channel: rising from the row below, falling from the row above
    set count [llength $placed]
    for {set c 0} {$c <= $count} {incr c} {
        set rising($c) {}
        set falling($c) {}
    }
    for {set r 0} {$r < $count} {incr r} {
        foreach b [lindex $placed $r] {
            foreach term [dict get $b terms] {
                if {[dict get $term side] eq "up"} {
                    lappend rising([expr {$r + 1}]) [dict get $term net]
                } else {
                    lappend falling($r) [dict get $term net]
                }
            }
        }
    }
    set tracks {}
    for {set c 0} {$c <= $count} {incr c} {
        set lower [lsort -unique $rising($c)]
        set upper [lsort -unique $falling($c)]
        set shared {}
        foreach net [lsort -command by_rank $lower] {
            if {$net in $upper} {set shared $net; break}
        }
        set order {}
        foreach net [lreverse [lsort -command by_rank $lower]] {
            if {$net ne $shared} {lappend order [list $net up]}
        }
        if {$shared ne ""} {lappend order [list $shared both]}
        foreach net [lsort -command by_rank $upper] {
            if {$net ne $shared} {lappend order [list $net down]}
        }
        set list($c) $order
        foreach item $order {dict lappend tracks [lindex $item 0] $c}
    }

    # spines for every net on more than one track; nets whose channels do not
    # overlap share a column, and the nets of spine_order take the last columns
    set spines {}
    set spined [dict keys $reaches]
    foreach net [dict keys $tracks] {
        if {[llength [dict get $tracks $net]] > 1 && $net ni $spined} {lappend spined $net}
    }
    set spans {}
    foreach net $spined {
        set channels {}
        if {[dict exists $tracks $net]} {set channels [dict get $tracks $net]}
        if {[dict exists $reaches $net]} {lappend channels -1}
        lappend spans [list $net [tcl::mathfunc::min {*}$channels] [tcl::mathfunc::max {*}$channels]]
    }
    set columns {}
    foreach span [lsort -integer -index 1 [lsort -index 0 $spans]] {
        lassign $span net low high
        if {$net in $spine_order} continue
        set found 0
        for {set i 0} {$i < [llength $columns]} {incr i} {
            lassign [lindex $columns $i] top nets
            if {$top < $low} {
                lset columns $i [list $high [concat $nets $net]]
                set found 1
                break
            }
        }
        if {!$found} {lappend columns [list $high $net]}
    }
    foreach net $spine_order {
        if {$net in $spined} {lappend columns [list {} $net]}
    }
    set x $spine0
    set previous 0
    foreach column $columns {
        set w [tcl::mathfunc::max {*}[lmap net [lindex $column 1] {width $net spine}]]
        if {$previous} {set x [expr {$x + ($previous + $w) / 2.0 + $spine_space}]}
        foreach net [lindex $column 1] {dict set spines $net $x}
        set previous $w
    }
    if {$x + $previous / 2.0 > $::right} {error "spines end at x = [expr {$x + $previous / 2.0}]"}

    # vertical placement
    set y $y0
    set rowy {}
    for {set c 0} {$c <= $count} {incr c} {
        set yt [expr {$y + $channel_margin}]
        set previous 0
        foreach item $list($c) {
            lassign $item net group
            set w [width $net track]
            if {$previous} {set yt [expr {$yt + ($previous + $w) / 2.0 + $track_space}]}
            if {$group in {up both}} {set track($c,$net,up) $yt}
            if {$group in {down both}} {set track($c,$net,down) $yt}
            set previous $w
        }
        set y [expr {$yt + $channel_margin}]
        if {$c == $count} break
        set height 0
        foreach b [lindex $placed $c] {
            lassign [dict get $b ext] ex1 ey1 ex2 ey2
            set height [expr {max($height, $ey2 - $ey1)}]
        }
        lappend rowy $y
        set y [expr {$y + $height}]
    }
    set top $y

    # devices, risers and landings
    set reach {}
    set pads {}
    for {set r 0} {$r < $count} {incr r} {
        foreach b [lindex $placed $r] {
            lassign [dict get $b ext] ex1 ey1 ex2 ey2
            set bx [dict get $b x]
            set by [expr {[lindex $rowy $r] - $ey1}]
            foreach placement [dict get $b cells] {
                lassign $placement cell cx cy
                load $::top
                box values 0 0 0 0
                box position [grid [expr {$bx + $cx}]]um [grid [expr {$by + $cy}]]um
                getcell $cell child 0 0
            }
            foreach ring [dict get $b rings] {
                lassign $ring cx rx ry pmos
                guard [expr {$bx + $cx}] $by $rx $ry $pmos
            }
            foreach rect [dict get $b rects] {
                lassign $rect layer rx1 ry1 rx2 ry2
                rect $layer [expr {$bx + $rx1}] [expr {$by + $ry1}] [expr {$bx + $rx2}] [expr {$by + $ry2}]
            }
            foreach label [dict get $b labels] {
                lassign $label net lx ly1 ly2
                rect m1 [expr {$bx + $lx - 0.115}] [expr {$by + $ly1}] [expr {$bx + $lx + 0.115}] [expr {$by + $ly2}]
                label $net c m1
            }
            foreach term [dict get $b terms] {
                set net [dict get $term net]
                set tx [expr {$bx + [dict get $term x]}]
                set ty [expr {$by + [dict get $term y]}]
                if {[dict get $term side] eq "up"} {
                    set yt $track([expr {$r + 1}],$net,up)
                } else {
                    set yt $track($r,$net,down)
                }
                if {[dict get $term layer] eq "m1"} {
                    rect m1 [expr {$tx - 0.115}] [expr {min($ty, $yt)}] [expr {$tx + 0.115}] [expr {max($ty, $yt)}]
                    rect m1 [expr {$tx - 0.13}] [expr {$yt - 0.16}] [expr {$tx + 0.13}] [expr {$yt + 0.16}]
                    rect via1 [expr {$tx - 0.13}] [expr {$yt - 0.13}] [expr {$tx + 0.13}] [expr {$yt + 0.13}]
                } else {
                    rect m3 [expr {$tx - 0.15}] [expr {min($ty, $yt)}] [expr {$tx + 0.15}] [expr {max($ty, $yt)}]
                    via via2 [expr {$tx - 0.14}] [expr {$yt - 0.14}] [expr {$tx + 0.14}] [expr {$yt + 0.14}]
                }
                dict lappend reach "$net $yt" $tx
                if {[dict get $term layer] eq "m1"} {dict lappend pads "$net $yt" $tx}
            }
        }
    }

    # landings closer than a pad and a space are joined
    dict for {key xs} $pads {
        set yt [lindex $key 1]
        set xs [lsort -real $xs]
        foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
            if {$xb - $xa < 0.6} {
                rect m1 $xa [expr {$yt - 0.16}] $xb [expr {$yt + 0.16}]
            }
        }
    }

    # tracks and spines
    set ends {}
    dict for {key xs} $reach {
        lassign $key net yt
        set xa [tcl::mathfunc::min {*}$xs]
        set xb [tcl::mathfunc::max {*}$xs]
        if {[dict exists $spines $net]} {
            set sx [dict get $spines $net]
            set xb [expr {max($xb, $sx)}]
            via via2 [expr {$sx - 0.14}] [expr {$yt - 0.14}] [expr {$sx + 0.14}] [expr {$yt + 0.14}]
            dict lappend ends $net $yt
        }
        set h [expr {[width $net track] / 2.0}]
        rect m2 [expr {$xa - 0.2}] [expr {$yt - $h}] [expr {$xb + 0.2}] [expr {$yt + $h}]
        if {[info exists ::env(LAYOUT_DEBUG)]} {
            box [grid [expr {$xa - 0.15}]]um [grid [expr {$yt - 0.15}]]um [grid [expr {$xa + 0.15}]]um [grid [expr {$yt + 0.15}]]um
            label $net c m2
        }
        dict lappend ::labels $net [list m2 [expr {$xa - 0.15}] [expr {$yt - 0.15}] [expr {$xa + 0.15}] [expr {$yt + 0.15}]]
    }
    dict for {net sx} $spines {
        set ys {}
        if {[dict exists $ends $net]} {lappend ys {*}[dict get $ends $net]}
        if {[dict exists $reaches $net]} {lappend ys {*}[dict get $reaches $net]}
        set ya [tcl::mathfunc::min {*}$ys]
        set yb [tcl::mathfunc::max {*}$ys]
        set h [expr {[width $net spine] / 2.0}]
        rect m3 [expr {$sx - $h}] [expr {$ya - 0.25}] [expr {$sx + $h}] [expr {$yb + 0.25}]
        dict set ::labels $net [list [list m3 [expr {$sx - $h}] [expr {$yb - 0.25}] [expr {$sx + $h}] [expr {$yb + 0.25}]]]
    }
    return [list $spines $top]
}

# A bank of MIM capacitors across the whole width, each an array of three
# generator columns. Plates are brought to horizontal metal 4 bars, and each
# bar climbs on metal 5 to a jog above the bank. Bottom plates on one net
# share a metal 3 plane. Returns the top of the bank and the bar of each net.
proc bank {y0 caps} {
    set columns {12.5 37.5 62.5}
    set y $y0
    set bars {}
    set plane {}
    foreach cap $caps {
        lassign $cap name top bottom w l lower
        # a single row has no top plate strap beyond its edge, so every cap gets two rows or more
        set rows [expr {max(2, int(ceil($w * $l / (3 * 22.5 * 30.0))))}]
        set unit [expr {round($w * $l / (3 * 22.5 * $rows) * 100) / 100.0}]
        set cell [generate sky130_fd_pr__cap_mim_m3_1 [dict create w 22.5 l $unit ny $rows]]
        lassign [paint_box $cell metal3 -100 -400 100 400] px1 py1 px2 py2
        set mid [expr {($px1 + $px2) / 2.0}]
        lassign [paint_box $cell metal4 $px1 $py2 [expr {$mid + 3}] [expr {$py2 + 1}]] tx1 - tx2 -
        lassign [paint_box $cell metal4 [expr {$px2 - 2}] $py2 $px2 [expr {$py2 + 1}]] bx1 - bx2 -
        if {$lower} {set y [expr {$y + 2}]}
        set base [expr {$y - $py1}]
        set height [expr {$py2 - $py1}]
        load $::top
        foreach x $columns {
            box values 0 0 0 0
            box position [grid $x]um [grid $base]um
            getcell $cell child 0 0
        }
        set left [expr {[lindex $columns 0] + $px1}]
        set right [expr {[lindex $columns end] + $px2}]
        set ytop [expr {$y + $height}]
        if {$plane ne "" && [lindex $plane 0] eq $bottom} {
            rect m3 $left [lindex $plane 1] $right $y
        }
        rect m3 $left $y $right $ytop
        set plane [list $bottom $ytop]
        set first [expr {[lindex $columns 0] + $tx1}]
        foreach x $columns {
            rect m4 [expr {$x + $tx1}] $ytop [expr {$x + $tx2}] [expr {$ytop + 2.6}]
        }
        set last [expr {[lindex $columns end] + $tx2}]
        dict set bars $top [list $first $last [expr {$ytop + 1.0}] [expr {$ytop + 2.6}]]
        if {$lower} {
            foreach x $columns {
                rect m4 [expr {$x + $bx1}] [expr {$y - 2.6}] [expr {$x + $bx2}] $y
            }
            dict set bars $bottom [list [expr {[lindex $columns 0] + $bx1}] [expr {[lindex $columns end] + $bx2}] \
                [expr {$y - 2.6}] [expr {$y - 1.0}]]
        }
        set y [expr {$ytop + 4.0}]
    }
    return [list [expr {$y - 1.4}] $bars]
}

# metal 5 from each bar up to its jog, then metal 4 across to the net's spine
proc climb {bars risers jogs spines} {
    dict for {net bar} $bars {
        lassign $bar xa xb ya yb
        set xr [dict get $risers $net]
        set yj [dict get $jogs $net]
        set sx [dict get $spines $net]
        rect m4 $xa $ya [expr {max($xb, $xr + 0.9)}] $yb
        set yc [expr {($ya + $yb) / 2.0}]
        via via4 [expr {$xr - 0.59}] [expr {$yc - 0.59}] [expr {$xr + 0.59}] [expr {$yc + 0.59}]
        rect m5 [expr {$xr - 0.8}] $yc [expr {$xr + 0.8}] $yj
        via via4 [expr {$xr - 0.59}] [expr {$yj - 0.59}] [expr {$xr + 0.59}] [expr {$yj + 0.59}]
        rect m4 [expr {min($xr, $sx) - 0.3}] [expr {$yj - 0.3}] [expr {max($xr, $sx) + 0.3}] [expr {$yj + 0.3}]
        via via3 [expr {$sx - 0.16}] [expr {$yj - 0.16}] [expr {$sx + 0.16}] [expr {$yj + 0.16}]
    }
}
