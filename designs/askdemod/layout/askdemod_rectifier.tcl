# ==============================================================================
# askdemod_rectifier.tcl   coupling, clamp, reference and peak detector
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]
cell_begin askdemod_rectifier

set t      $rule(tap)
set space  0.22

# ------------------------------------------------------------------------------
# Bottom row: the MOS capacitors, gate contacts underneath
# ------------------------------------------------------------------------------

set cap_bottom $rule(nw_tap)

set m1_left $rule(nw_tap)
device M1 [+ $m1_left [half_length M1]] [+ $cap_bottom [half_width M1]] -gate bottom
set m1_right [+ $m1_left [* 2 [half_length M1]]]
set m1_top   [+ $cap_bottom [* 2 [half_width M1]]]
set m1_well  [+ $m1_right $rule(nw_tap)]

set m13_left [+ $m1_well $rule(nw_nact)]
device M13 [+ $m13_left [half_length M13]] [+ $cap_bottom [half_width M13]] -gate bottom
set m13_right [+ $m13_left [* 2 [half_length M13]]]
set m13_top   [+ $cap_bottom [* 2 [half_width M13]]]

set m14_left [+ $m13_right 0.32]
device M14 [+ $m14_left [half_length M14]] [+ $cap_bottom [half_width M14]] -gate bottom
set m14_right [+ $m14_left [* 2 [half_length M14]]]
set m14_top   [+ $cap_bottom [* 2 [half_width M14]]]

# M1 well tie on rect
set rect_bottom [+ $m1_top 0.50]
ntap $m1_left $rect_bottom $m1_right [+ $rect_bottom $t]

# The substrate tie keeps its pSD, 0.03 um beyond its Activ, 0.40 um from the
# M13 gate (pSD.j1). It stops past the middle of M14 and leaves the top right
# corner to the driver, which the top cell places there and lets run on past
# the right edge.
set vss_bottom [+ [max $m13_top $m14_top] 0.45]
set vss_top    [+ $vss_bottom $t]
set vss_y      [+ $vss_bottom [/ $t 2.0]]
set vss_end    [+ [lindex [sd M14 1] 0] 0.30]
ptap $m13_left $vss_bottom $vss_end $vss_top

set right [+ $m14_right 0.30]

# ------------------------------------------------------------------------------
# Middle row: M2 and M6 on end over M1, then M7, M8 and M15
# ------------------------------------------------------------------------------

set row_bottom [max [+ $rect_bottom $t $rule(nw_tap) $rule(nw_nact)] [+ $vss_top 0.43]]
set row_top    [+ $row_bottom [* 2 [half_width M8]]]
set short_bottom [- $row_top [* 2 [half_width M7]]]

# M2 and M6 stand on end (orientation 90): drain up, gate contact to the right.
set m2_left $rule(nw_tap)
device M2 [+ $m2_left [half_width M2]] [+ $row_bottom [half_length M2]] -orient 90 -gate top
set m6_left [+ $m2_left [* 2 [half_width M2]] 0.78]
device M6 [+ $m6_left [half_width M6]] [+ $row_bottom [half_length M6]] -orient 90 -gate top
set m6_right [+ $m6_left [* 2 [half_width M6]]]
set stand_top [+ $row_bottom [* 2 [half_length M6]]]

set m7_left [+ [lindex [gate M6 top] 0] 0.08 $space 0.11]
device M7 [+ $m7_left [half_length M7]] [+ $short_bottom [half_width M7]] -gate top
set m8_left [+ $m7_left [* 2 [half_length M7]] 0.32]
device M8 [+ $m8_left [half_length M8]] [+ $row_bottom [half_width M8]] -gate top
set m15_left [+ $m8_left [* 2 [half_length M8]] 0.32]
device M15 [+ $m15_left [half_length M15]] [+ $short_bottom [half_width M15]] -orient h -gate top
set nb_y [lindex [gate M8 top] 1]

# ------------------------------------------------------------------------------
# Top row: M12 under the vdd tie
# ------------------------------------------------------------------------------

set m12_bottom [+ $row_top $rule(nw_nact) $rule(nw_tap)]
set m12_left   [max [+ $m6_right $rule(nw_nact) $rule(nw_tap)] [+ $m1_well $rule(nw_space) $rule(nw_tap)]]
device M12 [+ $m12_left [half_length M12]] [+ $m12_bottom [half_width M12]] -gate bottom
set m12_top   [+ $m12_bottom [* 2 [half_width M12]]]
set m12_right [+ $m12_left [* 2 [half_length M12]]]
set band_right [+ $m12_right $rule(nw_tap)]

set vdd_bottom [max [+ $m12_top 0.50] [+ $stand_top $rule(nw_nact) $rule(nw_tap)]]
set vdd_y      [+ $vdd_bottom [/ $t 2.0]]
ntap $rule(nw_tap) $vdd_bottom [- $band_right $rule(nw_tap)] [+ $vdd_bottom $t]
set height [+ $vdd_bottom $t $rule(nw_tap)]
rect nwell 0 [- $vdd_bottom $rule(nw_tap)] $band_right $height

# ------------------------------------------------------------------------------
# rect
# ------------------------------------------------------------------------------

