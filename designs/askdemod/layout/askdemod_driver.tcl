# ==============================================================================
# askdemod_driver.tcl   two-inverter load driver
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]
cell_begin askdemod_driver

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Drains face right (orientation h). A riser that passes its own gate contact
# is moved out by jog to keep the Metal1 spacing to that contact.
set jog      0.14
set space    0.22
set gap      0.45
set contact  [gate_offset]
set t        $rule(tap)

set nmos_bottom [+ $t $gap]
set nmos_top    [+ $nmos_bottom [* 2 [half_width MN1]]]
set channel     [+ $nmos_top $contact 0.08 $space 0.13]
set pmos_bottom [+ $channel 0.13 $space 0.08 $contact]
set nwell_bottom [- $pmos_bottom $rule(nw_tap)]
if {$nwell_bottom - $nmos_top < $rule(nw_nact)} {
    error "N-well too close to the NMOS row"
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set x1 [+ $rule(nw_tap) [half_length MP1]]
device MP1 $x1 [+ $pmos_bottom [half_width MP1]] -orient h -gate bottom

set xn1 [+ $x1 [/ [- [device_size MP1 l] [device_size MN1 l]] 2.0]]
device MN1 $xn1 [+ $nmos_bottom [half_width MN1]] -orient h -gate top

set drv_x [+ [lindex [sd MP1 0] 0] $jog]
set x2 [+ $drv_x 0.13 $space 0.13 [half_length MN2] -0.15]
device MP2 $x2 [+ $pmos_bottom [half_width MP2]] -orient h -gate bottom
device MN2 $x2 [+ $nmos_bottom [half_width MN2]] -orient h -gate top

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

set right [+ [lindex [sd MP2 0] 0] 0.15 $rule(nw_tap)]
set pmos_top [+ $pmos_bottom [* 2 [half_width MP2]]]
set ntap_bottom [+ $pmos_top 0.50]
set ntap_top [+ $ntap_bottom $t]

ptap 0 0 $right $t
ntap $rule(nw_tap) $ntap_bottom [- $right $rule(nw_tap)] $ntap_top
rect nwell 0 $nwell_bottom $right [+ $ntap_top $rule(nw_tap)]

set vss_y [/ $t 2.0]
set vdd_y [+ $ntap_bottom [/ $t 2.0]]

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

# sources
foreach name {MP1 MP2} {
    vwire m1 [lindex [sd $name 1] 0] [lindex [sd_box $name 1] 1] $vdd_y
}
foreach name {MN1 MN2} {
    vwire m1 [lindex [sd $name 1] 0] $vss_y [lindex [sd_box $name 1] 3]
}

# shaper input
lassign [gate MN1 top] xg yg_n
lassign [gate MP1 bottom] - yg_p
vwire m1 $xg $yg_n $yg_p
hwire m1 $channel 0 $xg

# drv
vwire m1 $drv_x [lindex [sd_box MN1 0] 1] [lindex [sd_box MP1 0] 3]
lassign [gate MN2 top] xg2 yg_n
lassign [gate MP2 bottom] - yg_p
vwire m1 $xg2 $yg_n $yg_p
hwire m1 $channel $drv_x $xg2

# out
set out_x [+ [lindex [sd MN2 0] 0] $jog]
vwire m1 $out_x [lindex [sd_box MN2 0] 1] [lindex [sd_box MP2 0] 3]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin shaper m1 0.30 $channel 1
pin out    m1 $out_x $channel 2
lassign [sd MP2 1] x y
pin vdd    m1 $x [/ [+ $y [sd_reach MP2] $vdd_y] 2.0] 3
lassign [sd MN1 1] x y
pin vss    m1 $x [/ [+ $y [- [sd_reach MN1]] $vss_y] 2.0] 4

anchor vdd_rail  [+ $rule(nw_tap) $rule(cont_act) -$rule(cont_m1) 0.10] $vdd_y
anchor vdd_right [- $right $rule(nw_tap) $rule(cont_act) -$rule(cont_m1) 0.10] $vdd_y
anchor vss_rail  [+ $rule(cont_act) -$rule(cont_m1) 0.10] $vss_y

cell_end
quit -noprompt
