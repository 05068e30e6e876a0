"""Batch ngspice runs, one thread each, in their own folders."""
import contextlib
import os
import re
import subprocess
import threading
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from . import kit

templates = Environment(loader=PackageLoader("reigm", "templates"),
                        undefined=StrictUndefined, keep_trailing_newline=True,
                        trim_blocks=True, lstrip_blocks=True)


class SimulationError(RuntimeError):
    pass


# ngspice processes that one Python process may run at once; None for no limit
slots = None


def share(workers):
    """Lets threads of this process run at most workers ngspice processes at once."""
    global slots
    if workers < 1:
        raise ValueError("ngspice needs one worker or more")
    slots = threading.BoundedSemaphore(workers)


def render(template, **values):
    return templates.get_template(template).render(**values)


def version():
    try:
        run = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    match = re.search(r"ngspice-\S+", run.stdout + run.stderr)
    if not match:
        raise SimulationError(f"ngspice -v gave no version:\n{run.stdout}{run.stderr}")
    return match.group(0)


def run(deck_text, folder, deck="deck.sp", expect=(), kit_name=kit.DEFAULT_KIT):
    """Runs a deck in folder and returns its log; expect lists files it must write."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(deck_text)
    for name in expect:
        (folder / name).unlink(missing_ok=True)

    # The kit's start-up file (ngbehavior hsa) decides how a seed draws mismatch,
    # so our runs read it as signoff's do, and never one from HOME.
    (folder / ".spiceinit").write_text(kit.spinit(kit_name).read_text())
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        with slots or contextlib.nullcontext():
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                    capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(Error|error:|ERROR)", line)]
    missing = [name for name in expect if not (folder / name).is_file()]
    if result.returncode != 0 or errors or missing:
        detail = "\n".join(errors[:10]) or log[-2000:]
        raise SimulationError(f"ngspice failed in {folder} (exit {result.returncode}"
                              f"{', no ' + ', '.join(missing) if missing else ''}):\n{detail}")
    return log
