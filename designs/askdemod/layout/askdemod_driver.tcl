# ==============================================================================
# askdemod_driver.tcl   inner rails, Schmitt inverter and output stage
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]
cell_begin askdemod_driver

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# The cell sits in the rectifier's top right corner. Its origin is the slot,
# the rectifier's vdd band ends 0.62 um to the left of it, and the strip above
# the band (x < 0) holds the devices whose well is vdd, so that their well
# merges with the band's. The Schmitt inverter and the bleeder share a well on
# vddi, 1.8 um (NW.b1) clear of the band.
set t      $rule(tap)
set gap    0.45
set pitch  0.30
set band_well_right -0.62
set band_well_top    4.59
set band_tap_y       3.81

set nmos_bottom [+ $t $gap]
set well_left   [+ $band_well_right $rule(nw_space)]
set row1_bottom [+ $nmos_bottom [* 2 [half_width MN1]] $rule(nw_nact) $rule(nw_nact)]
set well_bottom [- $row1_bottom $rule(nw_nact)]
set row2_bottom [+ $row1_bottom 1.04]
set row3_bottom [+ $row2_bottom 1.05]
set strip_bottom [+ $band_well_top 0.33]

proc left_at {name left} {
    return [+ $left [half_length $name]]
}

proc right_of {name left} {
    return [+ $left [* 2 [half_length $name]]]
}

proc next_left {name left} {
    return [+ [right_of $name $left] $::pitch]
}

