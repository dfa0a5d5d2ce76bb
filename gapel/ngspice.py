"""Running ngspice on one deck and reading its results."""

import hashlib
import os
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path


class SimulationError(Exception):
    pass


RESULT = re.compile(r"^GAPEL (\d+) (.*)$")
INCLUDE = re.compile(r'^\s*\.(lib|include|inc)\s+("[^"]+"|\S+)', re.I)


def executable():
    path = shutil.which("ngspice")
    if not path:
        raise SimulationError("ngspice is not on PATH")
    return path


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


def model_files(deck_text, base=Path(".")):
    """Every file that the deck's .lib and .include lines reach, followed recursively."""
    seen = []
    pending = [(line, Path(base)) for line in deck_text.splitlines()]
    visited = set()
    while pending:
        line, folder = pending.pop(0)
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


def cache_key(deck_text, digests=None):
    """SHA-256 of the deck, every model file that it reaches, and ngspice's version line.

    digests may carry file hashes between the decks of one pool call, which read the same models.
    """
    digests = {} if digests is None else digests
    includes = tuple(line for line in deck_text.splitlines() if INCLUDE.match(line))
    if includes not in digests:
        digests[includes] = model_files("\n".join(includes))
    digest = hashlib.sha256()
    digest.update(deck_text.encode())
    for path in digests[includes]:
        if path not in digests:
            digests[path] = file_digest(path)
        digest.update(str(path).encode())
        digest.update(digests[path].encode())
    digest.update(version_line().encode())
    return digest.hexdigest()


def parse_results(output, expected_runs, expected_keys):
    """Read the GAPEL lines; every run must give every key as a number."""
    results = {}
    for line in output.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        index = int(match.group(1))
        values = {}
        for item in match.group(2).split():
            key, _, text = item.partition("=")
            try:
                values[key] = float(text)
            except ValueError:
                raise SimulationError(f"run {index}: measure {key} failed (printed {text!r})") from None
        results[index] = values
    missing_runs = sorted(set(range(expected_runs)) - set(results))
    if missing_runs:
        raise SimulationError(f"no results for runs {missing_runs[:5]} of {expected_runs}")
    for index, values in results.items():
        absent = [key for key in expected_keys[index] if key not in values]
        if absent:
            raise SimulationError(f"run {index}: measures {absent} missing")
    return [results[index] for index in range(expected_runs)]


def run(deck_text, folder, expected_keys):
    """Run one deck in its own folder with one thread, and return one dict per run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([executable(), "-b", str(deck.name)], cwd=folder, capture_output=True,
                            text=True, env=environment, stdin=subprocess.DEVNULL)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-8:])
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}:\n{tail}")
    # ngspice reports a skipped command (a misspelt alterparam, say) and runs on, so any error fails the deck
    fatal = [line.strip() for line in result.stdout.splitlines() + result.stderr.splitlines()
             if re.match(r"\s*error\b", line, re.I)
             or re.search(r"\b(fatal|timestep too small|singular matrix|no such vector)\b", line, re.I)]
    try:
        results = parse_results(result.stdout, len(expected_keys), expected_keys)
    except SimulationError as error:
        said = f"; ngspice said: {fatal[0]}" if fatal else ""
        raise SimulationError(f"{error} in {folder}{said}") from None
    if fatal:
        raise SimulationError(f"ngspice reported in {folder}: {fatal[0]}")
    return results
