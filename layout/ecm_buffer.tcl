# ----------------------------------------------------------------------------
# ecm_buffer.tcl    error amplifier and gate buffer layout for Magic
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# Finger width and length (um)
set drive_w    10.0  ;# XMD, XMDR, XMU and cascodes XMCG, XMCR, XMCU
set drive_l    2.0
set stack_w    1.0   ;# XMNC1, XMNC2, XMNC3
set stack_l    4.0
set load_w     10.0  ;# XMNA, XMNB
set beta_w     7.5   ;# XMXA, XMXB
set quad_l     2.0
set pair_w     10.0  ;# XM1, XM2
set pair_l     1.5
set limit_w    1.0   ;# XMLG, XMLR, XMBC
set bias_l     8.0   ;# XMLG, XMLR, XMBC, XMB1, XMB0
set clamp_w    4.5   ;# XMXG, XMXR
set clamp_l    0.5
set xmb1_w     10.0
set xmb0_w     2.5
set pu_w       4.0   ;# XMPU, XMPG, XMPR
set pu_l       2.0
set cap_w      12.0  ;# XCVR
set cap_l      12.0

# Finger maps, left to right, as gate nets (X for a dummy, < or > for a
# diode) and strip nets. Net A is the drain of XM1, XMNA and XMXA, net B that
# of XM2, XMNB and XMXB. Each drive device shares its row with its cascode,
# joined through DG, DR or DU.
set drive_gates   {B CB CB B B CB CB B B CB CB B B CB CB B A CB CB A A CB CB A}
set drive_strips  {GND DG VG DG GND DG VG DG GND DR VR DR GND DR VR DR GND DU PU DU GND DU PU DU GND}
set stack_strips  {{GND CL} {CL CM} {CM CB}}
set load_gates    {X A B B A X}
set load_strips   {A A GND B GND A A}
set beta_gates    {X A B B A X}
set beta_strips   {B B GND A GND B B}
set low_gates     {X FB VREF VREF FB X}
set low_strips    {B B TAIL A TAIL B B}
set high_gates    {X VREF FB FB VREF X}
set high_strips   {A A TAIL B TAIL A A}
set xmxg_gates    {VG VG}
set xmxg_strips   {VG YG VG}
set xmxr_gates    {VR VR}
set xmxr_strips   {VR YR VR}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# M1 trunks in the left channel
set trunk_x {
    GND 0.3  VIN 0.9  IBIAS 1.5  VREF 2.1  FB 2.7  TAIL 3.3
    A   3.9  B   4.5  VG    5.1  VR   5.7  PU 6.3  CB 6.9
}

set well_left  8.4   ;# both wells
set nmos_left  8.7   ;# first NMOS diffusion edge
set pmos_left  9.3   ;# first PMOS diffusion edge
set gap        0.6   ;# diffusion gap between cells in a row
set well_gap   2.0   ;# TAIL well to VIN well

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

set hooks  [dict create]
set owners [dict create]
cellname create ecm_buffer
load ecm_buffer

# Columns
set stack_span  [span $stack_l 1]
set drive_spans [list [span $drive_l [llength $drive_gates]] {*}[lrepeat 3 $stack_span]]
set stack_x     [lassign [lineup $nmos_left $gap $drive_spans] drive_x]
set quad_spans [list [span $quad_l [llength $load_gates]] [span $quad_l [llength $beta_gates]]]
lassign [lineup $nmos_left $gap $quad_spans] load_x beta_x
set nmos_right [expr {max([lindex $stack_x end] + $stack_span / 2.0, $beta_x + [lindex $quad_spans 1] / 2.0)}]

set pair_span  [span $pair_l [llength $low_gates]]
set pair_x     [expr {$pmos_left + $pair_span / 2.0}]
set tail_right [expr {$pair_x + $pair_span / 2.0 + 0.9}]

set clamp_spans [list [span $bias_l 1] [span $bias_l 1] [span $bias_l 1] \
    [span $clamp_l [llength $xmxg_gates]] [span $clamp_l [llength $xmxr_gates]]]
lassign [lineup $pmos_left $gap $clamp_spans] xmlg_x xmlr_x xmbc_x xmxg_x xmxr_x
set bias_spans [list [span $bias_l 1] [span $bias_l 1] [span $pu_l 1] [span $pu_l 1] [span $pu_l 1]]
set bias_x     [lineup $pmos_left $gap $bias_spans]
set vin_right  [expr {max([lindex $bias_x end] + [lindex $bias_spans end] / 2.0,
                          $xmxr_x + [lindex $clamp_spans end] / 2.0) + 0.9}]

# Substrate tie, drivers XMD, XMDR, XMU with their cascodes, and the
# cascode bias stack XMNC1 to XMNC3
set y 0.3
ptap [expr {$nmos_left + 0.1}] [expr {$nmos_right - 0.1}] $y [expr {$y + 0.36}]
set drive_y      [expr {$y + 0.9 + $drive_w / 2.0}]
set strip_tracks [tracks $drive_y {CB -3.0 CM -2.4 CL -1.8 VG -1.2 GND 0 VR 1.2 PU 2.4 DG 3.0 DR 3.6 DU 4.2}]
set gate_tracks  [tracks [expr {$drive_y + $drive_w / 2.0 + 0.29}] {B 0 A 0.6 CB 1.2}]
fingers sg13_hv_nmos $drive_w $drive_l $drive_x $drive_y $drive_gates $drive_strips
foreach x $stack_x strips $stack_strips {
    fingers sg13_hv_nmos $stack_w $stack_l $x $drive_y {>} $strips
}

