# ota: folded, degenerated transconductor

# sizes per drawn unit (finger width w, length l, fingers nf) and unit orders
#   tail    XMB, XMT*, XMNP, XMNC, one unit each (W=240)
#   pair    half of XM1 or XM2
#   source  XMS*, XMPB, one unit each (W=48), all in one ring
#   fold    XMF1, XMF2
#   mirror  XMM1, XMM2
#   pcasc   XMPC
# orders: a and b are the p and n sides, d XMB, n XMNP, c XMNC, p XMPB;
# each order puts both sides on the same centroid
if {![info exists cell]} {
    set cell ota
    array set size {
        tail    {w 40 l 3    nf 6}
        pair    {w 12 l 0.7  nf 2}
        source  {w 12 l 2    nf 4}
        fold    {w 5  l 0.25 nf 16}
        mirror  {w 10 l 0.5  nf 2}
        pcasc   {w 6  l 1    nf 2}
    }
    set tail_order   {n a b b a d a b b a c}
    set source_order {a b b a b a a p b b a b a a b}
    # resistor unit: 4.6 um of res_high_po_2p85, the length of the bias cell's units that set the current
    set res_length 4.6
}

# internal units are 5 nm
proc iu {v} {expr {int(round($v * 200.0))}}

proc rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] \
        [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer [expr {min($x1,$x2) - 0.2}] [expr {$y - $w/2}] [expr {max($x1,$x2) + 0.2}] [expr {$y + $w/2}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
    rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
}

proc via1 {x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect m2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# m1 up to m3 at one spot
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# fet with its guard ring's lower-left centre line at llx lly; gate contacts
# on one side (top for nfets, bottom for pfets) free the other side for source straps.
# The ring-to-diffusion gaps lo and hi were read off generated cells; the pfet
# with bottom contacts only is centred on a 5 nm grid, hence 0.835.
proc fet {name type llx lly w l nf {gate top} args} {
    global dev
    set n [string match n* $type]
    switch $gate {
        top    {set opts {topc 1 botc 0}; set lo 0.475; set hi [expr {$n ? 0.785 : 0.83}]}
        bottom {set opts {topc 0 botc 1}; set lo [expr {$n ? 0.785 : 0.835}]; set hi 0.475}
        both   {set opts {}; set lo [expr {$n ? 0.785 : 0.83}]; set hi $lo}
    }
    box values [iu $llx] [iu $lly] [iu $llx] [iu $lly]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 1 {*}$opts {*}$args
    set pad [expr {$n ? 0.275 : 0.32}]
    set pitch [expr {$l + 0.29}]
    set dlo [expr {$lly + $lo}]
    set dhi [expr {$dlo + $w}]
    set dev($name) [dict create llx $llx lly $lly nf $nf pitch $pitch dlo $dlo dhi $dhi \
        top [expr {$dhi + $pad}] bottom [expr {$dlo - $pad}] \
        urx [expr {$llx + $nf * $pitch + 1.14}] ury [expr {$dhi + $hi}]]
}

proc get {name key} {
    global dev
    dict get $dev($name) $key
}

proc strip {name k} {expr {[get $name llx] + 0.57 + $k * [get $name pitch]}}
proc finger {name k} {expr {[get $name llx] + 0.57 + ($k + 0.5) * [get $name pitch]}}

# m1 bar over the gate contacts on one side
proc gatebar {name side {k1 0} {k2 {}}} {
    if {$k2 eq {}} {set k2 [get $name nf]}
    set y [get $name $side]
    rect m1 [expr {[strip $name $k1] + 0.165}] [expr {$y - 0.115}] \
        [expr {[strip $name $k2] - 0.165}] [expr {$y + 0.115}]
}

# strip k joined to the gate bar on one side (diode)
proc diode {name k side} {
    set x [strip $name $k]
    if {$side eq "top"} {
        rect m1 [expr {$x - 0.115}] [expr {[get $name dhi] - 0.1}] [expr {$x + 0.115}] [get $name top]
    } else {
        rect m1 [expr {$x - 0.115}] [get $name bottom] [expr {$x + 0.115}] [expr {[get $name dlo] + 0.1}]
    }
}

# strip k joined to the ring metal on the side without gate contacts
proc toring {name k side} {
    set x [strip $name $k]
    if {$side eq "bottom"} {
        rect m1 [expr {$x - 0.115}] [expr {[get $name lly] - 0.115}] [expr {$x + 0.115}] [expr {[get $name dlo] + 0.1}]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {[get $name dhi] - 0.1}] [expr {$x + 0.115}] [expr {[get $name ury] + 0.115}]
    }
}

# a m2 line at y joining strips (via1 on each) and reaching the extra points xs
proc level {y strips {xs {}}} {
    foreach x $strips {via1 $x $y}
    set all [concat $strips $xs]
    hwire m2 $y [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
}

# ports are recorded here and labelled after the move to the origin
proc pin {name layer x y {half 0.2}} {
    global port
    set port($name) [list $x $y $layer $half]
}

# net taps on m2 reach the net's m2 trunk by m3 drops
proc tap {net x y} {
    global taps
    dict lappend taps $net [list $x $y]
}

proc connect {net ytrunk} {
    global taps
    set xs {}
    foreach point [dict get $taps $net] {
        lassign $point x y
        via2 $x $y
        vwire m3 $x [expr {min($y,$ytrunk) - 0.19}] [expr {max($y,$ytrunk) + 0.19}]
        via2 $x $ytrunk
        lappend xs $x
    }
    hwire m2 $ytrunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.4
}

source layout/access.tcl

units internal
cellname rename (UNNAMED) $cell
set taps {}

# row heights
dict with size(tail) {}
set tail_width [expr {$nf * ($l + 0.29) + 1.14}]
set tail_height [expr {$w + 1.26}]
set x_end [expr {[llength $tail_order] * $tail_width}]
set y_c1 [expr {$tail_height + 1.2}]
set y_row2 [expr {$y_c1 + 4.8}]
set row2_height [expr {[dict get $size(pair) w] + 1.26}]
set y_c2 [expr {$y_row2 + $row2_height + 2.5}]
set y_row3 [expr {$y_c2 + 5.0}]
set row3_height [expr {[dict get $size(fold) w] + 1.66}]
set y_c3 [expr {$y_row3 + $row3_height + 1.8}]
set y_row4 [expr {$y_c3 + 3.0}]

# tail row: sources on the ring, gates on one ib bar, XMB a diode.
# Ring vias cover 90 % of a side because full rows of abutted units violate mcon.2.
set netof {a tailp b tailn n pbias c pcasc}
set y_tailp [expr {0.475 + $w - 1.0}]
set y_tailn [expr {$y_tailp - 1.0}]
set y_stub  [expr {$y_tailp - 2.0}]
set strips {}
set i 0
foreach unit $tail_order {
    set name tail$i
    fet $name nfet_01v8 [expr {$i * $tail_width}] 0 $w $l $nf top viagb 90 viagt 90
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            toring $name $k bottom
        } elseif {$unit eq "d"} {
            diode $name $k top
        } else {
            dict lappend strips [dict get $netof $unit] [strip $name $k]
        }
    }
    incr i
}
set first tail0
set last tail[expr {$i - 1}]
rect m1 [expr {[strip $first 0] + 0.165}] [expr {[get $first top] - 0.115}] \
    [expr {[strip $last $nf] - 0.165}] [expr {[get $first top] + 0.115}]
