# ==============================================================================
# engine.py : ngspice sessions, deck rendering and the strict reader
# ==============================================================================

import math
import os
import re
import shutil
import signal
import string
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

DECKS = Path(__file__).resolve().parents[2] / "decks"

# A session still running after this is killed and its job fails. Results
# never depend on it, because every loop in a deck has a count limit.
SESSION_LIMIT_S = 3600

# ngspice 45 can fail with "Timestep too small" on the last step when the stop
# time lands on a whole multiple of a breakpoint spacing, so every stop time is
# moved off the grid by this much.
STOP_GUARD_S = 0.3e-12


class JobError(Exception):
    pass


# ------------------------------------------------------------------------------
# Templates
# ------------------------------------------------------------------------------

class DeckTemplate(string.Template):
    delimiter = "%"


def render(name, values):
    path = DECKS / name
    try:
        text = path.read_text()
    except OSError:
        raise JobError(f"{path}: deck template not found") from None
    try:
        return DeckTemplate(text).substitute(values)
    except KeyError as error:
        raise JobError(f"{path}: no value for %{{{error.args[0]}}}") from None
    except ValueError as error:
        raise JobError(f"{path}: {error}") from None


def spice_number(value):
    """Seventeen significant digits, so a double survives the deck unchanged."""
    value = float(value)
    if not math.isfinite(value):
        raise JobError(f"cannot write {value} into a deck")
    return f"{value:.17g}"


def compose(name, values):
    """A control-language vector holding one value per point."""
    if not values:
        raise JobError(f"vector {name} has no values")

    # ngspice takes a vector of length one for a scalar and refuses to index
    # it, so a single value is written twice
    if len(values) == 1:
        values = list(values) * 2

    # element by element, because compose reads "1 -2" as one expression
    lines = [f"let {name} = vector({len(values)})"]
    lines += [f"let {name}[{index}] = {spice_number(value)}" for index, value in enumerate(values)]
    return "\n".join(lines)


@dataclass(frozen=True)
class Column:
    name: str
    only: str | None = None     # status for which the column must be present


def parse_columns(text, where):
    """Columns from the '* columns:' line of a control template."""
    for line in text.splitlines()[:5]:
        if line.lower().startswith("* columns:"):
            columns = []
            for word in line.split(":", 1)[1].split():
                name, _, only = word.partition("@")
                if only and only not in STATUSES:
                    raise JobError(f"{where}: column {word} names an unknown status")
                columns.append(Column(name.lower(), only or None))
            if not columns:
                raise JobError(f"{where}: empty column list")
            return columns
    raise JobError(f"{where}: no '* columns:' line in the first lines")


STATUSES = ("new", "old", "unresolved")


# ------------------------------------------------------------------------------
# Circuit nodes for the prefix
# ------------------------------------------------------------------------------

