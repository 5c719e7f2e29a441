"""Standard-cell characterisation (NLDM) from OBRIN's own ngspice runs, the
independent check with real drivers, and the comparison with the shipped
tables (a report). Its modules are imported where used, not here: a module
run as `python -m obrin.charz.<name>` must not be imported by its package
first (runpy warns that it then runs twice)."""
