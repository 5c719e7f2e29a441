"""Liberty (.lib) files: read the library header and cell tables, write NLDM
libraries, look tables up, and ask OpenSTA and Yosys whether they read cleanly."""
from pathlib import Path

from .lookup import lookup
from .reader import read_library_header, read_liberty_tables
from .writer import liberty_name, write_liberty

SAMPLES_DIR = Path(__file__).resolve().parent / "samples"


def samples_path(corner=None) -> Path:
    """The committed sample Liberty of a corner (default Corner(): tt, 27 C,
    1.2 V), written by `python -m obrin.charz.sample`."""
    from ..kit.corner import Corner
    return SAMPLES_DIR / f"obrin_{liberty_name((corner or Corner()).name)}.lib"


__all__ = ["lookup", "read_library_header", "read_liberty_tables", "write_liberty",
           "samples_path", "SAMPLES_DIR"]
