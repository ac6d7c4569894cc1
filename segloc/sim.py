"""ngspice runs for the lane's command benches."""

import contextlib
import fcntl
import hashlib
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|failed!|no such vector|"
                    r"unable to open|undefined parameter|is not available|can't evaluate|invalid", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def folder(name=None):
    """The bench's folder, or the folder of one of its runs."""
    path = Path(setting("SIGNOFF_DIR"))
    if name:
        path = path / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def deck_body(path):
    """A bench deck without its title line, with its own includes made absolute."""
    path = ROOT / path
    lines = path.read_text().split("\n")[1:]
    body = []
    for line in lines:
        match = re.match(r"""(?i)\.include\s+['"]?([^'"\s]+)""", line)
        if match and not Path(match[1]).is_absolute():
            line = f".include {(path.parent / match[1]).resolve()}"
        body.append(line)
    return "\n".join(line for line in body if line.strip().lower() != ".end")


@dataclass
class RunTime:
    name: str
    cpu: float    # user and system seconds of the ngspice process
    wall: float   # seconds


# Every ngspice run of this process, in the order they ended
RUNS = []
_RUNS_LOCK = threading.Lock()


def _slots():
    """The most ngspice runs at once, from SEGLOC_JOBS (default: no limit)."""
    text = os.environ.get("SEGLOC_JOBS", "").strip()
    if not text:
        return None
    if not text.isdigit() or int(text) < 1:
        raise SimulationError(f"SEGLOC_JOBS must be a positive whole number, not {text!r}")
    return threading.BoundedSemaphore(int(text))


_SLOTS = _slots()


def ngspice(deck, log, cpu_seconds):
    """Run ngspice on deck in its folder with its output in log, and return (exit code, RunTime).

    The process is reaped with wait4, so that its own CPU time is known even while other runs
    go on side by side. Its limit is CPU time, which a busy machine does not stretch as it does
    wall time: past cpu_seconds the kernel stops it and SimulationError raises."""
    with _SLOTS or contextlib.nullcontext():
        start = time.monotonic()
        # Line-buffered, because ngspice's notes go to stderr unbuffered and otherwise land in
        # the middle of a printed value once the output passes a buffer's length.
        with open(log, "w") as output:
            process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                       stderr=subprocess.STDOUT)
        limit = max(1, int(cpu_seconds))
        try:
            resource.prlimit(process.pid, resource.RLIMIT_CPU, (limit, limit + 5))
        except ProcessLookupError:
            pass  # ended already, within any limit
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - start
    spent = RunTime(deck.stem, usage.ru_utime + usage.ru_stime, wall)
    with _RUNS_LOCK:
        RUNS.append(spent)
    if os.WIFSIGNALED(status) and os.WTERMSIG(status) in (signal.SIGXCPU, signal.SIGKILL) and spent.cpu >= limit - 1:
        raise SimulationError(f"{deck.stem} ran past {cpu_seconds / 60:g} CPU minutes")
    return process.returncode, spent


def shared_store():
    """The folder where the benches of one sign-off run keep their finished runs for each other,
    or None outside one. signoff gives each bench and corner the folder spec/BENCH/CORNER and
    empties the run's folder first, so nothing outlives the run."""
    path = Path(setting("SIGNOFF_DIR")).resolve()
    for parent in path.parents:
        if parent.name == "spec":
            return parent / "shared_runs"
    return None


def _text(path):
    """A file's text without its comment lines, which differ between benches (signoff titles
    each bench's copy of the cells with the bench's name) and change nothing simulated."""
    return "\n".join(line for line in Path(path).read_text(errors="replace").split("\n")
                     if not line.lstrip().startswith("*"))


def run_key(name, body):
    """A digest of everything the run simulates: its name and body, the corner's header, the
    cells, and every file that the body includes or loads."""
    digest = hashlib.sha256()
    for part in (name, body, _text(setting("SIGNOFF_HEADER")), _text(setting("SIGNOFF_NETLIST"))):
        digest.update(part.encode())
        digest.update(b"\0")
    for match in re.finditer(r"""(?im)^\s*\.(?:include|lib)\s+['"]?([^'"\s]+)""", body):
        path = Path(match[1])
        digest.update(_text(path).encode() if path.is_file() else f"missing {path}".encode())
        digest.update(b"\0")
    return digest.hexdigest()[:32]


def _ngspice_run(name, body, minutes, where):
    deck = where / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {setting('SIGNOFF_HEADER')}\n.include {setting('SIGNOFF_NETLIST')}\n{body}\n.end\n")
    log = where / f"{name}.log"
    code, spent = ngspice(deck, log, minutes * 60)
    print(f"run {name} ended: {spent.cpu / 60:.2f} CPU minutes, {spent.wall / 60:.2f} minutes of wall time", flush=True)
    text = log.read_text(errors="replace")
    if code != 0 or (found := ERRORS.search(text)):
        what = found[0].strip() if code == 0 else f"exit code {code}"
        raise SimulationError(f"{name}: ngspice reports '{what}'; see {log}")
    return text


