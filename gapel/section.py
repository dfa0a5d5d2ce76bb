"""The kit's process section, cut to the device kinds that the cell netlists instantiate."""

import hashlib
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .ngspice import INCLUDE, file_digest

NAME = re.compile(r"[a-z_][\w.]*")
BIN = re.compile(r"\.\d+$")


class SectionError(Exception):
    pass


@dataclass
class Statement:
    """One line of the section with its continuation lines, or a whole .subckt block."""

    lines: list
    kind: str = ""          # "subckt", "model" or "" for every other statement
    name: str = ""          # lower case, without a model's bin number
    words: set = field(default_factory=set)
    depth: int = 0          # open .subckt lines while the block is read


# reading the kit

def read_text(path, named_by):
    if not path.is_file():
        raise SectionError(f"kit file {path} (named by {named_by}) is missing")
    # latin-1 maps every byte to one character, so kept lines are written back byte for byte
    return path.read_bytes().decode("latin-1").splitlines()


def section_lines(path, process, named_by):
    """The lines between .lib PROCESS and its .endl in one library file."""
    lines = read_text(path, named_by)
    inside = False
    body = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if not inside:
            inside = keyword == ".lib" and len(words) == 2 and words[1].lower() == process.lower()
            continue
        if keyword == ".endl":
            return body
        body.append(line)
    where = "has no .endl after" if inside else "has no section"
    raise SectionError(f"kit library {path} {where} .lib {process}")


def flatten(lines, folder, files, named_by):
    """The lines with each .include and nested .lib replaced by what it reads, in order."""
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        name = match.group(2).strip('"\'')
        path = Path(name) if os.path.isabs(name) else folder / name
        words = line.split()
        here = f"{named_by}: {line.strip()}"
        if match.group(1).lower() == "lib":
            if len(words) != 3:
                raise SectionError(f"{here}: a .lib line inside the section must name a file and a section")
            inner = section_lines(path, words[2], here)
        else:
            inner = read_text(path, here)
        files.append(path)
        out += flatten(inner, path.parent, files, path)
    return out


def read_section(library, process):
    """Every line that the section reaches, and every kit file read for it."""
    library = Path(library)
    files = [library]
    body = section_lines(library, process, "the spec")
    return flatten(body, library.parent, files, library), files


# statements

def is_comment(line):
    text = line.strip()
    return not text or text.startswith("*")


def names(lines):
    """Every word of the lines that could name a model or subcircuit, without a bin number."""
    return {BIN.sub("", word) for word in NAME.findall(" ".join(lines).lower())}


def statements(lines):
    """Group the section into statements.

    Comment lines are dropped. ngspice drops them too before it joins continuation lines, so a
    continuation line after a comment still belongs to the statement above the comment.
    """
    out = []
    block = None
    for line in lines:
        if is_comment(line):
            continue
        text = line.strip()
        words = text.split()
        keyword = words[0].lower()
        if text.startswith("+"):
            if block is None and not out:
                raise SectionError(f"continuation line {text[:60]!r} follows no statement")
            (block or out[-1]).lines.append(line)
            continue
        if block is not None:
            block.lines.append(line)
            if keyword == ".subckt":
                block.depth += 1
            elif keyword == ".ends":
                block.depth -= 1
                if block.depth == 0:
                    block.words = names(block.lines[1:])
                    out.append(block)
                    block = None
            continue
        if keyword == ".ends":
            raise SectionError(f"{text!r} closes no .subckt")
        if keyword == ".subckt":
            if len(words) < 2:
                raise SectionError(f"{text!r} names no subcircuit")
            block = Statement([line], "subckt", words[1].lower(), depth=1)
        elif keyword == ".model":
            if len(words) < 2:
                raise SectionError(f"{text!r} names no model")
            out.append(Statement([line], "model", BIN.sub("", words[1].lower())))
        else:
            out.append(Statement([line]))
    if block is not None:
        raise SectionError(f".subckt {block.name} has no .ends")
    for statement in out:
        if statement.kind == "" and not statement.lines[0].lstrip().startswith("."):
            statement.words = names(statement.lines)
    return out


# what the netlists instantiate

def model_word(words):
    """The subcircuit or model name of an instance line as written, or '' when it names none."""
    words = [word for word in words if "=" not in word and word.lower() != "params:"]
    letter = words[0][0].lower()
    if letter == "x":
        return words[-1] if len(words) > 1 else ""
    if letter == "m" and len(words) > 5:
        return words[5]
    return ""


def instance_model(line):
    return model_word(line.split()).lower()


def netlist_devices(paths):
    """Device name -> the netlists that instantiate it, leaving out subcircuits the netlists define."""
    defined = set()
    used = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise SectionError(f"netlist {path} is missing")
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith(("*", "+")):
                continue
            if words[0].lower() == ".subckt" and len(words) > 1:
                defined.add(words[1].lower())
            elif not words[0].startswith("."):
                name = instance_model(line)
                if name:
                    used.setdefault(name, []).append(path)
    return {name: paths for name, paths in used.items() if name not in defined}


def spec_netlists(spec, folder):
    """The netlist of every cell in the spec, so one copy serves every run at a corner."""
    return [Path(folder) / f"{spec.prefix}{name}.spice" for name in sorted(spec.cells)]


# the cut

def kept(found, devices):
    """Statements kept: every one but the models and subcircuits that nothing kept reaches."""
    defined = {}
    for statement in found:
        if statement.kind:
            defined.setdefault(statement.name, []).append(statement)
    for name, paths in sorted(devices.items()):
        if name not in defined:
            users = ", ".join(sorted({str(path) for path in paths}))
            raise SectionError(f"device {name} in {users} is defined by no model or subcircuit of the section")

    wanted = set(devices)
    for statement in found:
        if not statement.kind:
            wanted |= statement.words & set(defined)
    pending = sorted(wanted)
    while pending:
        for statement in defined[pending.pop()]:
            for name in sorted(statement.words & set(defined) - wanted):
                wanted.add(name)
                pending.append(name)
    return [statement for statement in found if not statement.kind or statement.name in wanted], sorted(wanted)


def cut_text(library, process, netlists):
    """Text of the cut copy, and the digest of the kit files it came from."""
    lines, files = read_section(library, process)
    chosen, kinds = kept(statements(lines), netlist_devices(netlists))
    digest = hashlib.sha256()
    for path in files:
        digest.update(file_digest(path).encode())
    kit = digest.hexdigest()

    # ngspice reads every section of a .lib file and all that they include, which is nearly all
    # of the kit's load time, so the copy holds one section and includes nothing
    head = [f"* section {process} of {Path(library).name}, cut to the device kinds that the cell netlists use",
            f"* kit files: {len(files)}, sha256 {kit}",
            f"* kept: {' '.join(kinds)}",
            f".lib {process}"]
    body = [line for statement in chosen for line in statement.lines]
    return "\n".join(head + body + [f".endl {process}", ""]), kit


def write_cut(library, process, netlists, folder):
    """Write the cut copy under a name from its own digest, once, and return its path."""
    text, _ = cut_text(library, process, netlists)
    data = text.encode("latin-1")
    folder = Path(folder)
    path = folder / f"{process}_{hashlib.sha256(data).hexdigest()[:16]}.lib.spice"
    if path.is_file() and path.read_bytes() == data:
        return path
    folder.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}")
    partial.write_bytes(data)
    partial.replace(path)
    return path
