"""reigm's ngspice runs: the kit's start-up file and the shared run slots."""
import re
import threading
from concurrent.futures import ThreadPoolExecutor

import pytest

from reigm import kit, spice

BEHAVIOUR_DECK = """start-up file probe
v1 a 0 1
r1 a 0 1k
.control
echo behaviour=$ngbehavior
op
.endc
.end
"""


def behaviour(log):
    found = re.findall(r"^behaviour=(\S*)$", log, re.M)
    assert len(found) == 1, log[-1000:]
    return found[0]


def test_runs_read_the_kit_start_up_file(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("set ngbehavior=ps\n")
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    log = spice.run(BEHAVIOUR_DECK, tmp_path / "run")
    assert behaviour(log) == "hsa"
    assert (tmp_path / "run" / ".spiceinit").read_text() == kit.spinit().read_text()


def test_a_kit_without_start_up_file_fails(tmp_path, monkeypatch):
    library = tmp_path / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="start-up file"):
        spice.run(BEHAVIOUR_DECK, tmp_path / "run", kit_name="nokit")
    assert not (tmp_path / "run" / ".spiceinit").exists()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="nokit"):
        spice.run(BEHAVIOUR_DECK, tmp_path / "run", kit_name="nokit")


class CountingSlots:
    """A bounded semaphore that records how many holders it had at once."""

    def __init__(self, workers):
        self.semaphore = threading.BoundedSemaphore(workers)
        self.lock = threading.Lock()
        self.holders = 0
        self.most = 0

    def __enter__(self):
        self.semaphore.acquire()
        with self.lock:
            self.holders += 1
            self.most = max(self.most, self.holders)

    def __exit__(self, *exception):
        with self.lock:
            self.holders -= 1
        self.semaphore.release()


@pytest.mark.parametrize("workers", [1, 2])
def test_runs_wait_for_a_shared_slot(monkeypatch, tmp_path, workers):
    counting = CountingSlots(workers)
    monkeypatch.setattr(spice, "slots", counting)
    with ThreadPoolExecutor(max_workers=6) as pool:
        logs = list(pool.map(lambda k: spice.run(BEHAVIOUR_DECK, tmp_path / f"run{k}"),
                             range(6)))
    assert all(behaviour(log) == "hsa" for log in logs)
    assert counting.most == workers


def test_no_slots_fails():
    with pytest.raises(ValueError):
        spice.share(0)


def test_a_run_with_an_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        spice.run("broken deck\nv1 a 0\nx1 a nothing_here\n.end\n", tmp_path / "run")
