# ==============================================================================
# askdemod_shaper.tcl   slicer and self-sampled loop in a guard ring
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]
cell_begin askdemod_shaper

# A riser that passes its own gate contact moves out by jog, for Metal1 spacing.
set t      $rule(tap)
set jog    0.14
set ring   [+ $t [* 2 $rule(nw_tap)]]

# ------------------------------------------------------------------------------
# Bottom row: M10 and the substrate tie
# ------------------------------------------------------------------------------

set m10_left   [+ $ring $rule(nw_nact)]
set m10_bottom $m10_left
device M10 [+ $m10_left [half_length M10]] [+ $m10_bottom [half_width M10]] -orient h -gate top
set m10_right  [+ $m10_left [* 2 [half_length M10]]]
set m10_top    [+ $m10_bottom [* 2 [half_width M10]]]

# The tie keeps its pSD, 0.03 um beyond its Activ, 0.40 um from the M10 gate
# (pSD.j1), and its Metal1 clear of the M10 gate contact.
set ptap_bottom [+ $m10_top 0.49]
set ptap_top    [+ $ptap_bottom $t]
set ptap_y      [+ $ptap_bottom [/ $t 2.0]]
set rail_low    [+ $ptap_bottom $rule(cont_act)]
set rail_high   [- $ptap_top $rule(cont_act)]

# ------------------------------------------------------------------------------
# M11 in its own N-well on vss
# ------------------------------------------------------------------------------

# A well tie on each side keeps every part of M11 within 20 um of one (LU.a).
set well_left   [+ $ring $rule(nw_space)]
set well_bottom [+ $ptap_top $rule(nw_ptap)]
set tap_left    [+ $well_left $rule(nw_tap)]
set m11_left    [+ $tap_left $t 0.50]
set m11_bottom  [+ $well_bottom $rule(nw_tap)]
device M11 [+ $m11_left [half_length M11]] [+ $m11_bottom [half_width M11]] -gate top
set m11_right   [+ $m11_left [* 2 [half_length M11]]]
set m11_top     [+ $m11_bottom [* 2 [half_width M11]]]
set tap_right   [+ $m11_right 0.50]
set well_right  [+ $tap_right $t $rule(nw_tap)]
set well_top    [+ $m11_top $rule(nw_tap)]

rect nwell $well_left $well_bottom $well_right $well_top
foreach x [list $tap_left $tap_right] {
    ntap $x $m11_bottom [+ $x $t] [- $m11_top 0.20]
}

# ------------------------------------------------------------------------------
# Right column: M4 and M9 on the substrate, M5 and M3 in the vdd well
# ------------------------------------------------------------------------------

# M4 and M9 stand on end (orientation 90): drain up, gate contact to the right.
set m4_left   [+ $well_right $rule(nw_nact)]
set m4_bottom [+ $ptap_top 0.25]
device M4 [+ $m4_left [half_width M4]] [+ $m4_bottom [half_length M4]] -orient 90 -gate top
set bias_x [lindex [gate M4 top] 0]

set m9_left [+ $bias_x 0.52]
device M9 [+ $m9_left [half_width M9]] [+ $m4_bottom [half_length M9]] -orient 90 -gate top
set m9_top [+ $m4_bottom [* 2 [half_length M9]]]

set vdd_left   [max [+ $well_right $rule(nw_space)] [+ $m4_left [* 2 [half_width M4]] $rule(nw_nact)]]
set vdd_bottom [+ $m9_top $rule(nw_nact)]
set m3_bottom  [+ $vdd_bottom $rule(nw_tap)]
set m3_y       [+ $m3_bottom [half_width M3]]

set m5_left [+ $vdd_left $rule(nw_tap)]
device M5 [+ $m5_left [half_length M5]] $m3_y -gate top
set m3_left [+ $m5_left [* 2 [half_length M5]] 0.30]
device M3 [+ $m3_left [half_length M3]] $m3_y -gate bottom
set m3_right [+ $m3_left [* 2 [half_length M3]]]

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

set width  [max [+ $m10_right $rule(nw_nact) $ring] [+ $m3_right 0.50 $t $rule(nw_tap)]]
set height [+ $well_top $rule(nw_space) $ring]
set edge   $rule(nw_tap)

guard_ring $edge $edge [- $width $edge] [- $height $edge]
rect nwell $vdd_left $vdd_bottom $width $height

# ------------------------------------------------------------------------------
# vss
# ------------------------------------------------------------------------------

