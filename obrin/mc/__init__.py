"""Monte Carlo of the line's local mismatch, sample for sample against ngspice
(`obrin mc`): OBRIN draws every device's mismatch from the kit's own
definitions (obrin.kit.mismatch), writes the draws into each sample's
reference deck and feeds the same draws to its cell models."""
