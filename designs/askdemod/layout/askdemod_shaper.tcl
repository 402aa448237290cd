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

# M10 has its drain at the left (orientation 0) and M9 its source there
# (orientation h), so the loop rises at the left edge.
set m10_left   [+ $ring $rule(nw_nact)]
set m10_bottom $m10_left
device M10 [+ $m10_left [half_length M10]] [+ $m10_bottom [half_width M10]] -gate top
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
# M9 in the gap above the M11 well
# ------------------------------------------------------------------------------

# The gap that NW.b1 leaves between the M11 well and the ring's well is wide
# enough for the 0.3 um diffusion of M9 with NW.d1 on both sides.
set m9_bottom [+ $well_top $rule(nw_nact)]
device M9 [+ $m10_left [half_length M9]] [+ $m9_bottom [half_width M9]] -orient h -gate top
set m9_top    [+ $m9_bottom [* 2 [half_width M9]]]

# ------------------------------------------------------------------------------
# Right column: M4 on the substrate, M3 and M5 in their own N-well on env
# ------------------------------------------------------------------------------

# M3 sits over M5 and the two share one gate contact, so both must have the
# same length.
if {[device_size M3 l] != [device_size M5 l]} {
    error "M3 and M5 differ in length and cannot share a gate contact"
}

# M4 stands on end (orientation 90) in the gap between the wells: drain up,
# gate contact to the right. Where M10 reaches under it, M4 moves right until
# the bias trunk clears the riser from the M10 source to the tie by at least
# 0.18 um.
set m10_riser [+ [lindex [sd M10 1] 0] $jog $rule(wire)]
set m4_left  [max [+ $well_right $rule(nw_nact)] \
                  [- [+ $m10_riser 0.18 $rule(via_pad)] [* 2 [half_width M4]] [gate_offset]]]
set m4_right [+ $m4_left [* 2 [half_width M4]]]
set bias_x   [+ $m4_right [gate_offset]]

# The ThickGateOx of M3 and M5 stays 0.86 um (TGO.f) clear of that of M4,
# or the two merge through a sliver where M4 ends beside M5.
set env_left [max [+ $well_right $rule(nw_space)] [+ $m4_right $rule(nw_nact)] \
                  [+ $m4_right [* 2 $rule(tgo_grow)] $rule(tgo_width) 0.02 [- $rule(nw_tap)]]]
set env_top  $well_top
set pair_left   [+ $env_left $rule(nw_tap)]
set pair_x      [+ $pair_left [half_length M3]]
set pair_right  [+ $pair_left [* 2 [half_length M3]]]

# The env tie is 0.50 um above M3, outside the pSD that M3 carries past its gate.
set env_tap_top    [- $env_top $rule(nw_tap)]
set env_tap_bottom [- $env_tap_top $t]
set env_tap_y      [+ $env_tap_bottom [/ $t 2.0]]
set m3_top         [- $env_tap_bottom 0.50]
set m3_bottom      [- $m3_top [* 2 [half_width M3]]]
device M3 $pair_x [+ $m3_bottom [half_width M3]] -orient h -gate bottom

set pair_gate_y [- $m3_bottom [gate_offset]]
set m5_top      [- $pair_gate_y [gate_offset]]
set m5_bottom   [- $m5_top [* 2 [half_width M5]]]
device M5 $pair_x [+ $m5_bottom [half_width M5]] -gate top

set env_bottom [- $m5_bottom $rule(nw_tap)]
set env_right  [+ $pair_right $rule(nw_tap)]
rect nwell $env_left $env_bottom $env_right $env_top
ntap $pair_left $env_tap_bottom $pair_right $env_tap_top

# The shaper node runs under M5 to the M4 drain, so M4 ends just below it.
set shaper_low [- $m5_bottom 0.45]
set m4_top     [+ $shaper_low [- $jog] [/ $rule(cont) 2.0] $rule(cont_act)]
device M4 [+ $m4_left [half_width M4]] [- $m4_top [half_length M4]] -orient 90 -gate top

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

set width  [max [+ $m10_right $rule(nw_nact) $ring] [+ $env_right $rule(nw_space) $ring]]
set height [+ $well_top $rule(nw_space) $ring]
set edge   $rule(nw_tap)

guard_ring $edge $edge [- $width $edge] [- $height $edge]

# ------------------------------------------------------------------------------
# vss
# ------------------------------------------------------------------------------

