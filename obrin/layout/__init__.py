"""Layout and its sign-off: the kit's cells extracted from their GDS by
Magic, with every parasitic capacitance, and matched to the kit's CDL by
netgen (extract.py); the rppd ladder drawn from the kit's PCell by KLayout,
its LEF and the kit's DRC (ladder.py, ladder_klayout.py). Above the kit
(which it only reads) and the ngspice decks (whose subcircuit lines it
compares)."""
