# ==============================================================================
# askdemod.tcl   ASK demodulator top cell
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

set cell_anchors [dict create]
foreach name {askdemod_rectifier askdemod_shaper askdemod_driver} {
    source [file join $build layout $name.anchors.tcl]
}
addpath [file join $build mag]

cell_begin askdemod

proc anchor_of {cell name} {
    return [dict get $::cell_anchors $cell $name]
}

proc at {cell name} {
    lassign [anchor_of $cell $name] x y
    lassign $::origin($cell) x0 y0
    return [list [+ $x $x0] [+ $y $y0]]
}

# getcell puts the lower left corner of the cell's box, not its origin, at
# the box, so the origin is given back by the cell's own lower left corner.
proc place {cell x y} {
    set ::origin($cell) [list $x $y]
    lassign [anchor_of $cell lower_left] dx dy
    setbox [+ $x $dx] [+ $y $dy] [+ $x $dx] [+ $y $dy]
    getcell $cell
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# The driver fills the rectifier's top right corner, its tie in line with the
# rectifier's, and runs on past the rectifier's right edge.
place askdemod_rectifier 0 0
lassign [at askdemod_rectifier slot] driver_x slot_y
place askdemod_driver $driver_x $slot_y

# The shaper's guard ring keeps NW.d1 and the ThickGateOx space (TGO.e) from
# the outer Activ of the rectifier and the driver, each Activ carrying 0.27 um
# of ThickGateOx.
set tgo_edge  0.27
set tgo_space 0.86
set t         $rule(tap)

set outer [max [lindex [at askdemod_rectifier edge] 0] [lindex [at askdemod_driver corner] 0]]
set shaper_x [max [+ $outer $tgo_edge $tgo_space $tgo_edge -$rule(nw_tap)] \
    [+ [lindex [at askdemod_driver well_right] 0] $rule(nw_space)]]
place askdemod_shaper $shaper_x 0

set gap_x [/ [+ [lindex [at askdemod_rectifier corner] 0] $shaper_x] 2.0]

# ------------------------------------------------------------------------------
# env
# ------------------------------------------------------------------------------

lassign [at askdemod_rectifier env] x0 y0
lassign [at askdemod_shaper env] x1 y1
path m2 [list $x0 $y0 $gap_x $y0 $gap_x $y1 $x1 $y1]

# ------------------------------------------------------------------------------
# vdd
# ------------------------------------------------------------------------------

# The driver's strip tie drops onto the rectifier's band tie, and the
# driver's rail runs on over the shaper's ring.
lassign [at askdemod_driver vdd_tap] x y0
lassign [at askdemod_rectifier vdd_rail] - y1
vwire m1 $x $y1 $y0

lassign [at askdemod_driver vdd_right] x0 y
lassign [at askdemod_shaper ring_left] x1 y1
set ring_y [- $y1 $rule(nw_tap) [/ $t 2.0]]
path m1 [list $x0 $y $x1 $y $x1 $ring_y]

# ------------------------------------------------------------------------------
# vss
# ------------------------------------------------------------------------------

lassign [at askdemod_rectifier vss_rail] x0 y
lassign [at askdemod_driver vss_rail] x1
hwire m1 $y $x0 $x1 0.18

lassign [at askdemod_rectifier vss] x0 y0
lassign [at askdemod_shaper vss] x1 y1
path m2 [list $x0 $y0 $gap_x $y0 $gap_x $y1 $x1 $y1]

# ------------------------------------------------------------------------------
# vssi
# ------------------------------------------------------------------------------

lassign [at askdemod_rectifier vssi] x0 y
lassign [at askdemod_driver vssi] x1
hwire m2 $y $x0 $x1

# ------------------------------------------------------------------------------
# shaper
# ------------------------------------------------------------------------------

lassign [at askdemod_shaper shaper] x0 y0
lassign [at askdemod_driver shaper] x1 y1
path m3 [list $x0 $y0 $x1 $y0 $x1 $y1]
via_stack $x1 $y1

# ------------------------------------------------------------------------------
# Ports and net names
# ------------------------------------------------------------------------------

pin in  m1 {*}[at askdemod_rectifier in] 1
pin out m1 {*}[at askdemod_driver out] 2
lassign [at askdemod_driver vdd_right] x0 y
pin vdd m1 [/ [+ $x0 [lindex [at askdemod_shaper ring_left] 0]] 2.0] $y 3
pin vss m2 $gap_x [/ [+ [lindex [at askdemod_rectifier vss] 1] [lindex [at askdemod_shaper vss] 1]] 2.0] 4

lassign [at askdemod_shaper env] x y
net_label env    m2 [- $x 0.30] $y
net_label shaper m3 [/ [+ [lindex [at askdemod_shaper shaper] 0] $driver_x] 2.0] \
    [lindex [at askdemod_shaper shaper] 1]

cell_end
quit -noprompt
