# ----------------------------------------------------------------------------
# abl_mirror.tcl    adaptive-bias mirror layout for Magic
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# Finger width and length (um)
set mirror_w    2.0  ;# XMPD, XMPV
set mirror_l    2.0
set sense_w     2.0  ;# XMN1, XMN2
set sense_l     2.0

# Mirror fingers in one row: XMPD (D), XMPV (V) and dummies (X)
set mirror_row  {X V V D V D V V X}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# M1 trunks in the left channel
set trunk_x {GND 0.3 ISENSE 0.9 PD 1.5 TAIL 2.1 VIN 2.7}

set nmos_left   4.0   ;# first NMOS diffusion edge
set pmos_left   3.66  ;# first PMOS diffusion edge
set gap         0.32  ;# diffusion gap between mirror fingers

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc microns {args} { lmap v $args {format %.3fum $v} }

proc rect {layer x1 y1 x2 y2} {
    box values {*}[microns $x1 $y1 $x2 $y2]
    paint $layer
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent {*}[microns $x $y]
}

# The generator centres the poly rather than the diffusion when the bottom
# gate contact is left out, so the cell is moved up by 0.095 um to centre
# the diffusion on yc.
proc device {type w l nf x yc} {
    place [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf guard 0 \
        conn_gates 0 doports 0 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0] \
        $x [expr {$yc + 0.095}]
}

proc span {l nf} { expr {$nf * ($l + 0.38) + 0.3} }

proc lineup {x gap spans} {
    lmap s $spans {
        set centre [expr {$x + $s / 2.0}]
        set x [expr {$x + $s + $gap}]
        set centre
    }
}

proc tracks {base offsets} {
    dict map {net dy} $offsets { expr {$base + $dy} }
}

