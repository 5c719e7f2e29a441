"""SDF back-annotation of OBRIN's line solution."""
