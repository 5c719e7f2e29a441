"""Standard-cell characterisation (NLDM) from OBRIN's own ngspice runs, the
independent check with real drivers, and the comparison with the shipped
tables (a report)."""
from .characterise import characterise
from .check import check_liberty, simulate_checks
from .shipped import compare_shipped

__all__ = ["characterise", "check_liberty", "simulate_checks", "compare_shipped"]
