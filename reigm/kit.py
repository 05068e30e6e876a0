"""Devices, corners and sweep grid of the SKY130 thick-oxide tables."""
import os
import re
import tempfile
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_g5v0d10v5": {"polarity": "n", "sign": 1},
    "pfet_g5v0d10v5": {"polarity": "p", "sign": -1},
}

# each process at the temperature of its corner in the specification
CORNERS = {"tt": 27.0, "ss": 85.0, "ff": -40.0}

# lengths that the sizing tries, and the mismatch pairs' lengths
LENGTHS = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0)
# The tables are swept at more lengths than that, because the kit bins the models
# at 0.6, 0.8, 1, 2 and 4 um and a lookup interpolates only inside a bin, so each
# bin needs three or more lengths.
SWEEP_LENGTHS = (0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 3.5, 4.0)
VSB = (0.0, 0.3, 0.6, 1.0, 1.5, 2.0, 2.5)
VGS = (0.0, 3.3, 0.025)
VDS = (0.05, 3.3, 0.05)

# columns of the table files
AXES = ("l", "vsb", "vds", "vgs")
COLUMNS = ("id_w", "gm_id", "gm_gds", "ft", "gm_w", "gmb_w", "gds_w", "gsub_w",
           "cgg_w", "cgs_w", "cgd_w", "cdd_w", "vth", "vdsat")
MISMATCH_COLUMNS = ("l", "pairs", "sigma_mv", "a_vt_mv_um")

# One finger as the layout generators draw it. The kit's Magic generator
# puts 0.29 um of diffusion on each side of a g5v0d10v5 gate.
FINGER_WIDTH = 2.0
DIFFUSION_LENGTH = 0.29

DEFAULT_KIT = "sky130A"


class KitError(RuntimeError):
    pass


def steps(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def grid():
    return {"l": np.array(SWEEP_LENGTHS), "vsb": np.array(VSB),
            "vds": steps(*VDS), "vgs": steps(*VGS)}


def junctions(width):
    """Drain and source area (um2) and perimeter (um) of a single finger."""
    area = width * DIFFUSION_LENGTH
    perimeter = 2 * (width + DIFFUSION_LENGTH)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def device_check(device):
    if device not in DEVICES:
        raise KitError(f"device {device} is not one of {', '.join(DEVICES)}")
    return DEVICES[device]


def corner_check(corner):
    if corner not in CORNERS:
        raise KitError(f"corner {corner} is not one of {', '.join(CORNERS)}")
    return CORNERS[corner]


def model_library(kit=DEFAULT_KIT):
    """The combined ngspice library of an installed kit under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    library = Path(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        installed = sorted(p.name for p in Path(root).iterdir()
                           if (p / "libs.tech" / "combined" / "sky130.lib.spice").is_file())
        raise KitError(f"kit {kit} has no sky130.lib.spice under {root} "
                       f"(installed: {', '.join(installed) or 'none'})")
    return library


def spinit(kit=DEFAULT_KIT):
    """The kit's ngspice start-up file, which signoff's runs read too."""
    library = model_library(kit)
    path = library.parent.parent / "ngspice" / "spinit"
    if not path.is_file():
        raise KitError(f"kit {kit} has no ngspice start-up file {path}")
    return path


def model_name(device):
    return f"sky130_fd_pr__{device}"


# Sections of the combined library that reigm's own runs use, and the files of a
# section that hold no model of the devices we draw (other FETs, BJTs, diodes,
# legacy discrete cells and the linear resistor variants).
FAST_SECTIONS = ("tt", "ss", "ff", "tt_mm", "ss_mm", "ff_mm")
FAST_SKIPPED = ("models_bjt.spice", "models_diodes.spice", "corners/", "__lin.spice")
FAST_DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")


def fast_library(kit=DEFAULT_KIT, folder=None):
    """A library of the kit's sections that loads in 0.1 s instead of 6 s.

    It includes the kit's own files by path, except that models_fet.spice is
    cut to the subcircuits of FAST_DEVICES, written at run time to a folder
    outside the repository. Every model and parameter is the kit's; tests
    compare an operating point and a mismatch draw with the combined library.
    """
    library = model_library(kit)
    base = library.parent
    folder = Path(folder or os.environ.get("REIGM_MODELS") or
                  Path(tempfile.gettempdir()) / f"reigm-models-{os.getuid()}") / kit
    stamp = f"{library.stat().st_mtime_ns}-{(base / 'continuous' / 'models_fet.spice').stat().st_size}"
    path = folder / f"fast-{stamp}.lib.spice"
    if path.is_file():
        return path
    folder.mkdir(parents=True, exist_ok=True)
    fets = (base / "continuous" / "models_fet.spice").read_text().splitlines()
    kept = []
    for device in FAST_DEVICES:
        name = model_name(device)
        starts = [k for k, line in enumerate(fets)
                  if re.match(rf"\.subckt\s+{name}\s", line)]
        if len(starts) != 1:
            raise KitError(f"models_fet.spice of {kit} has {len(starts)} subcircuits {name}")
        end = next((k for k in range(starts[0], len(fets))
                    if re.match(rf"\.ends\b", fets[k])), None)
        if end is None:
            raise KitError(f"models_fet.spice of {kit}: {name} has no .ends")
        kept += fets[starts[0]:end + 1]
    fet_path = folder / f"fets-{stamp}.spice"

    sections, current = {}, None
    for line in library.read_text().splitlines():
        opening = re.match(r"\.lib\s+(\w+)\s*$", line)
        if opening:
            current = opening.group(1)
            sections[current] = []
            continue
        if current is None:
            continue
        if re.match(r"\.endl\b", line):
            current = None
            continue
        include = re.match(r'\.include\s+"?([^"\s]+)"?', line)
        if include:
            target = include.group(1)
            if target == "continuous/models_fet.spice":
                line = f".include {fet_path}"
            elif any(part in target for part in FAST_SKIPPED):
                continue
            else:
                line = f".include {base / target}"
        sections[current].append(line)
    missing = [name for name in FAST_SECTIONS if name not in sections]
    if missing:
        raise KitError(f"{library} has no section {', '.join(missing)}")
    text = [f"* Sections {', '.join(FAST_SECTIONS)} of {library}, written by reigm"]
    for name in FAST_SECTIONS:
        text += [f".lib {name}"] + sections[name] + [f".endl {name}", ""]
    for target, content in ((fet_path, "\n".join(kept) + "\n"), (path, "\n".join(text) + "\n")):
        partial = target.with_suffix(f".{os.getpid()}.part")
        partial.write_text(content)
        partial.replace(target)
    return path
