# ----------------------------------------------------------------------------
# slots.py    simulator slots shared by every bench
# ----------------------------------------------------------------------------
"""One slot a core for every simulator run on the machine.

signoff starts every bench at every corner at once, and each bench runs its
own pool of simulator runs, so without a shared count the machine holds
several times more runs than cores, and each run's CPU grows with the
crowding. A slot is an exclusive flock on a file named after one of the
cores that this process may run on (os.sched_getaffinity, so taskset is
honoured), in a folder that every bench of every copy of the project shares.
Runs confined to other cores take other slots, and neither wait on the
other. The lock goes with the open file, so a run that dies frees its slot.

Waiting runs are served in the order of their arrival, less a head start
of HEAD_START_S seconds for each level of PRIORITY. The short logic bench
ranks first, so that it never waits out its own time-out behind long
benches, and the chains of the loop and ripple benches next, so that their
next run takes the next free slot while the wide pools fill the cores around
them. A run that has waited longer than the head start of the runs behind it
goes first, so no run starves. A waiting run leaves a file that names its place in that order
and its process and holds its cores, and takes no slot while a live run that
stands before it waits for any of the same cores.
"""

import contextlib
import fcntl
import os
import pathlib
import re
import tempfile
import threading
import time

FOLDER = pathlib.Path(os.environ.get("MACKEREL_SLOTS") or pathlib.Path(tempfile.gettempdir()) / "mackerel_phase.slots")

POLL_S = 0.1

# ---------------------------------------------------------------- priorities
# The line benches go before the model bench because the ripple bench and the model's other
# corners start only once sign-off jobs end, and the line benches are the first of those jobs.
WIDE         = 0        # taps bench, whose runs go side by side
MODEL        = 1        # the model bench, whose noise runs wait for its line curves
LINE         = 2        # the line bench, short and wide
CHAIN        = 3        # loop and ripple benches, one run after another
SHORT        = 4        # the logic bench, a few runs under a ten-minute time-out
PRIORITY     = WIDE
HEAD_START_S = 180.0    # of one priority level, in seconds of waiting
WAITING      = re.compile(r"waiting_(\d+(?:\.\d+)?)_(\d+)_\d+")


def now():
    return time.time()


def place(priority, arrival):
    """Place of a waiting run in the order of service: earlier goes first."""
    return arrival - priority * HEAD_START_S


def cores():
    """Cores this process may run on."""
    return sorted(os.sched_getaffinity(0))


def processor():
    """The machine's processor model and the cores that this process may use."""
    model = "unknown processor"
    try:
        for text in pathlib.Path("/proc/cpuinfo").read_text().splitlines():
            if text.startswith("model name"):
                model = text.split(":", 1)[1].strip()
                break
    except OSError:
        pass
    return f"{model}, {len(cores())} cores"


def _gate(own):
    """Lock file of the runs of several slots on one set of cores."""
    return FOLDER / ("gather_" + "_".join(str(core) for core in own))


def _gathering(own):
    """True while a run of several slots gathers them, when single runs stand back."""
    with open(_gate(own), "a") as gate:
        try:
            fcntl.flock(gate, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
    return False


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _shares(path, own):
    """True unless a waiting file names cores that are all outside own; unreadable counts as shared."""
    try:
        named = {int(word) for word in path.read_text().split()}
    except (OSError, ValueError):
        return True
    return not named or bool(named & set(own))


def _outranked(order, own):
    """True while a live run placed before this one waits for a slot of these cores."""
    for path in FOLDER.iterdir():
        found = WAITING.fullmatch(path.name)
        if (found and float(found.group(1)) < order and _alive(int(found.group(2)))
                and _shares(path, own)):
            return True
    return False


def _try_slot(core):
    handle = open(FOLDER / f"core_{core}", "a")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


@contextlib.contextmanager
def held(count=1, priority=None):
    """Holds count slots (at most the cores) and yields their open files.

    A run started inside passes the files on (Popen's pass_fds), so the
    slots stay taken while the run lives, even past this process. Runs of
    several slots gather one at a time, so two of them cannot hold part each
    and wait for the other, and single runs take no slot while one gathers,
    so they cannot starve it. priority defaults to the module's PRIORITY.
    """
    priority = PRIORITY if priority is None else int(priority)
    # rounded as the waiting file names it, so that the run's own file never stands before it
    order = round(place(priority, now()), 3)
    own = cores()
    count = max(1, min(int(count), len(own)))
    FOLDER.mkdir(parents=True, exist_ok=True)
    try:
        FOLDER.chmod(0o1777)
    except PermissionError:
        pass
    handles = []
    gate = None
    waiting = FOLDER / f"waiting_{order:.3f}_{os.getpid()}_{threading.get_ident()}"
    try:
        waiting.write_text(" ".join(str(core) for core in own) + "\n")
        if count > 1:
            gate = open(_gate(own), "a")
            fcntl.flock(gate, fcntl.LOCK_EX)
        while len(handles) < count:
            if gate is None and (_gathering(own) or _outranked(order, own)):
                time.sleep(POLL_S)
                continue
            for core in own:
                handle = _try_slot(core)
                if handle is not None:
                    handles.append(handle)
                    if len(handles) == count:
                        break
            else:
                time.sleep(POLL_S)
        if gate is not None:
            gate.close()
            gate = None
        waiting.unlink(missing_ok=True)
        yield handles
    finally:
        waiting.unlink(missing_ok=True)
        if gate is not None:
            gate.close()
        for handle in handles:
            handle.close()
