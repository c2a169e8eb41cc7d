source [file join [file dirname [info script]] draw.tcl]
set top input_pad
cellname create $top
load $top
box 0 0 0 0

# supply rails
rect m1 0 0 75 2
rect m1 0 16 75 18

# nmos clamp, gate, source and body on vss
set nx 22
set ny 8
set mn [device M1 sky130_fd_pr__nfet_01v8 $nx $ny w 1 l 1 nf 1 viagb 100]
lassign [dict get $mn ring] rx ry
lassign [dict get $mn strips] source ndrain
lassign [lindex [dict get $mn gates] end] gx1 gx2 gy
set ring [expr {$ny - $ry}]
rect m1 [expr {$nx - 0.5}] 1 [expr {$nx + 0.5}] $ring
rect m1 [expr {$source - 0.115}] $ring $gx2 [expr {$gy + 0.115}]
rect m1 [expr {$source - 0.115}] $ring [expr {$source + 0.115}] [dict get $mn high]
rect m1 [expr {$ndrain - 0.185}] [expr {$ny - 0.3}] [expr {$ndrain + 0.185}] [expr {$ny + 0.3}]
via via1 [expr {$ndrain - 0.13}] [expr {$ny - 0.13}] [expr {$ndrain + 0.13}] [expr {$ny + 0.13}]

# pmos clamp, two fingers on a shared drain, gates, sources and well on vdd
set px 50
set py 9.5
set mp [device M2 sky130_fd_pr__pfet_01v8 $px $py w 5 l 0.2 nf 2 viagb 100 viagt 100]
lassign [dict get $mp ring] rx ry
lassign [dict get $mp strips] left pdrain right
foreach gate [dict get $mp gates] {
    lassign $gate gx1 gx2 gy side
    set ring [expr {$py + $side * $ry}]
    if {$side > 0} {
        rect m1 $gx1 [expr {$gy - 0.115}] [expr {$right + 0.115}] $ring
        rect m1 [expr {$right - 0.115}] [dict get $mp high] [expr {$right + 0.115}] $ring
    } else {
        rect m1 [expr {$left - 0.115}] $ring $gx2 [expr {$gy + 0.115}]
        rect m1 [expr {$left - 0.115}] $ring [expr {$left + 0.115}] [dict get $mp low]
    }
}
rect m1 [expr {$px - 0.5}] [expr {$py + $ry}] [expr {$px + 0.5}] 17
rect m1 [expr {$pdrain - 0.185}] [expr {$py - 0.5}] [expr {$pdrain + 0.185}] [expr {$py + 0.5}]
via via1 [expr {$pdrain - 0.13}] [expr {$py - 0.3}] [expr {$pdrain + 0.13}] [expr {$py + 0.3}]

# pad net up to the bond pad
rect m2 [expr {$ndrain - 0.3}] [expr {$ny - 0.4}] [expr {$ndrain + 0.3}] 21
rect m2 [expr {$pdrain - 0.3}] [expr {$py - 0.5}] [expr {$pdrain + 0.3}] 21
rect m2 [expr {$ndrain - 0.3}] 19 [expr {$pdrain + 0.3}] 21
via via2 35 19.3 36.4 20.7
rect m3 34.5 19 38.4 21
via via3 37 19.3 38 20.7
rect m4 36.6 18.8 40.8 21.2
via via4 39 19.1 40.2 20.9

# bond pad, 60 um of top metal with its passivation opening
rect m5 7.5 18.5 67.5 78.5
# the kit's tech file locks glass, so it is unlocked before painting
tech unlock glass
rect glass 9.5 20.5 65.5 76.5

# ports
pin pad m5 30 40 45 55
pin vdd m1 0 16 75 18
pin vss m1 0 0 75 2

gds write [file join $env(LAYOUT_OUT) $top.gds]
quit -noprompt
