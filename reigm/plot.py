"""Charts of the tables for the documents."""
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import kit, lookup, tables  # noqa: E402


def curves(table, vds, vsb):
    jd = int(np.argmin(np.abs(table.axes["vds"] - vds)))
    ib = int(np.argmin(np.abs(table.axes["vsb"] - vsb)))
    if abs(table.axes["vds"][jd] - vds) > 1e-6 or abs(table.axes["vsb"][ib] - vsb) > 1e-6:
        raise lookup.RangeError(f"VDS = {vds:g} V and VSB = {vsb:g} V must be grid points")
    for il, length in enumerate(table.axes["l"]):
        columns = {name: table.data[name][il, ib, jd, :] for name in table.data}
        yield length, columns, lookup.weak_inversion_peak(columns["gm_id"])


def charts(device, corner, folder, out, vds=1.0, vsb=0.0):
    table = tables.open_table(device, corner, folder)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    condition = f"{device} {corner}, VDS = {vds:g} V, VSB = {vsb:g} V"
    specs = [
        ("gmid_idw", "I_D / W (A/um)", "gm/ID (1/V)", True),
        ("gmgds_gmid", "gm/ID (1/V)", "gm/gds", False),
        ("ft_gmid", "gm/ID (1/V)", "fT (Hz)", False),
    ]
    written = []
    for name, xlabel, ylabel, full in specs:
        figure, axes = plt.subplots(figsize=(6, 4.2), dpi=100)
        for length, columns, peak in curves(table, vds, vsb):
            if full:
                axes.semilogx(columns["id_w"], columns["gm_id"], label=f"L = {length:g} um")
                axes.plot(columns["id_w"][peak], columns["gm_id"][peak], "k.", markersize=5)
            else:
                y = columns["gm_gds"] if name == "gmgds_gmid" else columns["ft"]
                axes.semilogy(columns["gm_id"][peak:], y[peak:], label=f"L = {length:g} um")
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.set_title(condition, fontsize=9)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7, ncol=2)
        figure.tight_layout()
        path = out / f"{device}_{corner}_{name}.png"
        figure.savefig(path)
        plt.close(figure)
        written.append(path)
    return written


def all_charts(folder, out, corner="tt", vds=1.0, vsb=0.0):
    return [path for device in kit.DEVICES
            for path in charts(device, corner, folder, out, vds, vsb)]