level $y_tailp [dict get $strips tailp]
level $y_tailn [dict get $strips tailn]
set x_pbias [finger $first 2]
set x_pcasc [finger $last 2]
level $y_stub [dict get $strips pbias] $x_pbias
level $y_stub [dict get $strips pcasc] $x_pcasc
tap pbias $x_pbias $y_stub
tap pcasc $x_pcasc $y_stub

# vss rail under the tail row; the ring metal of abutted units leaves gaps, so it is redrawn whole
rect m2 0 -1.2 $x_end 0.13
foreach y [list 0 $tail_height] {rect m1 0.1 [expr {$y - 0.18}] [expr {$x_end - 0.1}] [expr {$y + 0.18}]}
for {set x 1.0} {$x < $x_end} {set x [expr {$x + 5.0}]} {via1 $x 0}

# ib pin at the left end of the gate bar
set x_ib [finger $first 0]
via1 $x_ib [get $first top]
rect m2 [expr {$x_ib - 0.3}] [expr {[get $first top] - 0.3}] [expr {$x_ib + 0.3}] [expr {[get $first top] + 0.3}]
pin ib m2 $x_ib [get $first top]

# row 2 widths: mirror pair, resistor row, input pair. The row is centred on its
# active devices only, so the dummies move no pad; the resistor row and mirror
# shift left to make room for them.
dict with size(mirror) {}
set mirror_width [expr {$nf * ($l + 0.29) + 1.14}]
set res_units 6
set res_width [expr {$res_units * 3.33 + 0.65}]
dict with size(pair) {}
set pair_width [expr {$nf * ($l + 0.29) + 1.14}]
set row2_width [expr {2 * $mirror_width + 4.0 + $res_width + 4.0 + 4 * $pair_width}]
set x_row2 [expr {round(($x_end - $row2_width) / 2.0)}]

