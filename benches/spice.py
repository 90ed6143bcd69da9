# ----------------------------------------------------------------------------
# spice.py    corner headers and checked ngspice runs
# ----------------------------------------------------------------------------
"""Corner headers and batch ngspice runs for the project's benches.

Under signoff the header and cell netlists come from SIGNOFF_HEADER and
SIGNOFF_NETLIST. While designing, the same header is built from the corners
of the project's locked limits file and the netlists under build/netlist.
"""

import atexit
import math
import os
import pathlib
import re
import resource
import signal
import subprocess
import sys
import threading
import tomllib

import numpy

import slots

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mackerel_phase.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"
NETLISTS = ROOT / "build" / "netlist"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"

# ngspice can end an aborted transient with exit code 0, so its log is read for the fatal forms.
# Warnings on the way to a converged operating point ("singular matrix: check node", "gmin
# stepping failed", "source stepping failed") are not fatal: the run goes on from the point found.
# An error message starts "Error:" or "Error on line"; a node named error lists as "error  <value>".
FAILURES = re.compile(
    r"(timestep too small|simulation\(s\) aborted|transient solution failed|"
    r"^\s*error(\s*:|\s+on\s+line).*|no such vector|circuit not parsed|unknown subckt|"
    r"could not find a valid modelname|measure .* failed)",
    re.IGNORECASE | re.MULTILINE,
)


def fatal_lines(log):
    """The log's lines that hold a fatal simulator message, in order."""
    return [text.strip() for text in log.splitlines() if FAILURES.search(text)]


class SimulationError(RuntimeError):
    pass


def corners():
    """The specification's corners and the crossings run outside CI."""
    table = {}
    for path in (LIMITS, CROSSINGS):
        with open(path, "rb") as handle:
            table.update({corner["name"]: corner for corner in tomllib.load(handle)["corner"]})
    return table


def base_corner(corner=None):
    """The design corner whose starting guesses a corner takes."""
    name = corner or corner_name()
    entry = corners().get(name)
    if entry is None:
        raise SimulationError(f"no corner named {name}")
    return entry.get("base", name)


def corner_name():
    """signoff's corner, else the design corner MACKEREL_CORNER (tt by default)."""
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("MACKEREL_CORNER", "tt")


def header(corner=None):
    """Model, temperature and parameter lines for one corner.

    signoff's header already holds the wire scale of its run; while designing,
    MACKEREL_WIRE=2 selects the doubled wire loads.
    """
    if corner is None and os.environ.get("SIGNOFF_HEADER"):
        text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    else:
        entry = corners()[corner or corner_name()]
        process = entry["process"].upper()
        lines = [f"* {entry['name']}",
                 f".include {PDK}/ngspice/7nm_{process}.pm",
                 f".temp {entry['temp']}",
                 f".param vdd={entry['vdd']}"]
        lines += [f".param {key}={value}" for key, value in entry["params"].items()]
        lines.append(f".include {ROOT}/benches/wire_{os.environ.get('MACKEREL_WIRE', '1')}.spice")
        text = "\n".join(lines) + "\n"
    return text


def supply(corner=None):
    if corner is None and os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return float(corners()[corner or corner_name()]["vdd"])


def cells(names, corner=None):
    """Include lines for leaf cells and the SPICE levels above them."""
    if corner is None and os.environ.get("SIGNOFF_NETLIST"):
        lines = [f".include {os.environ['SIGNOFF_NETLIST']}"]
    else:
        lines = [f".include {NETLISTS / name}.spice" for name in names]
    return "\n".join(lines) + "\n"


def netlist_files(names):
    """Netlist files of leaf cells and SPICE levels, for flattening."""
    files = []
    if os.environ.get("SIGNOFF_NETLIST"):
        listing = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        files.append(listing)
        for line in listing.read_text().splitlines():
            found = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.IGNORECASE)
            if found:
                files.append(pathlib.Path(found.group(1)))
    else:
        files += [NETLISTS / f"{name}.spice" for name in names]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SimulationError(f"missing netlists: {missing}")
    return files


def level_files(names):
    return [ROOT / "spice" / f"{name}.sp" for name in names]