# The tie starts clear of the loop riser and reaches under M4, or past the
# M10 source where M10 is the longer.
lassign [sd M10 1] x
set x [+ $x $jog]
set ptap_left  [+ $m10_left 0.45]
set ptap_right [max [+ $m4_right 0.30] [+ $x 0.30]]
ptap $ptap_left $ptap_bottom $ptap_right $ptap_top
vwire m1 $x [lindex [sd_box M10 1] 1] $rail_high

for {set k 0} {$k <= $term(M11,nf)} {incr k} {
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
set m4_gate_y  [lindex [gate M4 top] 1]

# trunk on Metal2 beside M4
vwire m2 $bias_x $m10_gate_y $m11_gate_y
foreach y [list $m10_gate_y $m4_gate_y $pair_gate_y $m11_gate_y] {
    via1 $bias_x $y
}

lassign [gate M10 top] x
set x [+ $x [gate_reach M10] -0.30]
via1 $x $m10_gate_y
hwire m2 $m10_gate_y $x $bias_x

hwire m1 $m11_gate_y [lindex [sd M11 $term(M11,nf)] 0] [+ $bias_x 0.15] 0.16

# M9 drain straight down onto the M11 gate contact
lassign [sd M9 0] x y
vwire m1 $x $m11_gate_y $y

# M3 and M5 gates, and M5 as a diode
hwire m1 $pair_gate_y $bias_x $pair_x 0.16
lassign [sd M5 0] x y
vwire m1 $x $y [+ $pair_gate_y 0.08]

# ------------------------------------------------------------------------------
# shaper
# ------------------------------------------------------------------------------

# One riser on the shaper side of M3 and M5, moved out past their shared gate
# contact
set shaper_x [+ [lindex [sd M3 0] 0] $jog]
set shaper_y [lindex [sd M3 0] 1]
vwire m1 $shaper_x $shaper_low [lindex [sd_box M3 0] 3]

lassign [sd M4 0] x y
vwire m1 $x $y $shaper_low
hwire m1 $shaper_low [- $x 0.13] [+ $shaper_x 0.13]

# The M9 gate and the output meet on Metal3, over the bias and env wiring.
lassign [gate M9 top] x y
set x [+ $x [gate_reach M9] -1.00]
via_stack $x $y
vwire m3 $x $shaper_y $y
via_stack $shaper_x $shaper_y
hwire m3 $shaper_y 0 $shaper_x

# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------

lassign [sd M10 0] x
set x [- $x $jog]
vwire m1 $x [lindex [sd_box M10 0] 1] [lindex [sd_box M9 1] 3]

# ------------------------------------------------------------------------------
# env
# ------------------------------------------------------------------------------

lassign [sd M3 1] x y
vwire m1 $x $y $env_tap_y

# It enters at the left on Metal2, climbs inside the ring and crosses over M9.
set env_y    [+ $well_top 0.50]
set env_x    [+ $ring -0.45]
set entry_y  [- $m5_bottom 1.00]
set tap_x    [+ $pair_x 0.10]
via1 $tap_x $env_tap_y
hwire m2 $entry_y 0 $env_x
path m2 [list $env_x $entry_y $env_x $env_y $tap_x $env_y $tap_x $env_tap_y]

# ------------------------------------------------------------------------------
# Exits over the ring
# ------------------------------------------------------------------------------

set vss_x [+ $ptap_left 0.80]
via1 $vss_x $ptap_y
hwire m2 $ptap_y 0 $vss_x

# vdd tab on the ring, clear of its contacts
set tab_x [/ $width 2.0]
rect m1 [- $tab_x 0.15] 0 [+ $tab_x 0.15] [+ $edge 0.10]

# ------------------------------------------------------------------------------
# Ports and net names
# ------------------------------------------------------------------------------

pin env    m2 0.15 $entry_y 1
pin shaper m3 0.15 $shaper_y 2
pin vdd    m1 $tab_x 0.15 3
pin vss    m2 0.15 $ptap_y 4

anchor ring_left [+ $edge [/ $t 2.0]] $height

net_label bias m2 $bias_x [/ [+ $m10_gate_y $m4_gate_y] 2.0]
net_label loop m1 [- [lindex [sd M10 0] 0] $jog] [/ [+ $ptap_y $m11_gate_y] 2.0]

cell_end
quit -noprompt