# input pair, halves ABBA between dummy halves on vss
set x_pair [expr {$x_row2 + 2 * $mirror_width + 8.0 + $res_width}]
set x_res [expr {$x_pair - $pair_width - 4.0 - $res_width - 2 * 3.33}]
set x_mirror [expr {$x_res - 4.0 - 2 * $mirror_width}]
set y_pfold [expr {$y_row2 + 0.475 + $w - 1.0}]
set y_nfold [expr {$y_pfold - 1.0}]
set y_ptail [expr {$y_row2 + 0.475 + 2.0}]
set y_ntail [expr {$y_ptail + 1.0}]
set strips {}
set i 0
foreach unit {a b b a} {
    set name pair$i
    fet $name nfet_01v8_lvt [expr {$x_pair + $i * $pair_width}] $y_row2 $w $l $nf top viagb 90
    gatebar $name top
    dict lappend strips $unit [list [strip $name 0] [strip $name 2]] [strip $name 1]
    incr i
}
foreach {side tail fold ytail yfold} [list a tailp foldp $y_ptail $y_pfold b tailn foldn $y_ntail $y_nfold] {
    set tails {}
    set folds {}
    foreach {s d} [dict get $strips $side] {lappend tails {*}$s; lappend folds $d}
    level $ytail $tails
    level $yfold $folds
}
foreach {name x} [list pairdummy0 [expr {$x_pair - $pair_width}] pairdummy1 [expr {$x_pair + 4 * $pair_width}]] {
    fet $name nfet_01v8_lvt $x $y_row2 $w $l $nf top viagb 90 viagt 90
    gatebar $name top
    for {set k 0} {$k <= $nf} {incr k} {toring $name $k bottom}
    vwire m1 [finger $name 0] [get $name top] [expr {[get $name ury] + 0.115}] 0.3
}
rect m1 [expr {[strip pair1 2] - 0.2}] [expr {[get pair1 top] - 0.115}] \
    [expr {[strip pair2 0] + 0.2}] [expr {[get pair1 top] + 0.115}]
tap tailp [finger pair0 0] $y_ptail
tap tailn [finger pair1 0] $y_ntail
tap tailp [finger pair0 0] $y_tailp
tap tailn [finger pair1 0] $y_tailn
set x_foldn [finger pair2 0]
set x_foldp [finger pair3 0]
tap foldn $x_foldn $y_nfold
tap foldp $x_foldp $y_pfold