def levels(names):
    return "\n".join(f".include {ROOT / 'spice' / name}.sp" for name in names) + "\n"


def clock_source(name, period_ps, delay_ps=0.0):
    """Differential CML clock through 50 ohm, 400 mV differential, 20 ps edges."""
    half = period_ps / 2
    return f"""v{name}_p {name}_source_p 0 pulse({{vdd-0.25}} {{vdd-0.05}} {delay_ps:.3f}p 20p 20p {half - 20:.3f}p {period_ps:.3f}p)
v{name}_n {name}_source_n 0 pulse({{vdd-0.05}} {{vdd-0.25}} {delay_ps:.3f}p 20p 20p {half - 20:.3f}p {period_ps:.3f}p)
r{name}_p {name}_source_p {name}_p 50
r{name}_n {name}_source_n {name}_n 50
"""


# ---------------------------------------------------------------- saved vectors
# ngspice keeps every node and branch of a transient unless the deck saves a few, which costs
# memory and CPU on the whole-macro decks. Only these control commands are read for the vectors
# they use, so a deck that reads vectors any other way fails instead of losing one.
CONTROL_COMMANDS = {"tran", "wrdata", "wrnodev"}
DOT_READERS      = re.compile(r"^\s*\.(save|meas\w*|print|probe|plot|four\w*)\b", re.IGNORECASE | re.MULTILINE)
VECTOR           = re.compile(r"[vi]\([^()\s,]+\)", re.IGNORECASE)


def only_written(deck):
    """The deck with a save line before its transient for exactly the vectors its wrdata lines write.

    wrnodev reads the simulator's node state, not saved vectors, so it is unaffected.
    """
    lines = deck.splitlines()
    starts = [index for index, text in enumerate(lines) if text.strip().lower() == ".control"]
    ends = [index for index, text in enumerate(lines) if text.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SimulationError("saved vectors: the deck needs one .control block")
    if DOT_READERS.search(deck):
        raise SimulationError("saved vectors: the deck reads vectors outside its control block")

    analysis = None
    vectors = []
    for index in range(starts[0] + 1, ends[0]):
        words = lines[index].split()
        if not words:
            continue
        command = words[0].lower()
        if command not in CONTROL_COMMANDS:
            raise SimulationError(f"saved vectors: the control command {words[0]!r} is not read")
        if command == "tran":
            if analysis is not None:
                raise SimulationError("saved vectors: the deck runs more than one transient")
            analysis = index
        elif command == "wrdata":
            if analysis is None or len(words) < 3:
                raise SimulationError("saved vectors: wrdata needs a file and vectors after the transient")
            for word in words[2:]:
                if not VECTOR.fullmatch(word):
                    raise SimulationError(f"saved vectors: {word!r} is not a node voltage or branch current")
                if word.lower() not in (vector.lower() for vector in vectors):
                    vectors.append(word)
    if analysis is None or not vectors:
        raise SimulationError("saved vectors: the deck writes no vector of a transient")

    lines.insert(analysis, "save " + " ".join(vectors))
    return "\n".join(lines) + "\n"


METER = threading.local()


class metered:
    """Within it, every run of this thread reports its CPU seconds to spent, and to any outer meter."""

    def __init__(self, spent):
        self.spent = spent

    def __enter__(self):
        self.previous = getattr(METER, "spent", None)
        previous, spent = self.previous, self.spent

        def both(seconds):
            spent(seconds)
            if previous is not None:
                previous(seconds)

        METER.spent = both

    def __exit__(self, *exception):
        METER.spent = self.previous


RUNS_CPU = {}
RUNS_LOCK = threading.Lock()


def print_cpu():
    """Prints the bench's CPU seconds by deck name and in all, as figures.

    The total is this process and every simulator it ran, waited for.
    """
    with RUNS_LOCK:
        runs = dict(RUNS_CPU)
    for name, seconds in sorted(runs.items()):
        label = re.sub(r"\W", "_", name)
        print(f"cpu_{label}_s = {seconds:.1f}")
    total = sum(getattr(resource.getrusage(who), field)
                for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN) for field in ("ru_utime", "ru_stime"))
    print(f"cpu_s = {total:.1f}", flush=True)


