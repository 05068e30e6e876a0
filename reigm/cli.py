"""reigm command line."""
import argparse
import os
import sys
import time
from pathlib import Path

# Each command imports only the modules it runs, so a lookup stays quick. A module
# that was never imported raised none of its errors, so main looks them up by name.
ERRORS = {
    "reigm.kit": ("KitError",),
    "reigm.spice": ("SimulationError",),
    "reigm.tables": ("TableError",),
    "reigm.lookup": ("RangeError",),
    "reigm.ota": ("RequirementError", "InfeasibleError"),
    "reigm.schematic": ("SchematicError", "OutputError"),
    "reigm.netlist": ("NetlistError",),
}


def project_errors():
    return tuple(getattr(sys.modules[module], name)
                 for module, names in ERRORS.items() if module in sys.modules
                 for name in names)


def progress(label):
    """A callback that prints item n of N and the elapsed time on stderr."""
    start = time.monotonic()

    def report(done, total):
        print(f"reigm {label}: {done} of {total}, {time.monotonic() - start:.1f} s",
              file=sys.stderr, flush=True)
    return report


def run_jobs(jobs, workers, finished):
    """Runs (function, values, label) jobs on workers processes and calls
    finished(label, result) as each ends; a failure cancels the jobs not started."""
    if workers == 1:
        for function, values, label in jobs:
            finished(label, function(*values))
        return
    from concurrent.futures import ProcessPoolExecutor, as_completed

    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(function, *values): label for function, values, label in jobs}
        try:
            for future in as_completed(futures):
                finished(futures[future], future.result())
        except BaseException:
            for future in futures:
                future.cancel()
            raise


# sweep
def run_sweep(arguments):
    import shutil
    import tempfile

    from . import kit, sweep
    from .schematic import check_writable, make_folders, remove_folders

    kit.model_library(arguments.kit)
    for device in arguments.device:
        kit.device_check(device)
    for corner in arguments.corner:
        kit.corner_check(corner)
    out = Path(arguments.out)
    names = [f"{device}_{corner}" for device in arguments.device for corner in arguments.corner]
    if arguments.mismatch:
        names += [f"{device}_mismatch" for device in arguments.device]
    check_writable([out / f"{name}.{suffix}" for name in names for suffix in ("csv", "json")])

    # The tables are swept into a folder beside --out and moved in once every run
    # has passed, so a failed sweep leaves the old tables as they were. The ngspice
    # runs keep their folders under --out, where a failed run can be looked at.
    created = []
    make_folders([out], created)
    staging = Path(tempfile.mkdtemp(prefix=f".{out.name}.", suffix=".part", dir=out.parent))
    runs = out / "runs"
    jobs = [(sweep.sweep_one, (device, corner, staging, arguments.kit, runs),
             f"{device} {corner} ({kit.CORNERS[corner]:g} C)")
            for device in arguments.device for corner in arguments.corner]
    if arguments.mismatch:
        jobs += [(sweep.mismatch_one, (device, staging, arguments.kit, runs),
                  f"{device} mismatch ({sweep.MISMATCH_PAIRS} pairs a length)")
                 for device in arguments.device]
    start = time.monotonic()
    report = progress("sweep")
    count = 0

    def finished(label, result):
        nonlocal count
        path, seconds = result
        count += 1
        print(f"{label}: {seconds:.1f} s, {out / Path(path).name}", flush=True)
        report(count, len(jobs))

    moved = False
    try:
        run_jobs(jobs, arguments.jobs, finished)
        out.mkdir(exist_ok=True)
        for path in sorted(staging.iterdir()):
            os.replace(path, out / path.name)
        moved = True
    finally:
        shutil.rmtree(staging, ignore_errors=True)
        if not moved:
            remove_folders(created)
    print(f"sweep: {len(jobs)} runs in {time.monotonic() - start:.1f} s", flush=True)


# plot and lookup
def run_plot(arguments):
    from . import plot

    for path in plot.all_charts(arguments.tables, arguments.out, arguments.corner,
                                arguments.vds, arguments.vsb):
        print(path)


def run_lookup(arguments):
    from . import lookup, tables

    table = tables.open_table(arguments.device, arguments.corner, arguments.tables)
    bias = (table, arguments.l, arguments.vds, arguments.vsb)
    if arguments.gm_id is not None:
        point = lookup.design(*bias, arguments.gm_id)
    elif arguments.id_w is not None:
        point = lookup.corner(*bias, arguments.id_w)
    else:
        point = lookup.at_vgs(*bias, arguments.vgs)
    for name in ("vgs", "id_w", "gm_id", "gm_w", "gmb_w", "gds_w", "gm_gds", "ft",
                 "cgg_w", "cgs_w", "cgd_w", "cdd_w", "vth", "vdsat"):
        print(f"{name} = {point[name]:.5g}")


# size and schematic
def block_of_requirement(path):
    """The block a requirement file sizes: a comparator says so, the OTA is the default."""
    from . import ota

    _, raw = ota.load_requirement_file(path)
    if raw.get("block") == "comparator":
        from . import comparator

        return comparator
    return ota


