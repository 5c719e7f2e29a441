"""A peer characteriser beside OBRIN: CharLib, run as a subprocess in a
Python environment of its own (OBRIN imports nothing of it), its Liberty
read back and compared with OBRIN's tables at the peer's index points."""
