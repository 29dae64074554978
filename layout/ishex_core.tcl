# device sizes: total width, length, fingers (as in the schematics)
set size(pair)    {180 3 12}
set size(tail)    {120 2 24}
set size(tailc)   {24 0.5 4}
set size(sink)    {576 8 18}
set size(degen)   {1.41 21.7}
set size(casn)    {96 4 8}
set size(load)    {30 8 6}
set size(casp)    {12 1 2}
set size(fbtail)  {5 2 1}
set size(fbin)    {10 1 1}
set size(fbdiode) {8 8 1}
set size(fbmirr)  {16 8 2}
set size(fbpd)    {20.62 8 4}
set cap(comp)     31.6
set cap(gate)     31.6
set res(width)    0.35
set res(length)   430
set res(segments) 20

set out build/layout
file mkdir $out

# units and drawing
proc q {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1,$x2)}]]um [q [expr {min($y1,$y2)}]]um \
        [q [expr {max($x1,$x2)}]]um [q [expr {max($y1,$y2)}]]um
    paint $layer
}

proc hw {layer y x1 x2 {w 0.6}} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vw {layer x y1 y2 {w 0.6}} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }

proc cut {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    box values [q [expr {$x - $half}]]um [q [expr {$y - $half}]]um \
        [q [expr {$x + $half}]]um [q [expr {$y + $half}]]um
    if {$kind eq "mcon"} {
        paint mcon
    } else {
        sky130::${kind}_draw
    }
}

proc v1 {x y} { cut via1 $x $y }
proc v2 {x y} { cut via2 $x $y }

# device placement and finger geometry
proc mos {name type w l nf x y args} {
    global dev
    set wf [expr {$w / double($nf)}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $wf l $l nf $nf guard 1 viagl 100 viagr 100 {*}$args]
    load ishex_core
    box values 0 0 0 0
    getcell $cell child 0 0 parent [q $x]um [q $y]um
    identify $name
    set pitch [expr {$l + 0.29}]
    set half [expr {round($wf * 100.0) / 200.0}]
    set gpc [expr {[string match p* $type] ? 0.32 : 0.275}]
    set dev($name) [dict create x $x y $y nf $nf pitch $pitch half $half \
        pad [expr {$half + $gpc}] ringx [expr {($nf * $pitch + 1.14) / 2.0}] \
        ringy [expr {$half + $gpc + 0.51}]]
}

proc dv {name key} { global dev; return [dict get $dev($name) $key] }
proc sx {name k} { expr {[dv $name x] + ($k - [dv $name nf] / 2.0) * [dv $name pitch]} }
proc gx {name j} { expr {[dv $name x] + ($j + 0.5 - [dv $name nf] / 2.0) * [dv $name pitch]} }
proc padtop {name} { expr {[dv $name y] + [dv $name pad]} }
proc padbot {name} { expr {[dv $name y] - [dv $name pad]} }
proc ringl {name} { expr {[dv $name x] - [dv $name ringx]} }
proc ringr {name} { expr {[dv $name x] + [dv $name ringx]} }
proc ringb {name} { expr {[dv $name y] - [dv $name ringy]} }

# bar across a device on metal2 with a via on each listed strip
proc sbar {name y strips x1 x2 {w 0.6}} {
    hw m2 $y $x1 $x2 $w
    foreach k $strips { v1 [sx $name $k] $y }
}

# gate bar over the top or bottom poly contacts of the listed fingers
proc gbar {name side gates x1 x2} {
    set y [expr {$side eq "top" ? [padtop $name] : [padbot $name]}]
    hw m2 $y $x1 $x2 0.4
    foreach j $gates { v1 [gx $name $j] $y }
    return $y
}

proc steps {from to {step 1}} {
    set list {}
    for {set i $from} {$i <= $to} {incr i $step} { lappend list $i }
    return $list
}

cellname create ishex_core
load ishex_core
snap internal

# ota devices
lassign $size(sink) w l nf
set sinkrows {MS1A 8.5 MS2A 28.5 MS2B 49.5 MS1B 69.5}
foreach {name y} $sinkrows {
    mos $name nfet_01v8_lvt [expr {$w / 2.0}] $l $nf 80 $y
}