def _logical(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subckt_table(text):
    """Ports and element lines of every subcircuit in a netlist."""
    table, current = {}, None
    for line in _logical(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = [w for w in line.split() if "=" not in w]
            current = words[1].lower()
            table[current] = ([w.lower() for w in words[2:]], [])
        elif lower.startswith(".ends"):
            current = None
        elif current is not None:
            table[current][1].append(line)
    return table


def _element_nodes(line):
    words = [w for w in line.split() if "=" not in w]
    kind = words[0][0].lower()
    if kind == "x":
        return words[1:-1], words[-1].lower()
    if kind in "vicrl":
        return words[1:3], None
    if kind == "m":
        return words[1:5], None
    return [], None


def subckt_nodes(subckts, name):
    """Ports and every node that an element of one subcircuit connects."""
    ports, lines = subckts[name.lower()]
    nodes = set(ports)
    for line in lines:
        if not line.startswith("."):
            nodes.update(node.lower() for node in _element_nodes(line)[0])
    return nodes


def circuit_nodes(deck_text, subckts):
    """Every node of a deck, with the internal nodes of the cells it holds."""
    nodes = []

    def add(name):
        name = name.lower()
        if name != "0" and name not in nodes:
            nodes.append(name)

    def walk(lines, prefix, ports):
        for line in lines:
            if line.startswith("."):
                continue
            connected, model = _element_nodes(line)
            for node in connected:
                if node.lower() not in ports:
                    add(prefix + node)
            if model in subckts:
                inner_ports, inner_lines = subckts[model]
                walk(inner_lines, prefix + line.split()[0].lower() + ".", set(inner_ports))

    walk(_logical(deck_text), "", set())
    return nodes


def prefix_writer(nodes, index="length(time)-1", offsets=None):
    """Control lines that write one value of every node into prefix.ic.

    index picks the sample (None for the scalars of an operating point), and
    offsets maps a node to an expression added to its value.
    """
    offsets = offsets or {}
    unknown = [node for node in offsets if node not in nodes]
    if unknown:
        raise JobError(f"offset for {unknown[0]}, which is not a node of the deck")
    lines = ['echo "* prefix state, last values of the prefix segment" > prefix.ic']
    for number, node in enumerate(nodes):
        value = f"v({node})" if index is None else f"v({node})[{index}]"
        if node in offsets:
            value += f" + {offsets[node]}"
        lines.append(f"let ic_{number} = {value}")
        lines.append('echo -n ".param " >> prefix.ic')
        lines.append(f"print ic_{number} >> prefix.ic")
    for number, node in enumerate(nodes):
        lines.append(f'echo ".ic v({node})=ic_{number}" >> prefix.ic')
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Job and reader
# ------------------------------------------------------------------------------

@dataclass
class Point:
    key: str
    status: str
    values: dict


@dataclass
class Job:
    name: str
    folder: Path
    control: str
    files: dict = field(default_factory=dict)
    keys: list | None = None        # expected point keys in order, or None
    results: list = field(default_factory=list)   # names of 'result' lines
    columns: list = field(default_factory=list)
    cost: float = 0.0               # expected transients times simulated seconds, or 0


@dataclass
class Outcome:
    job: Job
    points: list
    results: dict
    wall_s: float
    analysis_s: float
    transients: int


_ERROR_LINE = re.compile(
    r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
    r"singular matrix|gmin stepping failed|source stepping failed|no such vector",
    re.IGNORECASE)
_MEAS_FAIL = re.compile(r"^\s*(?:error:\s*)?meas(?:ure)?\s+(?:tran\s+)?(\S+)", re.IGNORECASE)
_MEAS_FAILED = re.compile(r"meas\s+\S+\s+(\S+)\s.*failed!", re.IGNORECASE)
_TRAN_TIME = re.compile(r"transient analysis time", re.IGNORECASE)
_TRAN_VALUE = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$")


def check_log(text, where, tolerated=()):
    """Every error line of a session log, less failed measures of tolerated columns."""
    bad = []
    tolerated = {name.lower() for name in tolerated}
    for number, line in enumerate(text.splitlines(), 1):
        if not _ERROR_LINE.search(line):
            continue
        failed = _MEAS_FAILED.search(line)
        if failed and failed.group(1).lower() in tolerated:
            continue
        if "out of interval" in line:
            measure = re.search(r"measure\s+(\S+)", line, re.IGNORECASE)
            if measure and measure.group(1).lower() in tolerated:
                continue
        bad.append(f"{where}:{number}: {line.strip()}")
    return bad


def read_points(path, columns, keys=None, results=()):
    """The strict reader of a session's points file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise JobError(f"{path}: no points file") from None

    points, found, current = [], {}, None
    names = [column.name for column in columns]
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        where = f"{path}:{number}"
        if not line:
            continue
        words = line.split()
        if words[0] == "point":
            if len(words) != 3 or words[2] not in STATUSES:
                raise JobError(f"{where}: point line not understood: {line!r}")
            current = Point(words[1], words[2], {})
            points.append(current)
            continue
        if words[0] == "result":
            if len(words) != 2:
                raise JobError(f"{where}: result line not understood: {line!r}")
            current = ("result", words[1])
            continue
        match = re.fullmatch(r"(\S+)\s*=\s*(\S+)", line)
        if not match or current is None:
            raise JobError(f"{where}: line not understood: {line!r}")
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise JobError(f"{where}: value of {name} does not parse: {text!r}") from None
        if not math.isfinite(value):
            raise JobError(f"{where}: value of {name} is {text}")
        if isinstance(current, tuple):
            if current[1] in found:
                raise JobError(f"{where}: result {current[1]} written twice")
            found[current[1]] = value
            current = None
            continue
        if name not in names:
            raise JobError(f"{where}: column {name} is not declared")
        if name in current.values:
            raise JobError(f"{where}: column {name} written twice for point {current.key}")
        current.values[name] = value

    for point in points:
        for column in columns:
            required = column.only is None or column.only == point.status
            if required and column.name not in point.values:
                raise JobError(f"{path}: point {point.key} ({point.status}) has no {column.name}")
    if keys is not None:
        got = [point.key for point in points]
        if got != [str(key) for key in keys]:
            missing = [k for k in map(str, keys) if k not in got]
            extra = [k for k in got if k not in map(str, keys)]
            raise JobError(f"{path}: points differ from the job's list "
                           f"(missing {missing[:5]}, extra {extra[:5]}, {len(got)} of {len(keys)})")
    for name in results:
        if name not in found:
            raise JobError(f"{path}: no result {name}")
    return points, found


def write_results(path, points, columns):
    rows = ["key\tstatus\t" + "\t".join(column.name for column in columns)]
    for point in points:
        cells = [repr(point.values[c.name]) if c.name in point.values else "-" for c in columns]
        rows.append("\t".join([point.key, point.status] + cells))
    Path(path).write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------------

def ngspice_command():
    return os.environ.get("FLOPSETTLE_NGSPICE", "ngspice")


def run_job(job):
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "control.cir").write_text(job.control)
    for name, text in job.files.items():
        (folder / name).write_text(text)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        try:
            process = subprocess.Popen(
                [ngspice_command(), "-b", "control.cir"], cwd=folder, stdout=log,
                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment,
                start_new_session=True)
        except OSError as error:
            raise JobError(f"{job.name}: cannot start ngspice ({error.strerror})") from None
        try:
            code = process.wait(timeout=SESSION_LIMIT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise JobError(f"{job.name}: session killed after {SESSION_LIMIT_S} s") from None
    wall = time.monotonic() - start

    text = (folder / "ngspice.log").read_text(errors="replace")
    tolerated = [column.name for column in job.columns if column.only]
    bad = check_log(text, folder / "ngspice.log", tolerated)
    bad = bad[:10]
    if code != 0:
        bad.append(f"{job.name}: ngspice exited with {code}")
    if bad:
        raise JobError("\n".join(bad))
    points, results = read_points(folder / "points.out", job.columns, job.keys, job.results)
    write_results(folder / "results.tsv", points, job.columns)
    times = analysis_times(text, folder / "ngspice.log")
    return Outcome(job, points, results, wall, sum(times), len(times))


def analysis_times(text, where):
    """Every transient analysis time that rusage printed, in seconds."""
    times = []
    for number, line in enumerate(text.splitlines(), 1):
        if not _TRAN_TIME.search(line):
            continue
        match = _TRAN_VALUE.match(line)
        try:
            value = match.group(1) if match else ""
            seconds = float(value)
        except ValueError:
            raise JobError(f"{where}:{number}: analysis time does not parse: {line.strip()!r}") \
                from None
        if not (math.isfinite(seconds) and seconds >= 0):
            raise JobError(f"{where}:{number}: analysis time {value} is not a time")
        times.append(seconds)
    return times


def run_jobs(jobs, workers=None, stage=None, strict=True):
    """Run jobs in parallel, one core each, and print a line as each one ends.

    Strict runs raise on any failure. Otherwise the outcomes of the jobs that
    finished come back with the error of each one that failed.
    """
    workers = workers or len(os.sched_getaffinity(0)) or 1
    # a job's name is its run folder, which two sessions at once would share
    names, folders = set(), set()
    for job in jobs:
        if job.name in names or Path(job.folder) in folders:
            raise JobError(f"two jobs share the name {job.name} or the folder {job.folder}")
        names.add(job.name)
        folders.add(Path(job.folder))
    outcomes, failures = {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job): job for job in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            try:
                outcome = outcomes[job.name] = future.result()
                state = f"{len(outcome.points):4d} points {outcome.wall_s:6.0f} s"
            except JobError as error:
                failures[job.name] = str(error)
                state = "failed"
            if stage:
                print(f"{stage:<10} {done}/{len(jobs)} {job.name}  {state}", flush=True)
    if strict:
        if failures:
            raise JobError("\n".join(f"{job.name}: {failures[job.name]}"
                                      for job in jobs if job.name in failures))
        return outcomes
    return outcomes, failures