def read_params(path):
    import json

    from . import ota

    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ota.RequirementError(f"parameter file {path} cannot be read: {error}") from None


def run_size(arguments):
    from . import schematic

    block = block_of_requirement(arguments.requirement)
    requirement = block.read_requirements(arguments.requirement)
    name = requirement["name"]
    out = Path(arguments.out)
    params = Path(arguments.params) if arguments.params else out / f"{name}.json"
    sheet = Path(arguments.schematic) if arguments.schematic else out / f"{name}.sch"
    schematic.check_outputs(name, sheet, params)
    schematic.check_writable([params, sheet, sheet.with_suffix(".sym")])

    design = block.size(requirement, arguments.tables)
    block.write(design, params, sheet)
    for corner, prediction in design["predictions"].items():
        if block.__name__ == "reigm.comparator":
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
    print(f"wrote {params} and {sheet}")


def run_schematic(arguments):
    if read_params(arguments.params).get("block") == "comparator":
        from . import comparator as block
    else:
        from . import ota as block
    print(f"wrote {block.write_schematic(arguments.params, arguments.schematic)}")


# verify
def run_verify(arguments):
    from . import kit

    design = read_params(arguments.params)
    is_comparator = design.get("block") == "comparator"
    if is_comparator:
        from . import comparator_verify as checker
    else:
        from . import verify as checker
    for corner in arguments.corner:
        if corner not in design.get("predictions", {}):
            raise kit.KitError(f"{arguments.params} has no predictions at {corner}")
    schematic = Path(arguments.schematic)
    runs = Path(arguments.runs)
    misses = 0
    for corner in arguments.corner:
        simulated = checker.simulate(design, schematic, corner,
                                     runs / f"{design['name']}_{corner}")
        rows = checker.compare(design, simulated, corner)
        print(checker.report(design["name"], corner, rows))
        misses += sum(not row["within"] for row in rows)
    if is_comparator and arguments.extracted:
        for corner in arguments.corner:
            trip, decision = checker.decision_time(
                design, Path(arguments.extracted).resolve(), corner,
                runs / f"{design['name']}_extracted_{corner}")
            rows = checker.compare(design, {"decision_time": decision}, corner)
            print(checker.report(design["name"], f"{corner}, {arguments.extracted}", rows))
            print(f"  trip point without mismatch {trip * 1e3:.2f} mV")
            misses += sum(not row["within"] for row in rows)
    if is_comparator and arguments.samples:
        for corner in arguments.corner:
            start = time.monotonic()
            monte = checker.monte_carlo(design, schematic, runs / f"{design['name']}_mc_{corner}",
                                        arguments.samples, arguments.jobs, corner=corner,
                                        progress=progress(f"verify {corner} Monte Carlo"))
            rows = checker.compare(design, monte, corner)
            systematic = checker.systematic_check(design, monte)
            print(checker.report(design["name"], f"{corner}, {arguments.samples} samples",
                                 rows, systematic))
            print(f"offset mean {monte['offset_mean'] * 1e3:.2f} mV, worst sample "
                  f"{max(map(abs, monte['offsets'])) * 1e3:.2f} mV, "
                  f"{time.monotonic() - start:.1f} s")
            misses += sum(not row["within"] for row in rows) + (not systematic["within"])
    if misses:
        print(f"{misses} figures outside their agreement tolerance")
        sys.exit(1)


# arguments
def job_count(text):
    count = int(text)
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} is not one or more")
    return count


def sample_count(text):
    count = int(text)
    if count != 0 and count < 2:
        raise argparse.ArgumentTypeError(f"{count} gives no sigma; ask for 0, or 2 or more")
    return count


def sweep_options(command):
    from . import kit, tables

    command.add_argument("--kit", default=kit.DEFAULT_KIT,
                         help="kit under PDK_ROOT (default: %(default)s)")
    command.add_argument("--device", nargs="+", default=list(kit.DEVICES),
                         help=f"devices to sweep (default: {' '.join(kit.DEVICES)})")
    command.add_argument("--corner", nargs="+", default=list(kit.CORNERS),
                         help=f"process corners, each at its own temperature "
                              f"(default: {' '.join(kit.CORNERS)})")
    command.add_argument("--out", default=str(tables.DEFAULT_FOLDER),
                         help="folder of the tables, ngspice runs in its runs/ "
                              "(default: %(default)s)")
    command.add_argument("--jobs", type=job_count, default=1,
                         help="ngspice runs at once, one thread each (default: %(default)s)")
    command.add_argument("--no-mismatch", dest="mismatch", action="store_false",
                         help="leave out the Pelgrom runs (default: run them)")


def plot_options(command):
    from . import tables

    command.add_argument("--tables", default=str(tables.DEFAULT_FOLDER),
                         help="folder of the device tables (default: %(default)s)")
    command.add_argument("--out", default="build/plots",
                         help="folder of the PNG charts (default: %(default)s)")
    command.add_argument("--corner", default="tt",
                         help="corner of the charted tables (default: %(default)s)")
    command.add_argument("--vds", type=float, default=1.0,
                         help="|VDS| of the charts, V, a grid point (default: %(default)s)")
    command.add_argument("--vsb", type=float, default=0.0,
                         help="|VSB| of the charts, V, a grid point (default: %(default)s)")


