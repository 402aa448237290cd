# ==============================================================================
# lef.tcl   LEF abstract of the askdemod top cell
# ==============================================================================

set root  [file normalize [file join [file dirname [info script]] .. .. ..]]
set build [file join $root build]

addpath [file join $build mag]
load askdemod
select top cell

# ------------------------------------------------------------------------------
# Pin direction and use
# ------------------------------------------------------------------------------

# The layout scripts make bare ports, so LEF would call every pin INOUT SIGNAL.
set found {}
foreach {name class use} {
    in   input  signal
    out  output signal
    vdd  inout  power
    vss  inout  ground
} {
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        if {[port $index name] eq $name} {
            port $index class $class
            port $index use $use
            lappend found $name
        }
        if {$index == [port last]} break
    }
}
if {[llength $found] != 4} {
    puts stderr "lef.tcl: ports found: $found, expected in out vdd vss"
    exit 1
}

# ------------------------------------------------------------------------------
# Abstract
# ------------------------------------------------------------------------------

file mkdir [file join $build lef]
lef write [file join $build lef askdemod.lef]
quit -noprompt
