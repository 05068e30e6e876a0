"""reigm command line."""
import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

import json
from pathlib import Path

from . import comparator, comparator_verify, kit, lookup, ota, plot, spice, sweep, tables, verify

ERRORS = (kit.KitError, spice.SimulationError, tables.TableError, lookup.RangeError,
          ota.RequirementError, ota.InfeasibleError)


def run_sweep(arguments):
    kit.model_library(arguments.kit)
    for device in arguments.device:
        kit.device_check(device)
    for corner in arguments.corner:
        kit.corner_check(corner)
    start = time.monotonic()
    jobs = [(sweep.sweep_one, (device, corner, arguments.out, arguments.kit),
             f"{device} {corner} ({kit.CORNERS[corner]:g} C)")
            for device in arguments.device for corner in arguments.corner]
    if arguments.mismatch:
        jobs += [(sweep.mismatch_one, (device, arguments.out, arguments.kit),
                  f"{device} mismatch ({sweep.MISMATCH_PAIRS} pairs a length)")
                 for device in arguments.device]
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(function, *values): label for function, values, label in jobs}
        for future in as_completed(futures):
            path, seconds = future.result()
            print(f"{futures[future]}: {seconds:.1f} s, {path}", flush=True)
    print(f"sweep: {len(jobs)} runs in {time.monotonic() - start:.1f} s", flush=True)


def run_plot(arguments):
    for path in plot.all_charts(arguments.tables, arguments.out, arguments.corner,
                                arguments.vds, arguments.vsb):
        print(path)


def run_lookup(arguments):
    table = tables.open_table(arguments.device, arguments.corner, arguments.tables)
    if arguments.gm_id is not None:
        point = lookup.design(table, arguments.l, arguments.vds, arguments.vsb, arguments.gm_id)
    else:
        point = lookup.corner(table, arguments.l, arguments.vds, arguments.vsb, arguments.id_w)
    for name in ("vgs", "id_w", "gm_id", "gm_w", "gmb_w", "gds_w", "gm_gds", "ft",
                 "cgg_w", "cgs_w", "cgd_w", "cdd_w", "vth", "vdsat"):
        print(f"{name} = {point[name]:.5g}")


def block_of_requirement(path):
    """The block a requirement file sizes: a comparator says so, the OTA is the default."""
    _, raw = ota.load_requirement_file(path)
    return comparator if raw.get("block") == "comparator" else ota