# gate pins: inp on m2 above the ring, inn lifted to m3 between the B halves
set y_inp [expr {[get pair0 top] + 1.2}]
foreach name {pair0 pair3} {
    set x [finger $name 0]
    via1 $x [get $name top]
    vwire m2 $x [get $name top] $y_inp 0.26
}
hwire m2 $y_inp [finger pair0 0] [finger pair3 0]
set x_inn [expr {$x_pair + 2 * $pair_width}]
via1 $x_inn [get pair1 top]
rect m2 [expr {$x_inn - 0.19}] [get pair1 top] [expr {$x_inn + 0.19}] [expr {[get pair1 top] + 0.6}]
via2 $x_inn [expr {[get pair1 top] + 0.45}]
rect m3 [expr {$x_inn - 0.19}] [expr {[get pair1 top] + 0.26}] [expr {$x_inn + 0.19}] [expr {[get pair1 top] + 0.9}]
pin inp m2 [expr {[finger pair0 0] + 1.0}] $y_inp 0.15
pin inn m3 $x_inn [expr {[get pair1 top] + 0.45}] 0.19

# resistor row: dummy, RMpa, RMna, RS1, RS2, RMnb, RMpb, dummy; units counted
# from RMpa, so the dummies are -1 and 6
box values [iu $x_res] [iu $y_row2] [iu $x_res] [iu $y_row2]
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 res l $res_length nx [expr {$res_units + 2}] \
    guard 1 viagb 90 viagt 90
proc unit_x {i} {
    global x_res
    expr {$x_res + 0.325 + ($i + 1.5) * 3.33}
}
set res_top [expr {$y_row2 + $res_length + 5.29}]
set pad_bottom [expr {$y_row2 + 1.65}]
set pad_top [expr {$res_top - 1.65}]
proc pad {i side} {
    global y_row2 res_top
    set x [unit_x $i]
    if {$side eq "top"} {
        rect m1 [expr {$x - 1.405}] [expr {$res_top - 2.67}] [expr {$x + 1.405}] $res_top
    } else {
        rect m1 [expr {$x - 1.405}] $y_row2 [expr {$x + 1.405}] [expr {$y_row2 + 2.67}]
    }
}
pad 4 bottom
pad 5 bottom
foreach i [list -1 $res_units] {
    pad $i top
    pad $i bottom
}
rect m1 [unit_x 2] [expr {$res_top - 2.67}] [unit_x 3] [expr {$res_top - 0.625}]
foreach {a b y} [list 0 5 [expr {$pad_top + 0.5}] 1 4 [expr {$pad_top - 0.5}]] {
    level $y [list [unit_x $a] [unit_x $b]]
}
foreach {i net} {0 degp 1 degn 2 tailp 3 tailn} {
    via1 [unit_x $i] $pad_bottom
    tap $net [unit_x $i] $pad_bottom
}

# mirror: XMM1 diode, XMM2 output, one gate bar
dict with size(mirror) {}
set y_deg [expr {$y_row2 + 0.475 + 1.0}]
set y_z [expr {$y_deg + 1.0}]
fet mirror1 nfet_01v8 $x_mirror $y_row2 $w $l $nf top viagb 90
fet mirror2 nfet_01v8 [expr {$x_mirror + $mirror_width}] $y_row2 $w $l $nf top viagb 90
set degp {}
set degn {}
set zs {}
for {set k 0} {$k <= $nf} {incr k} {
    if {$k % 2 == 0} {
        lappend degp [strip mirror1 $k]
        lappend degn [strip mirror2 $k]
    } else {
        diode mirror1 $k top
        lappend zs [strip mirror2 $k]
    }
}
rect m1 [expr {[strip mirror1 0] + 0.165}] [expr {[get mirror1 top] - 0.115}] \
    [expr {[strip mirror2 $nf] - 0.165}] [expr {[get mirror1 top] + 0.115}]
level $y_deg $degp [finger mirror1 0]
level $y_deg $degn [finger mirror2 0]
level $y_z $zs [finger mirror2 [expr {$nf - 1}]]
tap degp [finger mirror1 0] $y_deg
tap degn [finger mirror2 0] $y_deg
tap z [finger mirror2 [expr {$nf - 1}]] $y_z
set x [finger mirror1 [expr {$nf - 1}]]
via1 $x [get mirror1 top]
tap mirror $x [get mirror1 top]

