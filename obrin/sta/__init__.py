"""Static timing of the line with OpenSTA: netlist, constraints and the run."""