lassign $size(casn) w l nf
mos MC1 nfet_01v8_lvt $w $l $nf 28 92
mos MC2 nfet_01v8_lvt $w $l $nf 132 92

lassign $size(pair) w l nf
set pairnf [expr {2 * $nf + 2}]
mos PAIR pfet_01v8_lvt [expr {$w / double($nf) * $pairnf}] $l $pairnf 80 120

lassign $size(tailc) w l nf
mos MTC pfet_01v8 $w $l $nf 28 120

lassign $size(casp) w l nf
mos MLC1 pfet_01v8 $w $l $nf 14 120
mos MLC2 pfet_01v8 $w $l $nf 146 120

lassign $size(tail) w l nf
mos MT pfet_01v8 $w $l $nf 32 146

lassign $size(load) w l nf
mos ML pfet_01v8 [expr {2 * $w}] $l [expr {2 * $nf}] 116 146

# cmfb devices
lassign $size(fbtail) w l nf
mos MT12 pfet_01v8 [expr {2 * $w}] $l [expr {2 * $nf}] 178 146
mos MT34 pfet_01v8 [expr {2 * $w}] $l [expr {2 * $nf}] 188 146

lassign $size(fbpd) w l nf
mos MPD pfet_01v8 $w $l $nf 214 146

lassign $size(fbin) w l nf
mos MA1 pfet_01v8_lvt $w $l $nf 178 120
mos MB1 pfet_01v8_lvt $w $l $nf 186 120
mos MA2 pfet_01v8_lvt $w $l $nf 194 120
mos MB2 pfet_01v8_lvt $w $l $nf 202 120

lassign $size(fbdiode) w l nf
mos MD1 nfet_01v8_lvt $w $l $nf 180 92
mos MD2 nfet_01v8_lvt $w $l $nf 212 92

lassign $size(fbmirr) w l nf
mos MM nfet_01v8_lvt $w $l $nf 196 92

# degeneration resistors, snakes turned over so that both ends face the input pairs
proc snake {name x y} {
    global res
    set segment [expr {$res(length) / double($res(segments))}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w $res(width) l $segment nx $res(segments) snake 1 guard 1 viagl 100 viagr 100]
    load ishex_core
    box values 0 0 0 0
    getcell $cell v child 0 0 parent [q $x]um [q $y]um
    identify $name
}
snake RA 234 110
snake RB 256 110

# capacitors
proc mim {name size x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    load ishex_core
    box values 0 0 0 0
    getcell $cell child 0 0 parent [q $x]um [q $y]um
    identify $name
}
mim CCP $cap(comp) 184 56
mim CCN $cap(comp) 222 56
mim CGP $cap(gate) 184 18
mim CGN $cap(gate) 222 18

# input pair in units of two fingers around one drain, ABBA repeated, with a dummy finger at each end
set units [lindex $size(pair) 2]
set order {}
for {set u 0} {$u < $units} {incr u} {
    lappend order [lindex {A B B A} [expr {$u % 4}]]
}
set drainA {}; set drainB {}; set gateA {}; set gateB {}
for {set u 0} {$u < $units} {incr u} {
    set k [expr {2 * $u + 2}]
    if {[lindex $order $u] eq "A"} {
        lappend drainA $k; lappend gateA [expr {$k - 1}] $k
    } else {
        lappend drainB $k; lappend gateB [expr {$k - 1}] $k
    }
}
set last $pairnf
set tailstrips [concat 0 [steps 1 [expr {$last - 1}] 2] $last]
set px1 [expr {[sx PAIR 0] - 0.3}]
set px2 [expr {[sx PAIR $last] + 0.3}]
sbar PAIR 116 $drainA $px1 $px2
sbar PAIR 124 $drainB $px1 $px2
sbar PAIR 120 $tailstrips 26.9 127.6
v1 [ringr PAIR] 120
set yxp [gbar PAIR top $gateA $px1 160.2]
set yxn [gbar PAIR bot $gateB $px1 163.2]

# dummy gates to the tail strips beside them
foreach {j k} [list 0 0 [expr {$pairnf - 1}] $last] {
    set xs [sx PAIR $k]
    set xg [gx PAIR $j]
    rect m1 [expr {$xs - 0.115}] [expr {120 + 7.3}] $xg [padtop PAIR]
}