def run(name, body, minutes=30):
    """Run one deck in a folder of its own, with the corner's header and the cells, and return its log.
    minutes is the run's limit of CPU time. Any error raises. A line with the run's CPU and wall
    time is printed as it ends.

    Within a sign-off run, a run that another bench has made of the same deck on the same
    cells and corner is not made again: its folder (log and written data) is copied into this
    run's folder, and a line says so. The lane and model benches both start from the same
    block benches. A run that failed is not kept, so the next bench makes it again."""
    where = folder(name)
    store = shared_store()
    if store is None:
        return _ngspice_run(name, body, minutes, where)
    store.mkdir(parents=True, exist_ok=True)
    key = run_key(name, body)
    kept = store / key
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (kept / "finished").is_file():
            source = (kept / "finished").read_text().strip()
            for item in kept.iterdir():
                if item.name != "finished":
                    shutil.copy2(item, where / item.name)
            print(f"run {name}: the same run's results from {source}, made earlier in this sign-off run", flush=True)
            return (where / f"{name}.log").read_text(errors="replace")
        text = _ngspice_run(name, body, minutes, where)
        staging = store / f"{key}.partial"
        shutil.rmtree(staging, ignore_errors=True)
        staging.mkdir()
        for item in where.iterdir():
            if item.is_file():
                shutil.copy2(item, staging / item.name)
        (staging / "finished").write_text(f"{where}\n")
        staging.rename(kept)
        return text


def values(text):
    """{name: last number} of the lines 'name = number' in a log."""
    found = {}
    for name, number in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", text):
        found[name.lower()] = float(number)
    return found


def points(text, tag):
    """The number columns of every line that starts with the tag, as lists of floats."""
    rows = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0] == tag:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError as error:
                raise SimulationError(f"unreadable {tag} line: {line!r}") from error
    return rows


def run_all(calls, workers=2):
    """Call each function of calls side by side, one ngspice run each, and return their results in order.

    The first error raises once every call has ended.
    """
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


# The forwarded clock at every bench: volts a side, open circuit, so 600 mV peak-to-peak
# differential at the pins from the 100 ohm source into the lane's termination
REFERENCE_AMPLITUDE = 0.3

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(word):
    """A SPICE number with an optional scale letter (2p, 0.5n, 1e-12)."""
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)s?", word.strip().lower())
    if not match:
        raise SimulationError(f"unreadable SPICE number {word!r}")
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


def scaled_steps(body, scale):
    """A deck body whose tran lines step scale times as far (the print step and the largest step)."""
    lines = []
    found = 0
    for line in body.split("\n"):
        words = line.split()
        if words and words[0].lower() == "tran":
            if len(words) < 5:
                raise SimulationError(f"tran line without a largest step: {line.strip()!r}")
            words[1] = f"{spice_number(words[1]) * scale:.4g}"
            words[4] = f"{spice_number(words[4]) * scale:.4g}"
            line = " ".join(words)
            found += 1
        lines.append(line)
    if not found:
        raise SimulationError("the deck has no tran line to scale")
    return "\n".join(lines)


def reference(fref, amplitude, start=0.0, suffix=""):
    """The forwarded clock, 100 ohm differential with 20 ps edges, onto refp and refn.

    Each side sits at 0.9 V until start and then swings amplitude either way (open circuit),
    so the operating point sees a balanced input and the input buffer's coupling capacitors
    start charged as they run. suffix is added to every name, for several sources in a deck."""
    period = 1 / fref
    width = period / 2 - 20e-12
    high = f"pulse(0 {amplitude} {start:.6g} 20p 20p {width:.6g} {period:.6g})"
    low = f"pulse(0 {-amplitude} {start + period / 2:.6g} 20p 20p {width:.6g} {period:.6g})"
    s = suffix
    return f"""vcm{s} cm{s} 0 0.9
vrefp1{s} srcp1{s} cm{s} {high}
vrefp2{s} srcp{s} srcp1{s} {low}
vrefn1{s} cm{s} srcn1{s} {high}
vrefn2{s} srcn1{s} srcn{s} {low}
rsp{s} srcp{s} refp{s} 50
rsn{s} srcn{s} refn{s} 50"""


def cpu_minutes():
    """CPU minutes of every simulator run that this process has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def run_minutes():
    """CPU minutes of the ngspice runs that have ended so far."""
    with _RUNS_LOCK:
        return sum(spent.cpu for spent in RUNS) / 60


def report_runs(stream=None):
    """A table of every ngspice run's CPU and wall minutes, and their total CPU minutes."""
    stream = stream or sys.stdout
    with _RUNS_LOCK:
        runs = list(RUNS)
    for spent in runs:
        print(f"run {spent.name:32s} {spent.cpu / 60:7.2f} CPU minutes {spent.wall / 60:7.2f} wall", file=stream)
    total = sum(spent.cpu for spent in runs) / 60
    print(f"ngspice runs: {len(runs)}, {total:.2f} CPU minutes in all", file=stream, flush=True)
    return total
