# ----------------------------------------------------------------------------
# test_slots.py    simulator slots shared across processes
# ----------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys
import threading
import time

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import slots


@pytest.fixture
def two_cores(tmp_path, monkeypatch):
    """Slots in a folder of the test's own, for cores 0 and 1 whatever the machine has."""
    monkeypatch.setattr(slots, "FOLDER", tmp_path / "slots")
    monkeypatch.setattr(slots, "cores", lambda: [0, 1])


def most_at_once(workers, count=1, hold_s=0.3):
    inside, most = [0], [0]
    lock = threading.Lock()

    def work():
        with slots.held(count):
            with lock:
                inside[0] += count
                most[0] = max(most[0], inside[0])
            time.sleep(hold_s)
            with lock:
                inside[0] -= count

    threads = [threading.Thread(target=work) for _ in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return most[0]


def test_cores_follow_the_affinity():
    before = os.sched_getaffinity(0)
    first = min(before)
    try:
        os.sched_setaffinity(0, {first})
        assert slots.cores() == [first]
    finally:
        os.sched_setaffinity(0, before)
    assert slots.cores() == sorted(before)


def test_runs_on_other_cores_take_other_slots(two_cores, monkeypatch):
    """A holder of cores 2 and 3 leaves both slots of cores 0 and 1 free."""
    monkeypatch.setattr(slots, "cores", lambda: [2, 3])
    with slots.held(2):
        monkeypatch.setattr(slots, "cores", lambda: [0, 1])
        started = time.monotonic()
        with slots.held(2) as handles:
            assert len(handles) == 2
        assert time.monotonic() - started < 0.05


def test_runs_wait_for_a_slot(two_cores):
    started = time.monotonic()
    assert most_at_once(5) == 2
    # five runs of 0.3 s on two slots take three turns
    assert 0.85 < time.monotonic() - started < 2.0


def test_a_run_of_several_slots_holds_them_all(two_cores):
    assert most_at_once(3, count=2) == 2


def test_runs_of_several_slots_never_block_each_other(tmp_path, monkeypatch):
    """Four runs of two slots each on three cores, beside single runs, all finish."""
    monkeypatch.setattr(slots, "FOLDER", tmp_path / "slots")
    monkeypatch.setattr(slots, "cores", lambda: [0, 1, 2])
    threads = [threading.Thread(target=most_at_once, args=(1, 2, 0.1)) for _ in range(4)]
    threads += [threading.Thread(target=most_at_once, args=(3, 1, 0.1)) for _ in range(2)]
    started = time.monotonic()
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(timeout=10)
    assert not any(thread.is_alive() for thread in threads)
    assert time.monotonic() - started < 5


def test_a_run_of_several_slots_is_not_starved(two_cores):
    """Single runs that follow each other without a gap still let a run of two slots in."""
    stop = threading.Event()

    def single():
        while not stop.is_set():
            with slots.held():
                time.sleep(0.05)

    singles = [threading.Thread(target=single) for _ in range(2)]
    for thread in singles:
        thread.start()
    try:
        started = time.monotonic()
        with slots.held(2) as handles:
            assert len(handles) == 2
        waited = time.monotonic() - started
    finally:
        stop.set()
        for thread in singles:
            thread.join()
    assert waited < 2.0


def test_a_request_beyond_the_cores_takes_all_of_them(two_cores):
    with slots.held(5) as handles:
        assert len(handles) == 2


def test_a_child_keeps_its_slot_after_the_parent_lets_go(two_cores):
    with slots.held() as handles:
        child = subprocess.Popen(["sleep", "1"], pass_fds=[handle.fileno() for handle in handles])
    try:
        with slots.held():
            # the child and this hold both slots, so another run waits for the child
            started = time.monotonic()
            with slots.held():
                waited = time.monotonic() - started
    finally:
        child.wait()
    assert 0.3 < waited < 1.5


def test_other_processes_share_the_slots(two_cores):
    """Two holders in other processes leave this one waiting until they end."""
    code = ("import sys, time; sys.path.insert(0, sys.argv[1]); import slots; "
            "slots.FOLDER = __import__('pathlib').Path(sys.argv[2]); slots.cores = lambda: [0, 1]; "
            "h = slots.held(); h.__enter__(); print('held', flush=True); time.sleep(1)")
    benches = str(pathlib.Path(slots.__file__).parent)
    holders = [subprocess.Popen([sys.executable, "-c", code, benches, str(slots.FOLDER)], stdout=subprocess.PIPE,
                                text=True) for _ in range(2)]
    for holder in holders:
        assert holder.stdout.readline().strip() == "held"
    started = time.monotonic()
    with slots.held():
        waited = time.monotonic() - started
    for holder in holders:
        holder.wait()
    assert 0.5 < waited < 2.0


# ---------------------------------------------------------------- priorities
@pytest.fixture
def one_core(tmp_path, monkeypatch):
    monkeypatch.setattr(slots, "FOLDER", tmp_path / "slots")
    monkeypatch.setattr(slots, "cores", lambda: [0])


@pytest.mark.parametrize("first, second", [(0, 2), (2, 0)])
def test_waiting_run_of_higher_priority_goes_first(one_core, first, second):
    order = []

    def wait(priority):
        with slots.held(priority=priority):
            order.append(priority)
            time.sleep(0.05)

    with slots.held(priority=5):
        threads = [threading.Thread(target=wait, args=(first,))]
        threads[0].start()
        time.sleep(0.3)
        threads.append(threading.Thread(target=wait, args=(second,)))
        threads[1].start()
        time.sleep(0.3)
    for thread in threads:
        thread.join(10)
    assert order == [2, 0]


def test_a_short_bench_goes_before_every_waiting_run(one_core):
    """The logic bench's run, asked for last, takes the slot before runs of every other level."""
    order = []

    def wait(priority):
        with slots.held(priority=priority):
            order.append(priority)

    levels = [slots.WIDE, slots.MODEL, slots.LINE, slots.CHAIN, slots.SHORT]
    with slots.held(priority=9):
        threads = []
        for level in levels:
            threads.append(threading.Thread(target=wait, args=(level,)))
            threads[-1].start()
            time.sleep(0.2)
    for thread in threads:
        thread.join(10)
    assert order == sorted(levels, reverse=True)


def test_a_long_waiting_run_goes_before_fresh_higher_ones(one_core, monkeypatch):
    """A wide run that has waited past the chains' head start takes the slot while two chain runs queue."""
    order = []

    def wait(name, priority):
        with slots.held(priority=priority):
            order.append(name)
            time.sleep(0.05)

    with slots.held(priority=9):
        monkeypatch.setattr(slots, "now", lambda: time.time() - (slots.CHAIN + 1) * slots.HEAD_START_S)
        threads = [threading.Thread(target=wait, args=("wide", slots.WIDE))]
        threads[0].start()
        time.sleep(0.3)
        monkeypatch.setattr(slots, "now", time.time)
        for name in ("chain 1", "chain 2"):
            threads.append(threading.Thread(target=wait, args=(name, slots.CHAIN)))
            threads[-1].start()
        time.sleep(0.3)
        assert order == []
    for thread in threads:
        thread.join(10)
    assert order[0] == "wide" and sorted(order[1:]) == ["chain 1", "chain 2"]


@pytest.mark.parametrize("waited_s, first", [(0.5, "chain"), (2.5, "wide")])
def test_lead_decides_between_levels(one_core, monkeypatch, waited_s, first):
    """A wide run goes first only once it has waited longer than the chain's head start over it."""
    monkeypatch.setattr(slots, "HEAD_START_S", 1.0)
    order = []

    def wait(name, priority):
        with slots.held(priority=priority):
            order.append(name)

    with slots.held(priority=9):
        monkeypatch.setattr(slots, "now", lambda: time.time() - waited_s)
        wide = threading.Thread(target=wait, args=("wide", slots.WIDE))
        wide.start()
        time.sleep(0.2)
        monkeypatch.setattr(slots, "now", time.time)
        chain = threading.Thread(target=wait, args=("chain", slots.CHAIN - 1))
        chain.start()
        time.sleep(0.3)
    wide.join(10)
    chain.join(10)
    assert order[0] == first


def test_module_priority_is_the_default(one_core, monkeypatch):
    monkeypatch.setattr(slots, "PRIORITY", slots.CHAIN)
    with slots.held():
        names = [path.name for path in slots.FOLDER.iterdir()]
    assert not any(name.startswith("waiting_") for name in names)
    order = []

    def wait(priority=None):
        with slots.held(priority=priority):
            order.append("chain" if priority is None else "wide")

    with slots.held(priority=9):
        low = threading.Thread(target=wait, args=(slots.WIDE,))
        low.start()
        time.sleep(0.2)
        high = threading.Thread(target=wait)
        high.start()
        time.sleep(0.3)
    low.join(10)
    high.join(10)
    assert order == ["chain", "wide"]


def test_dead_or_garbled_waiters_block_nothing(one_core):
    done = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    slots.FOLDER.mkdir(parents=True)
    (slots.FOLDER / f"waiting_9_{int(done.stdout)}_1").touch()
    (slots.FOLDER / "waiting_x_y_z").touch()
    start = time.monotonic()
    with slots.held(priority=0):
        pass
    assert time.monotonic() - start < 1.0


@pytest.mark.parametrize("named, waits", [("2 3\n", False), ("0 3\n", True), ("", True)])
def test_higher_waiters_hold_back_only_their_own_cores(one_core, named, waits):
    """A live waiter of priority 9 on cores 2 and 3 leaves core 0 free; on core 0, or unnamed, it does not."""
    slots.FOLDER.mkdir(parents=True)
    waiter = slots.FOLDER / f"waiting_9_{os.getpid()}_1"
    waiter.write_text(named)
    entered = threading.Event()

    def run():
        with slots.held(priority=0):
            entered.set()

    thread = threading.Thread(target=run)
    thread.start()
    assert entered.wait(0.5) is not waits
    waiter.unlink()
    thread.join(10)
    assert entered.is_set()


def test_waiting_file_names_its_cores(one_core):
    seen = []

    def look():
        while not seen:
            for path in slots.FOLDER.glob("waiting_*"):
                try:
                    text = path.read_text()
                except FileNotFoundError:
                    continue
                if text.strip():
                    seen.append(text)

    def wait():
        with slots.held(priority=1):
            pass

    with slots.held(priority=5):
        watcher = threading.Thread(target=look)
        watcher.start()
        waiter = threading.Thread(target=wait)
        waiter.start()
        watcher.join(5)
    waiter.join(5)
    assert seen and seen[0].split() == ["0"]


def test_waiting_file_goes_with_the_run(one_core):
    with slots.held(priority=1):
        pass
    assert not list(slots.FOLDER.glob("waiting_*"))