# tail source MT and its cascode MTC
lassign $size(tail) w l nf
sbar MT 147.6 [steps 0 $nf 2] 3.5 232.0 0.8
sbar MT 144.4 [steps 1 [expr {$nf - 1}] 2] [expr {[sx MT 0] - 0.2}] [expr {[sx MT $nf] + 0.2}]
v1 [ringl MT] 147.6
v1 [ringr MT] 147.6
gbar MT top [steps 0 [expr {$nf - 1}]] [expr {[gx MT 0] - 0.5}] [expr {[gx MT [expr {$nf - 1}]] + 0.5}]
vw m2 32 [padtop MT] 152.3 0.4

lassign $size(tailc) w l nf
sbar MTC 118 [steps 0 $nf 2] 25.5 30.8
v1 [ringl MTC] 118
foreach k [steps 1 [expr {$nf - 1}] 2] { v1 [sx MTC $k] 120 }
vw m3 30.5 118 144.4 0.4
v2 30.5 118
v2 30.5 144.4

# cascode gates (vbpc) of MTC and MLC1, then MLC2 through the upper channel
set ygc [padtop MTC]
hw m2 $ygc [expr {[gx MLC1 0] - 0.5}] [expr {[gx MTC [expr {$nf - 1}]] + 0.3}] 0.4
foreach j [steps 0 [expr {$nf - 1}]] { v1 [gx MTC $j] $ygc }
foreach j {0 1} { v1 [gx MLC1 $j] $ygc }
vw m3 22 $ygc 131 0.4
v2 22 $ygc
v2 22 131
hw m2 131 22 146.3
vw m3 146 $ygc 131 0.4
v2 146 131
gbar MLC2 top {0 1} [expr {[gx MLC2 0] - 0.5}] [expr {[gx MLC2 1] + 0.5}]
v2 146 $ygc

# the sinks take four rows of 16 um fingers, because a 32 um finger puts its middle more than
# 15 um from the substrate taps (LU.2). MS1 takes the outer rows and MS2 the inner ones, so that
# each row has its own source bar for its degeneration resistor.
lassign $size(sink) w l nf
set odd [steps 1 [expr {$nf - 1}] 2]
set sx1 [expr {[sx MS1A 0] - 0.3}]
set sx2 [expr {[sx MS1A $nf] + 0.3}]
foreach {name y} $sinkrows {
    if {[string match MS1* $name]} {
        sbar $name [expr {$y - 4}] $odd $sx1 $sx2 1.0
    } else {
        sbar $name $y $odd $sx1 $sx2 1.0
    }
    sbar $name [expr {$y + 4}] [steps 0 $nf 2] $sx1 $sx2 1.0
    hw m2 [expr {$y - 6}] 1.8 [expr {[ringl $name] + 0.3}]
    v1 [ringl $name] [expr {$y - 6}]
}

# source bars to the resistors: s1 on metal3 at x = 8, s2 at x = 6
vw m3 8 12.6 73.5 0.6
foreach y {12.5 73.5} { v2 8 $y }
vw m3 6 32.5 53.5 0.6
foreach y {32.5 53.5} { v2 6 $y }

# degeneration resistors left of the spine, the lower end of RS1 and of RS2 on the source bars
lassign $size(degen) rw rl
foreach {name y} {RS1 24 RS2 58} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
        w $rw l $rl nx 1 guard 1 viagl 100 viagr 100]
    load ishex_core
    box values 0 0 0 0
    getcell $cell child 0 0 parent -3um [q $y]um
    identify $name
    set ends($name) [list [expr {$y - $rl / 2.0 - 0.7}] [expr {$y + $rl / 2.0 + 0.7}]]
}
foreach {name xs} {RS1 8 RS2 6} {
    lassign $ends($name) low high
    v1 -3 [expr {$low - 0.45}]
    vw m2 -3 [expr {$low - 0.75}] [expr {$low + 0.75}] 0.6
    v2 -3 [expr {$low + 0.45}]
    hw m3 [expr {$low + 0.45}] -3.3 [expr {$xs + 0.3}] 0.6
    v1 -3 $high
    v1 -1.73 $high
    hw m2 $high -3.3 2.5 0.6
}
# the capacitor bottoms to the rail
hw m2 53.5 156.5 236.0 1.0
vw m3 158 53.5 79 0.6
v2 158 53.5
v2 158 79

