"""Cell netlists, read and checked against the kit's cell netlist and model library."""

import functools
import os
from dataclasses import dataclass
from pathlib import Path

from . import section

# element letters of a plain transistor netlist: subcircuit instances and MOSFETs
DEVICE_LETTERS = ("x", "m")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str          # as written, or '' when the line names none
    line: int


@dataclass
class Netlist:
    path: Path
    name: str
    ports: list
    devices: list
    line: int           # of the .subckt line


def statements(path):
    """(first line number, words) of each statement, continuation lines joined, comments dropped."""
    out = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.split(" $", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not out:
                raise NetlistError(f"{path}:{number}: continuation line follows no statement")
            out[-1][1].extend(text[1:].split())
            continue
        out.append((number, text.split()))
    return out


def read(path, full_name):
    """The cell's .subckt block: its ports in order and its device lines."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    found = None
    block = None
    for number, words in statements(path):
        keyword = words[0].lower()
        if block is not None:
            if keyword == ".ends":
                found = block
                block = None
            elif keyword == ".subckt":
                raise NetlistError(f"{path}:{number}: .subckt {words[1] if len(words) > 1 else ''} starts inside "
                                   f".subckt {full_name} (line {block.line}), whose .ends is missing")
            elif keyword.startswith("."):
                raise NetlistError(f"{path}:{number}: {words[0]} inside .subckt {full_name} is not read")
            elif keyword[0] in DEVICE_LETTERS:
                block.devices.append(Device(words[0], section.model_word(words), number))
            else:
                raise NetlistError(f"{path}:{number}: {words[0]} is not a transistor; a cell netlist holds "
                                   "X or M lines only")
            continue
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == full_name.lower():
            if found is not None:
                raise NetlistError(f"{path}:{number}: a second .subckt {full_name}")
            block = Netlist(path, words[1], words[2:], [], number)
    if block is not None:
        raise NetlistError(f"{path}:{block.line}: .subckt {full_name} has no .ends")
    if found is None:
        raise NetlistError(f"{path}: no .subckt {full_name}")
    if not found.devices:
        raise NetlistError(f"{path}:{found.line}: .subckt {full_name} holds no device")
    return found


# the kit

@functools.lru_cache(maxsize=8)
def _kit_ports(path, stamp):
    ports = {}
    for _, words in statements(Path(path)):
        if words[0].lower() == ".subckt" and len(words) > 1:
            ports.setdefault(words[1].lower(), words[2:])
    return ports


def kit_ports(path):
    """Ports in order of every .subckt in the kit's cell netlist, by lower-case cell name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"kit cell netlist {path} is missing")
    return _kit_ports(str(path), os.stat(path).st_mtime_ns)


@functools.lru_cache(maxsize=8)
def _defined(library, process, stamp):
    try:
        lines, _ = section.read_section(library, process)
        return frozenset(statement.name for statement in section.statements(lines) if statement.kind)
    except section.SectionError as error:
        raise NetlistError(str(error)) from error


def defined_models(library, process):
    """Model and subcircuit names, without a bin number, that the section of the library defines."""
    library = Path(library)
    if not library.is_file():
        raise NetlistError(f"kit model library {library} is missing")
    return _defined(str(library), process, os.stat(library).st_mtime_ns)


def check_ports(netlist, kit_path):
    kit = kit_ports(kit_path)
    ours = netlist.ports
    theirs = kit.get(netlist.name.lower())
    if theirs is None:
        raise NetlistError(f"{netlist.path}:{netlist.line}: the kit's cell netlist {kit_path} has no "
                           f".subckt {netlist.name}, so its port order cannot be checked")
    if [port.upper() for port in ours] != [port.upper() for port in theirs]:
        raise NetlistError(f"{netlist.path}:{netlist.line}: ports {' '.join(ours)} are not in the kit cell's "
                           f"order {' '.join(theirs)} ({kit_path})")


def check_models(netlist, library, process):
    defined = defined_models(library, process)
    for device in netlist.devices:
        model = section.BIN.sub("", device.model.lower())
        if model not in defined:
            named = f"names {device.model}" if device.model else "names no model"
            raise NetlistError(f"{netlist.path}:{device.line}: device {device.name} {named}, which section "
                               f"{process} of the kit's model library {library} does not define")


def read_checked(path, full_name, kit_path, library, process):
    """A cell netlist whose ports follow the kit cell's and whose every device has a kit model."""
    netlist = read(path, full_name)
    check_ports(netlist, kit_path)
    check_models(netlist, library, process)
    return netlist
