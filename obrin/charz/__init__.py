"""Standard-cell characterisation (NLDM) from OBRIN's own ngspice runs, its
gate against the shipped tables and an independent check with real drivers."""
from .characterise import characterise
from .check import check_liberty, simulate_checks
from .gates import compare_with_shipped

__all__ = ["characterise", "check_liberty", "simulate_checks", "compare_with_shipped"]
