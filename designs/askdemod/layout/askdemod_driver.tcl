# ==============================================================================
# askdemod_driver.tcl   Schmitt inverter and output inverter
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]
cell_begin askdemod_driver

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Every drain faces right (orientation h). A riser that passes its own gate
# contact is moved out by jog to keep the Metal1 spacing to that contact.
set jog      0.14
set space    0.22
set gap      0.45
set pitch    0.30
set contact  [gate_offset]
set t        $rule(tap)

set nmos_bottom [+ $t $gap]
set nmos_top    [+ $nmos_bottom [* 2 [max {*}[lmap name {MN1 MN2 MN3 MNF} {half_width $name}]]]]
set channel     [+ $nmos_top $contact 0.08 $space 0.13]
set pmos_bottom [+ $channel 0.13 $space 0.08 $contact]
set nwell_bottom [- $pmos_bottom $rule(nw_tap)]
if {$nwell_bottom - $nmos_top < $rule(nw_nact)} {
    error "N-well too close to the NMOS row"
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# NMOS row: the two stacked inputs, the feedback device, then the output
set mn1_left 0.15
device MN1 [+ $mn1_left [half_length MN1]] [+ $nmos_bottom [half_width MN1]] -orient h -gate top
set mn2_left [+ $mn1_left [* 2 [half_length MN1]] $pitch]
device MN2 [+ $mn2_left [half_length MN2]] [+ $nmos_bottom [half_width MN2]] -orient h -gate top
set mnf_left [+ $mn2_left [* 2 [half_length MN2]] $pitch]
device MNF [+ $mnf_left [half_length MNF]] [+ $nmos_bottom [half_width MNF]] -orient h -gate top
set mnf_right [+ $mnf_left [* 2 [half_length MNF]]]

# PMOS row: the two stacked inputs, then the output
set mp1_left $rule(nw_tap)
device MP1 [+ $mp1_left [half_length MP1]] [+ $pmos_bottom [half_width MP1]] -orient h -gate bottom
set mp2_left [+ $mp1_left [* 2 [half_length MP1]] $pitch]
device MP2 [+ $mp2_left [half_length MP2]] [+ $pmos_bottom [half_width MP2]] -orient h -gate bottom
set mp2_right [+ $mp2_left [* 2 [half_length MP2]]]

# MN3 and MP3 share their right edge, so that out rises straight. The gaps
# clear the MNF drain via and the MP2 drain riser.
set right_edge [max [+ $mnf_right 0.30 [* 2 [half_length MN3]]] \
    [+ $mp2_right 0.28 [* 2 [half_length MP3]]]]
set x [- $right_edge [half_length MN3]]
device MN3 $x [+ $nmos_bottom [half_width MN3]] -orient h -gate top
set x [- $right_edge [half_length MP3]]
device MP3 $x [+ $pmos_bottom [half_width MP3]] -orient h -gate bottom

# MPF sits over MP2 with its source above the source of MP2. Both gates end
# 0.18 um past their Activ (Gat.c), and the ends keep Gat.b between them.
set endcap     0.18
set mpf_bottom [+ $pmos_bottom [* 2 [half_width MP2]] $endcap 0.18 $endcap]
device MPF [+ $mp2_left [half_length MPF]] [+ $mpf_bottom [half_width MPF]] -orient h -gate top

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

set right [+ $right_edge $rule(nw_tap)]
set pmos_top [+ $pmos_bottom [* 2 [max {*}[lmap name {MP1 MP2 MP3} {half_width $name}]]]]
set ntap_bottom [+ $pmos_top 0.50]
set ntap_top [+ $ntap_bottom $t]

ptap 0 0 $right $t
ntap $rule(nw_tap) $ntap_bottom [- $right $rule(nw_tap)] $ntap_top
rect nwell 0 $nwell_bottom $right [+ $ntap_top $rule(nw_tap)]

set vss_y [/ $t 2.0]
set vdd_y [+ $ntap_bottom [/ $t 2.0]]

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

foreach name {MP1 MP3} {
    vwire m1 [lindex [sd $name 1] 0] [lindex [sd_box $name 1] 1] $vdd_y
}
foreach name {MN1 MN3} {
    vwire m1 [lindex [sd $name 1] 0] $vss_y [lindex [sd_box $name 1] 3]
}

# MNF drain up to the n-tap and MPF drain down to the p-tap, on Metal2
lassign [sd MNF 0] x y
set x [+ $x $jog]
via1 $x $y
via1 $x $vdd_y
vwire m2 $x $y $vdd_y

lassign [sd MPF 0] x y
set x [+ $x $jog]
via1 $x $y
via1 $x $vss_y
vwire m2 $x $vss_y $y

# ------------------------------------------------------------------------------
# n1 and p1
# ------------------------------------------------------------------------------

# n1 runs under the NMOS row, between the drain contacts and the tie.
set n1_y [+ $t [- $rule(cont_act)] 0.18 0.08]
hwire m1 $n1_y [lindex [sd MN1 0] 0] [lindex [sd MNF 1] 0] 0.16
foreach {name k} {MN1 0 MN2 1 MNF 1} {
    lassign [sd $name $k] x y
    vwire m1 $x [- $n1_y 0.08] $y
}

lassign [sd MP1 0] x0 y
lassign [sd MP2 1] x1
hwire m1 $y $x0 $x1
vwire m1 $x1 $y [lindex [sd MPF 1] 1]

# ------------------------------------------------------------------------------
# shaper input
# ------------------------------------------------------------------------------

lassign [gate MN2 top] xg yg_n
lassign [gate MP1 bottom] - yg_p
vwire m1 $xg $yg_n $yg_p
lassign [gate MN1 top] xg
vwire m1 $xg $yg_n $channel
lassign [gate MP2 bottom] xg
set shaper_end [+ $xg [- [gate_reach MP2]] 0.15]
vwire m1 $shaper_end $channel $yg_p
hwire m1 $channel 0 $shaper_end

# ------------------------------------------------------------------------------
# drv
# ------------------------------------------------------------------------------

# MN2 drain to the MNF gate on Metal2, under the shaper input
lassign [sd MN2 0] x0 y0
lassign [gate MNF top] xg y1
set x1 [+ $xg [- [gate_reach MNF]] 1.00]
via1 $x0 $y0
via1 $x1 $y1
path m2 [list $x0 $y0 $x1 $y0 $x1 $y1]

# MNF gate up to the channel and across to the output pair
set drv_x [+ $xg 1.00]
vwire m1 $drv_x $y1 $channel
lassign [gate MP3 bottom] xg
vwire m1 $xg $yg_n $yg_p
hwire m1 $channel $drv_x $xg

# MP2 drain down to the channel and up to the MPF gate
lassign [sd MP2 0] x
set x [+ $x $jog]
lassign [gate MPF top] xg yg
set yg [+ $yg $jog]
vwire m1 $x $channel $yg
hwire m1 $yg $xg [+ $x 0.13]

# ------------------------------------------------------------------------------
# out
# ------------------------------------------------------------------------------

set out_x [+ [lindex [sd MN3 0] 0] $jog]
vwire m1 $out_x [lindex [sd_box MN3 0] 1] [lindex [sd_box MP3 0] 3]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin shaper m1 0.30 $channel 1
pin out    m1 $out_x $channel 2
lassign [sd MP1 1] x y
pin vdd    m1 $x [/ [+ $y [sd_reach MP1] $vdd_y] 2.0] 3
lassign [sd MN1 1] x y
pin vss    m1 $x [/ [+ $y [- [sd_reach MN1]] $vss_y] 2.0] 4

anchor vdd_rail  [+ $rule(nw_tap) $rule(cont_act) -$rule(cont_m1) 0.10] $vdd_y
anchor vdd_right [- $right $rule(nw_tap) $rule(cont_act) -$rule(cont_m1) 0.10] $vdd_y
anchor vss_rail  [+ $rule(cont_act) -$rule(cont_m1) 0.10] $vss_y

net_label drv m1 $drv_x $channel

cell_end
quit -noprompt
