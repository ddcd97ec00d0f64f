# bias: beta multiplier, pfet mirror with cascodes, start-up

# sizes and counts
set mirror_unit   {w 10 l 8 nf 4}
set mirror_order  {dummy xota1 xfol1 xota2 x4 xfol2 x3 xfol2 x4 xota2 xfol1 xota1 dummy}
set mirror_level  {x3 -3.0 x4 -1.5 xota1 0.0 xota2 1.5 xfol1 3.0 xfol2 4.5}
# source net, drain net, fingers, mirror unit it sits over
set cascodes      {{x3 d2 8 6} {x4 n1 16 7} {xota1 ota1 16 3} {xota2 ota2 16 4} {xfol1 fol1 16 8} {xfol2 fol2 16 5}}
set multiplier_unit  {w 10 l 5 nf 8}
set multiplier_order {dummy k k diode k k dummy}
set res_length    4.6
set res_series    10
set res_parallel  2

# rows and buses (um)
set y_mirror  31.5
set y_cascode [expr {$y_mirror + 15.66}]
set y_pgtop   [expr {$y_mirror + 7.83}]
set bus       {n1 13.5 d2 15.0 pg 16.5 vc 18.0 sense 19.5}
set x_left    0.0
set x_right   458.6

# drawing helpers
# internal units are 5 nm
proc iu {v} {expr {int(round($v * 200.0))}}

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
        [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.4}} {
    rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
    rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
}

proc via1 {x y} {
    rect m1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    rect m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# m1 to m3, via2 placed dy above the via1
proc stack {x y {dy 0.45}} {
    via1 $x $y
    vwire m2 $x $y [expr {$y + $dy}] 0.38
    via2 $x [expr {$y + $dy}]
}

# m3 drop from (x, y) to a bus
proc tobus {net x y} {
    global bus
    set yb [dict get $bus $net]
    vwire m3 $x $y $yb
    via2 $x $yb
}

# place a fet by the lower-left of its guard ring centre line
proc fet {name type llx lly w l nf args} {
    box values [iu $llx] [iu $lly] [iu $llx] [iu $lly]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 1 \
        viagt 0 viagb 0 {*}$args
    lappend ::instances $name
}

# the kit's ring vias clash where two rings share a side, so rings get our own taps
proc ringtap {x y} {
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    via1 $x $y
}

proc strip {llx l k} {
    set p [expr {$l + 0.29}]
    return [expr {$llx + 0.57 + $k * $p}]
}

proc finger {llx l j} {
    set p [expr {$l + 0.29}]
    return [expr {$llx + 0.57 + ($j + 0.5) * $p}]
}

proc half_width {l nf} {expr {$nf * ($l + 0.29) / 2.0 + 0.57}}

# m1 bar over the gate contacts of fingers j1..j2 at height y
proc gatebar {llx l nf j1 j2 y} {
    set h [expr {($l - 0.04) / 2.0}]
    rect m1 [expr {[finger $llx $l $j1] - $h}] [expr {$y - 0.115}] \
        [expr {[finger $llx $l $j2] + $h}] [expr {$y + 0.115}]
}

# dummy gates down to the bottom ring
proc tiegates {llx lly l nf ypad} {
    set h [expr {($l - 0.04) / 2.0}]
    rect m1 [expr {[finger $llx $l 0] - $h}] [expr {$lly - 0.115}] \
        [expr {[finger $llx $l [expr {$nf-1}]] + $h}] [expr {$ypad + 0.115}]
}

# diode: gate contact of the first finger onto strip 0
proc diode {x ystrip ypad} {
    rect m1 [expr {$x - 0.115}] [expr {$ystrip - 0.5}] [expr {$x + 0.45}] [expr {$ypad + 0.115}]
}

# gate contact lifted above the ring to a via stack
proc gateup {x ypad ystack} {
    rect m1 [expr {$x - 0.18}] [expr {$ypad - 0.115}] [expr {$x + 0.18}] [expr {$ystack + 0.13}]
    stack $x $ystack
}

source layout/access.tcl

units internal
cellname rename (UNNAMED) bias
set instances {}

# pfet mirror row
dict with mirror_unit {}
set hx [half_width $l $nf]
set hy [expr {$w / 2.0 + 0.83}]
set ylow [expr {$y_mirror - $hy}]
set ypad [expr {$y_mirror + $w / 2.0 + 0.32}]
set span {}
set i 0
foreach net $mirror_order {
    set llx [expr {$i * 2 * $hx}]
    fet mirror$i pfet_01v8 $llx $ylow $w $l $nf
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip $llx $l $k]
        if {$net eq "dummy" || $k % 2 == 0} {
            via1 $x [expr {$y_mirror - 4.5}]
        } else {
            via1 $x [expr {$y_mirror + [dict get $mirror_level $net]}]
            dict lappend span $net $x
        }
    }
    ringtap [expr {$llx + $hx}] $ylow
    if {$net eq "dummy"} {
        tiegates $llx $ylow $l $nf [expr {2 * $y_mirror - $ypad}]
    } else {
        lappend active $i
    }
    set mirror_llx($i) $llx
    incr i
}
set mirror_end [expr {$i * 2 * $hx}]