def report_cpu():
    """At the bench's start: names the processor now, and prints the CPU figures at its exit."""
    print(f"processor: {slots.processor()}", flush=True)
    atexit.register(print_cpu)


def run(deck, folder, name="bench", timeout=3600, spent=None, written=False, settled_reference=True):
    """Runs one deck in its own folder on one thread, in a slot of slots.py, and returns its log.

    spent, or the thread's meter, is called with the run's own CPU seconds,
    which stay exact when several runs share the process. With written set,
    the simulator keeps only the vectors that the deck writes. A deck that
    powers up with uic starts the bias reference at its settled point, unless
    settled_reference is cleared.
    """
    spent = spent or getattr(METER, "spent", None)
    held = settled_reference and powers_up_reference(deck)
    if held:
        deck = settled_reference_start(deck, folder, name, timeout, spent)
    if written:
        deck = only_written(deck)
    try:
        return simulate(deck, folder, name, timeout, spent)
    except SimulationError as error:
        if not (held or starts_held(deck)) or "timestep too small" not in str(error).lower():
            raise
        shorter = halved_step(deck)
        print(f"{folder}: {name} stalled on its step from a held start, run again at half its longest step",
              file=sys.stderr, flush=True)
    return simulate(shorter, folder, name, timeout, spent)


# A deck started from its held operating point powers everything but the reference up at once,
# and some that ran from a 50 ps supply ramp stalled (the line bench's bias deck at ff). Restarts
# from the held end state of an earlier run stalled too with the reference in place (the loop
# bench's tuning restart at ff, trap at 2 ps, 0.56 ns in). Such a deck runs once more at half its
# longest step.
TRAN_LINE = re.compile(r"^([ \t]*tran\s+\S+\s+\S+\s+\S+\s+)([0-9.]+)(p|n)(.*)$", re.IGNORECASE | re.MULTILINE)


def starts_held(deck):
    """True for a transient started from .ic node voltages without uic."""
    return bool(IC_LINE.search(deck)) and bool(re.search(r"^[ \t]*tran\s", deck, re.IGNORECASE | re.MULTILINE)) \
        and not TRAN_UIC.search(deck)


def halved_step(deck):
    """The deck with the longest step of its transient halved."""
    found = TRAN_LINE.search(deck)
    if not found:
        raise SimulationError("the deck's transient gives no longest step")
    return TRAN_LINE.sub(lambda match: f"{match.group(1)}{float(match.group(2)) / 2:g}{match.group(3)}{match.group(4)}",
                         deck, count=1)


def simulate(deck, folder, name, timeout, spent):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"osdi {PDK}/osdi/bsimcmg.osdi\nset num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with slots.held() as held:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, start_new_session=True,
                                   pass_fds=[handle.fileno() for handle in held])
        expired = threading.Event()

        def expire():
            expired.set()
            os.killpg(process.pid, signal.SIGKILL)

        watchdog = threading.Timer(timeout, expire)
        watchdog.start()
        try:
            log = process.stdout.read()
            process.stdout.close()
            # wait4 reaps the child itself, so its CPU is its own and not the sum of all children
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        finally:
            watchdog.cancel()
    seconds = usage.ru_utime + usage.ru_stime
    with RUNS_LOCK:
        RUNS_CPU[name] = RUNS_CPU.get(name, 0.0) + seconds
    if spent is not None:
        spent(seconds)
    (folder / f"{name}.log").write_text(log)
    if expired.is_set():
        raise SimulationError(f"{path}: ngspice ran past {timeout} s")
    fatal = fatal_lines(log)
    if process.returncode != 0 or fatal:
        reason = "; ".join(dict.fromkeys(fatal[:4])) if fatal else f"exit code {process.returncode}"
        raise SimulationError(f"{path}: {reason}")
    return log


# ---------------------------------------------------------------- settled bias reference
# The reference is filtered at 1.6 MHz, so a deck that powered it up with everything else would
# spend a microsecond on its settling. uic cannot start the reference at its settled point either:
# the models' internal nodes start at 0 V and pull the core's small nodes with them, and the core's
# recovery then moved bias_n through the filter by 1.9 mV (tt, schematic). A deck that powers up
# with uic is therefore started from an operating point with every node held: the reference's nodes
# where an operating point of the reference alone puts them, and every other node where uic would.
# The supply is on from the start.
REFERENCE_LINE = re.compile(r"^(x\S*reference\s.*\sbias_reference|[NRC](\S*\.)?xreference\.\S+\s.*)$",
                            re.IGNORECASE | re.MULTILINE)
