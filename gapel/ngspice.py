"""Running ngspice on one deck and reading its results run by run."""

import hashlib
import math
import os
import re
import shutil
import signal
import subprocess
import threading
from collections import deque
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path


class SimulationError(Exception):
    pass


class Stopped(Exception):
    """ngspice was killed by a stop of its pool, so its deck has no results."""


RESULT = re.compile(r"^GAPEL (\d+) (.*)$")
MARK = re.compile(r"^GAPEL_RUN (\d+)$")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)")
INCLUDE = re.compile(r'^\s*\.(lib|include|inc)\s+("[^"]+"|\S+)', re.I)
FATAL = re.compile(r"^\s*error\b|\b(fatal|timestep too small|singular matrix|no such vector|no such command"
                   r"|non-increasing)\b", re.I)
# a model check fails once per circuit, in the first run only, and the later runs go on with the refused model
DECK_FATAL = re.compile(r"\bfatal\b", re.I)

# raised when a cache key's recipe changes, so old entries are never read again
KEY_VERSION = "gapel point 2"


def executable():
    path = shutil.which("ngspice")
    if not path:
        raise SimulationError("ngspice is not on PATH")
    return path


# exit code of the start when the parent had already died
ORPHAN = 125


def parent_death(parent=None):
    """The command prefix that kills ngspice when the thread that started it dies.

    A parent that dies before setpriv has set the signal leaves no one to send it, so the
    shell that setpriv starts checks that its parent is still the given process before it
    becomes ngspice, and exits with ORPHAN otherwise.
    """
    path = shutil.which("setpriv")
    if not path:
        raise SimulationError("setpriv (util-linux) is not on PATH; ngspice is started under "
                              "setpriv --pdeathsig KILL so that it never outlives gapel")
    parent = os.getpid() if parent is None else parent
    check = f'[ "$PPID" = "$1" ] || exit {ORPHAN}; shift; exec "$@"'
    return [path, "--pdeathsig", "KILL", "/bin/sh", "-c", check, "sh", str(parent)]


