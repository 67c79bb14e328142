# ------------------------------------------------------------------------------
# xschemrc    xschem start-up for meerkat_iref, SG13G2
# ------------------------------------------------------------------------------
# CACE netlists the block in this folder, where xschem reads this file. The
# device sizes are the ::sz array of the generated sizing.tcl, so make
# netlists must have run before.

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
set undo_type memory
source [file join [file dirname [file normalize [info script]]] ../../../build/sg13g2/iref/sizing.tcl]
