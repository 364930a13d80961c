"""Corner run settings from signoff"""

import os
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS = ["spice/ctle.sp", "spice/lane_rx.sp"]


class Corner:
    """Header, cell netlist, folder and supply of one corner run."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise RuntimeError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RuntimeError(f"no file {path}")

    def preamble(self, title):
        """Title, models, cells and the hand-written levels."""
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / level}" for level in LEVELS]
        return "\n".join(lines) + "\n"
