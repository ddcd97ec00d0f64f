# hosbiq: the filter's blocks in three rows, joined by straight straps on met4 and met5

# block origins (um): bias below, the OTAs above it, the followers and the capacitor array on top
set place {
    xbias     bias             0.0    0.0
    xota1     ota              0.0   73.0
    xota2     ota2           245.0   73.0
    xfol1     follower       110.0  201.0
    xpassives passives       190.0  201.0
    xfol2     output_follower 375.0 201.0
}

# port pads of the blocks on met4, from each block's own origin (z2 of the array is on met5)
set pads {
    xbias     {ota1 {123.87 53.66} ota2 {158.17 53.66} fol2 {192.47 53.66} fol1 {295.37 53.66}}
    xota1     {ib {2.48 41.95} inp {128.4 62.41} inn {132.575 61.66} z {123.905 67.22}}
    xota2     {ib {2.48 41.95} inp {170.97 70.91} inn {176.895 70.16} z {169.545 75.72}}
    xfol1     {ib {1.0 7.41} inn {1.0 9.73} inp {1.0 14.63} out {31.61 21.79}}
    xfol2     {ib {1.0 7.41} inn {1.0 9.73} inp {1.0 14.63} out {51.93 21.79}}
    xpassives {z1 {0.5 61.355} z2 {0.8 13.155} vcm {18.07 7.855} vss {134.675 85.205}}
}

# met4 power straps of the blocks: vss y range, vdd y range
set straps {
    xbias  {0.0 3.0 25.53 28.53}
    xota1  {0.0 3.0 92.19 95.19}
    xota2  {0.0 3.0 100.69 103.69}
    xfol1  {0.0 3.0 26.66 29.66}
    xfol2  {0.0 3.0 26.66 29.66}
}

# routing channels: met4 tracks, one a net
set lower_tracks {ib_ota1 58.0 ib_ota2 61.0 ib_fol1 64.0 ib_fol2 67.0 w1 70.0}
set upper_tracks {in 180.5 out 183.0 z1 185.5 w1 188.0 z2 190.5 vcm 193.0 ib_fol1 195.5 ib_fol2 198.0}

# power spines on met5 at both sides, and the vss bus over the top
set spine {vss_left -10.0 vdd_left -16.0 vss_right 572.0 vdd_right 578.0}
set y_top 318.0
set x_port -28.0

# internal units are 5 nm
proc iu {v} {expr {int(round($v * 200.0))}}

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
        [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
    paint $layer
}

