import fcntl
import os
import signal
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from elvane import cores, libchar, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "spice"

# A process on the first N cores that takes a slot in each of three threads, a number of times, and
# counts the holders in a file of its own lock
HOLDER = """
import fcntl, os, sys, threading, time
from elvane import cores
allowed, counter, rounds = int(sys.argv[1]), sys.argv[2], int(sys.argv[3])
os.sched_setaffinity(0, sorted(os.sched_getaffinity(0))[:allowed])

def change(step):
    with open(counter, "r+") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        now, most = map(int, handle.read().split())
        now += step
        handle.seek(0)
        handle.truncate()
        handle.write(f"{now} {max(most, now)}")

def work():
    for _ in range(rounds):
        with cores.slot():
            change(1)
            time.sleep(0.01)
            change(-1)

threads = [threading.Thread(target=work) for _ in range(3)]
for thread in threads:
    thread.start()
for thread in threads:
    thread.join()
"""

# A process that takes a slot, says so and waits
SLEEPER = """
import os, sys
from elvane import cores
os.sched_setaffinity(0, sorted(os.sched_getaffinity(0))[:1])
with cores.slot():
    print("held", flush=True)
    sys.stdin.read()
"""


def environment(folder):
    return os.environ | {cores.VARIABLE: str(folder), "PYTHONPATH": str(ROOT)}


def locked(path):
    """Whether another open file holds path's lock."""
    descriptor = os.open(path, os.O_RDWR | os.O_CREAT)
    try:
        fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        return True
    finally:
        os.close(descriptor)
    return False


@pytest.mark.parametrize("allowed", [1, 2])
def test_two_processes_hold_at_most_their_cores(tmp_path, allowed):
    counter = tmp_path / "counter"
    counter.write_text("0 0")
    command = [sys.executable, "-c", HOLDER, str(allowed), str(counter), "20"]
    children = [subprocess.Popen(command, env=environment(tmp_path / "cores")) for _ in range(2)]
    assert [child.wait() for child in children] == [0, 0]
    now, most = map(int, counter.read_text().split())
    assert now == 0
    assert 1 <= most <= allowed


def test_slot_of_a_process_that_dies_is_freed(tmp_path):
    folder = tmp_path / "cores"
    child = subprocess.Popen([sys.executable, "-c", SLEEPER], env=environment(folder), stdin=subprocess.PIPE,
                             stdout=subprocess.PIPE, text=True)
    try:
        assert child.stdout.readline().strip() == "held"
        assert locked(folder / "slot0")
    finally:
        child.send_signal(signal.SIGKILL)
        child.wait()
    assert not locked(folder / "slot0")


def test_slots_follow_the_cores(tmp_path, monkeypatch):
    """With two cores two threads hold a slot each, and no third slot is left."""
    monkeypatch.setenv(cores.VARIABLE, str(tmp_path))
    monkeypatch.setattr(cores, "count", lambda: 2)
    taken, holding, release = [], threading.Barrier(3), threading.Event()

    def hold():
        with cores.slot() as descriptor:
            taken.append(Path(os.readlink(f"/proc/self/fd/{descriptor}")).name)
            holding.wait()
            release.wait()

    holders = [threading.Thread(target=hold) for _ in range(2)]
    for thread in holders:
        thread.start()
    holding.wait()
    assert sorted(taken) == ["slot0", "slot1"]
    assert locked(tmp_path / "slot0") and locked(tmp_path / "slot1")
    release.set()
    for thread in holders:
        thread.join()
    assert not locked(tmp_path / "slot0") and not locked(tmp_path / "slot1")


def test_a_thread_that_holds_a_slot_takes_no_second(tmp_path, monkeypatch):
    monkeypatch.setenv(cores.VARIABLE, str(tmp_path))
    monkeypatch.setattr(cores, "count", lambda: 1)
    with cores.slot() as outer:
        with cores.slot() as inner:
            assert inner == outer
        assert locked(tmp_path / "slot0")
    assert not locked(tmp_path / "slot0")


def test_ngspice_runs_inside_its_slot(tmp_path, monkeypatch):
    """A stand-in ngspice finds its slot held while it runs, by the descriptor that it inherits."""
    monkeypatch.setenv(cores.VARIABLE, str(tmp_path / "cores"))
    monkeypatch.setattr(cores, "count", lambda: 1)
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\nflock -n {tmp_path / 'cores' / 'slot0'} true && held=0 || held=1\n"
                       "echo \"Doing analysis at TEMP = 27.000000\"\necho \"held = $held\"\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}:{os.environ['PATH']}")
    values = spice.run(CASES / "good.sp", CASES / "load.cdl", spice.corner("typ_1p20V_27C"), tmp_path / "run")
    assert values["held"] == 1
    assert not locked(tmp_path / "cores" / "slot0")


def test_session_holds_its_slot(tmp_path, monkeypatch):
    monkeypatch.setenv(cores.VARIABLE, str(tmp_path / "cores"))
    monkeypatch.setattr(cores, "count", lambda: 1)
    deck = "* a resistor\nR1 a 0 1k\nI1 0 a 1m\n"
    with libchar.Session(deck, CASES / "load.cdl", spice.corner("typ_1p20V_27C"), tmp_path / "run"):
        assert locked(tmp_path / "cores" / "slot0")
    assert not locked(tmp_path / "cores" / "slot0")