# Substrate tie and load quad
#
# The quad keeps its gates 0.4 um clear of the tie's pSD (pSD.j1).
set y [expr {$drive_y + $drive_w / 2.0 + 1.95}]
ptap [expr {$nmos_left + 0.1}] [expr {$nmos_right - 0.1}] $y [expr {$y + 0.36}]
set half   [expr {max($load_w, $beta_w) / 2.0}]
set quad_y [expr {$y + 1.25 + $half}]
set strip_tracks [tracks $quad_y {A -0.6 GND 0 B 0.6}]
set gate_tracks  [tracks [expr {$quad_y + $half + 0.29}] {A 0 B 0.6}]
fingers sg13_hv_nmos $load_w $quad_l $load_x $quad_y $load_gates $load_strips
fingers sg13_hv_nmos $beta_w $quad_l $beta_x $quad_y $beta_gates $beta_strips

# Input pair in the TAIL well, ABBA over BAAB
set tail_bottom [expr {$quad_y + $half + 1.7}]
set low_y  [expr {$tail_bottom + 0.9 + $pair_w / 2.0}]
set y      [expr {$low_y + $pair_w / 2.0 + 1.35}]
set high_y [expr {$y + 1.65 + $pair_w / 2.0}]
foreach yc [list $low_y $high_y] row {low high} {
    set strip_tracks [tracks $yc {A -0.6 TAIL 0 B 0.6}]
    set gate_tracks  [tracks [expr {$yc + $pair_w / 2.0 + 0.29}] {VREF 0 FB 0.6}]
    fingers sg13_hv_pmos $pair_w $pair_l $pair_x $yc [set ${row}_gates] [set ${row}_strips]
}
ntap TAIL [expr {$pmos_left + 0.3}] [expr {$tail_right - 1.2}] $y [expr {$y + 0.86}]
set tail_top [expr {$high_y + $pair_w / 2.0 + 1.2}]
rect nwell $well_left $tail_bottom $tail_right $tail_top

# Replica clamps XMLG, XMXG and XMLR, XMXR, cascode bias source XMBC
set vin_bottom [expr {$tail_top + $well_gap}]
set half    [expr {max($clamp_w, $limit_w) / 2.0}]
set clamp_y [expr {$vin_bottom + 0.75 + $half}]
set strip_tracks [tracks $clamp_y {CB -1.8 YR -1.2 YG -0.6 VIN 0 VG 0.6 VR 1.2}]
set gate_tracks  [tracks [expr {$clamp_y + $half + 0.29}] {VG 0 VR 0.6 IBIAS 1.2}]
fingers sg13_hv_pmos $limit_w $bias_l  $xmlg_x $clamp_y {IBIAS} {VIN YG}
fingers sg13_hv_pmos $limit_w $bias_l  $xmlr_x $clamp_y {IBIAS} {VIN YR}
fingers sg13_hv_pmos $limit_w $bias_l  $xmbc_x $clamp_y {IBIAS} {VIN CB}
fingers sg13_hv_pmos $clamp_w $clamp_l $xmxg_x $clamp_y $xmxg_gates $xmxg_strips
fingers sg13_hv_pmos $clamp_w $clamp_l $xmxr_x $clamp_y $xmxr_gates $xmxr_strips

# Bias and PU mirrors, bottom aligned
set bias_y [expr {$clamp_y + $half + 1.85}]
set top    [expr {max($xmb1_w, $xmb0_w, $pu_w)}]
set strip_tracks [tracks $bias_y {VIN 0.4 IBIAS 1.0 TAIL 1.6 PU 2.2 VG 2.8 VR 3.4}]
set gate_tracks  [tracks [expr {$bias_y + $top + 0.29}] {IBIAS 0 PU 0.6}]
foreach x $bias_x w [list $xmb1_w $xmb0_w $pu_w $pu_w $pu_w] l [list $bias_l $bias_l $pu_l $pu_l $pu_l] \
        gate {IBIAS IBIAS PU PU PU} drain {TAIL IBIAS PU VG VR} {
    fingers sg13_hv_pmos $w $l $x [expr {$bias_y + $w / 2.0}] [list $gate] [list VIN $drain]
}
set y [expr {$bias_y + $top + 1.3}]
ntap VIN [expr {$pmos_left + 0.3}] [expr {$vin_right - 1.2}] $y [expr {$y + 0.86}]
rect nwell $well_left $vin_bottom $vin_right [expr {$y + 1.6}]

# Reservoir XCVR and its via stacks
#
# Both stacks stand below the bottom plate, because the VR stack carries a
# Metal5 landing of its own that must keep clear of the GND plate.
set plate [expr {$tail_bottom + 4.5}]
place [magic::gencell_makecell sg13g2::cap_cmim w $cap_w l $cap_l doports 0] \
    [expr {$tail_right + 1.4 + $cap_w / 2.0}] [expr {$plate + 0.6 + $cap_l / 2.0}]
set x [expr {$tail_right + 2.8}]
set y [expr {$tail_bottom + 1.5}]
place [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal5 nxcuts 2 nycuts 2] $x $y
rect metal5 [expr {$x - 0.73}] $y [expr {$x + 0.73}] [expr {$plate + 0.2}]
claim GND $x $y
set x [expr {$x + 3.0}]
set y [expr {$y + 1.2}]
place [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal6 nxcuts 2 nycuts 2] $x $y
rect metal6 [expr {$x - 1.05}] $y [expr {$x + 1.05}] [expr {$plate + 1.0}]
claim VR $x $y

route
ports {VIN GND IBIAS VREF FB TAIL VG VR}

file mkdir build/layout
gds write build/layout/ecm_buffer.gds
quit -noprompt
