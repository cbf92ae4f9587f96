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

source [file join [file dirname [info script]] draw.tcl]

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