proc mid {name bottom} {
    return [+ $bottom [half_width $name]]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# NMOS row: output cascode, output device, Schmitt input, low inner rail
set x 0.15
device MN4 [left_at MN4 $x] [mid MN4 $nmos_bottom] -gate top
set x [next_left MN4 $x]
device MN3 [left_at MN3 $x] [mid MN3 $nmos_bottom] -gate top
set x [next_left MN3 $x]
device MN1 [left_at MN1 $x] [mid MN1 $nmos_bottom] -orient h -gate top
set x [next_left MN1 $x]
device MRN [left_at MRN $x] [mid MRN $nmos_bottom] -orient h -gate top

# vddi well, first row: the Schmitt inputs, drains facing each other on p1
set x [+ $well_left $rule(nw_nact)]
device MP2 [left_at MP2 $x] [mid MP2 $row1_bottom] -gate bottom
set x [next_left MP2 $x]
device MP1 [left_at MP1 $x] [mid MP1 $row1_bottom] -gate bottom
set mp1_right [right_of MP1 $x]
set well_right [+ $mp1_right $rule(nw_nact)]

# second row: feedback device over the p1 node, and the vddi tie
set mpf_left [- [lindex [sd MP2 1] 0] 0.15]
device MPF [left_at MPF $mpf_left] [mid MPF $row2_bottom] -orient h -gate top
set vddi_tap_right [- $well_right $rule(nw_tap)]
ntap [- $vddi_tap_right 0.80] $row2_bottom $vddi_tap_right [+ $row2_bottom $t]

# third row: bleeder, drain and gate on vssi
device MB [- $mp1_right [half_length MB]] [mid MB $row3_bottom] -gate top
set well_top [+ $row3_bottom [* 2 [half_width MB]] $rule(nw_nact)]
rect nwell $well_left $well_bottom $well_right $well_top

# strip over the band: vdd tie, output pair, high inner rail
set strip_tap_left -7.78
set x [+ $strip_tap_left 0.80 0.40]
device MP3 [left_at MP3 $x] [mid MP3 $strip_bottom] -orient h -gate bottom
set x [next_left MP3 $x]
device MP4 [left_at MP4 $x] [mid MP4 $strip_bottom] -orient h -gate top
set x [next_left MP4 $x]
device MRP [left_at MRP $x] [mid MRP $strip_bottom] -orient h -gate bottom
ntap $strip_tap_left $strip_bottom [+ $strip_tap_left 0.80] [+ $strip_bottom $t]
set strip_top [+ $strip_bottom [* 2 [half_width MP3]]]
rect nwell [- $strip_tap_left $rule(nw_tap)] [- $band_well_top 0.29] \
    $band_well_right [+ $strip_top $rule(nw_nact)]

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

set right $well_right
ptap 0 0 [- $right 0.50] $t
set vss_y [/ $t 2.0]
set vdd_y [+ [+ $strip_top $rule(nw_nact)] 0.77]

set vdd_left [- $strip_tap_left 0.02]
hwire m1 $vdd_y $vdd_left $right
foreach {name k} {MP3 1 MRP 1} {
    lassign [sd $name $k] x y
    vwire m1 $x $y $vdd_y
}
vwire m1 [+ $strip_tap_left 0.40] [+ $strip_bottom 0.10] $vdd_y

foreach {name k} {MN3 1 MN1 1 MRN 1} {
    lassign [sd $name $k] x y
    vwire m1 $x $vss_y $y
}

# MPF drain down to the tie on Metal2
lassign [sd MPF 0] x y
set y [- $y 0.05]
via1 $x $y
via1 $x $vss_y
vwire m2 $x $vss_y $y

# ------------------------------------------------------------------------------
# vddi
# ------------------------------------------------------------------------------

# Metal1 column from MP1 to the bleeder, through the tie
lassign [sd MP1 1] vddi_x y0
lassign [sd MB 1] - y1
vwire m1 $vddi_x $y0 $y1

# MRN gate along its top, then up the right edge to MP1. The wire clears
# the MRN drain via below it.
lassign [gate MRN top] xg yg
set y [+ $yg 0.13]
set rise_x [+ $vddi_x 0.14]
hwire m1 $y $xg $rise_x 0.16
vwire m1 $rise_x [- $y 0.08] [+ $y0 0.08]

# MRP drain over the strip on Metal3
set vddi_y [+ $vdd_y -0.56]
lassign [sd MRP 0] x y
vwire m1 $x $y $vddi_y
via_stack $x $vddi_y
lassign [sd MB 1] - y
set y [- $y 0.05]
path m3 [list $x $vddi_y $vddi_x $vddi_y $vddi_x $y]
via_stack $vddi_x $y

# MN4 gate up to the Metal3 line on Metal2
lassign [gate MN4 top] xg yg
set x [- $xg 0.09]
via1 $x $yg
vwire m2 $x $yg $vddi_y
via2 $x $vddi_y

# ------------------------------------------------------------------------------
# vssi
# ------------------------------------------------------------------------------

# Metal2 trunk left of the cell, to the rectifier's M12 and the strip gates
set vssi_x    -0.40
set vssi_pin  2.63
lassign [gate MP4 top] x_mp4 y_mp4
lassign [gate MRP bottom] x_mrp y_mrp
set x_mrp [+ $x_mrp 0.30]
vwire m2 $vssi_x [- $vssi_pin 0.13] $y_mp4
via1 $x_mp4 $y_mp4
hwire m2 $y_mp4 $x_mp4 $vssi_x
via1 $x_mrp $y_mrp
hwire m2 $y_mrp $x_mrp $vssi_x

# bleeder drain onto its own gate, and to the trunk on Metal3
lassign [sd MB 0] x y
lassign [gate MB top] - yg
set x_mb [+ $x 0.47]
path m1 [list $x $y $x $yg $x_mb $yg]
via_stack $x_mb $yg
via2 $vssi_x $y_mp4
path m3 [list $vssi_x $y_mp4 $vssi_x $yg $x_mb $yg]

# MRN drain up to the bleeder's gate on Metal2
lassign [sd MRN 0] x y
set y [- $y 0.05]
via1 $x $y
via1 $x $yg
vwire m2 $x $y $yg

# ------------------------------------------------------------------------------
# shaper
# ------------------------------------------------------------------------------

lassign [gate MN1 top] shaper_x y0
lassign [gate MP2 bottom] - y1
vwire m1 $shaper_x $y0 $y1 $rule(via_pad)
lassign [gate MP1 bottom] x
hwire m1 $y1 $shaper_x $x 0.16
set shaper_y [+ $y0 0.36]
via_stack $shaper_x $shaper_y
rect m3 [- $shaper_x 0.15] [- $shaper_y 0.35] [+ $shaper_x 0.15] [+ $shaper_y 0.15]

# ------------------------------------------------------------------------------
# p1
# ------------------------------------------------------------------------------

lassign [sd MP2 1] x0 y
lassign [sd MP1 0] x1
hwire m1 $y $x0 $x1 0.16
lassign [sd MPF 1] x y1
vwire m1 $x $y $y1

# MP3 gate across the strip on Metal3
set p1_y [+ $y 0.54]
via_stack $x $p1_y
lassign [gate MP3 bottom] xg yg
via_stack $xg $yg
path m3 [list $xg $yg $x $yg $x $p1_y]

# ------------------------------------------------------------------------------
# drv
# ------------------------------------------------------------------------------

# MP2 drain down the left edge of the well to the MN3 gate
lassign [sd MP2 0] x y
set drv_x [- $x 0.14]
lassign [gate MN3 top] xg yg
set drv_y [+ $yg 0.06]
hwire m1 $y $drv_x $x
vwire m1 $drv_x [- $drv_y 0.08] $y
hwire m1 $drv_y $drv_x $xg 0.16

# MN3 gate to the MN1 drain on Metal2
set x [- $xg 0.06]
lassign [sd MN1 0] x1
via1 $x $yg
via1 $x1 $yg
hwire m2 $yg $x $x1

# MPF gate back to the MP2 drain on Metal2
lassign [gate MPF top] xg yg
set yg [+ $yg 0.10]
via1 $xg $yg
via1 $drv_x $y
path m2 [list $xg $yg $drv_x $yg $drv_x $y]

# ------------------------------------------------------------------------------
# pm, nm and out
# ------------------------------------------------------------------------------

lassign [sd MP3 0] x0 y
lassign [sd MP4 1] x1
hwire m1 $y $x0 $x1 0.16
lassign [sd MN4 1] x0 y
lassign [sd MN3 0] x1
hwire m1 $y $x0 $x1 0.16

# MP4 drain down past the band tie, across to the cell edge and down to MN4
set out_y [+ $band_tap_y 0.42]
set out_x 0.16
lassign [sd MP4 0] x0 y0
lassign [sd MN4 0] x1 y1
path m1 [list $x0 $y0 $x0 $out_y $out_x $out_y $out_x $y1 $x1 $y1]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin shaper m1 $shaper_x $shaper_y 1
pin out    m1 $out_x [/ [+ $out_y $y1] 2.0] 2
pin vdd    m1 [+ $strip_tap_left 0.40] $vdd_y 3
pin vss    m1 [lindex [sd MN1 1] 0] $vss_y 4
pin vssi   m2 $vssi_x $vssi_pin 5

anchor vdd_tap   [+ $strip_tap_left 0.40] [+ $strip_bottom 0.10]
anchor vdd_right $right $vdd_y
anchor vss_rail  [+ $rule(cont_act) -$rule(cont_m1) 0.10] $vss_y
anchor well_right $well_right 0

foreach {name layer x y} [list \
    vddi m3 [/ [+ $vddi_x 0.7] 2.0] $vddi_y \
    drv  m1 $drv_x [/ [+ $drv_y [lindex [sd MP2 0] 1]] 2.0] \
    p1   m1 [lindex [sd MPF 1] 0] [+ [lindex [sd MP2 1] 1] 0.30] \
    pm   m1 [lindex [sd MP3 0] 0] [lindex [sd MP3 0] 1] \
    nm   m1 [lindex [sd MN3 0] 0] [lindex [sd MN3 0] 1]] {
    net_label $name $layer $x $y
}

cell_end
quit -noprompt
