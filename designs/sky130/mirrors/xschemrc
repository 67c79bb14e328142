# ------------------------------------------------------------------------------
# xschemrc    xschem start-up for meerkat_mirrors, SKY130
# ------------------------------------------------------------------------------
# The device sizes are written in the schematic itself, typed out from
# sizing.toml by meerkat_bias.bank_schematic.

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set undo_type memory
