"""The corner library: what a case needs at its corner (Liberty, current-source
models, rppd R and C), characterised by ngspice once and reused while the
kit, OBRIN's deck templates and ngspice stay the same; kept in two parts,
the cells' (per MOS section, temperature and supply) and the rppd's (per
RES section and temperature), each serving every corner it can."""
from .build import ensure_library, library_for, open_library
from .needs import Needs, default_lib_dir, line_needs, mc_needs, needs_of
from .store import CornerLibrary, LibraryError

__all__ = ["CornerLibrary", "LibraryError", "Needs", "default_lib_dir", "ensure_library", "mc_needs",
           "library_for", "line_needs", "needs_of", "open_library"]
