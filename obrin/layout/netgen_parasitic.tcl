# OBRIN: the kit's netgen set-up, and the parasitic capacitors an extracted
# netlist carries left out of the comparison (the schematic has none).
source $::env(OBRIN_NETGEN_SETUP)
ignore class c
