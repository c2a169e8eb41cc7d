source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]
set top csa
cellname create $top
load $top
box 0 0 0 0

# name, model, finger width, length, fingers, drain gate source body
# input pair and cascodes
mos M1 pfet_01v8 10 0.3 48 {x1 in vdd vdd}
mos MR1 pfet_01v8 10 0.3 1 {xr vir vdd vdd}
mos D1 pfet_01v8 10 0.3 1 {vdd vdd vdd vdd}
mos D2 pfet_01v8 10 0.3 1 {xr xr xr vdd}
mos M2 pfet_01v8 10 0.3 24 {out vcpf x1 vdd} flip 1
mos MR3 pfet_01v8 5 0.3 1 {vir vcpf xr vdd} flip 1
mos M3 nfet_01v8 10 0.5 30 {out vcnf x2 vss} flip 1
mos M4A nfet_01v8 10 3 15 {x2 vbnf xd vss}
mos M4B nfet_01v8 10 3 15 {x2 vbnf xd vss}
res R2 res_high_po_5p73 0.8 {xd vss vss}

# feedback stack (Mfa Mfb Mfc) and its clamp copy (MC2 MC2b MC2c)
# with stack 1 the fingers are drawn in series under one gate, and inner names their middle strips
mos Mf nfet_01v8_lvt 0.42 8 3 {in vgf out vss} stack 1 inner {fm fn}
mos MC2 nfet_01v8_lvt 0.42 8 3 {vcl vcl out vss} stack 1 swap 1 inner {cm cn}
mos MC3 nfet_01v8_lvt 0.42 8 1 {vdd vcl vgf vss}
mos MC1 pfet_01v8 0.42 20 1 {vcl ib vdd vdd}
mim C1 4.72 4.72 {in out}
mim C2 3 3 {in cal}

# bias mirrors
mos MB0 pfet_01v8 5 1 2 {ib ib vdd vdd}
mos MB1 pfet_01v8 5 1 2 {vbn ib vdd vdd}
mos MB2 pfet_01v8 5 1 2 {vcn ib vdd vdd}
mos MB3 pfet_01v8 5 1 2 {vbm ib vdd vdd}
mos MN0 nfet_01v8 5 2 1 {vbn vbn x0 vss}
res R3 res_high_po_0p35 6.5 {vss x0 vss}
mos MPR nfet_01v8_lvt 0.42 4 1 {vbn gpn vbnf vss}
mos MRN nfet_01v8_lvt 0.42 4 1 {gpn gpn vbn vss}
mos MQ1 pfet_01v8 0.42 10 1 {vbq ib vdd vdd}
mos MQ2 nfet_01v8 5 1 2 {vbq vbq vss vss}
mos MQ3 nfet_01v8 0.42 19 1 {vpq vbq vss vss}
mos MQ4 pfet_01v8 0.42 2 1 {vpq vpq vdd vdd}
mos MQ5 pfet_01v8 0.42 2 1 {gpn vpq vdd vdd}
mos MBY nfet_01v8 1 0.15 1 {vbn rst vbnf vss}
mos MN4 nfet_01v8 10 2 1 {vbm vbm vss vss}
mos MN1 nfet_01v8 1.8 6 1 {vcn vcn vss vss}
mos MP1 pfet_01v8 8 4 1 {vcp vcp vdd vdd}
mos MN2 nfet_01v8 10 2 1 {vcp vbm vss vss}
res R1 res_high_po_0p35 20 {vsr vir vss}
mos MN3 nfet_01v8 8.33 2 1 {vsr vbm vss vss}
mos MPR2 nfet_01v8 0.42 10 1 {vcn vdd vcnf vss}
mos MBY2 nfet_01v8 1 0.15 1 {vcn rst vcnf vss}
mos MPR3 nfet_01v8_lvt 0.42 4 1 {vcp gqc vcpf vss}
mos MRC nfet_01v8_lvt 0.42 4 1 {gqc gqc vcp vss}
mos MQ7 pfet_01v8 0.42 2 1 {gqc vpq vdd vdd}
mos MBY3 nfet_01v8 1 0.15 1 {vcp rst vcpf vss}

# replica level filter
mos MPV nfet_01v8_lvt 0.42 4 1 {vir gqv vinr vss}
mos MRV nfet_01v8_lvt 0.42 4 1 {gqv gqv vir vss}
mos MQ6 pfet_01v8 0.42 8 1 {gqv vpq vdd vdd}
mos MBY4 nfet_01v8 1 0.15 1 {vir rst vinr vss}

# gate servo
mos MS1 pfet_01v8_lvt 2 2 1 {sa out st vdd}
mos MS2 pfet_01v8_lvt 2 2 1 {sb vsr st vdd}
mos MS3 pfet_01v8 0.42 10 1 {st ib vdd vdd}
mos MS4 nfet_01v8 4 2 1 {sa sa vss vss}
mos MS5 nfet_01v8 4 2 1 {sb sb vss vss}
mos MS6 nfet_01v8 0.42 4 1 {vgf sb vss vss}
mos MS7 nfet_01v8 0.42 4 1 {sc sa vss vss}
mos MS8 pfet_01v8 0.42 4 1 {sc sc vdd vdd}
mos MS9 pfet_01v8 0.42 4 1 {vgf sc vdd vdd}

# wide tracks for the supplies and the main branch; the input track keeps to the middle of its channel
set wide {vdd vss x1 x2 xd out}
set right 74.7
set rank(in) 0
set rank(vir) 1
set rank(vdd) 8
set rank(vss) 8
set rank(out) 9

# rows, bottom first
row MQ3 MQ6 MQ7 MRC
row MPR2 MPR MRN MS6 MS7 MPR3
row MN0 MQ2 MN1 MBY MBY2 MBY3 MBY4 MPV MRV
row MS8 MS9 MQ1 MS3
row MB0 MB1 MB2 MB3 MP1 MS1 MS2 MQ4 MQ5
row R2 R1 R3 MN4 MN2 MN3
row M4B
row M4A
row M3 MS4 MS5
row M2 MR3
row {group D1 M1 MR1 D2} C1 C2
row {group Mf MC2}
row MC3 MC1

# filter and servo capacitors under the rows: name, top plate, bottom plate,
# W and L of the schematic, and whether the bottom plate needs a bar of its own
lassign [bank 0.7 {
    {C4 vbnf vss 100 100 1}
    {C5 vcnf vss 50 50 0}
    {C3 vgf vss 50 50 0}
    {C7 vinr vss 40 40 0}
    {C6 vdd vcpf 50 50 1}
}] ceiling bars

# metal 5 risers from the bars and their jogs to the spines
set risers {}
set jogs {}
set x 52.5
set y [expr {$ceiling + 2}]
foreach net {vss vbnf vcnf vgf vinr vcpf vdd} {
    dict set risers $net $x
    dict set jogs $net $y
    set x [expr {$x + 3.5}]
    set y [expr {$y + 2.5}]
}

lassign [build 0.4 52.5 $y 53.5 $jogs {vss vdd}] spines height
climb $bars $risers $jogs $spines

# ports
foreach net {in out cal vgf vinr rst ib vdd vss} {
    pin $net {*}[lindex [dict get $labels $net] 0]
}
gds write [file join $env(LAYOUT_OUT) $top.gds]
quit -noprompt
