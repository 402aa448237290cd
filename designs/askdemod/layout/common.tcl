# ==============================================================================
# common.tcl   shared procedures for the askdemod Magic layouts
# ==============================================================================

namespace path {::tcl::mathop ::tcl::mathfunc}

set root  [file normalize [file join [file dirname [info script]] .. .. ..]]
set build [file join $root build]
source [file join $build layout sizes.tcl]

# ------------------------------------------------------------------------------
# Rule values
# ------------------------------------------------------------------------------

set rule(cont)      0.16   ;# contact cut
set rule(cont_act)  0.07   ;# Activ around a contact
set rule(cont_m1)   0.05   ;# Metal1 endcap over a contact
set rule(tap)       0.32   ;# tap Activ, wide enough for its own ThickGateOx (TGO.f)
set rule(nw_tap)    0.62   ;# NWell around a thick-oxide n-tap (NW.e1)
set rule(nw_nact)   0.62   ;# NWell to thick-oxide N+ Activ (NW.d1)
set rule(nw_ptap)   0.62   ;# NWell to thick-oxide p-tap (NW.f1)
set rule(nw_space)  1.80   ;# NWell to NWell of another net (NW.b1)
set rule(wire)      0.26   ;# default Metal1 and Metal2 width
set rule(via)       0.20   ;# Via1 or Via2 area as Magic draws it
set rule(via_pad)   0.30   ;# metal pad under and over a via
set rule(tgo_grow)  0.27   ;# ThickGateOx beyond HV Activ, as Magic writes it
set rule(tgo_width) 0.86   ;# ThickGateOx width (TGO.f)

# ------------------------------------------------------------------------------
# Numbers and boxes
# ------------------------------------------------------------------------------

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc setbox {x0 y0 x1 y1} {
    set xa [on_grid [min $x0 $x1]]
    set xb [on_grid [max $x0 $x1]]
    set ya [on_grid [min $y0 $y1]]
    set yb [on_grid [max $y0 $y1]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
}

proc rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

# Horizontal and vertical wires, given by their centre line
proc hwire {layer y x0 x1 {width ""}} {
    if {$width eq ""} {set width $::rule(wire)}
    set half [/ $width 2.0]
    rect $layer $x0 [- $y $half] $x1 [+ $y $half]
}

proc vwire {layer x y0 y1 {width ""}} {
    if {$width eq ""} {set width $::rule(wire)}
    set half [/ $width 2.0]
    rect $layer [- $x $half] $y0 [+ $x $half] $y1
}

# A Manhattan path through the points {x y ...}, each segment squared off
# by half the width so that the corners fill
proc path {layer points {width ""}} {
    if {$width eq ""} {set width $::rule(wire)}
    set half [/ $width 2.0]
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x0 eq ""} break
        rect $layer [- [min $x0 $x1] $half] [- [min $y0 $y1] $half] \
            [+ [max $x0 $x1] $half] [+ [max $y0 $y1] $half]
    }
}