dict for {net xs} $span {
    hwire m2 [expr {$y_mirror + [dict get $mirror_level $net]}] \
        [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

set first [lindex $active 0]
set last [lindex $active end]
rect m1 [expr {$mirror_llx($first) + 0.57 + 0.165}] [expr {$ypad - 0.115}] \
    [expr {$mirror_llx($last) + 2 * $hx - 0.57 - 0.165}] [expr {$ypad + 0.115}]
foreach i [list $first [lindex $active [expr {[llength $active] / 2}]] $last] {
    set x [finger $mirror_llx($i) $l 1]
    via1 $x $ypad
    vwire m2 $x $ypad $y_pgtop
}

# vdd rail over the mirror sources and ring
rect m2 $x_left [expr {$y_mirror - 6.6}] $x_right [expr {$y_mirror - 4.34}]
hwire m2 $y_pgtop [strip 0 $l 2] $x_right 0.5

# cascode gate feed
set llx [expr {$mirror_end + 3.0}]
fet m5 pfet_01v8 $llx [expr {$y_mirror - 2.83}] 4 8 1
set s0 [strip $llx 8 0]
set s1 [strip $llx 8 1]
via1 $s0 [expr {$y_mirror - 1.5}]
vwire m2 $s0 [expr {$y_mirror - 1.5}] [expr {$y_mirror - 4.5}]
stack $s1 $y_mirror -0.45
tobus vc $s1 [expr {$y_mirror - 0.45}]
set x [finger $llx 8 0]
via1 $x [expr {$y_mirror + 2.32}]
vwire m2 $x [expr {$y_mirror + 2.32}] $y_pgtop
ringtap $x [expr {$y_mirror - 2.83}]
vwire m2 $x [expr {$y_mirror - 2.83}] [expr {$y_mirror - 4.5}]

# pg down to the lower bus, over the last dummy
set x [expr {$mirror_llx([expr {[llength $mirror_order] - 1}]) + $hx}]
via2 $x $y_pgtop
tobus pg $x $y_pgtop

# cascodes, each in its own well on its source
set y_top [expr {$y_cascode + 6.5}]
foreach c $cascodes {
    lassign $c src drn nf unit
    set l 0.5
    set hx [half_width $l $nf]
    set cx [expr {$mirror_llx($unit) + [half_width 8 4]}]
    set llx [expr {$cx - $hx}]
    set ylow [expr {$y_cascode - 5.83}]
    fet casc_$drn pfet_01v8 $llx $ylow 10 $l $nf
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip $llx $l $k]
        via1 $x [expr {$y_cascode + ($k % 2 ? 3.0 : -3.0)}]
    }
    hwire m2 [expr {$y_cascode - 3.0}] [strip $llx $l 0] [strip $llx $l $nf]
    hwire m2 [expr {$y_cascode + 3.0}] [strip $llx $l 1] [strip $llx $l [expr {$nf-1}]]

    # ring on the source
    set x [strip $llx $l 0]
    ringtap $x $ylow
    vwire m2 $x $ylow [expr {$y_cascode - 3.0}]

    # gate to pg
    set ygate [expr {$y_cascode - 5.32}]
    gatebar $llx $l $nf 0 [expr {$nf-1}] $ygate
    set x [finger $llx $l [expr {$nf/2}]]
    via1 $x $ygate
    vwire m2 $x $ygate $y_pgtop

    # source down to its mirror strap
    set a [expr {($nf / 4 + 0.5) * 0.79}]
    set x [expr {$cx - $a}]
    set ym [expr {$y_mirror + [dict get $mirror_level $src]}]
    via2 $x [expr {$y_cascode - 3.0}]
    via2 $x $ym
    vwire m3 $x $ym [expr {$y_cascode - 3.0}]

    # drain up to the port or down to a bus
    set x [expr {$cx + $a}]
    via2 $x [expr {$y_cascode + 3.0}]
    if {[dict exists $bus $drn]} {
        tobus $drn $x [expr {$y_cascode + 3.0}]
    } else {
        vwire m3 $x [expr {$y_cascode + 3.0}] $y_top
        rect m3 [expr {$x - 0.2}] [expr {$y_top - 0.4}] [expr {$x + 0.2}] $y_top
        label $drn FreeSans 1 0 0 0 c m3
        port make
        set port($drn) [list $x [expr {$y_top - 0.2}] m3]
    }
}