SUPPLY_RAMP    = re.compile(r"^(v\w+\s+(\S+)\s+0\s+)pwl\(0 0 \S+ \{vdd\}\)[ \t]*$", re.IGNORECASE | re.MULTILINE)
TRAN_UIC       = re.compile(r"^([ \t]*tran\s.*?)\s+uic[ \t]*$", re.IGNORECASE | re.MULTILINE)
IC_LINE        = re.compile(r"^\.ic\s+(.*)$", re.IGNORECASE | re.MULTILINE)
IC_PAIR        = re.compile(r"v\(([^()\s]+)\)\s*=\s*(\S+)", re.IGNORECASE)
HEADER_LINE    = re.compile(r"^\.(include|lib|param|temp|options?)\b.*$", re.IGNORECASE | re.MULTILINE)
SUPPLY_PARAM   = re.compile(r"^\.param\s.*?\bvdd\s*=\s*([0-9.eE+-]+)", re.IGNORECASE | re.MULTILINE)
SOURCE_LINE    = re.compile(r"^[vl]\S*\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
CONTROL_BLOCK  = re.compile(r"^\.control\b.*?^\.endc\b", re.IGNORECASE | re.MULTILINE | re.DOTALL)

# Starting guesses of the reference's own operating point, off the zero-current state
REFERENCE_GUESS = {"diode": 0.20, "ratio": 0.20, "start": 0.0}
GATE_GUESS_BELOW_SUPPLY = 0.23
GATES = ("gate_p", "gate_filtered")


def powers_up_reference(deck):
    return bool(TRAN_UIC.search(deck)) and bool(REFERENCE_LINE.search(deck))


def reference_prefixes(deck):
    """Instance paths of the bias references in a deck, flat or as subcircuit instances."""
    prefixes = []
    for found in REFERENCE_LINE.finditer(deck):
        name = found.group(0).split()[0]
        if name[0].lower() == "x":
            prefix = name.lower()
        else:
            path = name[1:].lower()
            prefix = path[:path.index("xreference.") + len("xreference")]
        if prefix not in prefixes:
            prefixes.append(prefix)
    return prefixes


def initial_conditions(deck):
    """The node voltages of a deck's .ic lines."""
    values = {}
    for line in IC_LINE.finditer(deck):
        pairs = IC_PAIR.findall(line.group(1))
        if not pairs:
            raise SimulationError(f"unreadable .ic line {line.group(0)!r}")
        for node, text in pairs:
            try:
                values[node.lower()] = float(text)
            except ValueError as error:
                raise SimulationError(f"unreadable initial condition {text!r} of {node}") from error
    return values


def deck_supply(deck):
    found = SUPPLY_PARAM.search(deck)
    if not found:
        raise SimulationError("the deck sets no supply parameter vdd")
    return float(found.group(1))


def with_control(deck, commands):
    if len(CONTROL_BLOCK.findall(deck)) != 1:
        raise SimulationError("the deck needs one .control block")
    return CONTROL_BLOCK.sub(lambda found: f".control\n{commands}.endc", deck)


def reference_guesses(prefixes, vdd):
    """A .nodeset line that starts the references' operating point off the zero-current state."""
    guesses = [(node, value) for node, value in REFERENCE_GUESS.items()]
    guesses += [(gate, vdd - GATE_GUESS_BELOW_SUPPLY) for gate in GATES]
    return ".nodeset " + " ".join(f"v({prefix}.{node})={value:g}" for prefix in prefixes
                                  for node, value in guesses) + "\n"


def supply_nets(lines):
    """Supply nets that reference lines connect to: vdd, or a block's own vdd_ net."""
    nets = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "x":
            nodes = words[1:-1]
        else:
            nodes = words[1:5] if words[0][0].upper() == "N" else words[1:3]
        nets += [node for node in nodes if re.fullmatch(r"vdd\w*", node, re.IGNORECASE) and node not in nets]
    return nets


def reference_deck(deck, prefixes, vdd):
    """The deck's models, parameters and bias references alone, for their operating point."""
    header = "\n".join(found.group(0) for found in HEADER_LINE.finditer(deck))
    lines = [found.group(0) for found in REFERENCE_LINE.finditer(deck)]
    supplies = "".join(f"vreference_{net} {net} 0 {{vdd}}\n" for net in supply_nets(lines))
    body = "\n".join(lines)
    return f"""* bias reference alone, its settled operating point
{header}
{supplies}{body}
{reference_guesses(prefixes, vdd)}.control
op
wrnodev reference.ic
.endc
.end
"""


def settled_reference_start(deck, folder, name, timeout, spent):
    """The deck started from its held operating point with the reference settled, without uic."""
    folder = pathlib.Path(folder)
    vdd = deck_supply(deck)
    prefixes = reference_prefixes(deck)
    presets = initial_conditions(deck)

    # nodes of the deck, as uic starts them
    simulate(with_control(deck, "tran 1f 1f 0 1f uic\nwrnodev nodes.ic\n"), folder, f"{name}_nodes", timeout, spent)
    nodes = read_state(folder / "nodes.ic", internal=False)

    # the references' own operating point
    simulate(reference_deck(deck, prefixes, vdd), folder, f"{name}_reference", timeout, spent)
    settled = {node.lower(): value for node, value in read_state(folder / "reference.ic", internal=False).items()}
    for prefix in prefixes:
        diode, start = settled.get(f"{prefix}.diode"), settled.get(f"{prefix}.start")
        if diode is None or start is None:
            raise SimulationError(f"{folder}: the operating point of {prefix} is missing")
        if diode < REFERENCE_GUESS["diode"] / 2 or start > vdd / 2:
            raise SimulationError(f"{folder}: {prefix} stays in its zero-current state")

    text = IC_LINE.sub("", deck)
    ramped = [found.group(2).lower() for found in SUPPLY_RAMP.finditer(text)]
    text = SUPPLY_RAMP.sub(lambda found: found.group(1) + "{vdd}", text)
    text = TRAN_UIC.sub(lambda found: found.group(1), text)

    # Nodes on a voltage source or an inductor are left to the operating point, since holding both
    # ends of one would contradict it, but vdd is held at the supply. Through a grid the operating
    # point of every node at 0 V would sag vdd by the current it draws, 28 mV in the ripple bench,
    # and Cfilter would carry that sag onto the reference's gate.
    driven = {found.lower() for line in SOURCE_LINE.finditer(text) for found in line.groups()}
    start = {}
    for node in nodes:
        key = node.lower()
        if key == "vdd":
            start[node] = vdd
        elif key not in driven:
            start[node] = vdd if key in ramped else settled.get(key, presets.get(key, 0.0))
    held = "".join(f".ic v({node})={value:.9e}\n" for node, value in sorted(start.items()))
    return text.replace(".control\n", held + ".control\n", 1)


def read_columns(path, names):
    """Reads a wrdata file whose vectors share one time scale."""
    data = numpy.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: expected {2 * len(names)} columns, found {data.shape}")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


def read_state(path, internal=True):
    """Node voltages that ngspice's wrnodev wrote at the end of a run.

    The models' internal nodes, whose names hold '#', are left out unless internal.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no state file")
    state = {}
    for text in path.read_text().splitlines():
        if not text.strip() or text.startswith("*"):
            continue
        found = re.fullmatch(r"\.ic v\(([^()\s]+)\) = (\S+)", text.strip())
        if not found:
            raise SimulationError(f"{path}: unreadable line {text!r}")
        try:
            value = float(found.group(2))
        except ValueError as error:
            raise SimulationError(f"{path}: unreadable value {found.group(2)!r}") from error
        if not math.isfinite(value):
            raise SimulationError(f"{path}: {found.group(1)} is {value}")
        if internal or "#" not in found.group(1):
            state[found.group(1)] = value
    if not state:
        raise SimulationError(f"{path}: no node voltages in the state file")
    return state
