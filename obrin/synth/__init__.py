"""Yosys: OBRIN's Liberty read, two small designs mapped onto its nine cells and proven equivalent."""
