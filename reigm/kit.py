"""Devices, corners and sweep grid of the SKY130 thick-oxide tables."""
import os
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_g5v0d10v5": {"polarity": "n", "sign": 1},
    "pfet_g5v0d10v5": {"polarity": "p", "sign": -1},
}

# each process at the temperature of its corner in the specification
CORNERS = {"tt": 27.0, "ss": 85.0, "ff": -40.0}

LENGTHS = (0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0)
VSB = (0.0, 0.3, 0.6, 1.0, 1.5)
VGS = (0.0, 3.3, 0.025)
VDS = (0.05, 3.3, 0.05)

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
    return {"l": np.array(LENGTHS), "vsb": np.array(VSB),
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


def model_name(device):
    return f"sky130_fd_pr__{device}"
