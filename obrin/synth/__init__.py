"""Yosys: OBRIN's Liberty read, a small design mapped onto its cells and proven equivalent."""
