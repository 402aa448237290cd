# ==============================================================================
# xschemrc   kit settings plus the askdemod cell symbols
# ==============================================================================

source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