set rail_low  [+ $rect_bottom $rule(cont_act)]
set rail_high [- [+ $rect_bottom $t] $rule(cont_act)]
foreach k {0 1 2} {
    vwire m1 [lindex [sd M1 $k] 0] [lindex [sd_box M1 $k] 1] $rail_high
}

set rect_x [/ [+ $m1_right $m13_left] 2.0]
rect m1 $m1_left $rail_low [+ $rect_x 0.13] $rail_high
lassign [gate M13 bottom] - y
vwire m1 $rect_x $y $rail_high
hwire m1 $y [- $rect_x 0.13] [lindex [sd M13 0] 0] 0.16

lassign [sd M7 0] x y
vwire m1 $x $rail_low $y
lassign [sd M6 1] x y
vwire m1 $x $rail_low $y
lassign [gate M2 top] x y
vwire m1 $x $rail_low $y 0.16

# ------------------------------------------------------------------------------
# vss
# ------------------------------------------------------------------------------

set vss_low  [+ $vss_bottom $rule(cont_act)]
set vss_high [- $vss_top $rule(cont_act)]
foreach {name k} {M13 0 M13 1 M13 2 M14 0 M14 1} {
    vwire m1 [lindex [sd $name $k] 0] [lindex [sd_box $name $k] 1] $vss_high
}

foreach name {M7 M8 M15} {
    lassign [sd $name 1] x y
    vwire m1 $x $vss_low $y
}

# M14 far contact, strapped back under the driver's corner
set strap_y [+ $m14_top 0.38]
lassign [sd M14 2] x
vwire m1 $x [lindex [sd_box M14 2] 1] [+ $strap_y 0.13]
hwire m1 $strap_y [- [lindex [sd M14 1] 0] 0.13] [+ $x 0.13]

# exit at the right edge
set exit_y [+ $cap_bottom 2.50]
lassign [sd M14 2] x
via1 $x $exit_y
hwire m2 $exit_y $x $right

# ------------------------------------------------------------------------------
# nb
# ------------------------------------------------------------------------------

lassign [gate M6 top] x
hwire m1 $nb_y $x [lindex [gate M15 top] 0] 0.16
lassign [sd M8 0] x y
vwire m1 $x $y $nb_y

lassign [sd M12 0] x y
set x [- $x 0.14]
vwire m1 $x $nb_y [lindex [sd_box M12 0] 3]

# ------------------------------------------------------------------------------
# vssi
# ------------------------------------------------------------------------------

# M12 gate leaves on Metal2 near its right end, clear of the source contact
lassign [gate M12 bottom] x vssi_y
set vssi_x [+ $x [gate_reach M12] -0.35]
via1 $vssi_x $vssi_y
rect m2 [- $vssi_x 0.15] [- $vssi_y 0.15] [+ $vssi_x 0.35] [+ $vssi_y 0.15]

# ------------------------------------------------------------------------------
# vdd
# ------------------------------------------------------------------------------

set vdd_low [+ $vdd_bottom $rule(cont_act)]
foreach name {M2 M6} {
    lassign [sd $name 0] x y
    vwire m1 $x $y $vdd_low
}
lassign [sd M12 1] x
vwire m1 $x [lindex [sd_box M12 1] 1] $vdd_low

# ------------------------------------------------------------------------------
# env
# ------------------------------------------------------------------------------

# The output leaves at the right edge below the vss tie, which keeps Metal2
# free over the top right corner for the driver.
set env_y      $vdd_y
set env_exit_y [- $vss_bottom 1.00]

lassign [sd M15 0] env_x y
set y [- $y 0.10]
via1 $env_x $y
lassign [gate M14 bottom] - y14
via1 $env_x $y14
vwire m2 $env_x $y14 $env_y
hwire m2 $env_exit_y $env_x $right

lassign [sd M2 1] x y
via1 $x $y
vwire m2 $x $y $env_y
hwire m2 $env_y [- $x 0.13] [+ $env_x 0.13]

# ------------------------------------------------------------------------------
# Ports and net names
# ------------------------------------------------------------------------------

lassign [sd M1 1] x
pin in  m1 $x [lindex [gate M1 bottom] 1] 1
pin env m2 [- $right 0.15] $env_exit_y 2
lassign [sd M6 0] x y
pin vdd m1 $x [/ [+ $y $vdd_low] 2.0] 3
pin vss m2 [- $right 0.15] $exit_y 4
pin vssi m2 $vssi_x $vssi_y 5

anchor edge      $m14_right 0
anchor vdd_rail  [- $band_right $rule(nw_tap) $rule(cont_act) -$rule(cont_m1) 0.10] $vdd_y
anchor vss_rail  [- $vss_end $rule(cont_act) -$rule(cont_m1) 0.10] $vss_y
anchor slot      [max [+ $vss_end 0.30] [+ $band_right $rule(nw_tap)]] $vss_bottom

net_label rect m1 $rect_x [/ [+ [lindex [gate M13 bottom] 1] $rail_low] 2.0]
net_label nb   m1 [+ [lindex [gate M6 top] 0] 0.30] $nb_y

cell_end
quit -noprompt