# multiplier row: diode and K units
dict with multiplier_unit {}
set hx [half_width $l $nf]
set x_mult 8.72
set ypad [expr {$w + 1.06}]
set i 0
foreach role $multiplier_order {
    set llx [expr {$x_mult + $i * 2 * $hx}]
    fet mult$i nfet_01v8_lvt $llx 0 $w $l $nf
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip $llx $l $k]
        switch -- $role {
            dummy {via1 $x 1.285}
            diode {via1 $x [expr {$k % 2 ? 8.5 : 1.285}]}
            k     {via1 $x [expr {$k % 2 ? 4.5 : 2.3}]}
        }
    }
    ringtap [expr {$llx + $hx}] 0
    if {$role eq "dummy"} {
        tiegates $llx 0 $l $nf 0.51
    }
    set mult_llx($i) $llx
    set mult_role($i) $role
    incr i
}
set mult_end [expr {$x_mult + $i * 2 * $hx}]
set first 1
set last [expr {$i - 2}]
rect m1 [expr {$mult_llx($first) + 0.735}] [expr {$ypad - 0.115}] \
    [expr {$mult_llx($last) + 2 * $hx - 0.735}] [expr {$ypad + 0.115}]
foreach i [array names mult_role] {
    if {$mult_role($i) eq "diode"} {
        set llx $mult_llx($i)
        set x [finger $llx $l [expr {$nf/2}]]
        stack $x $ypad
        vwire m2 $x $ypad 8.5
        tobus n1 $x [expr {$ypad + 0.45}]
        hwire m2 8.5 [strip $llx $l 1] [strip $llx $l [expr {$nf-1}]]
    }
}
set x_k0 [strip $mult_llx($first) $l 0]
set x_k1 [strip $mult_llx($last) $l $nf]

# K cascode
set llx 2.0
fet cas nfet_01v8_lvt $llx 0 5 1 2
foreach k {0 2} {via1 [strip $llx 1 $k] 4.5}
hwire m2 4.5 [strip $llx 1 0] $x_k1
set x [strip $llx 1 1]
stack $x 1.8
tobus d2 $x 2.25
gatebar $llx 1 2 0 1 6.06
set x [expr {[finger $llx 1 0] - 0.315}]
gateup $x 6.06 7.17
tobus vc $x 7.62
ringtap [expr {$llx + 1.86}] 0

# bias resistor: dummy, series units, parallel units, dummy
set nx [expr {$res_series + $res_parallel + 2}]
set llx [expr {$mult_end + 3.0}]
box values [iu $llx] 0 [iu $llx] 0
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 rbias l $res_length nx $nx \
    guard 1 viagt 100 viagb 100
lappend instances rbias
set res_hx [expr {$nx * 3.33 / 2.0 + 0.325}]
set res_hy [expr {$res_length / 2.0 + 2.645}]
set res_end [expr {$llx + 2 * $res_hx}]
proc unit_x {llx i} {expr {$llx + 0.325 + ($i + 0.5) * 3.33}}
set bottom {0.625 2.67}
set top [list [expr {2 * $res_hy - 2.67}] [expr {2 * $res_hy - 0.625}]]
set ytop [expr {2 * $res_hy}]

# series chain, node k on top after an odd unit
for {set k 1} {$k < $res_series} {incr k} {
    set ys [expr {$k % 2 ? $top : $bottom}]
    rect m1 [unit_x $llx $k] [lindex $ys 0] [unit_x $llx [expr {$k+1}]] [lindex $ys 1]
}
set last_side [expr {$res_series % 2 ? "top" : "bottom"}]
set ys [expr {$last_side eq "top" ? $top : $bottom}]
rect m1 [unit_x $llx $res_series] [lindex $ys 0] \
    [unit_x $llx [expr {$res_series + $res_parallel}]] [lindex $ys 1]