# sink gates (vbn) on a plate over the facing contact rows of each row pair, the two plates joined on metal3
set gx1 [expr {[gx MS1A 0] - 0.5}]
set gx2 [expr {[gx MS1A [expr {$nf - 1}]] + 0.5}]
set plates {}
foreach {lower upper} {MS1A MS2A MS2B MS1B} {
    rect m2 $gx1 [expr {[padtop $lower] - 0.2}] $gx2 [expr {[padbot $upper] + 0.2}]
    foreach j [steps 0 [expr {$nf - 1}]] {
        v1 [gx $lower $j] [padtop $lower]
        v1 [gx $upper $j] [padbot $upper]
    }
    lappend plates [expr {([padtop $lower] + [padbot $upper]) / 2.0}]
}
vw m3 60 {*}$plates 0.6
foreach y $plates { v2 60 $y }

# vss spine and rail
vw m2 2.5 -0.5 79.6 1.5
hw m2 79 1.8 262 1.2

# fp and fn down from the pair through the cascodes to the sinks
vw m3 40 4.5 116 0.6
foreach y {4.5 65.5 89 116} { v2 40 $y }
vw m3 120 8.5 124 0.6
foreach y {28.5 49.5 89 124} { v2 120 $y }

# nmos cascodes
lassign $size(casn) w l nf
foreach name {MC1 MC2} {
    set x1 [expr {[sx $name 0] - 0.3}]
    set x2 [expr {[sx $name $nf] + 0.3}]
    sbar $name 89 [steps 0 $nf 2] $x1 $x2
    sbar $name 95 [steps 1 [expr {$nf - 1}] 2] $x1 $x2
    vw m1 [ringl $name] 78.7 [expr {[ringb $name] + 0.5}] 0.4
    v1 [ringl $name] 79
}
hw m2 [padtop MC1] [expr {[gx MC1 0] - 0.5}] [expr {[gx MC2 [expr {$nf - 1}]] + 0.5}] 0.4
foreach name {MC1 MC2} {
    foreach j [steps 0 [expr {$nf - 1}]] { v1 [gx $name $j] [padtop $name] }
}

# pmos cascodes with their wells on lp and ln
foreach {name xo xn} {MLC1 13 11 MLC2 146.6 149.5} {
    set lo [expr {min($xn, [ringl $name]) - 0.3}]
    set hi [expr {max($xn, [ringr $name]) + 0.3}]
    sbar $name 118.5 {0 2} $lo $hi
    sbar $name 121.5 {1} [expr {min($xo, [sx $name 0]) - 0.3}] [expr {max($xo, [sx $name 2]) + 0.3}]
    v1 [expr {$name eq "MLC1" ? [ringl $name] : [ringr $name]}] 118.5
    vw m3 $xo 95 121.5 0.6
    v2 $xo 95
    v2 $xo 121.5
    vw m3 $xn 118.5 [expr {$name eq "MLC1" ? 133 : 135}] 0.6
    v2 $xn 118.5
}

# loads ML1 and ML2 interdigitated, drains alternating
lassign $size(load) w l nf
set lnf [expr {2 * $nf}]
set lpstrips {}; set lnstrips {}
foreach k [steps 1 [expr {$lnf - 1}] 2] {
    if {(($k - 1) / 2) % 2 == 0} { lappend lpstrips $k } else { lappend lnstrips $k }
}
set mx1 [expr {[sx ML 0] - 0.3}]
set mx2 [expr {[sx ML $lnf] + 0.3}]
foreach k [steps 0 $lnf 2] { v1 [sx ML $k] 147.6 }
v1 [ringl ML] 147.6
v1 [ringr ML] 147.6
sbar ML 146 $lpstrips $mx1 $mx2
sbar ML 144.4 $lnstrips $mx1 [expr {$mx2 + 0.2}]
gbar ML top [steps 0 [expr {$lnf - 1}]] [expr {[gx ML 0] - 0.5}] [expr {[gx ML [expr {$lnf - 1}]] + 0.5}]

vw m3 74 133 146 0.6
v2 74 146
v2 74 133
hw m2 133 10.7 74.3
v2 11 133
vw m3 158.5 135 144.4 0.6
v2 158.5 144.4
v2 158.5 135
hw m2 135 149.2 158.8
v2 149.5 135