proc via {x y} {
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

# Every M2 track runs from its net's trunk across the whole cell, so a track
# height claimed by a second net is refused before it can short the two.
proc claim {net x y} {
    global hooks owners
    set key [format %.3f $y]
    if {[dict exists $owners $key] && [dict get $owners $key] ne $net} {
        error "the track at y = $key belongs to [dict get $owners $key], not $net"
    }
    dict set owners $key $net
    dict lappend hooks $net [list $x $y]
}

proc hook {net x y} {
    via $x $y
    claim $net $x $y
}

# Fingers with shared diffusion
#
# A dummy (gate X) is strapped on M1 to its outer strip. The finger map puts
# both its strips on one net, so all its terminals share that net and LVS
# drops it. Strips reach a track below their end through an M1 extension, gates
# reach a track above their contact through an M1 stub.
proc fingers {type w l x yc gates strips} {
    global strip_tracks gate_tracks
    set nf     [llength $gates]
    set pitch  [expr {$l + 0.38}]
    set top    [expr {$yc + $w / 2.0}]
    set bottom [expr {$yc - $w / 2.0 + 0.07}]
    device $type $w $l $nf $x $yc

    set j 0
    foreach net $strips {
        set sx [expr {$x + ($j - $nf / 2.0) * $pitch}]
        set y  [dict get $strip_tracks $net]
        if {$y + 0.15 > $top - 0.07} { error "no room on the strips for the $net track" }
        if {$y - 0.15 < $bottom} {
            rect m1 [expr {$sx - 0.13}] [expr {$y - 0.15}] [expr {$sx + 0.13}] [expr {$bottom + 0.1}]
        }
        hook $net $sx $y
        incr j
    }

    set k 0
    foreach net $gates {
        set gx [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
        if {$net eq "X"} {
            set side  [expr {$k == 0 ? -1 : 1}]
            set sx    [expr {$gx + $side * $pitch / 2.0}]
            set inner [expr {$gx + $side * ($l / 2.0 - 0.3)}]
            rect m1 [expr {min($sx - 0.13, $inner)}] [expr {$top - 0.4}] \
                    [expr {max($sx + 0.13, $inner)}] [expr {$top + 0.3}]
        } else {
            set y [dict get $gate_tracks $net]
            if {$y < $top + 0.29} { error "the $net gate track lies below the contacts" }
            rect m1 [expr {$gx - 0.13}] [expr {$top + 0.14}] [expr {$gx + 0.13}] [expr {$y + 0.15}]
            hook $net $gx $y
        }
        incr k
    }
}

proc ptap {x1 x2 y1 y2} {
    box values {*}[microns $x1 $y1 $x2 $y2]
    sg13g2::hvsubconn_draw
    foreach x [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
        hook GND $x [expr {($y1 + $y2) / 2.0}]
    }
}

# The kit has no generator for a lone well tie, so it is painted the way the
# kit's guard ring paints one
proc ntap {net x1 x2 y1 y2} {
    rect hvnsc $x1 $y1 $x2 $y2
    rect hvnsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1    [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    foreach x [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
        hook $net $x [expr {($y1 + $y2) / 2.0}]
    }
}

# Tracks and trunks
#
# A net with no trunk is joined by its tracks alone, which then span only
# its own hooks.
proc route {} {
    global hooks trunk_x
    dict for {net points} $hooks {
        set ys [lsort -real -unique [lmap p $points {lindex $p 1}]]
        set trunk [expr {[dict exists $trunk_x $net] ? [dict get $trunk_x $net] : ""}]
        foreach y $ys {
            set xs [lmap p $points { if {[lindex $p 1] != $y} continue; lindex $p 0 }]
            if {$trunk ne ""} { lappend xs $trunk }
            set left  [tcl::mathfunc::min {*}$xs]
            set right [tcl::mathfunc::max {*}$xs]
            rect m2 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
            if {$trunk ne ""} { via $trunk $y }
        }
        if {$trunk ne ""} {
            rect m1 [expr {$trunk - 0.15}] [expr {[lindex $ys 0] - 0.15}] \
                    [expr {$trunk + 0.15}] [expr {[lindex $ys end] + 0.15}]
        }
    }
}

proc ports {nets} {
    global hooks trunk_x
    foreach net $nets {
        set x [expr {[dict get $trunk_x $net] + 0.45}]
        set y [lindex [dict get $hooks $net] 0 1]
        box values {*}[microns $x $y $x $y]
        label $net c m2
    }
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

set hooks  [dict create]
set owners [dict create]
cellname create abl_mirror
load abl_mirror

# Substrate tie and sense mirror XMN1, XMN2
set y 0.3
set span [span $sense_l 2]
ptap [expr {$nmos_left - 0.4}] [expr {$nmos_left + $span + 0.4}] $y [expr {$y + 0.36}]
set sense_x [expr {$nmos_left + $span / 2.0}]
set sense_y [expr {$y + 0.9 + $sense_w / 2.0}]
set strip_tracks [tracks $sense_y {GND -0.6 ISENSE 0 PD 0.6}]
set gate_tracks  [tracks [expr {$sense_y + $sense_w / 2.0 + 0.29}] {ISENSE 0}]
fingers sg13_hv_nmos $sense_w $sense_l $sense_x $sense_y {ISENSE ISENSE} {ISENSE GND PD}

# Mirror row in the VIN well
#
# Every finger is a device of its own with its source on the left, because
# a finger of XMPD between two of XMPV has no diffusion to share with them.
set well_y   [expr {$sense_y + $sense_w / 2.0 + 1.2}]
set mirror_y [expr {$well_y + 0.7 + $mirror_w / 2.0}]
set span [span $mirror_l 1]
set strip_tracks [tracks $mirror_y {VIN -0.6 PD 0 TAIL 0.6}]
set gate_tracks  [tracks [expr {$mirror_y + $mirror_w / 2.0 + 0.29}] {PD 0}]
foreach finger $mirror_row x [lineup $pmos_left $gap [lrepeat [llength $mirror_row] $span]] {
    set gate  [dict get {V PD D PD X X} $finger]
    set drain [dict get {V TAIL D PD X VIN} $finger]
    fingers sg13_hv_pmos $mirror_w $mirror_l $x $mirror_y [list $gate] [list VIN $drain]
}
set pmos_right [expr {$x + $span / 2.0}]
set y [expr {$mirror_y + $mirror_w / 2.0 + 0.97}]
ntap VIN $pmos_left $pmos_right $y [expr {$y + 0.86}]
rect nwell [expr {$pmos_left - 0.9}] $well_y [expr {$pmos_right + 0.9}] [expr {$y + 1.63}]

route
ports {VIN GND ISENSE TAIL}

file mkdir build/layout
gds write build/layout/abl_mirror.gds
quit -noprompt
