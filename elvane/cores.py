"""One budget of cores for every ngspice process of a build: a lock file a core, held with flock."""

import contextlib
import fcntl
import os
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# folder of the slot files, shared by every process that should share one budget
VARIABLE = "ELVANE_CORES"

# Pause between two looks at the slots while all are taken. Only the process at the head of the
# queue looks, the others wait on the queue's lock.
PAUSE = 0.02

_held = threading.local()


def folder():
    return Path(os.environ.get(VARIABLE) or ROOT / "build" / ".cores")


def count():
    """The cores this process may use, and so the slots it may take."""
    return len(os.sched_getaffinity(0))


def _take(path):
    descriptor = os.open(path, os.O_RDWR | os.O_CREAT, 0o666)
    try:
        fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        os.close(descriptor)
        return None
    return descriptor


@contextlib.contextmanager
def slot():
    """Hold one of count() slots while the block runs, waiting for one if all are taken. Yields the
    slot's file descriptor, which a child process should inherit (pass_fds), so that the slot stays
    taken while the child lives. A thread that holds a slot already gets the same one again."""
    if getattr(_held, "descriptor", None) is not None:
        yield _held.descriptor
        return
    where = folder()
    where.mkdir(parents=True, exist_ok=True)
    queue = os.open(where / "queue", os.O_RDWR | os.O_CREAT, 0o666)
    try:
        fcntl.flock(queue, fcntl.LOCK_EX)
        descriptor = None
        while descriptor is None:
            for index in range(count()):
                descriptor = _take(where / f"slot{index}")
                if descriptor is not None:
                    break
            else:
                time.sleep(PAUSE)
    finally:
        os.close(queue)
    _held.descriptor = descriptor
    try:
        yield descriptor
    finally:
        _held.descriptor = None
        os.close(descriptor)