# Magic's via4 is the cut with its met4 enclosure, 1.18 um at least; the met5 landing meets the area rule
proc via4 {x y} {
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

proc vm5 {x y1 y2} {rect m5 [expr {$x - 0.8}] $y1 [expr {$x + 0.8}] $y2}
proc hm4 {y args} {
    set x1 [tcl::mathfunc::min {*}$args]
    set x2 [tcl::mathfunc::max {*}$args]
    rect m4 [expr {$x1 - 0.6}] [expr {$y - 0.6}] [expr {$x2 + 0.6}] [expr {$y + 0.6}]
}

proc origin {name} {
    foreach {instance cell x y} $::place {
        if {$instance eq $name} {return [list $x $y]}
    }
    error "no block $name"
}

proc pad {name port} {
    lassign [origin $name] x0 y0
    lassign [dict get $::pads $name $port] x y
    list [expr {$x0 + $x}] [expr {$y0 + $y}]
}

# a pad straight up or down on met5 to its net's track
proc drop {name port y_track} {
    lassign [pad $name $port] x y
    via4 $x $y
    vm5 $x [expr {min($y, $y_track) - 1.0}] [expr {max($y, $y_track) + 1.0}]
    via4 $x $y_track
    return $x
}

# a pad on a block's left edge, out on met4 to a corridor x, then on met5 to the track
proc side {name port x_corridor y_track {layer m4}} {
    lassign [pad $name $port] x y
    if {$layer eq "m4"} {
        rect m4 $x_corridor [expr {$y - 0.5}] $x [expr {$y + 0.5}]
        via4 $x_corridor $y
    } else {
        rect m5 $x_corridor [expr {$y - 0.8}] $x [expr {$y + 0.8}]
    }
    vm5 $x_corridor [expr {$y_track - 1.0}] [expr {$y + 0.8}]
    via4 $x_corridor $y_track
    return $x_corridor
}

# a vertical on met5 from one track to another
proc riser {x y1 y2} {
    via4 $x $y1
    vm5 $x [expr {min($y1, $y2) - 1.0}] [expr {max($y1, $y2) + 1.0}]
    via4 $x $y2
    return $x
}

units internal
drc off
cd build/layout
cellname rename (UNNAMED) hosbiq

foreach {instance cell x y} $place {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    getcell $cell child ll parent ll
    identify $instance
}

# bias currents, lower channel
set lower [dict create {*}$lower_tracks]
set upper [dict create {*}$upper_tracks]
set xs {}
lappend xs [drop xbias ota1 [dict get $lower ib_ota1]] [drop xota1 ib [dict get $lower ib_ota1]]
hm4 [dict get $lower ib_ota1] {*}$xs
set xs {}
lappend xs [drop xbias ota2 [dict get $lower ib_ota2]] [drop xota2 ib [dict get $lower ib_ota2]]
hm4 [dict get $lower ib_ota2] {*}$xs

# the gap between the OTAs carries three nets up to the followers' row
set gap_fol1 233.5
set gap_fol2 237.5
set gap_w1 241.5
set xs [list [drop xbias fol1 [dict get $lower ib_fol1]] [riser $gap_fol1 [dict get $lower ib_fol1] [dict get $upper ib_fol1]]]
hm4 [dict get $lower ib_fol1] {*}$xs
set xs [list [drop xbias fol2 [dict get $lower ib_fol2]] [riser $gap_fol2 [dict get $lower ib_fol2] [dict get $upper ib_fol2]]]
hm4 [dict get $lower ib_fol2] {*}$xs
set xs [list [drop xota2 inp [dict get $lower w1]] [riser $gap_w1 [dict get $lower w1] [dict get $upper w1]]]
hm4 [dict get $lower w1] {*}$xs

# corridors left of the top row, the lowest pin nearest its block
lassign [origin xfol1] x_fol1
lassign [origin xfol2] x_fol2
lassign [origin xpassives] x_cap
set net_pins {}
dict lappend net_pins ib_fol1 $gap_fol1 [side xfol1 ib [expr {$x_fol1 - 3.0}] [dict get $upper ib_fol1]]
dict lappend net_pins w1 $gap_w1 [side xfol1 inn [expr {$x_fol1 - 7.0}] [dict get $upper w1]] \
    [drop xfol1 out [dict get $upper w1]]
dict lappend net_pins z1 [side xfol1 inp [expr {$x_fol1 - 11.0}] [dict get $upper z1]] \
    [drop xota1 z [dict get $upper z1]] [side xpassives z1 [expr {$x_cap - 11.0}] [dict get $upper z1]]
dict lappend net_pins ib_fol2 $gap_fol2 [side xfol2 ib [expr {$x_fol2 - 3.0}] [dict get $upper ib_fol2]]
dict lappend net_pins out [side xfol2 inn [expr {$x_fol2 - 7.0}] [dict get $upper out]] \
    [drop xfol2 out [dict get $upper out]] [drop xota1 inn [dict get $upper out]] $x_port
dict lappend net_pins z2 [side xfol2 inp [expr {$x_fol2 - 11.0}] [dict get $upper z2]] \
    [drop xota2 z [dict get $upper z2]] [side xpassives z2 [expr {$x_cap - 3.0}] [dict get $upper z2] m5]
dict lappend net_pins vcm [drop xota2 inn [dict get $upper vcm]] [drop xpassives vcm [dict get $upper vcm]] $x_port
dict lappend net_pins in [drop xota1 inp [dict get $upper in]] $x_port
dict for {net xs} $net_pins {
    hm4 [dict get $upper $net] {*}$xs
}

# power: block straps out to the spines, the array's vss up to the top bus
proc spine_x {name} {dict get $::spine $name}
set y_spine_top [expr {$y_top - 4.0}]
foreach {net x} $spine {
    set top [expr {[string match vss* $net] ? $y_top + 1.5 : $y_spine_top}]
    rect m5 [expr {$x - 1.5}] -1.5 [expr {$x + 1.5}] $top
}
rect m5 [expr {[spine_x vss_left] - 1.5}] [expr {$y_top - 1.5}] [expr {[spine_x vss_right] + 1.5}] [expr {$y_top + 1.5}]

proc tie {net y1 y2 x1 x2} {
    rect m4 $x1 $y1 $x2 $y2
    foreach side {left right} {
        set x [spine_x ${net}_$side]
        if {$x >= $x1 && $x <= $x2} {
            rect via4 [expr {$x - 0.9}] [expr {$y1 + 0.3}] [expr {$x + 0.9}] [expr {$y2 - 0.3}]
        }
    }
}
set x_full_left [expr {[spine_x vdd_left] - 1.5}]
set x_full_right [expr {[spine_x vdd_right] + 1.5}]
foreach {name ends} {xbias both xota1 left xota2 both xfol1 left xfol2 right} {
    lassign [origin $name] x0 y0
    lassign [dict get $straps $name] vss1 vss2 vdd1 vdd2
    set x1 [expr {$ends eq "right" ? $x0 : $x_full_left}]
    set x2 [expr {$ends eq "left" ? $x0 + 1.0 : $x_full_right}]
    tie vss [expr {$y0 + $vss1}] [expr {$y0 + $vss2}] $x1 $x2
    tie vdd [expr {$y0 + $vdd1}] [expr {$y0 + $vdd2}] $x1 $x2
}
lassign [pad xpassives vss] x y
via4 $x $y
rect m5 [expr {$x - 1.5}] [expr {$y - 1.0}] [expr {$x + 1.5}] $y_top

# ports of the filter, labelled on metal in the top cell
foreach net {in out vcm} {
    set y [dict get $upper $net]
    rect m4 [expr {$x_port - 1.0}] [expr {$y - 0.6}] [expr {$x_port + 1.0}] [expr {$y + 0.6}]
    label $net FreeSans 1 0 0 0 c m4
    port make
}
# the bias resistor's top, which the start-up bench reads, by its flat name (it lies on the bias cell's m2)
rect m2 99.8 3.15 100.2 3.45
label xbias_rb FreeSans 1 0 0 0 c m2

foreach net {vss vdd} {
    set x [spine_x ${net}_left]
    rect m5 [expr {$x - 1.5}] 10.0 [expr {$x + 1.5}] 13.0
    label $net FreeSans 1 0 0 0 c m5
    port make
}

select top cell
puts "bbox [lmap v [box values] {expr {$v / 200.0}}] um"
save hosbiq
gds write hosbiq.gds
cd ../..
quit -noprompt