@lru_cache(maxsize=1)
def version_line():
    try:
        result = subprocess.run([executable(), "--version"], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SimulationError(f"ngspice --version failed: {error}") from error
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise SimulationError("ngspice --version printed no version line")


# model files and cache keys

def model_files(deck_text, base=Path(".")):
    """Every file that the deck's .lib and .include lines reach, followed recursively."""
    seen = []
    pending = deque((line, Path(base)) for line in deck_text.splitlines())
    visited = set()
    while pending:
        line, folder = pending.popleft()
        match = INCLUDE.match(line)
        if not match:
            continue
        name = match.group(2).strip('"\'')
        path = Path(name) if os.path.isabs(name) else folder / name
        words = line.split()
        if match.group(1).lower() == "lib" and len(words) == 2 and not path.exists():
            continue  # a section header (.lib tt) inside a library file
        if not path.is_file():
            raise SimulationError(f"model file {path} named in {line.strip()!r} is missing")
        real = path.resolve()
        if real in visited:
            continue
        visited.add(real)
        seen.append(real)
        with open(real, errors="replace") as handle:
            pending.extend((inner, real.parent) for inner in handle)
    return seen


def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def without_paths(text):
    """The text with each .lib and .include path cut to its file name."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            name = Path(match.group(2).strip('"\'')).name
            line = line[:match.start(2)] + name + line[match.end(2):]
        lines.append(line)
    return "\n".join(lines)


class Keys:
    """Cache keys of runs; file digests are read once for all runs of one call."""

    def __init__(self):
        self.files = {}
        self.digests = {}

    def header(self, header):
        """Digest of a deck header: its text without paths, every file it reaches, and ngspice."""
        if header not in self.files:
            includes = "\n".join(line for line in header.splitlines() if INCLUDE.match(line))
            digest = hashlib.sha256()
            digest.update(KEY_VERSION.encode())
            digest.update(version_line().encode())
            digest.update(without_paths(header).encode())
            # file contents only, so that the same models and netlist in another folder give the same key
            for path in model_files(includes):
                if path not in self.digests:
                    self.digests[path] = file_digest(path)
                digest.update(self.digests[path].encode())
            self.files[header] = digest.hexdigest()
        return self.files[header]

    def run(self, header, block, keys):
        # the run as the deck wraps it, so a change of the wrapper gives new keys
        wrapped = deck("", [("", block, keys)])
        digest = hashlib.sha256()
        for part in (self.header(header), wrapped):
            digest.update(part.encode())
            digest.update(b"\0")
        return digest.hexdigest()


# decks

def deck(header, runs):
    """A deck from its header and its runs, each (label, block, keys), in one .control loop."""
    lines = [header.rstrip(), "", ".control", "set num_threads=1"]
    for index, (label, block, keys) in enumerate(runs):
        values = " ".join(f"{key}=$&{key}" for key in keys)
        lines += ["", f"* run {index}: {label}", f'echo "GAPEL_RUN {index}"', block.strip(),
                  "rusage time", f'echo "GAPEL {index} {values}"', "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Outcome:
    """What one deck gave: a result or an error for each run, and its costs."""

    results: list                               # dict of measures per run, None where it failed
    errors: dict = field(default_factory=dict)  # run index -> message
    analysis: list = field(default_factory=list)  # seconds of analysis that ngspice reported, per run
    cpu: float = 0.0                            # user and system seconds of the ngspice process

    def values(self):
        if self.errors:
            index = min(self.errors)
            more = f" (and {len(self.errors) - 1} more runs)" if len(self.errors) > 1 else ""
            raise SimulationError(f"run {index}: {self.errors[index]}{more}")
        return self.results


def parse_result(line, keys):
    values = {}
    problems = []
    for item in line.split():
        key, _, text = item.partition("=")
        try:
            values[key] = float(text)
        except ValueError:
            problems.append(f"measure {key} failed (printed {text!r})")
            continue
        if not math.isfinite(values[key]):
            problems.append(f"measure {key} is not finite (printed {text!r})")
    absent = [key for key in keys if key not in values]
    if absent:
        problems.append(f"measures {absent} missing")
    return values, problems


def parse_log(text, expected_keys, returncode=0, stray=""):
    """Split ngspice's log at the run marks and judge each run on its own lines.

    stray is what ngspice printed outside its log; an error there fails every run.
    """
    count = len(expected_keys)
    preamble = []
    sections = {}
    current = preamble
    for raw in text.splitlines():
        line = raw.strip()
        mark = MARK.match(line)
        if mark:
            current = sections.setdefault(int(mark.group(1)), [])
            continue
        current.append(line)

    outcome = Outcome(results=[None] * count, analysis=[None] * count)
    early = [f"ngspice said before the first run: {line}" for line in preamble
             if FATAL.search(line) and not line.startswith("Circuit:")]
    early += [f"ngspice said in run {index}: {line}" for index, lines in sorted(sections.items())
              for line in lines if DECK_FATAL.search(line)]
    early += [f"ngspice printed outside its log: {line.strip()}" for line in stray.splitlines()
              if FATAL.search(line)]
    started = sorted(index for index in sections if index < count)
    total = 0.0
    ending = ""
    if returncode != 0:
        tail = [line.strip() for line in (text + "\n" + stray).splitlines() if line.strip()][-4:]
        ending = f" (exit {returncode}: {' | '.join(tail)})"
    last = started[-1] if started else None
    for index in range(count):
        if early:
            outcome.errors[index] = early[0]
            continue
        if index not in sections:
            outcome.errors[index] = f"ngspice stopped before this run started{ending}"
            continue
        lines = sections[index]
        problems = []
        results = [RESULT.match(line) for line in lines]
        results = [match for match in results if match and int(match.group(1)) == index]
        if len(results) != 1:
            problems.append(f"{len(results)} result lines")
        else:
            values, problems = parse_result(results[0].group(2), expected_keys[index])
        problems += [f"ngspice said: {line}" for line in lines if FATAL.search(line)][:1]
        if returncode != 0 and index == last:
            problems.append(f"ngspice exited with {returncode} during or after this run")
        # the figure adds up over the runs of one circuit, and starts again when a reset loads it anew
        if any(line.startswith("Reset re-loads circuit") for line in lines):
            total = 0.0
        times = [float(match.group(1)) for match in map(ANALYSIS.match, lines) if match]
        if times and times[-1] >= total:
            outcome.analysis[index] = times[-1] - total
            total = times[-1]
        if problems:
            outcome.errors[index] = "; ".join(problems)
        else:
            outcome.results[index] = values
    return outcome


class Processes:
    """The live ngspice processes of one pool, which a stop kills together."""

    def __init__(self):
        self.lock = threading.Lock()
        self.live = set()
        self.killed = set()
        self.stopped = False

    def start(self, command, **options):
        if self.stopped:
            raise Stopped("the pool stopped before this deck started")
        process = subprocess.Popen(command, **options)
        with self.lock:
            self.live.add(process.pid)
            if self.stopped:
                os.kill(process.pid, signal.SIGKILL)
                self.killed.add(process.pid)
        return process

    def wait(self, process):
        """The exit code and resource use of the process, which is reaped here."""
        # Wait without reaping first, so that the pid cannot be reused while stop may still kill it.
        os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
        with self.lock:
            self.live.discard(process.pid)
            killed = process.pid in self.killed
            self.killed.discard(process.pid)
        _, status, usage = os.wait4(process.pid, 0)
        # Popen polls a pid it thinks unreaped when it is collected, which could reap a later ngspice
        process.returncode = os.waitstatus_to_exitcode(status)
        if killed:
            raise Stopped(f"ngspice {process.pid} was killed by a stop")
        return process.returncode, usage

    def stop(self):
        """Kill every live process, and every one that starts from now on."""
        with self.lock:
            self.stopped = True
            for pid in self.live - self.killed:
                os.kill(pid, signal.SIGKILL)
            self.killed |= self.live


def run(deck_text, folder, expected_keys, processes=None):
    """Run one deck in its own folder with one thread; every run is judged on its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "deck.sp"
    log = folder / "ngspice.log"
    deck_path.write_text(deck_text)
    log.unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    processes = processes or Processes()

    # the log keeps ngspice's output and its error lines in the order they happened
    # -n: a user's .spiceinit would change results that the cache key does not see
    command = parent_death() + [executable(), "-b", "-n", "-o", log.name, deck_path.name]
    # ngspice gets a process group of its own, so a Ctrl-C reaches gapel alone and only the
    # pool's stop ends a deck
    with open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.err", "w") as err:
        process = processes.start(command, cwd=folder, stdout=out, stderr=err, env=environment,
                                  stdin=subprocess.DEVNULL, process_group=0)
    returncode, usage = processes.wait(process)

    text = log.read_text(errors="replace") if log.is_file() else ""
    stray = "\n".join((folder / name).read_text(errors="replace") for name in ("ngspice.out", "ngspice.err"))
    outcome = parse_log(text, expected_keys, returncode, stray)
    outcome.cpu = usage.ru_utime + usage.ru_stime
    return outcome