def lookup_options(command):
    from . import tables

    command.add_argument("device", help="nfet_g5v0d10v5 or pfet_g5v0d10v5")
    command.add_argument("corner", help="tt, ss or ff")
    command.add_argument("--tables", default=str(tables.DEFAULT_FOLDER),
                         help="folder of the device tables (default: %(default)s)")
    command.add_argument("--l", type=float, required=True, help="channel length, um (required)")
    command.add_argument("--vds", type=float, required=True, help="|VDS|, V (required)")
    command.add_argument("--vsb", type=float, default=0.0, help="|VSB|, V (default: %(default)s)")
    target = command.add_mutually_exclusive_group(required=True)
    target.add_argument("--gm-id", type=float,
                        help="gm/ID, 1/V, on the branch above the weak-inversion peak "
                             "(one of --gm-id, --id-w and --vgs)")
    target.add_argument("--id-w", type=float,
                        help="drain current per um of width, A/um, as a bias holds it")
    target.add_argument("--vgs", type=float, help="|VGS|, V, as a current mirror sets it")


def size_options(command):
    from . import tables

    command.add_argument("requirement", help="requirement file (TOML); block = \"comparator\" "
                                             "sizes a comparator, otherwise an OTA")
    command.add_argument("--tables", default=str(tables.DEFAULT_FOLDER),
                         help="folder of the device tables (default: %(default)s)")
    command.add_argument("--out", default="build/sizing",
                         help="folder of the files that --params and --schematic do not name "
                              "(default: %(default)s)")
    command.add_argument("--params", help="parameter file, CELL.json (default: OUT/CELL.json)")
    command.add_argument("--schematic", help="xschem schematic, CELL.sch, with CELL.sym beside "
                                             "it (default: OUT/CELL.sch)")


def schematic_options(command):
    command.add_argument("params", help="parameter file written by reigm size, CELL.json")
    command.add_argument("schematic", help="xschem schematic to write, CELL.sch, with CELL.sym "
                                           "beside it")


def verify_options(command):
    from .comparator_verify import SAMPLES

    command.add_argument("params", help="parameter file written by reigm size")
    command.add_argument("schematic", help="its xschem schematic")
    command.add_argument("--corner", nargs="+", default=["tt"],
                         help="corners to simulate, a comparator's Monte Carlo at each "
                              "(default: tt)")
    command.add_argument("--runs", default="build/verify",
                         help="folder of the ngspice runs (default: %(default)s)")
    command.add_argument("--samples", type=sample_count, default=SAMPLES,
                         help="offset Monte Carlo samples of a comparator at each corner, "
                              "0 for none (default: %(default)s)")
    command.add_argument("--jobs", type=job_count, default=1,
                         help="ngspice runs at once in a comparator's Monte Carlo "
                              "(default: %(default)s)")
    command.add_argument("--extracted", help="a comparator's extracted netlist, whose trip point "
                                             "and decision time are also run (default: none)")


# name: (summary, example, options, run)
COMMANDS = {
    "sweep": ("device tables and Pelgrom coefficients",
              "reigm sweep --out build/tables --jobs 2", sweep_options, run_sweep),
    "plot": ("PNG charts of the tables",
             "reigm plot --tables build/tables --out doc/figures", plot_options, run_plot),
    "lookup": ("one operating point from a table",
               "reigm lookup nfet_g5v0d10v5 tt --l 1 --vds 1 --gm-id 12",
               lookup_options, run_lookup),
    "size": ("size a block from its requirements",
             "reigm size sizing/ota.toml --params sizing/ota.json --schematic xschem/ota.sch",
             size_options, run_size),
    "schematic": ("schematic and symbol of a parameter file",
                  "reigm schematic sizing/ota.json xschem/ota.sch",
                  schematic_options, run_schematic),
    "verify": ("predictions against ngspice",
               "reigm verify sizing/comparator.json xschem/comparator.sch "
               "--corner tt ss ff --samples 30 --jobs 2", verify_options, run_verify),
}


def parser(command=None):
    """The parser of every command, or only of command with the others left bare,
    because some defaults come from modules that take a while to import."""
    top = argparse.ArgumentParser(
        prog="reigm", description="gm/ID sizing of micropower switched-capacitor blocks on "
        "the SKY130 thick-oxide devices", epilog="reigm COMMAND --help describes a command")
    commands = top.add_subparsers(dest="command", required=True)
    for name, (summary, example, options, run) in COMMANDS.items():
        child = commands.add_parser(name, help=summary, description=summary,
                                    epilog=f"example:\n  {example}",
                                    formatter_class=argparse.RawDescriptionHelpFormatter)
        child.set_defaults(run=run)
        if command in (None, name):
            options(child)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    command = argv[0] if argv and argv[0] in COMMANDS else None
    arguments = parser(command).parse_args(argv)
    try:
        arguments.run(arguments)
    except Exception as error:
        if not isinstance(error, project_errors()):
            raise
        print(f"reigm: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