proc tie_end {x side ytop} {
    if {$side eq "top"} {
        rect m1 [expr {$x - 1.405}] [expr {$ytop - 2.67}] [expr {$x + 1.405}] $ytop
    } else {
        rect m1 [expr {$x - 1.405}] 0 [expr {$x + 1.405}] 2.67
    }
}
set other [expr {$last_side eq "top" ? "bottom" : "top"}]
for {set i 1} {$i <= $res_parallel} {incr i} {
    tie_end [unit_x $llx [expr {$res_series + $i}]] $other $ytop
}
foreach i [list 0 [expr {$nx - 1}]] {
    tie_end [unit_x $llx $i] top $ytop
    tie_end [unit_x $llx $i] bottom $ytop
}
set x [unit_x $llx 1]
via1 $x 2.3
hwire m2 2.3 $x_k0 $x
foreach i [list 0 [expr {$nx / 2}] [expr {$nx - 1}]] {via1 [unit_x $llx $i] 0}

# level shift, d2 | pg | d2, gates on d2
set llx [expr {$res_end + 3.0}]
fet shift nfet_01v8 $llx 0 4 1 2
set s0 [strip $llx 1 0]
set s1 [strip $llx 1 1]
set s2 [strip $llx 1 2]
stack $s0 1.785
tobus d2 $s0 2.235
via1 $s2 1.785
hwire m2 1.785 $s0 $s2
stack $s1 3.285
tobus pg $s1 3.735
gatebar $llx 1 2 0 1 5.06
diode $s0 4.785 5.06
ringtap [expr {$llx + 1.86}] 0

# return device
set llx [expr {$llx + 3.72 + 3.0}]
fet ret nfet_01v8_lvt $llx 0 1 1 1
set s0 [strip $llx 1 0]
set s1 [strip $llx 1 1]
stack $s0 1.285
tobus pg $s0 1.735
stack $s1 1.285
tobus d2 $s1 1.735
diode $s0 1.785 2.06
ringtap [expr {$llx + 1.215}] 0

# shift bias
set llx [expr {$llx + 2.43 + 3.0}]
fet sbias nfet_01v8_lvt $llx 0 2.5 10 1
set s0 [strip $llx 10 0]
set s1 [strip $llx 10 1]
stack $s0 2.035
tobus pg $s0 2.485
via1 $s1 2.035
vwire m2 $s1 2.035 0
set x [finger $llx 10 0]
gateup $x 3.56 4.67
tobus n1 $x 5.12
ringtap [expr {$llx + 5.715}] 0

# cascode gate diode
set llx [expr {$llx + 11.43 + 3.0}]
fet vcdiode nfet_01v8 $llx 0 1 8 1
set s0 [strip $llx 8 0]
set s1 [strip $llx 8 1]
stack $s0 1.285
tobus vc $s0 1.735
via1 $s1 1.285
vwire m2 $s1 1.285 0
diode $s0 1.785 2.06
ringtap [expr {$llx + 4.715}] 0

# start-up detector pull-down, sense | ds | vss
set llx [expr {$llx + 9.43 + 3.0}]
fet detect nfet_01v8_lvt $llx 0 4 1 2
set s0 [strip $llx 1 0]
set s1 [strip $llx 1 1]
set s2 [strip $llx 1 2]
stack $s0 2.785
tobus sense $s0 3.235
via1 $s2 2.785
vwire m2 $s2 2.785 0
set x [expr {$s1 - 0.345}]
gateup $x 5.06 6.17
tobus n1 $x 6.62
set x [finger $llx 1 1]
gateup $x 5.06 6.17
tobus d2 $x 6.62
ringtap [expr {$llx + 1.86}] 0

# start-up pull-down, pg | vss
set llx [expr {$llx + 3.72 + 3.0}]
fet start nfet_01v8 $llx 0 2 1 1
set s0 [strip $llx 1 0]
set s1 [strip $llx 1 1]
stack $s0 1.785
tobus pg $s0 2.235
via1 $s1 1.785
vwire m2 $s1 1.785 0
set x [expr {[finger $llx 1 0] + 0.3}]
gateup $x 3.06 4.17
tobus sense $x 4.62
ringtap [expr {$llx + 1.215}] 0

