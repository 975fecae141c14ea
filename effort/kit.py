import os
import re
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"


class KitError(RuntimeError):
    pass


def _require(path, what):
    if not path.exists():
        raise KitError(f"{what} not found: {path}")
    return path


class Kit:
    """Paths into the sky130A PDK and the few facts read straight from its files."""

    def __init__(self, pdk_root=None, pdk="sky130A"):
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.root = _require(Path(root) / pdk, "PDK")
        self.reference = _require(self.root / "libs.ref" / LIBRARY, f"{LIBRARY} library")
        self.tech = _require(self.root / "libs.tech", "PDK tech folder")

    # FILES
    @property
    def models(self):
        return _require(self.tech / "combined" / "sky130.lib.spice", "combined device models")

    @property
    def spinit(self):
        return _require(self.tech / "combined" / "spinit", "combined ngspice init")

    @property
    def spice(self):
        return _require(self.reference / "spice" / f"{LIBRARY}.spice", "cell SPICE netlists")

    @property
    def lef(self):
        return _require(self.reference / "lef" / f"{LIBRARY}.lef", "cell LEF")

    @property
    def magicrc(self):
        return _require(self.tech / "magic" / "sky130A.magicrc", "Magic rc file")

    @property
    def netgen_setup(self):
        return _require(self.tech / "netgen" / "sky130A_setup.tcl", "netgen setup")

    @property
    def mag_dir(self):
        return _require(self.reference / "mag", "cell layouts")

    def liberty(self, corner):
        return _require(self.reference / "lib" / f"{LIBRARY}__{corner}.lib", f"Liberty of corner {corner}")

    def layout(self, cell):
        self.check_cell(cell)
        return _require(self.mag_dir / f"{cell}.mag", f"layout of {cell}")

    # CELL FACTS
    def check_cell(self, cell):
        if not cell.startswith(LIBRARY + "__"):
            raise KitError(f"cell {cell} is not in {LIBRARY}")

    def plain_netlist(self, cell):
        self.check_cell(cell)
        text = self.spice.read_text()
        match = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise KitError(f"{cell} not found in {self.spice}")
        return match.group(0) + "\n"

    def ports(self, cell):
        """The subcircuit's ports, over its continuation lines (sdfbbp_1 puts Q_N on a line of its own)."""
        lines = self.plain_netlist(cell).splitlines()
        ports = lines[0].split()[2:]
        for line in lines[1:]:
            if not line.startswith("+"):
                break
            ports += line[1:].split()
        return ports

    def area(self, cell):
        self.check_cell(cell)
        text = self.lef.read_text()
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise KitError(f"{cell} has no SIZE in {self.lef}")
        return round(float(match.group(1)) * float(match.group(2)), 6)