def read_params(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ota.RequirementError(f"parameter file {path} cannot be read: {error}") from None


def run_size(arguments):
    block = block_of_requirement(arguments.requirement)
    requirement = block.read_requirements(arguments.requirement)
    design = block.size(requirement, arguments.tables)
    out = Path(arguments.out)
    params = Path(arguments.params) if arguments.params else out / f"{design['name']}.json"
    schematic = Path(arguments.schematic) if arguments.schematic else out / f"{design['name']}.sch"
    block.write(design, params, schematic)
    for corner, prediction in design["predictions"].items():
        if block is comparator:
            print(f"{corner}: offset sigma {prediction['offset_sigma'] * 1e3:.2f} mV, preamplifier "
                  f"gain {prediction['preamp_gain']:.2f} and time constant "
                  f"{prediction['preamp_tau'] * 1e9:.2f} ns, decision time "
                  f"{prediction['decision_time'] * 1e9:.2f} ns, "
                  f"{prediction['current'] * 1e6:.2f} uA")
            continue
        print(f"{corner}: gm1 {prediction['gm1'] * 1e6:.1f} uS, DC gain "
              f"{prediction['dc_gain_db']:.1f} dB, GBW {prediction['gbw_hz'] / 1e6:.2f} MHz, "
              f"phase margin {prediction['phase_margin_deg']:.1f} deg, "
              f"{prediction['total_current'] * 1e6:.2f} uA")
    print(f"wrote {params} and {schematic}")


def run_schematic(arguments):
    block = comparator if read_params(arguments.params).get("block") == "comparator" else ota
    print(f"wrote {block.write_schematic(arguments.params, arguments.schematic)}")


def run_verify(arguments):
    design = read_params(arguments.params)
    is_comparator = design.get("block") == "comparator"
    checker = comparator_verify if is_comparator else verify
    schematic = Path(arguments.schematic)
    misses = 0
    for corner in arguments.corner:
        if corner not in design["predictions"]:
            raise kit.KitError(f"{arguments.params} has no predictions at {corner}")
        simulated = checker.simulate(design, schematic, corner,
                                     Path(arguments.runs) / f"{design['name']}_{corner}")
        rows = checker.compare(design, simulated, corner)
        print(checker.report(design["name"], corner, rows))
        misses += sum(not row["within"] for row in rows)
    if is_comparator and arguments.extracted:
        for corner in arguments.corner:
            trip, decision = comparator_verify.decision_time(
                design, Path(arguments.extracted).resolve(), corner,
                Path(arguments.runs) / f"{design['name']}_extracted_{corner}")
            rows = comparator_verify.compare(design, {"decision_time": decision}, corner)
            print(comparator_verify.report(design["name"], f"{corner}, {arguments.extracted}",
                                           rows))
            print(f"  trip point without mismatch {trip * 1e3:.2f} mV")
            misses += sum(not row["within"] for row in rows)
    if is_comparator and arguments.samples:
        start = time.monotonic()
        monte = comparator_verify.monte_carlo(design, schematic,
                                              Path(arguments.runs) / f"{design['name']}_mc",
                                              arguments.samples, arguments.jobs)
        rows = comparator_verify.compare(design, monte, "tt")
        systematic = comparator_verify.systematic_check(design, monte)
        print(comparator_verify.report(design["name"], f"tt, {arguments.samples} samples",
                                       rows, systematic))
        print(f"offset mean {monte['offset_mean'] * 1e3:.2f} mV, worst sample "
              f"{max(map(abs, monte['offsets'])) * 1e3:.2f} mV, "
              f"{time.monotonic() - start:.1f} s")
        misses += sum(not row["within"] for row in rows) + (not systematic["within"])
    if misses:
        print(f"{misses} figures outside their agreement tolerance")
        sys.exit(1)


def parser():
    top = argparse.ArgumentParser(prog="reigm", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    sweep_command = commands.add_parser("sweep", help="device tables and mismatch")
    sweep_command.add_argument("--kit", default=kit.DEFAULT_KIT)
    sweep_command.add_argument("--device", nargs="+", default=list(kit.DEVICES))
    sweep_command.add_argument("--corner", nargs="+", default=list(kit.CORNERS))
    sweep_command.add_argument("--out", default=str(tables.DEFAULT_FOLDER))
    sweep_command.add_argument("--jobs", type=int, default=1)
    sweep_command.add_argument("--no-mismatch", dest="mismatch", action="store_false")
    sweep_command.set_defaults(run=run_sweep)

    plot_command = commands.add_parser("plot", help="PNG charts of the tables")
    plot_command.add_argument("--tables", default=str(tables.DEFAULT_FOLDER))
    plot_command.add_argument("--out", default="build/plots")
    plot_command.add_argument("--corner", default="tt")
    plot_command.add_argument("--vds", type=float, default=1.0)
    plot_command.add_argument("--vsb", type=float, default=0.0)
    plot_command.set_defaults(run=run_plot)

    lookup_command = commands.add_parser("lookup", help="one operating point from a table")
    lookup_command.add_argument("device")
    lookup_command.add_argument("corner")
    lookup_command.add_argument("--tables", default=str(tables.DEFAULT_FOLDER))
    lookup_command.add_argument("--l", type=float, required=True)
    lookup_command.add_argument("--vds", type=float, required=True)
    lookup_command.add_argument("--vsb", type=float, default=0.0)
    target = lookup_command.add_mutually_exclusive_group(required=True)
    target.add_argument("--gm-id", type=float)
    target.add_argument("--id-w", type=float)
    lookup_command.set_defaults(run=run_lookup)

    size_command = commands.add_parser("size", help="size a block from its requirements")
    size_command.add_argument("requirement")
    size_command.add_argument("--tables", default=str(tables.DEFAULT_FOLDER))
    size_command.add_argument("--out", default="build/sizing")
    size_command.add_argument("--params")
    size_command.add_argument("--schematic")
    size_command.set_defaults(run=run_size)

    schematic_command = commands.add_parser("schematic", help="schematic of a parameter file")
    schematic_command.add_argument("params")
    schematic_command.add_argument("schematic")
    schematic_command.set_defaults(run=run_schematic)

    verify_command = commands.add_parser("verify", help="predictions against ngspice")
    verify_command.add_argument("params")
    verify_command.add_argument("schematic")
    verify_command.add_argument("--corner", nargs="+", default=["tt"])
    verify_command.add_argument("--runs", default="build/verify")
    verify_command.add_argument("--samples", type=int, default=comparator_verify.SAMPLES,
                                help="Monte Carlo samples of a comparator's offset, 0 for none")
    verify_command.add_argument("--jobs", type=int, default=1)
    verify_command.add_argument("--extracted", help="a comparator's extracted netlist, whose "
                                "trip point and decision time are also run")
    verify_command.set_defaults(run=run_verify)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except ERRORS as error:
        print(f"reigm: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