# start-up detector load, three long pfets in series
set l 20
set hx [half_width $l 3]
set llx [expr {360.0 - $hx}]
set yc 22.04
fet load pfet_01v8 $llx [expr {$yc - 1.04}] 0.42 $l 3
set s0 [strip $llx $l 0]
set s3 [strip $llx $l 3]
via1 $s0 $yc
vwire m2 $s0 $yc [expr {$y_mirror - 5.0}]
ringtap 360.0 [expr {$yc + 1.04}]
vwire m2 360.0 [expr {$yc + 1.04}] [expr {$y_mirror - 5.0}]
stack $s3 $yc -0.45
tobus sense $s3 [expr {$yc - 0.45}]
gatebar $llx $l 3 0 2 [expr {$yc - 0.53}]
set x [finger $llx $l 1]
stack $x [expr {$yc - 0.53}] -0.45
tobus n1 $x [expr {$yc - 0.98}]

# restart load beside it, vdd | sense, gate on d2
set l 2
set llx [expr {360.0 + $hx + 3.0}]
set hx [half_width $l 1]
fet restart pfet_01v8 $llx [expr {$yc - 1.04}] 0.42 $l 1
set s0 [strip $llx $l 0]
set s1 [strip $llx $l 1]
via1 $s0 $yc
vwire m2 $s0 $yc [expr {$y_mirror - 5.0}]
ringtap [expr {$llx + $hx}] [expr {$yc + 1.04}]
vwire m2 [expr {$llx + $hx}] [expr {$yc + 1.04}] [expr {$y_mirror - 5.0}]
stack $s1 $yc -0.45
tobus sense $s1 [expr {$yc - 0.45}]
gatebar $llx $l 1 0 0 [expr {$yc - 0.53}]
set x [finger $llx $l 0]
stack $x [expr {$yc - 0.53}] -0.45
tobus d2 $x [expr {$yc - 0.98}]

# buses and vss rail
dict for {net y} $bus {hwire m2 $y $x_left $x_right 0.5}
rect m2 $x_left -1.0 $x_right 0.4
rect m2 $x_mult 0.4 $mult_end 1.45

# ports on the rails
box values [iu 0.5] [iu [expr {$y_mirror - 6.1}]] [iu 1.5] [iu [expr {$y_mirror - 5.1}]]
label vdd FreeSans 1 0 0 0 c m2
port make
set port(vdd) [list 1.0 [expr {$y_mirror - 5.6}] m2]
box values [iu 0.5] [iu -0.8] [iu 1.5] [iu 0.2]
label vss FreeSans 1 0 0 0 c m2
port make
set port(vss) [list 1.0 -0.3 m2]

# met4 access; the pads sit 1 um below the drain ports to stay inside the cell
foreach name {ota1 ota2 fol1 fol2} {
    lassign $port($name) x
    portpad $x [expr {$y_top - 1.0}]
    set access($name) [list $x [expr {$y_top - 1.0}]]
}
select top cell
lassign [lmap v [box values] {expr {$v / 200.0}}] bx1 by1 bx2 by2
set y_vdd [expr {$y_mirror - 5.47}]
set ties(vss) [strap $by1 [expr {$by1 + 3.0}] $bx1 $bx2 -0.3 $x_left $x_right]
set ties(vdd) [strap [expr {$y_vdd - 1.5}] [expr {$y_vdd + 1.5}] $bx1 $bx2 $y_vdd $x_left $x_right]
set strap(vss) [list $by1 [expr {$by1 + 3.0}]]
set strap(vdd) [list [expr {$y_vdd - 1.5}] [expr {$y_vdd + 1.5}]]

# lower-left corner to the origin
set offset [to_origin $instances]
print_ports $offset

foreach name [lsort [array names access]] {
    lassign $access($name) x y
    puts [format "pad %s %.3f %.3f" $name [expr {$x - [lindex $offset 0]}] [expr {$y - [lindex $offset 1]}]]
}
foreach net {vdd vss} {
    lassign $strap($net) y1 y2
    set gaps [lmap a [lrange $ties($net) 0 end-1] b [lrange $ties($net) 1 end] {expr {$b - $a}}]
    puts [format "strap %s %.3f %.3f ties %d max gap %.2f" $net [expr {$y1 - [lindex $offset 1]}] \
        [expr {$y2 - [lindex $offset 1]}] [llength $ties($net)] [tcl::mathfunc::max {*}$gaps]]
}

# saved from inside the folder so the cell keeps its bare name
file mkdir build/layout
cd build/layout
save bias
writeall force
gds write bias.gds
cd ../..
quit -noprompt
