"""The user's question over corners, supply and temperature (`obrin sweep`):
grid.py picks the points, answer.py answers one from its corner library,
check.py holds chosen points against ngspice, run.py drives it, tables.py,
report.py and plots.py write what it found."""
