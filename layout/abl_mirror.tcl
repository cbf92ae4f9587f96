# ----------------------------------------------------------------------------
# abl_mirror.tcl    adaptive-bias mirror layout for Magic
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# Finger width and length (um)
set mirror_w    2.0  ;# XMPD, XMPV
set mirror_l    2.0
set sense_w     2.0  ;# XMN1, XMN2, XMCN
set sense_l     2.0  ;# XMN1, XMN2
set cascode_l   1.0  ;# XMCN
set shield_w    1.8  ;# XMCS, one unit finger of M55
set shield_l    0.5

# Mirror fingers in one row: XMPD (D), XMPV (V), XMPW (W) and dummies (X)
set mirror_row  {X W V D W D V W X}

# Filter: XRF1 and XRF2 in series, XCF from PG to VIN
set filter_w    0.5
set filter_l    34.0
set filter_dx   2.0
set filter_cap  34.0

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# M1 trunks in the left channel
set trunk_x {GND 0.3 ISENSE 0.9 PD 1.5 TAIL 2.1 VIN 2.7 SN 3.3}

set nmos_left   4.6   ;# first NMOS diffusion edge
set pmos_left   4.26  ;# first PMOS diffusion edge
set gap         0.32  ;# diffusion gap between mirror fingers
set nmos_gap    0.6   ;# diffusion gap between NMOS devices

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

set hooks  [dict create]
set owners [dict create]
cellname create abl_mirror
load abl_mirror

# Substrate tie, sense mirror XMN1, XMN2 and cascode XMCN
set y 0.3
set spans [list [span $sense_l 2] [span $cascode_l 2]]
lassign [lineup $nmos_left $nmos_gap $spans] sense_x cascode_x
set nmos_right [expr {$cascode_x + [lindex $spans 1] / 2.0}]
ptap [expr {$nmos_left - 0.4}] [expr {$nmos_right + 0.4}] $y [expr {$y + 0.36}]
set sense_y [expr {$y + 1.5 + $sense_w / 2.0}]
set strip_tracks [tracks $sense_y {PD -1.2 GND -0.6 SN 0 PN 0.6}]
set gate_tracks  [tracks [expr {$sense_y + $sense_w / 2.0 + 0.29}] {SN 0 TAIL 0.6}]
fingers sg13_hv_nmos $sense_w $sense_l $sense_x $sense_y {SN SN} {SN GND PN}
fingers sg13_hv_nmos $sense_w $cascode_l $cascode_x $sense_y {TAIL TAIL} {PN PD PN}

# Mirror row and sense cascode XMCS in the VIN well
#
# Every finger is a device of its own with its source on the left, because
# a finger of XMPD between two of XMPV has no diffusion to share with them.
# The filtered fingers of XMPV (V) take their gates on PG, the direct ones of
# XMPW (W) on PD.
set well_y   [expr {$sense_y + $sense_w / 2.0 + 1.8}]
set mirror_y [expr {$well_y + 0.7 + $mirror_w / 2.0}]
set span [span $mirror_l 1]
set strip_tracks [tracks $mirror_y {SN -1.8 ISENSE -1.2 VIN -0.6 PD 0 TAIL 0.6}]
set gate_tracks  [tracks [expr {$mirror_y + $mirror_w / 2.0 + 0.29}] {PD 0 GND 0.6 PG 1.2}]
foreach finger $mirror_row x [lineup $pmos_left $gap [lrepeat [llength $mirror_row] $span]] {
    set gate  [dict get {V PG W PD D PD X X} $finger]
    set drain [dict get {V TAIL W TAIL D PD X VIN} $finger]
    fingers sg13_hv_pmos $mirror_w $mirror_l $x $mirror_y [list $gate] [list VIN $drain]
}
set shield_span [span $shield_l 1]
set x [expr {$x + $span / 2.0 + $nmos_gap + $shield_span / 2.0}]
fingers sg13_hv_pmos $shield_w $shield_l $x $mirror_y {GND} {ISENSE SN}
set pmos_right [expr {$x + $shield_span / 2.0}]
set y [expr {$mirror_y + $mirror_w / 2.0 + 2.17}]
ntap VIN $pmos_left $pmos_right $y [expr {$y + 0.86}]
set well_right [expr {$pmos_right + 0.9}]
rect nwell [expr {$pmos_left - 0.9}] $well_y $well_right [expr {$y + 1.63}]

# Filter resistors XRF1 and XRF2, standing right of the well
#
# Each bottom contact sits on the gate track of its net, PD or PG, so the
# track runs on to it. The top contacts meet on Metal1 as net PR.
set contact 17.24
set x1 [expr {$well_right + 2.5}]
set x2 [expr {$x1 + $filter_dx}]
foreach x [list $x1 $x2] net {PD PG} {
    set y [dict get $gate_tracks $net]
    place [magic::gencell_makecell sg13g2::rhigh w $filter_w l $filter_l nx 1 \
        guard 0 bar 0 vias 0 doports 0 snake 0] $x [expr {$y + $contact}]
    hook $net $x $y
}
set top1 [expr {[dict get $gate_tracks PD] + 2.0 * $contact}]
set top2 [expr {[dict get $gate_tracks PG] + 2.0 * $contact}]
rect m1 [expr {$x1 - 0.23}] [expr {$top1 - 0.15}] [expr {$x1 + 0.23}] [expr {$top2 + 0.15}]
rect m1 [expr {$x1 - 0.23}] [expr {$top2 - 0.15}] [expr {$x2 + 0.23}] [expr {$top2 + 0.15}]

# Filter capacitor XCF and its via stacks
#
# As in the buffer, both stacks stand outside the bottom plate: VIN lands on
# the Metal5 plate, PG reaches the top plate on TopMetal1.
set x [expr {$x2 + 3.0}]
set y [dict get $gate_tracks PG]
place [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal6 nxcuts 2 nycuts 2] $x $y
set pg_x $x
set pg_y $y
claim PG $x $y
set x [expr {$x + 3.0}]
set y [dict get $strip_tracks VIN]
place [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal5 nxcuts 2 nycuts 2] $x $y
claim VIN $x $y
set plate [expr {$x + 2.0}]
place [magic::gencell_makecell sg13g2::cap_cmim w $filter_cap l $filter_cap doports 0] \
    [expr {$plate + 0.6 + $filter_cap / 2.0}] [expr {0.6 + $filter_cap / 2.0}]
rect metal5 [expr {$x - 0.73}] [expr {$y - 0.73}] [expr {$plate + 0.2}] [expr {$y + 0.73}]
rect metal6 [expr {$pg_x - 1.05}] [expr {$pg_y - 1.05}] [expr {$plate + 1.0}] [expr {$pg_y + 1.05}]

route
ports {VIN GND ISENSE TAIL}

file mkdir build/layout
gds write build/layout/abl_mirror.gds
mend_resistors build/layout/abl_mirror.gds
quit -noprompt