# load gates (cmc) and tail gates (vbp) over the top channel
vw m3 116 [padtop ML] 154 0.6
v2 116 [padtop ML]
v2 116 154
hw m2 152 31.8 188.2
hw m2 154 115.7 198.3

# output cascode drains: op and on to the cmfb and the compensation capacitors
vw m3 44 95 102 0.6
v2 44 95
v2 44 102
hw m2 102 43.7 184.3
v2 146.6 104
hw m2 104 146.3 222.3

# tail to the gate capacitors on metal4
v2 126.9 120
rect m3 126.6 119.6 127.9 120.4
cut via3 127.5 120
hw m4 120 127.2 203.5 1.0
vw m4 203 37 120 1.0
hw m4 37 185.5 224.5 1.0
vw m4 186 30 37.5 1.0
vw m4 224 30 37.5 1.0

# op and on to the compensation capacitor tops
cut via2 184 102
rect m3 183.7 100.6 184.3 102.3
cut via3 184 101
vw m4 184 60 101.3 1.0
cut via2 222 104
rect m3 221.7 102.6 222.3 104.3
cut via3 222 103
vw m4 222 60 103.3 1.0

# via2 may not sit under the mim layer, so each capacitor bottom gets a metal3 tab
proc tab {x y} {
    rect m3 [expr {$x - 0.45}] [expr {$y - 0.4}] [expr {$x + 1.4}] [expr {$y + 0.4}]
    v2 $x $y
}
tab [expr {184 - $cap(comp) / 2.0 - 1.6}] 53.5
tab [expr {222 - $cap(comp) / 2.0 - 1.6}] 53.5

# xp and xn to the gate capacitor bottoms
vw m3 160 18 $yxp 0.6
v2 160 $yxp
v2 160 18
set tabp [expr {184 - $cap(gate) / 2.0 - 1.6}]
hw m2 18 159.7 [expr {$tabp + 0.3}]
tab $tabp 18
vw m3 163 10 $yxn 0.6
v2 163 $yxn
v2 163 10
set tabn [expr {222 - $cap(gate) / 2.0 - 1.6}]
hw m2 10 162.7 [expr {$tabn + 0.3}]
tab $tabn 10

# cmfb current sources MT1 to MT4 (two cells of two fingers)
foreach name {MT12 MT34} {
    v1 [sx $name 1] 147.6
    v1 [ringl $name] 147.6
    v1 [ringr $name] 147.6
    gbar $name top {0 1} [expr {[gx $name 0] - 0.5}] [expr {[gx $name 1] + 0.5}]
    vw m2 [dv $name x] [padtop $name] 152.3 0.4
}
sbar MT12 146 {0} 175.4 176.6
sbar MT12 144.4 {2} 180.0 181.3
sbar MT34 146 {0} 183.9 186.0
sbar MT34 144.4 {2} 190.0 191.6

# cmfb input devices, each in its own well on its source
foreach {name riser} {MA1 176.3 MB1 184.2 MA2 193 MB2 200.5} {
    sbar $name 123 {0} [expr {$riser - 0.3}] [expr {[ringr $name] + 0.3}]
    v1 [ringr $name] 123
}
vw m3 176.3 123 146 0.6
v2 176.3 123
v2 176.3 146
v2 176.3 128.5
hw m2 128.5 176.0 226.4
vw m3 181 133.5 144.4 0.6
v2 181 144.4
v2 181 133.5
hw m2 133.5 180.7 242.2
vw m3 193 123 133.5 0.6
v2 193 123
v2 193 133.5
vw m3 184.2 123 146 0.6
v2 184.2 123
v2 184.2 146
v2 184.2 136
hw m2 136 183.9 248.4
vw m3 191.3 138.5 144.4 0.6
v2 191.3 144.4
v2 191.3 138.5
hw m2 138.5 191.0 264.2
vw m3 200.5 123 138.5 0.6
v2 200.5 123
v2 200.5 138.5

