# passives: MIM array for C1 and C2 with a dummy ring, and R1

# sizes and counts
set cap_side   20.45
set pitch_x    [expr {$cap_side + 3.9}]
set pitch_y    [expr {$cap_side + 3.4}]
# rows bottom to top, C1 and C2 share their centroid at the block centre
set cap_map {
    {dummy dummy dummy dummy dummy dummy}
    {dummy c1    c2    c1    c1    dummy}
    {dummy c1    c1    c2    c1    dummy}
    {dummy dummy dummy dummy dummy dummy}
}
# z1 plates meet on an m4 strap in the gap above this row
set z1_row 1
set res_length 4.6

# one unit from its lower-left corner: m3 bottom plate, m4 top plate, and
# the generator's m4 strip on the bottom plate along the right edge
set unit_w   [expr {$cap_side + 1.86}]
set unit_h   [expr {$cap_side + 0.4}]
set plate_lo 0.395
set plate_hi [expr {$cap_side + 0.005}]
set plate_mid [expr {($plate_lo + $plate_hi) / 2.0}]
set col_gap  [expr {$pitch_x - $unit_w}]
set gap_mid  [expr {($pitch_y - $unit_h) / 2.0}]
set z2_half  0.8

# internal units are 5 nm
proc iu {v} {expr {int(round($v * 200.0))}}

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
        [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# m1 up to m3 or m4, each via offset upwards because neighbouring cuts share a plane
proc stack {x y top} {
    rect m1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    square via1 $x $y 0.13
    rect m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.69}]
    square via2 $x [expr {$y+0.5}] 0.14
    if {$top eq "m3"} {
        square m3 $x [expr {$y+0.5}] 0.19
        return
    }
    rect m3 [expr {$x-0.21}] [expr {$y+0.31}] [expr {$x+0.21}] [expr {$y+1.21}]
    square via3 $x [expr {$y+1.0}] 0.16
    square m4 $x [expr {$y+1.0}] 0.21
}

proc via2 {x y} {square via2 $x $y 0.14}

proc via4 {x y} {
    square m4 $x $y 0.59
    square via4 $x $y 0.59
    square m5 $x $y $::z2_half
}

# z2 strap on m5 from one point to another, straight
proc z2_strap {x1 y1 x2 y2} {
    set h $::z2_half
    rect m5 [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
        [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}

source layout/access.tcl

proc unit_x {c} {expr {$c * $::pitch_x}}
proc unit_y {r} {expr {$r * $::pitch_y}}
proc unit {r c} {lindex $::cap_map $r $c}

units internal
cellname rename (UNNAMED) passives
set instances {}

# MIM array
set rows [llength $cap_map]
set cols [llength [lindex $cap_map 0]]
set c2_units {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        set x [unit_x $c]
        set y [unit_y $r]
        box values [iu $x] [iu $y] [iu $x] [iu $y]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cap_${r}_$c w $cap_side l $cap_side
        lappend instances cap_${r}_$c

        # dummy top plate onto its own bottom-plate strip
        switch [unit $r $c] {
            dummy {
                rect m4 [expr {$x + $plate_hi - 0.2}] [expr {$y + $unit_h / 2.0 - 3.0}] \
                    [expr {$x + $unit_w - 0.4}] [expr {$y + $unit_h / 2.0 + 3.0}]
            }
            c2 {lappend c2_units [list $r $c]}
        }
    }
}
set x_min 0.0
set y_min 0.0
set x_max [expr {[unit_x [expr {$cols - 1}]] + $unit_w}]
set y_max [expr {[unit_y [expr {$rows - 1}]] + $unit_h}]

# one vss bottom plate: m3 down every column gap, row gaps left open
for {set c 0} {$c < $cols - 1} {incr c} {
    rect m3 [expr {[unit_x $c] + $unit_w}] $y_min [unit_x [expr {$c + 1}]] $y_max
}

# z1: strap in the row gap, every C1 plate tied to it from below or above
set x_out [expr {$x_min - 2.5}]
set strap_lo [expr {[unit_y $z1_row] + $unit_h + $gap_mid - 0.5}]
set strap_hi [expr {$strap_lo + 1.0}]
rect m4 $x_out $strap_lo [expr {[unit_x [expr {$cols - 2}]] + $plate_hi}] $strap_hi
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        if {[unit $r $c] ne "c1"} continue
        set x [expr {[unit_x $c] + $plate_mid}]
        set y [unit_y $r]
        if {$r == $z1_row} {
            rect m4 [expr {$x - 3.0}] [expr {$y + $plate_hi - 0.5}] [expr {$x + 3.0}] [expr {$strap_lo + 0.5}]
        } elseif {$r == $z1_row + 1} {
            rect m4 [expr {$x - 3.0}] [expr {$strap_hi - 0.5}] [expr {$x + 3.0}] [expr {$y + $plate_lo + 0.5}]
        } else {
            error "C1 unit $r $c is out of reach of the strap"
        }
    }
}