set ptap_right [- $m9_left 0.55]
ptap $m10_left $ptap_bottom $ptap_right $ptap_top

lassign [sd M10 1] x
set x [- $x $jog]
vwire m1 $x [lindex [sd_box M10 1] 1] $rail_high

foreach k {0 1 2} {
    vwire m1 [lindex [sd M11 $k] 0] $rail_low [lindex [sd_box M11 $k] 3]
}
foreach x [list $tap_left $tap_right] {
    vwire m1 [+ $x [/ $t 2.0]] $rail_low [+ $m11_bottom 0.10]
}

lassign [sd M4 1] x y
vwire m1 $x $rail_low $y 0.16

# ------------------------------------------------------------------------------
# bias
# ------------------------------------------------------------------------------

set m11_gate_y [lindex [gate M11 top] 1]
set m10_gate_y [lindex [gate M10 top] 1]
hwire m1 $m11_gate_y [lindex [sd M11 2] 0] [+ $bias_x 0.15] 0.16
vwire m2 $bias_x $m10_gate_y $m11_gate_y
via1 $bias_x $m10_gate_y
via1 $bias_x $m11_gate_y
via1 $bias_x [lindex [gate M4 top] 1]

# M9 drain
lassign [sd M9 0] x y
hwire m1 $y [- $bias_x 0.08] $x

# M3 gate, from below its own contact
lassign [gate M3 bottom] x y
set y [- $y 0.13]
hwire m1 $y [- $bias_x 0.08] [+ $x [gate_reach M3]]

# M5 as a diode
lassign [gate M5 top] x y
lassign [sd M5 0] xd yd
hwire m1 $y [- $bias_x 0.08] [+ $x [gate_reach M5]] 0.16
vwire m1 $xd $yd $y

# ------------------------------------------------------------------------------
# shaper
# ------------------------------------------------------------------------------

set shaper_x [lindex [sd M3 0] 0]
set shaper_y [+ [lindex [sd_box M4 0] 3] 0.45]

lassign [sd M4 0] x y
vwire m1 $x $y $shaper_y 0.16
hwire m1 $shaper_y [- $x 0.08] [+ $shaper_x 0.13]
vwire m1 $shaper_x [lindex [sd_box M3 0] 3] $shaper_y

lassign [sd M5 1] x y
hwire m1 $y $x $shaper_x 0.16

# M9 gate, over the bias wiring on Metal2
lassign [gate M9 top] x y
hwire m1 $y $x [+ $shaper_x 0.15]
set y_top [+ [lindex [sd_box M3 0] 1] 0.28]
vwire m2 $shaper_x $y $y_top
via1 $shaper_x $y
via1 $shaper_x $y_top

# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------

lassign [sd M10 0] x
set x [+ $x $jog]
set loop_y [- [lindex [sd_box M9 1] 1] 0.13]
vwire m1 $x [lindex [sd_box M10 0] 1] [+ $loop_y 0.13]
hwire m1 $loop_y [lindex [sd M9 1] 0] [+ $x 0.13]
lassign [sd M9 1] x y
vwire m1 $x $loop_y $y

# ------------------------------------------------------------------------------
# Exits over the ring
# ------------------------------------------------------------------------------

set env_y [+ $well_top 0.50]
lassign [sd M3 1] x
vwire m1 $x [lindex [sd_box M3 1] 1] [+ $env_y 0.15]
via1 $x $env_y
hwire m2 $env_y 0 $x

# The output leaves to the left on Metal3, over the Metal2 of bias and env.
via_stack $shaper_x $shaper_y
hwire m3 $shaper_y 0 $shaper_x

set vss_x [+ $m10_left 0.80]
via1 $vss_x $ptap_y
hwire m2 $ptap_y 0 $vss_x

# vdd tab on the ring, clear of its contacts
set tab_x [/ $width 2.0]
rect m1 [- $tab_x 0.15] 0 [+ $tab_x 0.15] [+ $edge 0.10]

# ------------------------------------------------------------------------------
# Ports and net names
# ------------------------------------------------------------------------------

pin env    m2 0.15 $env_y 1
pin shaper m3 0.15 $shaper_y 2
pin vdd    m1 $tab_x 0.15 3
pin vss    m2 0.15 $ptap_y 4

anchor ring_left [+ $edge [/ $t 2.0]] $height

net_label bias m2 $bias_x [/ [+ $m10_gate_y $m11_gate_y] 2.0]
net_label loop m1 [lindex [sd M9 1] 0] $loop_y

cell_end
quit -noprompt
