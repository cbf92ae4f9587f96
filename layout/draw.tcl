# ----------------------------------------------------------------------------
# draw.tcl    drawing helpers of the core layout scripts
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
# drops it. A diode (gate < or >) is strapped the same way to its left or
# right strip. Strips reach a track below their end through an M1 extension,
# gates reach a track above their contact through an M1 stub.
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
        if {$net in {X < >}} {
            set side  [expr {$net eq "<" || ($net eq "X" && $k == 0) ? -1 : 1}]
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

# Magic writes rhigh without EXTBlock (111/0) and nSD (7/0). Both are added
# over the pSD of each resistor, as the kit's PCell draws them. A GDS that
# could not be mended is deleted, since Magic exits 0 after any error.
proc mend_resistors {gds} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
marker = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
select = db.Region(top.begin_shapes_rec(layout.layer(14, 0))).interacting(marker)
if marker.is_empty() or select.is_empty():
    sys.exit("no rhigh found to mend")
for number in (7, 111):
    top.shapes(layout.layer(number, 0)).insert(select.merged())
layout.write(sys.argv[1])
}
    if {[catch {exec $python -c $script $gds} message]} {
        file delete $gds
        puts stderr "mend_resistors: $message"
    }
}