# z2: the two C2 units touch corners at the centre crossing of the gaps, so
# one m5 strap joins them there and crosses the z1 strap only once. The
# lower unit also runs down its left column gap to a bar below the array.
# The vias sit in the column gaps on m4 tabs off the plates, because Magic
# rejects via4 painted over the generator's top-plate contact.
lassign $c2_units low high
lassign $low r_low c_low
lassign $high r_high c_high
if {[llength $c2_units] != 2 || $r_high != $r_low + 1 || $c_high != $c_low + 1} {
    error "C2 units are not diagonal neighbours: $c2_units"
}
set x_spine [expr {[unit_x $c_low] - $col_gap / 2.0}]
set x_cross [expr {[unit_x $c_high] - $col_gap / 2.0}]
set y_low [expr {[unit_y $r_low] + $plate_hi - 1.0}]
set y_high [expr {[unit_y $r_high] + $plate_lo + 1.0}]
set y_bar [expr {$y_min - 2.0}]
rect m4 $x_spine [expr {$y_low - 0.59}] [expr {[unit_x $c_low] + $plate_lo + 0.5}] [expr {$y_low + 0.59}]
rect m4 $x_cross [expr {$y_high - 0.59}] [expr {[unit_x $c_high] + $plate_lo + 0.5}] [expr {$y_high + 0.59}]
via4 $x_spine $y_low
via4 $x_cross $y_high
z2_strap $x_spine $y_low $x_cross $y_low
z2_strap $x_cross $y_low $x_cross $y_high
z2_strap $x_spine $y_low $x_spine $y_bar
z2_strap [expr {$x_out + $z2_half}] $y_bar $x_spine $y_bar

# R1 below the array: dummy, two series units, dummy
set res_nx 4
set res_h [expr {2 * ($res_length / 2.0 + 2.645)}]
set rx $x_min
set ry [expr {$y_bar - 3.0 - $res_h}]
box values [iu $rx] [iu $ry] [iu $rx] [iu $ry]
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 r1 l $res_length nx $res_nx \
    guard 1 viagt 100 viagb 100
lappend instances r1
set res_top [expr {$ry + $res_h}]
proc res_x {i} {expr {$::rx + 0.325 + ($i + 0.5) * 3.33}}
proc pad {i side} {
    set x [res_x $i]
    if {$side eq "top"} {
        rect m1 [expr {$x - 1.405}] [expr {$::res_top - 2.67}] [expr {$x + 1.405}] $::res_top
    } else {
        rect m1 [expr {$x - 1.405}] $::ry [expr {$x + 1.405}] [expr {$::ry + 2.67}]
    }
}

# dummies onto the ring, ring up to the bottom plate
foreach i [list 0 [expr {$res_nx - 1}]] {
    pad $i top
    pad $i bottom
    stack [res_x $i] [expr {$res_top - 1.5}] m3
    rect m3 [expr {[res_x $i] - 0.5}] [expr {$res_top - 1.2}] [expr {[res_x $i] + 0.5}] [expr {$y_min + 0.5}]
}
rect m1 [res_x 1] [expr {$ry + 0.625}] [res_x 2] [expr {$ry + 2.67}]