proc via {cut lower upper x y} {
    set pad [/ $::rule(via_pad) 2.0]
    set half [/ $::rule(via) 2.0]
    rect $lower [- $x $pad] [- $y $pad] [+ $x $pad] [+ $y $pad]
    rect $upper [- $x $pad] [- $y $pad] [+ $x $pad] [+ $y $pad]
    rect $cut [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
}

proc via1 {x y} {
    via via1 m1 m2 $x $y
}

proc via2 {x y} {
    via via2 m2 m3 $x $y
}

# Via1 under Via2, on a Metal2 pad long enough for M2.d
proc via_stack {x y} {
    via1 $x $y
    via2 $x $y
    set pad [/ $::rule(via_pad) 2.0]
    rect m2 [- $x $pad] [- $y 0.25] [+ $x $pad] [+ $y 0.25]
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

proc cell_begin {name} {
    set ::cell $name
    set ::anchors [dict create]
    file mkdir [file join $::build mag] [file join $::build gds]
    file delete -force [file join $::build gds $name.gds] [file join $::build mag $name.mag]
    load $name
    box values 0 0 0 0
}

proc cell_bbox {} {
    select top cell
    set bbox [box values]
    select clear
    return $bbox
}

proc cell_end {} {
    load $::cell
    select top cell
    set here [pwd]
    cd [file join $::build mag]
    save $::cell
    cd $here
    gds write [file join $::build gds $::cell.gds]
    set bbox [cell_bbox]
    anchor corner [lindex $bbox 2] [lindex $bbox 3]
    anchor lower_left [lindex $bbox 0] [lindex $bbox 1]
    set file [open [file join $::build layout $::cell.anchors.tcl] w]
    dict for {name point} $::anchors {
        puts $file [list dict set cell_anchors $::cell $name $point]
    }
    close $file
    puts [format "%s: %.3f um x %.3f um" $::cell \
        [- [lindex $bbox 2] [lindex $bbox 0]] [- [lindex $bbox 3] [lindex $bbox 1]]]
    return $bbox
}

# A named point that the level above wires to
proc anchor {name x y} {
    dict set ::anchors $name [list [on_grid $x] [on_grid $y]]
}

proc net_label {name layer x y} {
    setbox $x $y $x $y
    label $name c $layer
}

# The label sits on its own patch of metal, since a top cell may hold
# no paint of its own under it.
proc pin {name layer x y index} {
    anchor $name $x $y
    rect $layer [- $x 0.08] [- $y 0.08] [+ $x 0.08] [+ $y 0.08]
    setbox $x $y $x $y
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Width of one finger, length and finger count from the sizes table
proc device_size {name key} {
    set spec [dict get $::sizes $::cell $name]
    if {$key eq "w"} {
        return [/ [double [dict get $spec w]] [dict get $spec ng]]
    }
    return [double [dict get $spec $key]]
}

# Half the diffusion of a device, along and across its fingers
proc half_length {name} {
    set gap [dict get $sg13g2::ruleset gate_to_diffcont]
    set edge [+ [/ $::rule(cont) 2.0] $::rule(cont_act)]
    return [+ [* [device_size $name ng] [+ [device_size $name l] [* 2 $gap]] 0.5] $edge]
}

proc half_width {name} {
    return [max [/ [device_size $name w] 2.0] [+ [/ $::rule(cont) 2.0] $::rule(cont_act)]]
}

# Distance from a diffusion edge to the centre of its gate contact
proc gate_offset {} {
    return [dict get $sg13g2::ruleset gate_to_polycont]
}

# Magic's orientation names, as a rotation and mirror of (x, y)
proc turn {orient x y} {
    switch -- $orient {
        0   {return [list $x $y]}
        90  {return [list $y [- $x]]}
        180 {return [list [- $x] [- $y]]}
        270 {return [list [- $y] $x]}
        h   {return [list [- $x] $y]}
        v   {return [list $x [- $y]]}
    }
    error "unknown orientation $orient"
}

proc label_at {name} {
    findlabel $name
    return [lrange [box values] 0 1]
}

# Place a device of the sizes table with its diffusion centred on (x, y).
# The generator takes the width of one finger, so w is divided by ng.
# Its via and Metal2 stubs are turned off because they break M2.d.
proc device {name x y args} {
    set options [dict merge {-orient 0 -gate both} $args]
    set orient [dict get $options -orient]
    set spec    [dict get $::sizes $::cell $name]
    set model   [dict get $spec model]
    set fingers [dict get $spec ng]
    set width   [device_size $name w]
    set length  [device_size $name l]
    set top     [expr {[dict get $options -gate] ne "bottom"}]
    set bottom  [expr {[dict get $options -gate] ne "top"}]

    set parameters [dict merge [sg13g2::${model}_defaults] [list \
        w $width l $length nf $fingers m [dict get $spec m] \
        topc $top botc $bottom conn_gates [expr {$fingers > 1}] doports 1 \
        viasrc 0 viadrn 0 viagate 0]]

    # draw in a scratch cell
    set scratch ${::cell}__$name
    load $scratch
    box values 0 0 0 0
    sg13g2::${model}_draw $parameters

    # terminals from the generator's labels
    if {$fingers == 1} {
        set first [label_at D]
        set second [label_at S]
    } else {
        set first [label_at D0]
        set second [label_at S1]
    }
    set gate [label_at G]
    set pitch [- [lindex $second 0] [lindex $first 0]]
    set centre [list [+ [lindex $first 0] [* $fingers $pitch 0.5]] [lindex $first 1]]
    set bbox [cell_bbox]
    box values {*}$bbox
    erase labels

    # copy into the cell
    set shift [lmap a {x y} b [turn $orient {*}$centre] {- [set $a] $b}]
    set corners [list [turn $orient {*}[lrange $bbox 0 1]] [turn $orient {*}[lrange $bbox 2 3]]]
    set llx [+ [min [lindex $corners 0 0] [lindex $corners 1 0]] [lindex $shift 0]]
    set lly [+ [min [lindex $corners 0 1] [lindex $corners 1 1]] [lindex $shift 1]]
    load $::cell
    setbox $llx $lly $llx $lly
    dump $scratch $orient

    # record terminals in cell coordinates
    set to_cell {{point} {
        upvar orient orient shift shift
        lmap v [turn $orient {*}$point] s $shift {on_grid [+ $v $s]}
    }}
    for {set k 0} {$k <= $fingers} {incr k} {
        set ::term($name,sd$k) [apply $to_cell [list [+ [lindex $first 0] [* $k $pitch]] [lindex $first 1]]]
    }
    set rise [- [lindex $gate 1] [lindex $centre 1]]
    set ::term($name,gtop)    [apply $to_cell [list [lindex $centre 0] [+ [lindex $centre 1] [abs $rise]]]]
    set ::term($name,gbottom) [apply $to_cell [list [lindex $centre 0] [- [lindex $centre 1] [abs $rise]]]]
    set ::term($name,w)  $width
    set ::term($name,l)  $length
    set ::term($name,nf) $fingers
    set ::term($name,orient) $orient
}

# Source/drain contact k, counted from the generator's drain side
proc sd {name k} {
    return $::term($name,sd$k)
}

# Gate contact on the side that the generator calls top or bottom
proc gate {name {side top}} {
    return $::term($name,g$side)
}

# Half the length of a source/drain contact's Metal1, along the finger
proc sd_reach {name} {
    set height [max [- $::term($name,w) [* 2 $::rule(cont_act)]] $::rule(cont)]
    return [/ $height 2.0]
}

# Box of a contact's Metal1 in cell coordinates, from its half extents
# across and along the fingers
proc contact_box {name point across along} {
    lassign $point x y
    if {$::term($name,orient) in {90 270}} {
        lassign [list $along $across] across along
    }
    return [list [- $x $across] [- $y $along] [+ $x $across] [+ $y $along]]
}

proc sd_box {name k} {
    set half [+ [/ $::rule(cont) 2.0] $::rule(cont_m1)]
    return [contact_box $name [sd $name $k] $half [sd_reach $name]]
}

# Half the length of a gate contact's Metal1, across the fingers. On one
# finger the generator stops it 0.02 um inside the ends of the gate.
proc gate_reach {name} {
    set nf $::term($name,nf)
    if {$nf == 1} {
        return [- [/ $::term($name,l) 2.0] 0.02]
    }
    return [expr {abs([lindex [sd $name $nf] 0] - [lindex [sd $name 0] 0]) / 2.0}]
}

# ------------------------------------------------------------------------------
# Taps and rings
# ------------------------------------------------------------------------------

# A tap strip along its longer side, with contacts and Metal1 over them
proc tap {kind x0 y0 x1 y1} {
    set xa [min $x0 $x1]
    set xb [max $x0 $x1]
    set ya [min $y0 $y1]
    set yb [max $y0 $y1]
    set inset $::rule(cont_act)
    set cap $::rule(cont_m1)
    rect hv${kind}sd $xa $ya $xb $yb
    rect hv${kind}sc [+ $xa $inset] [+ $ya $inset] [- $xb $inset] [- $yb $inset]
    if {[- $xb $xa] >= [- $yb $ya]} {
        rect m1 [+ $xa $inset -$cap] [+ $ya $inset] [- $xb $inset -$cap] [- $yb $inset]
    } else {
        rect m1 [+ $xa $inset] [+ $ya $inset -$cap] [- $xb $inset] [- $yb $inset -$cap]
    }
}

proc ptap {x0 y0 x1 y1} {
    tap p $x0 $y0 $x1 $y1
}

# An n-tap strip in its own N-well
proc ntap {x0 y0 x1 y1} {
    set grow $::rule(nw_tap)
    rect nwell [- [min $x0 $x1] $grow] [- [min $y0 $y1] $grow] [+ [max $x0 $x1] $grow] [+ [max $y0 $y1] $grow]
    tap n $x0 $y0 $x1 $y1
}

# A closed ring of n-tap in N-well whose Activ has the outer edge given
proc guard_ring {x0 y0 x1 y1} {
    set t $::rule(tap)
    ntap $x0 $y0 $x1 [+ $y0 $t]
    ntap $x0 [- $y1 $t] $x1 $y1
    ntap $x0 $y0 [+ $x0 $t] $y1
    ntap [- $x1 $t] $y0 $x1 $y1
}