# row 2 rings down to the tail ring
set x_dummy [expr {$x_pair - $pair_width}]
rect m1 [expr {$x_mirror + 0.1}] [expr {$y_row2 - 0.18}] [expr {$x_mirror + 2 * $mirror_width - 0.1}] [expr {$y_row2 + 0.18}]
rect m1 [expr {$x_dummy + 0.1}] [expr {$y_row2 - 0.18}] [expr {$x_dummy + 6 * $pair_width - 0.1}] [expr {$y_row2 + 0.18}]
foreach x [list [expr {$x_mirror + 0.6}] [expr {$x_res + 0.6}] [expr {$x_dummy + 0.6}]] {
    vwire m1 $x [expr {$tail_height - 0.1}] [expr {$y_row2 + 0.1}] 0.3
}

# fold devices, each in its own well tied to its source
dict with size(fold) {}
set fold_width [expr {$nf * ($l + 0.29) + 1.14}]
set x_fold [expr {round($x_row2 + $row2_width / 2.0 - $fold_width - 1.5)}]
fet fold1 pfet_01v8 $x_fold $y_row3 $w $l $nf both viagl 100
fet fold2 pfet_01v8 [expr {$x_fold + $fold_width + 3.0}] $y_row3 $w $l $nf both viagr 100
set y_src [expr {[get fold1 dlo] + 1.0}]
set y_drn [expr {[get fold1 dhi] - 1.0}]
foreach name {fold1 fold2} src {foldp foldn} drn {mirror z} ring [list [get fold1 llx] [get fold2 urx]] {
    set s {}
    set d {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {lappend s [strip $name $k]} else {lappend d [strip $name $k]}
    }
    via1 $ring $y_src
    level $y_src $s $ring
    level $y_drn $d
    tap $src [finger $name 2] $y_src
    tap $drn [finger $name [expr {$nf - 3}]] $y_drn
}
foreach side {top bottom} {
    rect m1 [expr {[strip fold1 0] + 0.165}] [expr {[get fold1 $side] - 0.115}] \
        [expr {[strip fold2 $nf] - 0.165}] [expr {[get fold1 $side] + 0.115}]
}
set x_gap [expr {[get fold1 urx] + 1.5}]
vwire m1 $x_gap [get fold1 bottom] [get fold1 top] 0.3
stack $x_gap [get fold1 top]
tap pcasc $x_gap [get fold1 top]

# source array: one ring, sources on the top ring, gates on one pbias bar
dict with size(source) {}
set source_fingers [expr {[llength $source_order] * $nf}]
set source_width [expr {$source_fingers * ($l + 0.29) + 1.14}]
set x_source [expr {round(($x_end - $source_width) / 2.0)}]
fet source pfet_01v8 $x_source $y_row4 $w $l $source_fingers bottom viagt 90
set y_sp [expr {[get source dlo] + 1.5}]
set y_sn [expr {$y_sp + 1.0}]
set strips {}
set i 0
foreach unit $source_order {
    for {set k 0} {$k < $nf} {incr k} {
        set j [expr {$i * $nf + $k}]
        if {$k % 2 == 0} {
            toring source $j top
        } elseif {$unit eq "p"} {
            diode source $j bottom
        } else {
            dict lappend strips $unit [strip source $j]
        }
    }
    incr i
}
toring source $source_fingers top
gatebar source bottom
level $y_sp [dict get $strips a] $x_foldp
level $y_sn [dict get $strips b] $x_foldn
tap foldp $x_foldp $y_sp
tap foldn $x_foldn $y_sn
set x [finger source 0]
via1 $x [get source bottom]
tap pbias $x [get source bottom]

# cascode bias diode beside the array, top rings level
dict with size(pcasc) {}
set pcasc_height [expr {$w + 1.31}]
set x_pc [expr {[get source urx] + 2.0}]
fet pcdiode pfet_01v8 $x_pc [expr {[get source ury] - $pcasc_height}] $w $l $nf bottom viagt 90
toring pcdiode 0 top
toring pcdiode 2 top
diode pcdiode 1 bottom
gatebar pcdiode bottom
set x [finger pcdiode 1]
via1 $x [get pcdiode bottom]
tap pcasc $x [get pcdiode bottom]