# input gates on the sense ports and vcm; the channel joins sp to op and sn to on
gbar MA1 bot {0} 171.7 [expr {[gx MA1 0] + 0.5}]
vw m3 172 102 [padbot MA1] 0.6
v2 172 [padbot MA1]
gbar MB1 bot {0} [expr {[gx MB1 0] - 0.5}] [expr {[gx MB1 0] + 0.5}]
vw m2 186 112.5 [padbot MB1] 0.4
hw m2 112.5 173.7 186.2
vw m3 174 104 112.5 0.6
v2 174 112.5
gbar MA2 top {0} [expr {[gx MA2 0] - 0.5}] [expr {[gx MB2 0] + 0.5}]
v1 [gx MB2 0] [padtop MB2]

# drains d1 and d2
sbar MA1 117 {1} [expr {[sx MA1 1] - 0.3}] [expr {[sx MB1 1] + 0.3}]
v1 [sx MB1 1] 117
sbar MA2 117 {1} [expr {[sx MA2 1] - 0.3}] 210.3
v1 [sx MB2 1] 117

# cmfb nmos row: MD1, MM, MD2
set fy1 89.5
set fy2 93.5
hw m2 $fy1 174.9 217.1
foreach name {MD1 MM MD2} {
    v1 [ringl $name] $fy1
    v1 [ringr $name] $fy1
    v1 [sx $name 0] $fy1
}
v1 [sx MM 2] $fy1
vw m3 206 79 $fy1 0.6
v2 206 79
v2 206 $fy1

sbar MD1 $fy2 {1} 182.7 [expr {[sx MD1 1] + 0.3}]
hw m2 [padtop MD1] [expr {[gx MD1 0] - 3.5}] [expr {[gx MM 1] + 3.5}] 0.4
foreach {name j} {MD1 0 MM 0 MM 1} { v1 [gx $name $j] [padtop $name] }
vw m3 183 $fy2 117 0.6
foreach y [list $fy2 [padtop MD1] 117] { v2 183 $y }

sbar MD2 $fy2 {1} 209.7 [expr {[sx MD2 1] + 0.3}]
hw m2 [padtop MD2] [expr {[gx MD2 0] - 3.5}] [expr {[gx MD2 0] + 3.5}] 0.4
v1 [gx MD2 0] [padtop MD2]
vw m3 210 $fy2 117 0.6
foreach y [list $fy2 [padtop MD2] 117] { v2 210 $y }

# cmc from the MM drain to the MPD and up to the load gates
sbar MM $fy2 {1} [expr {[sx MM 0] + 0.5}] [expr {[sx MM 2] - 0.5}]
lassign $size(fbpd) w l nf
foreach k [steps 0 $nf 2] { v1 [sx MPD $k] 147.6 }
v1 [ringl MPD] 147.6
v1 [ringr MPD] 147.6
sbar MPD 146 [steps 1 [expr {$nf - 1}] 2] 197.7 [expr {[sx MPD $nf] + 0.3}]
gbar MPD top [steps 0 [expr {$nf - 1}]] 197.7 [expr {[gx MPD [expr {$nf - 1}]] + 0.5}]
vw m3 198 $fy2 154 0.6
foreach y [list $fy2 146 [padtop MPD] 154] { v2 198 $y }

# resistor ends and guard rings
proc resend {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.8}] [expr {$x + 0.085}] [expr {$y + 0.8}]
    rect m1 [expr {$x - 0.175}] [expr {$y - 0.95}] [expr {$x + 0.175}] [expr {$y + 0.95}]
    v1 $x $y
}
set rend [expr {110 + $res(length) / double($res(segments)) / 2.0 - 1.08}]
foreach {x top} {226.08 128.5 241.92 133.5 248.08 136 263.92 138.5} {
    resend $x $rend
    vw m2 $x [expr {min($rend, $top)}] [expr {max($rend, $top)}] 0.6
}

foreach x {225.375 247.375} {
    vw m1 $x 78.7 88.5 0.4
    v1 $x 79
}

# ports
proc pin {name layer x y} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    label $name c $layer
}
pin vdd m2 10 147.6
pin vss m2 100 79
pin xp m3 160 100
pin xn m3 163 100
pin op m2 100 102
pin on m2 160 104
pin sp m3 172 106
pin sn m3 174 108
pin vcm m2 198.5 [padtop MA2]
pin vbp m2 100 152
pin vbpc m2 60 131
pin vbn m2 100 [lindex $plates 0]
pin vbnc m2 80 [padtop MC1]

select top cell
expand
gds write $out/ishex_core.gds
quit -noprompt
