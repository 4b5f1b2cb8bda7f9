"""The transistor models for every bench of the cells (the characteriser, the re-simulation, the proof
simulation, the margins): the kit's combined sky130.lib.spice section of the corner,
cut down at run time to its parameters and the MOSFET models (continuous/parameters_*,
models_global, models_fet), i.e. without the BJT, diode, resistor, capacitor and legacy discrete
models that extracted standard cells never use. The kit files are included in place from $PDK_ROOT;
the small wrapper goes to build/models/. This loads in ~0.1 s instead of ~3.8 s, and gives
bit-identical waveforms (tests/test_liberty.py checks that against the full library, at every process section
of the Liberty corners); a netlist that
used another device would stop ngspice with an unknown model."""
import os
import re
import threading
from pathlib import Path

from exs import paths, sim, tools

KEEP = re.compile(r"^continuous/(parameters_\w+|models_global|models_fet)\.spice$")


def section_lines(section: str) -> list[str]:
    lib = tools.kit_file(sim.MODEL_LIB)
    text = lib.read_text()
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.M | re.S)
    if not m:
        raise tools.ToolError(f"no .lib {section} in {lib}")
    out = []
    for line in m.group(1).splitlines():
        s = line.strip()
        if s.lower().startswith(".param"):
            out.append(s)
        elif s.lower().startswith(".include"):
            rel = s.split(None, 1)[1].strip().strip('"')
            if KEEP.match(rel):
                out.append(f".include {lib.parent / rel}")
    if not any("models_fet" in x for x in out):
        raise tools.ToolError(f".lib {section} of {lib} includes no continuous/models_fet.spice")
    return out


def path(section: str) -> Path:
    """A .lib file holding section `section` with only the MOSFET models."""
    d = paths.build_dir("models")
    p = d / f"fets_{section}.lib.spice"
    text = "\n".join([f"* {section}: MOSFET part of $PDK_ROOT/sky130A/{sim.MODEL_LIB} (exs.models)",
                      f".lib {section}"] + section_lines(section) + [f".endl {section}", ""])
    if not p.is_file() or p.read_text() != text:
        tmp = p.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        tmp.write_text(text)
        tmp.replace(p)
    return p
