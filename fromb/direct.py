"""Header, netlist and start-up file for a run outside signoff, equal to what signoff supplies."""

import os
from pathlib import Path
import tomllib


class SetupError(RuntimeError):
    pass


def corners(root):
    limits = tomllib.loads((Path(root) / "signoff/fromb.limits.toml").read_text())
    return {entry["name"]: entry for entry in limits.get("corner", [])}


def setup(root, corner, folder, cells, vdd=None):
    """header.spice, cells.spice and .spiceinit in folder; vdd replaces the corner's supply when given."""
    root, folder = Path(root), Path(folder)
    config = tomllib.loads((root / "signoff/fromb.toml").read_text())
    known = corners(root)
    if corner not in known:
        raise SetupError(f"corner {corner!r} is not one of {', '.join(known)}")
    entry = known[corner]
    process = entry["process"]
    supply = entry["vdd"] if vdd is None else vdd

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice")
    models = kit / "models"
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{entry.get('res', 'typ')}",
                "CAP": f"cap_{entry.get('cap', 'typ')}", "HBT": f"hbt_{entry.get('hbt', 'typ')}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f"* {corner}"]
    lines += [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib",
              f".option seed=1 {config.get('spice', {}).get('options', '')}".rstrip(),
              f".temp {entry['temp']}", f".param vdd={supply}"]
    lines += [f".param {name}={value}" for name, value in entry.get("params", {}).items()]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")

    # the cells' own netlists, which make netlists writes from their schematics
    parts = []
    for cell in cells:
        netlist = root / "build/netlist" / f"{cell}.spice"
        schematic = root / "xschem" / f"{cell}.sch"
        if not netlist.exists() or netlist.stat().st_mtime < schematic.stat().st_mtime:
            raise SetupError(f"{netlist.relative_to(root)} is missing or older than its schematic; "
                             f"run make {netlist.relative_to(root)}")
        parts.append(netlist.read_text())
    cells_path = folder / "cells.spice"
    cells_path.write_text("\n".join(parts))

    # kit start-up file with one thread, as under signoff
    init = (kit / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root)
    environment.pop("SPICE_USERINIT_DIR", None)
    return header, cells_path, environment