# vdd rail over both top rings
set y_vdd [get source ury]
rect m1 [expr {$x_source + 0.1}] [expr {$y_vdd - 0.18}] [expr {[get pcdiode urx] - 0.1}] [expr {$y_vdd + 0.18}]
rect m2 $x_source [expr {$y_vdd - 0.13}] [get pcdiode urx] [expr {$y_vdd + 1.2}]
for {set x [expr {$x_source + 1.0}]} {$x < [get pcdiode urx]} {set x [expr {$x + 5.0}]} {via1 $x $y_vdd}

# trunks between the rows
connect tailp [expr {$y_c1 + 0.0}]
connect tailn [expr {$y_c1 + 1.0}]
connect degp  [expr {$y_c1 + 2.0}]
connect degn  [expr {$y_c1 + 3.0}]
connect foldp  [expr {$y_c2 + 0.0}]
connect foldn  [expr {$y_c2 + 1.0}]
connect mirror [expr {$y_c2 + 2.0}]
connect z      [expr {$y_c2 + 3.0}]
connect pcasc [expr {$y_c3 + 0.0}]
connect pbias [expr {$y_c3 + 1.0}]

# rail and output pins
pin vss m2 2.0 -0.6 0.5
pin vdd m2 [expr {$x_source + 2.0}] [expr {$y_vdd + 0.6}] 0.5
pin z m2 [expr {[finger fold2 [expr {[get fold2 nf] - 3}]] - 1.0}] [expr {$y_c2 + 3.0}]

# met4 access over the signal ports, straps over the rails
foreach name {ib inp inn z} {
    lassign $port($name) x y layer
    portpad $x $y $layer
}
select top cell
lassign [lmap v [box values] {expr {$v / 200.0}}] bx1 by1 bx2 by2
set ties(vss) [strap $by1 [expr {$by1 + 3.0}] $bx1 $bx2 [expr {(-1.2 + 0.13) / 2}] 0 $x_end]
set ties(vdd) [strap [expr {$by2 - 3.0}] $by2 $bx1 $bx2 [expr {$y_vdd + (1.2 - 0.13) / 2}] $x_source [get pcdiode urx]]
set strap(vss) [list $by1 [expr {$by1 + 3.0}]]
set strap(vdd) [list [expr {$by2 - 3.0}] $by2]

# lower-left corner to the origin, then the ports
set offset [to_origin [concat [array names dev] res]]
foreach name [lsort [array names port]] {
    lassign $port($name) x y layer half
    set x [expr {$x - [lindex $offset 0]}]
    set y [expr {$y - [lindex $offset 1]}]
    box values [iu [expr {$x - $half}]] [iu [expr {$y - $half}]] [iu [expr {$x + $half}]] [iu [expr {$y + $half}]]
    label $name FreeSans 1 0 0 0 c $layer
    port make
    puts [format "port %-4s %s %8.3f %8.3f" $name $layer $x $y]
}
foreach name {ib inp inn z} {
    lassign $port($name) x y
    puts [format "pad  %-4s %8.3f %8.3f" $name [expr {$x - [lindex $offset 0]}] [expr {$y - [lindex $offset 1]}]]
}
foreach net {vdd vss} {
    lassign $strap($net) y1 y2
    set gaps [lmap a [lrange $ties($net) 0 end-1] b [lrange $ties($net) 1 end] {expr {$b - $a}}]
    puts [format "strap %s %.3f %.3f ties %d max gap %.2f" $net [expr {$y1 - [lindex $offset 1]}] \
        [expr {$y2 - [lindex $offset 1]}] [llength $ties($net)] [tcl::mathfunc::max {*}$gaps]]
}
select top cell
puts "bbox [lmap v [box values] {expr {$v / 200.0}}] um"

# saved from inside the folder so the cell keeps its bare name
file mkdir build/layout
cd build/layout
save $cell
writeall force
gds write $cell.gds
cd ../..
quit -noprompt