# z2 from the bar down to the first unit
set y_pad [expr {$res_top - 1.9}]
stack [res_x 1] $y_pad m4
rect m4 [expr {[res_x 1] - 0.21}] [expr {$y_pad + 0.79}] [expr {[res_x 1] + 0.21}] $y_bar
via4 [res_x 1] $y_bar

# vcm out to the right on m2, under the dummy's tie
set x_vcm [expr {$rx + 2 * ($res_nx * 3.33 / 2.0 + 0.325) + 2.0}]
set y_pad [expr {$res_top - 2.3}]
rect m1 [expr {[res_x 2] - 0.18}] [expr {$y_pad - 0.13}] [expr {[res_x 2] + 0.18}] [expr {$y_pad + 0.13}]
square via1 [res_x 2] $y_pad 0.13
rect m2 [expr {[res_x 2] - 0.2}] [expr {$y_pad - 0.2}] $x_vcm [expr {$y_pad + 0.2}]

# ports
set y_z1 [expr {($strap_lo + $strap_hi) / 2.0}]
rect m4 $x_out $strap_lo [expr {$x_out + 1.0}] $strap_hi
label z1 FreeSans 1 0 0 0 c m4
port make
set port(z1) [list [expr {$x_out + 0.5}] $y_z1 m4]
square m5 [expr {$x_out + $z2_half}] $y_bar $z2_half
label z2 FreeSans 1 0 0 0 c m5
port make
set port(z2) [list [expr {$x_out + $z2_half}] $y_bar m5]
rect m2 [expr {$x_vcm - 0.8}] [expr {$y_pad - 0.2}] $x_vcm [expr {$y_pad + 0.2}]
label vcm FreeSans 1 0 0 0 c m2
port make
set port(vcm) [list [expr {$x_vcm - 0.4}] $y_pad m2]
rect m3 [expr {$x_max - 2.0}] [expr {$y_max - 2.0}] $x_max $y_max
label vss FreeSans 1 0 0 0 c m3
port make
set port(vss) [list [expr {$x_max - 1.0}] [expr {$y_max - 1.0}] m3]

# vss pad in the gap above dummy row r of column c; row gaps have no m3, so
# m3 bridges the two bottom plates. A free 3 um pad would miss the wide m4
# spacing (met4.5b) to the top plates by 5 nm, so the pad runs onto the two
# dummy top plates, which are on vss.
proc vsspad {r c} {
    foreach row [list $r [expr {$r + 1}]] {
        if {[unit $row $c] ne "dummy"} {error "vss pad next to unit $row $c"}
    }
    set x [expr {[unit_x $c] + $::plate_mid}]
    set y [expr {[unit_y [expr {$r + 1}]] - $::gap_mid}]
    rect m3 [expr {$x - 1.5}] [expr {$y - $::gap_mid - 0.1}] [expr {$x + 1.5}] [expr {$y + $::gap_mid + 0.1}]
    square via3 $x $y 1.2
    rect m4 [expr {$x - 1.5}] [expr {[unit_y $r] + $::plate_hi - 0.2}] \
        [expr {$x + 1.5}] [expr {[unit_y [expr {$r + 1}]] + $::plate_lo + 0.2}]
    return [list $x $y]
}

# met4 access: vcm pad on its m2 line, vss pads in the outer row gaps of the
# dummy columns, where no z1 or z2 metal runs
lassign $port(vcm) x y
portpad $x $y m2
set pad(vcm) [list $x $y]
set pad(vss_low) [vsspad 0 0]
set pad(vss_high) [vsspad [expr {$rows - 2}] [expr {$cols - 1}]]

# lower-left corner to the origin
set offset [to_origin $instances]
print_ports $offset
foreach name [lsort [array names pad]] {
    lassign $pad($name) x y
    puts [format "pad %s m4 %.3f %.3f" $name [expr {$x - [lindex $offset 0]}] \
        [expr {$y - [lindex $offset 1]}]]
}

# saved from inside the folder so the cell keeps its bare name
file mkdir build/layout
cd build/layout
save passives
writeall force
gds write passives.gds
cd ../..
quit -noprompt
