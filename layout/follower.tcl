# follower: folded unity-gain follower

# sizes: finger width w and length l in um, fingers per unit nf, units
#   pair    XM1 and XM2, per side, nf even so that neighbouring units share a source
#   tail    XM5*, XM10, XM11 and XM13 are one more unit each in the same row
#   source  XM3* and XM4*, per side and even, XM12 is one more unit in the row
#   pcref   XM15
#   comp    XC1, w and l only, no cap when left out
if {![info exists cell]} {
    set cell follower
    array set size {
        pair    {   5  0.35  2   6 }
        tail    {   6  0.5   4   9 }
        source  {   4  0.5   4   6 }
        casc    {   5  0.2   6   1 }
        pcref   {   5  0.2   4   1 }
        diode   { 0.9  0.2   1   1 }
        mirror  { 1.8  0.3   1   1 }
        comp    { 13.5  13.5 }
    }
    set out_width 0.4

    # dummy fingers at the pair's ends, off: their diffusion is the tail, so LVS keeps them as devices
    set pair_dummies 0

    # fold source units in same-side pairs, forced when nf is odd
    set paired_sources 0
}

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# metal around a via, 0.05 um longer along x (h) or y (v)
proc cover {x y size dir layer} {
    set long [expr {$size / 2.0 + 0.05}]
    set half [expr {$size / 2.0}]
    if {$dir eq "h"} {
        rect $layer [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    } else {
        rect $layer [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    }
}

proc via1 {x y {m1 h} {m2 h}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    cover $x $y 0.26 $m1 m1
    cover $x $y 0.26 $m2 m2
}

proc via2 {x y {m2 h}} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    cover $x $y 0.28 $m2 m2
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    cover $x $y 0.32 h m3
}

# device placement and geometry
proc ringwidth {l nf} {
    return [expr {$nf * ($l + 0.29) + 1.14}]
}

# x y is the lower-left corner of the guard ring centerline
proc device {name type w l nets x y args} {
    global dev
    set nf [expr {[llength $nets] - 1}]
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf \
        guard 1 topc 1 botc 1 {*}$args
    lassign [lmap v [instance list abutment $name] {expr {$v * 0.005}}] x1 y1 x2 y2
    set poly [expr {[string match p* $type] ? 0.32 : 0.275}]
    # below 0.26 um the generator alternates gate contacts, bottom row first
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set dev($name) [dict create nets $nets w $w nf $nf pitch [expr {$l + 0.29}] alternate $alternate \
        x1 $x1 y1 $y1 x2 $x2 y2 $y2 cx [expr {($x1 + $x2) / 2}] cy [expr {($y1 + $y2) / 2}] \
        pad [expr {$w / 2.0 + $poly}] lanes {}]
}

proc get {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc stripe {name j} {
    return [expr {[get $name cx] + ($j - [get $name nf] / 2.0) * [get $name pitch]}]
}

proc finger {name k} {
    if {$k eq "end"} {set k [expr {[get $name nf] - 1}]}
    return [expr {[get $name cx] + ($k + 0.5 - [get $name nf] / 2.0) * [get $name pitch]}]
}

proc padrow {name side} {
    return [expr {[get $name cy] + ($side eq "top" ? 1 : -1) * [get $name pad]}]
}

proc stripes {name net} {
    set xs {}
    set j 0
    foreach n [get $name nets] {
        if {$n eq $net} {lappend xs [stripe $name $j]}
        incr j
    }
    return $xs
}

# diffusion nets of units in a row, neighbours share their end diffusion
proc chain {source nf drains} {
    set nets {}
    foreach drain $drains {
        set unit {}
        for {set j 0} {$j <= $nf} {incr j} {
            lappend unit [expr {$j % 2 ? $drain : $source}]
        }
        if {$nets eq {}} {
            if {[lindex $unit end] ne $source} {set unit [lreverse $unit]}
            set nets $unit
        } elseif {[lindex $unit 0] eq [lindex $nets end]} {
            lappend nets {*}[lrange $unit 1 end]
        } elseif {[lindex $unit end] eq [lindex $nets end]} {
            lappend nets {*}[lrange [lreverse $unit] 1 end]
        } else {
            error "unit $drain shares no diffusion with its neighbour"
        }
    }
    return $nets
}

proc abba {a b n} {
    set order {}
    for {set i 0} {$i < 2 * $n} {incr i} {
        lappend order [expr {(($i + 1) / 2) % 2 ? $b : $a}]
    }
    return $order
}

# m2 lanes across the stripes, one net each, spread over the finger width
proc lanes {name nets} {
    global dev
    dict set dev($name) lanes $nets
}

proc lane {name net} {
    set nets [get $name lanes]
    set step [expr {([get $name w] - 0.76) / ([llength $nets] - 1)}]
    set k [lsearch -exact $nets $net]
    return [expr {[get $name cy] - ([get $name w] - 0.76) / 2 + $k * $step}]
}

proc track {name net args} {
    set y [lane $name $net]
    set xs $args
    foreach x [stripes $name $net] {
        via1 $x $y v h
        lappend xs $x
    }
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
    return $y
}

# gate strap on one pad row, in m1 too when every finger shares the net
proc gates {name side net fingers args} {
    set y [padrow $name $side]
    set xs $args
    if {[get $name alternate]} {
        set odd [expr {$side eq "top"}]
        set fingers [lmap k $fingers {expr {$k % 2 == $odd ? $k : [continue]}}]
    }
    foreach k $fingers {
        via1 [finger $name $k] $y h h
        lappend xs [finger $name $k]
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {[llength $fingers] == [get $name nf] && ![get $name alternate]} {
        rect m1 [expr {[finger $name 0] - 0.18}] [expr {$y - 0.13}] \
            [expr {[finger $name end] + 0.18}] [expr {$y + 0.13}]
    }
    rect m2 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    return $y
}

# m1 over unused gate contacts, which alone are below the m1 minimum area
proc padfill {name side fingers} {
    set y [padrow $name $side]
    foreach k $fingers {
        set x [finger $name $k]
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
}

proc allfingers {name} {
    set ks {}
    for {set k 0} {$k < [get $name nf]} {incr k} {lappend ks $k}
    return $ks
}

proc riser {x width args} {
    foreach y $args {via2 $x $y}
    rect m3 [expr {$x - $width / 2}] [expr {[tcl::mathfunc::min {*}$args] - 0.2}] \
        [expr {$x + $width / 2}] [expr {[tcl::mathfunc::max {*}$args] + 0.2}]
}

proc stub {x y1 y2} {
    rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

source layout/access.tcl

cellname rename (UNNAMED) $cell
snap internal

# rows are centered on the bias row, which is placed so that the leftmost
# ring clears the cell's left edge
foreach {key extra} {tail 3 pair 0 source 0 casc 0 pcref 0 diode 0} {
    lassign $size($key) w l nf units
    set width($key) [ringwidth $l [expr {$nf * ($units + $extra)}]]
}
lassign $size(pair) w l nf units
set width(pair) [ringwidth $l [expr {2 * $nf * $units + 2 * $pair_dummies}]]
lassign $size(source) w l nf units
set width(source) [ringwidth $l [expr {$nf * (2 * $units + 1)}]]
set width(p2) [expr {2 * $width(casc) + $width(pcref) + $width(diode)}]
set left 0
set center [expr {$left + 0.5 + max($width(tail), $width(pair), $width(source), \
    2 * $width(p2) - $width(pair)) / 2}]

# bias and tail row
lassign $size(tail) w l nf units
set half [expr {$units / 2}]
set drains [concat [lrepeat $half tail] pbias ib pcasc [lrepeat [expr {$units - $half}] tail]]
device N1 nfet_01v8 $w $l [chain vss $nf $drains] [expr {$center - $width(tail) / 2}] 1.0 viagb 100

# pair
lassign $size(pair) w l nf units
set order [abba fold_inp fold_inn $units]
set nets [chain tail $nf $order]
if {$pair_dummies} {set nets [concat tail $nets tail]}
set x [expr {[get N1 cx] - [ringwidth $l [expr {[llength $nets] - 1}]] / 2}]
device N2 nfet_01v8_lvt $w $l $nets $x [get N1 y2] gbc 0

lassign $size(mirror) w l nf
device N3 nfet_01v8 $w $l [chain vss $nf {mirror out}] [get N2 x2] [get N1 y2] \
    gbc 0 glc 0 viagb 100

# cascodes and pcasc diode, right edge on the pair's
set y [expr {[get N2 y2] + 1.2}]
lassign $size(casc) w l nf
set x [expr {[get N2 x2] - [ringwidth $l $nf]}]
device XM7 pfet_01v8 $w $l [chain fold_inn $nf out] $x $y glc 0
set x [expr {$x - [ringwidth $l $nf]}]
device XM6 pfet_01v8 $w $l [chain fold_inp $nf mirror] $x $y glc 0
lassign $size(pcref) w l nf
set x [expr {$x - [ringwidth $l $nf]}]
device XM15 pfet_01v8 $w $l [chain pref $nf pbias] $x $y glc 0
lassign $size(diode) w l nf
set x [expr {$x - [ringwidth $l $nf]}]
device XM14 pfet_01v8 $w $l [chain vdd $nf pcasc] $x $y viagt 100

# fold sources, paired units share their drains
lassign $size(source) w l nf units
set drains pref
if {$paired_sources || $nf % 2} {
    foreach side [abba fold_inp fold_inn [expr {$units / 2}]] {lappend drains $side $side}
} else {
    lappend drains {*}[abba fold_inp fold_inn $units]
}
set nets [chain vdd $nf $drains]
set x [expr {[get N2 cx] - [ringwidth $l [expr {[llength $nets] - 1}]] / 2}]
device P1 pfet_01v8 $w $l $nets $x [get XM6 y2] gbc 0 viagt 100

# riser positions
set x_pbias [finger XM15 0]
set x_pref [stripe XM15 [expr {[get XM15 nf] / 2}]]
set x_pcasc [finger XM15 end]
set x_inp [get XM6 cx]
set x_inn [get XM7 cx]
set x_mirror [lindex [stripes N3 mirror] 0]
set x_out [lindex [stripes N3 out] 0]

# bias row straps
lanes N1 {vss tail pcasc pbias - ib}
set y_vss [track N1 vss]
set y_tail1 [track N1 tail]
set y_pcasc1 [track N1 pcasc $x_pcasc]
set y_pbias1 [track N1 pbias $x_pbias]
set y_ib [track N1 ib]
set y_gate1 [gates N1 top ib [allfingers N1] [expr {$left + 0.2}]]
stub [lindex [stripes N1 ib] 0] $y_ib $y_gate1

# pair straps
lanes N2 {tail - fold_inp - fold_inn}
set y_tail2 [track N2 tail]
set y_inp2 [track N2 fold_inp $x_inp]
set y_inn2 [track N2 fold_inn $x_inn]
set plus {}
set minus {}
set k $pair_dummies
foreach net $order {
    for {set end [expr {$k + [lindex $size(pair) 2]}]} {$k < $end} {incr k} {
        if {$net eq "fold_inp"} {lappend plus $k} else {lappend minus $k}
    }
}
set y_inp [gates N2 top inp $plus [expr {$left + 0.2}]]
set y_inn [gates N2 bottom inn $minus [expr {$left + 0.2}]]
padfill N2 top $minus
padfill N2 bottom $plus

# dummy gates tied to the ring in li
if {$pair_dummies} {
    set y [padrow N2 top]
    rect li [expr {[get N2 x1] - 0.085}] [expr {$y - 0.085}] [finger N2 0] [expr {$y + 0.085}]
    rect li [finger N2 end] [expr {$y - 0.085}] [expr {[get N2 x2] + 0.085}] [expr {$y + 0.085}]
    padfill N2 top [list 0 [expr {[get N2 nf] - 1}]]
    padfill N2 bottom [list 0 [expr {[get N2 nf] - 1}]]
}

# mirror stubs
set w [get N3 w]
set y_low [expr {[get N3 cy] - 0.25 * $w}]
set y_high [expr {[get N3 cy] + 0.25 * $w}]
foreach x [stripes N3 vss] {
    via1 $x $y_low v v
    via1 $x [get N3 y1] h h
    stub $x [get N3 y1] $y_low
}
set y_gate3 [padrow N3 top]
rect m1 [expr {$x_mirror - 0.18}] [expr {$y_gate3 - 0.13}] \
    [expr {[finger N3 end] + 0.18}] [expr {$y_gate3 + 0.13}]
set y [padrow N3 bottom]
rect m1 [expr {[finger N3 0] - 0.18}] [expr {$y - 0.13}] [expr {[finger N3 end] + 0.18}] [expr {$y + 0.13}]
via1 $x_mirror $y_low v v
via1 $x_mirror $y_gate3 h v
stub $x_mirror $y_low $y_gate3
via2 $x_mirror $y_high v
via1 $x_out $y_low v v
stub $x_out $y_low $y_high
via2 $x_out $y_high v

# cascode straps
foreach name {XM15 XM6 XM7} {
    lanes $name {pref fold_inp fold_inn - pbias mirror out}
}
set y_pref2 [track XM15 pref]
set y_pbias2 [track XM15 pbias $x_pbias]
set y_inp3 [track XM6 fold_inp]
set y_mirror [track XM6 mirror $x_mirror]
set y_inn3 [track XM7 fold_inn]
set y_out [track XM7 out $x_out]

set x_diode [lindex [stripes XM14 pcasc] 0]
set y_gate2 [padrow XM15 top]
set y_gate2low [padrow XM15 bottom]
foreach name {XM15 XM6 XM7} {
    gates $name top pcasc [allfingers $name] $x_diode
    gates $name bottom pcasc [allfingers $name] $x_pcasc
}

# pcasc diode
set y [get XM14 cy]
set y_pad [padrow XM14 top]
via1 $x_diode $y v v
rect m1 [expr {$x_diode - 0.18}] [expr {$y_pad - 0.13}] [finger XM14 end] [expr {$y_pad + 0.13}]
via1 $x_diode $y_pad h v
padfill XM14 bottom 0
stub $x_diode $y $y_gate2
foreach x [stripes XM14 vdd] {
    via1 $x $y v v
    via1 $x [get XM14 y2] h v
    stub $x $y [get XM14 y2]
}

# fold source straps
lanes P1 {pref fold_inn fold_inp vdd}
set y_pref1 [track P1 pref $x_pref]
set y_inn1 [track P1 fold_inn $x_inn]
set y_inp1 [track P1 fold_inp $x_inp]
set y_vdd [track P1 vdd]
set y_pbias3 [gates P1 bottom pbias [allfingers P1] $x_pbias]

# risers, the tail ones end below the fold risers at the same x
riser $x_inp 0.4 $y_tail1 $y_tail2
riser $x_inn 0.4 $y_tail1 $y_tail2
riser $x_pbias 0.4 $y_pbias1 $y_pbias2 $y_pbias3
riser $x_pcasc 0.4 $y_pcasc1 $y_gate2low $y_gate2
riser $x_pref 0.4 $y_pref2 $y_pref1
riser $x_inp 0.4 $y_inp2 $y_inp3 $y_inp1
riser $x_inn 0.4 $y_inn2 $y_inn3 $y_inn1
riser $x_mirror 0.4 $y_high $y_mirror
riser $x_out $out_width $y_high $y_out

# compensation cap, bottom plate down to the vss rail, clear of the
# source row because the cap is taller than the gap beside the pair
if {[info exists size(comp)]} {
    lassign $size(comp) w l
    set x [expr {max([get N3 x2], [get P1 x2]) + 1.0}]
    box values [um $x] [um [expr {[get N1 y2] + 0.6}]] [um $x] [um [expr {[get N1 y2] + 0.6}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC1 w $w l $l
    lassign [lmap v [instance list abutment XC1] {expr {$v * 0.005}}] cap_x1 cap_y1 cap_x2 cap_y2
    set cap_y [expr {($cap_y1 + $cap_y2) / 2}]
    via3 $x_out $cap_y
    rect m4 $x_out [expr {$cap_y - 1}] [expr {$cap_x1 + 2}] [expr {$cap_y + 1}]
}

# rails
set edges [list [get N1 x2] [get N3 x2] [get P1 x2] [expr {$x_out + $out_width}]]
if {[info exists size(comp)]} {lappend edges [expr {$cap_x2 + 2}]}
set right [expr {[tcl::mathfunc::max {*}$edges] + 0.5}]
set rail_low [expr {[get N1 y1] - 1.0}]
set rail_high [expr {[get P1 y2] + 1.0}]
rect m2 $left $rail_low $right [expr {[get N1 y1] + 0.2}]
rect m2 $left [expr {[get P1 y2] - 0.2}] $right $rail_high
if {[info exists size(comp)]} {
    rect m3 [expr {$cap_x1 + 0.5}] $rail_low [expr {$cap_x1 + 4.5}] [expr {$cap_y1 + 0.5}]
    for {set x [expr {$cap_x1 + 0.8}]} {$x < $cap_x1 + 4.3} {set x [expr {$x + 0.7}]} {
        via2 $x [expr {$rail_low + 0.4}]
    }
}
foreach name {N1 P1} y [list [get N1 y1] [get P1 y2]] {
    rect m1 [expr {[get $name x1] + 0.6}] [expr {$y - 0.13}] [expr {[get $name x2] - 0.6}] [expr {$y + 0.13}]
    for {set x [expr {[get $name x1] + 0.8}]} {$x < [get $name x2] - 0.7} {set x [expr {$x + 1.0}]} {
        via1 $x $y h h
    }
}
foreach x [stripes N1 vss] {stub $x $rail_low $y_vss}
foreach x [stripes P1 vdd] {stub $x $y_vdd $rail_high}

# ports
pin vss m2 $left $rail_low [expr {$left + 1}] [expr {$rail_low + 0.8}]
pin vdd m2 $left [expr {$rail_high - 0.8}] [expr {$left + 1}] $rail_high
pin ib m2 $left [expr {$y_gate1 - 0.2}] [expr {$left + 1}] [expr {$y_gate1 + 0.2}]
pin inp m2 $left [expr {$y_inp - 0.2}] [expr {$left + 1}] [expr {$y_inp + 0.2}]
pin inn m2 $left [expr {$y_inn - 0.2}] [expr {$left + 1}] [expr {$y_inn + 0.2}]
pin out m3 [expr {$x_out - $out_width / 2}] [expr {$y_out - 0.2}] \
    [expr {$x_out + $out_width / 2}] [expr {$y_out + 0.2}]

# met4 access; ib and inn run 1 um apart, so their pads are pushed apart
foreach {x y from dy} [list [expr {$left + 1.0}] $y_gate1 m2 -0.65 [expr {$left + 1.0}] $y_inn m2 0.65 \
        [expr {$left + 1.0}] $y_inp m2 0 $x_out $y_out m3 0] {
    puts [format "pad %.3f %.3f" {*}[portpad $x $y $from $dy]]
}
foreach {y1 y2 yrail} [list $rail_low [expr {$rail_low + 3.0}] [expr {$rail_low + 0.6}] \
        [expr {$rail_high - 3.0}] $rail_high [expr {$rail_high - 0.6}]] {
    puts [format "strap %.3f %.3f ties %s" $y1 $y2 [strap $y1 $y2 $left $right $yrail]]
}

# saved from inside the folder, since a path in save becomes the cell name
file mkdir build/layout
cd build/layout
save $cell
writeall force
gds write $cell.gds
cd ../..
quit -noprompt
