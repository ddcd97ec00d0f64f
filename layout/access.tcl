# met4 access and the move to the origin, shared by the block scripts

# These draw with the sourcing block's own rect and via2, so a pad keeps the
# via shapes of its block.

# met4 pad over a port, moved dy off its via stack; the m2 ports get their own via2
proc portpad {x y {from m3} {dy 0}} {
    if {$from eq "m2"} {via2 $x $y}
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    set yc [expr {$y + $dy}]
    rect m4 [expr {$x - 1.0}] [expr {$yc - 1.0}] [expr {$x + 1.0}] [expr {$yc + 1.0}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    list $x $yc
}

# true when no m3 lies within 0.4 um of a square of half size h. The box is
# given in um on the 5 nm grid, which Magic reads the same under any units setting.
proc m3free {x y h} {
    set r [expr {$h + 0.4}]
    set corners [list [expr {$x - $r}] [expr {$y - $r}] [expr {$x + $r}] [expr {$y + $r}]]
    box values {*}[lmap v $corners {format %.3fum [expr {round($v * 200) / 200.0}]}]
    select clear
    select area m3
    set hit [lindex [what -list] 0]
    select clear
    expr {$hit eq {}}
}

# met4 strap over a m2 rail, tied down by stacked via2 and via3 about every
# 15 um from xa to xb (the strap's ends unless given); each tie steps right
# until its m3 clears the m3 already drawn
proc strap {y1 y2 x1 x2 yrail {xa {}} {xb {}}} {
    if {$xa eq {}} {set xa $x1}
    if {$xb eq {}} {set xb $x2}
    rect m4 $x1 $y1 $x2 $y2
    set ties {}
    set x [expr {$xa + 0.8}]
    for {set n 0} {$n < 4000 && $x < $xb - 0.8} {incr n} {
        if {[m3free $x $yrail 0.5]} {
            rect m3 [expr {$x - 0.5}] [expr {$yrail - 0.5}] [expr {$x + 0.5}] [expr {$yrail + 0.5}]
            rect via2 [expr {$x - 0.4}] [expr {$yrail - 0.4}] [expr {$x + 0.4}] [expr {$yrail + 0.4}]
            rect via3 [expr {$x - 0.4}] [expr {$yrail - 0.4}] [expr {$x + 0.4}] [expr {$yrail + 0.4}]
            lappend ties $x
            set x [expr {$x + 15.0}]
        } else {
            set x [expr {$x + 0.25}]
        }
    }
    return $ties
}

# lower-left corner to the origin, returning the old corner in um. Select area
# takes paint only, so the device cells must be passed by name. This and
# print_ports read the box in internal units, so the block must set units internal.
proc to_origin {cells} {
    select top cell
    set bb [box values]
    box values -10000000 -10000000 10000000 10000000
    select area
    foreach name $cells {select more cell $name}
    box values [lindex $bb 0] [lindex $bb 1] [lindex $bb 0] [lindex $bb 1]
    move to 0 0
    select clear
    lmap v [lrange $bb 0 1] {expr {$v / 200.0}}
}

# bbox and the port array, after the move
proc print_ports {offset} {
    select top cell
    puts "bbox [lmap v [box values] {expr {$v / 200.0}}] um"
    foreach name [lsort [array names ::port]] {
        lassign $::port($name) x y layer
        puts [format "port %s %s %.3f %.3f" $name $layer [expr {$x - [lindex $offset 0]}] \
            [expr {$y - [lindex $offset 1]}]]
    }
}
