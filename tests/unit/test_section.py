import os
import re
import shutil
from pathlib import Path

import pytest

from gapel import ngspice, section, stored
from gapel.section import SectionError

from .conftest import CASES

NETLISTS = CASES / "netlists"
DEVICES = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__special_nfet_01v8"]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def body(path):
    """The copy without its header comments."""
    return [line for line in Path(path).read_text().splitlines() if not line.startswith("*")]


def cache_key(path, process="tt"):
    return ngspice.Keys().header(f'.lib "{path}" {process}\n')


def netlists(kit_spec):
    return section.spec_netlists(kit_spec, NETLISTS)


# a small kit of our own

SMALL_LIBRARY = """* small library
.lib tt
.param corner_factor=1
.include "models/fets.spice"
.lib "other.lib.spice" extra
.endl tt
.lib ss
.include "models/missing.spice"
.endl ss
"""

SMALL_FETS = """* fets
.option scale=1.0u
.param vth_shift = {0.01*corner_factor}
.subckt nfet d g s b
+ w=1 l=1
Mmain d g s b nmodel l={l} w={w}
Xguard s b diode_ring
.ends nfet
.subckt pfet d g s b
Mmain d g s b pmodel l={l} w={w}
.ends pfet
.model nmodel.0 nmos
+ level=54 vth0={0.4+vth_shift}
* a comment inside a model's lines
+ u0=0.03
.model nmodel.1 nmos
+ level=54 vth0=0.41
.model pmodel.0 pmos
+ level=54
.subckt diode_ring a c
Dring a c ring_diode
.ends diode_ring
.model ring_diode d
+ is=1e-15
"""

SMALL_OTHER = """.lib extra
.param extra_factor=2
.endl extra
"""


@pytest.fixture
def small_kit(tmp_path):
    library = write(tmp_path / "kit" / "small.lib.spice", SMALL_LIBRARY)
    write(tmp_path / "kit" / "models" / "fets.spice", SMALL_FETS)
    write(tmp_path / "kit" / "other.lib.spice", SMALL_OTHER)
    netlist = write(tmp_path / "cells" / "buffer.spice",
                    "* buffer\n.subckt buffer A Y VGND VNB\nXN0 Y A VGND VNB nfet w=0.65 l=0.15\n.ends\n")
    return library, netlist


def test_small_kit_keeps_the_chain_of_each_used_device(small_kit):
    library, netlist = small_kit
    text, _ = section.cut_text(library, "tt", [netlist])
    lines = text.splitlines()
    assert lines[2] == "* kept: diode_ring nfet nmodel ring_diode"
    assert lines[3] == ".lib tt" and lines[-1] == ".endl tt"
    kept = "\n".join(lines[4:-1])
    assert ".subckt nfet" in kept and ".subckt diode_ring" in kept
    assert ".model nmodel.0" in kept and ".model nmodel.1" in kept and ".model ring_diode" in kept
    assert "pfet" not in kept and "pmodel" not in kept
    # every .param and .option stays, the nested section is read, comments go
    assert ".option scale=1.0u" in kept and ".param vth_shift" in kept and ".param extra_factor=2" in kept
    assert "* a comment" not in kept
    assert "+ level=54 vth0={0.4+vth_shift}\n+ u0=0.03" in kept


def test_small_kit_digest_covers_every_file_read(small_kit):
    library, netlist = small_kit
    _, digest = section.cut_text(library, "tt", [netlist])
    other = library.parent / "other.lib.spice"
    other.write_text(other.read_text().replace(".param", "* a new comment\n.param"))
    _, changed = section.cut_text(library, "tt", [netlist])
    assert changed != digest


def test_netlist_subcircuits_are_not_devices(small_kit, tmp_path):
    library, netlist = small_kit
    top = write(tmp_path / "cells" / "pair.spice",
                "* pair\n.subckt pair A Y VGND VNB\nX1 A m VGND VNB buffer\nX2 m Y VGND VNB buffer\n.ends\n")
    text, _ = section.cut_text(library, "tt", [netlist, top])
    assert text.splitlines()[2] == "* kept: diode_ring nfet nmodel ring_diode"


def test_model_of_a_device_line_is_kept(small_kit, tmp_path):
    library, _ = small_kit
    netlist = write(tmp_path / "cells" / "flat.spice", "* flat\n.subckt flat A Y B\nM1 Y A 0 B pmodel w=1 l=1\n.ends\n")
    text, _ = section.cut_text(library, "tt", [netlist])
    assert text.splitlines()[2] == "* kept: pmodel"


def test_instance_model_names():
    assert section.instance_model("XN0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15") == "sky130_fd_pr__nfet_01v8"
    assert section.instance_model("X1 a b Cell params: w=1") == "cell"
    assert section.instance_model("M1 d g s b NMODEL w=1") == "nmodel"
    assert section.instance_model("R1 a b 1k") == ""


def test_unknown_device_fails_naming_it_and_its_netlist(small_kit, tmp_path):
    library, netlist = small_kit
    other = write(tmp_path / "cells" / "other.spice",
                  "* other\n.subckt other A Y VGND VNB\nXN0 Y A VGND VNB nfet_99v9 w=1 l=1\n.ends\n")
    with pytest.raises(SectionError, match=rf"device nfet_99v9 in {re.escape(str(other))} is defined by no"):
        section.cut_text(library, "tt", [netlist, other])


def test_missing_included_file_fails_naming_it(small_kit):
    library, netlist = small_kit
    with pytest.raises(SectionError, match=r"kit file .*models/missing\.spice \(named by .*small\.lib\.spice"):
        section.cut_text(library, "ss", [netlist])


def test_missing_library_and_section_fail(small_kit, tmp_path):
    library, netlist = small_kit
    with pytest.raises(SectionError, match=r"kit file .*absent\.lib\.spice"):
        section.cut_text(tmp_path / "absent.lib.spice", "tt", [netlist])
    with pytest.raises(SectionError, match=r"has no section \.lib ff"):
        section.cut_text(library, "ff", [netlist])
    library.write_text(".lib tt\n.param a=1\n")
    with pytest.raises(SectionError, match=r"has no \.endl after \.lib tt"):
        section.cut_text(library, "tt", [netlist])


def test_missing_netlist_fails_naming_it(small_kit, tmp_path):
    library, netlist = small_kit
    with pytest.raises(SectionError, match=r"netlist .*absent\.spice is missing"):
        section.cut_text(library, "tt", [netlist, tmp_path / "absent.spice"])


@pytest.mark.parametrize("garbled, message", [
    (".subckt nfet d g s b\nMmain d g s b nmodel\n", r"\.subckt nfet has no \.ends"),
    (".ends nfet\n", r"closes no \.subckt"),
    (".subckt\n.ends\n", r"names no subcircuit"),
    (".model\n", r"names no model"),
])
def test_garbled_kit_file_fails(small_kit, garbled, message):
    library, netlist = small_kit
    (library.parent / "models" / "fets.spice").write_text(garbled)
    with pytest.raises(SectionError, match=message):
        section.cut_text(library, "tt", [netlist])


def test_continuation_first_fails():
    with pytest.raises(SectionError, match=r"continuation line '\+ w=1' follows no statement"):
        section.statements(["* comment", "+ w=1", ".param a=1"])


# the kit's own section

def test_kit_section_keeps_the_used_devices_and_every_param(kit_spec, tmp_path):
    path = section.write_cut(kit_spec.models, "tt", netlists(kit_spec), tmp_path)
    text = path.read_text()
    assert text.splitlines()[2] == "* kept: " + " ".join(DEVICES)
    subcircuits = re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)
    assert sorted(subcircuits) == DEVICES
    assert re.findall(r"^\s*\.model\s+(sky130_fd_pr__special_nfet_01v8__model\.\d+)", text, re.M) == [
        "sky130_fd_pr__special_nfet_01v8__model.0", "sky130_fd_pr__special_nfet_01v8__model.1"]
    assert ".option scale=1.0u" in text and ".options parser scale=1.0u" in text

    # the top-level .param statements of the section, all of them, in their order
    lines, _ = section.read_section(kit_spec.models, "tt")
    params = [statement.lines for statement in section.statements(lines)
              if statement.lines[0].split()[0].lower() == ".param"]
    kept = [statement.lines for statement in section.statements(body(path)[1:-1])
            if statement.lines[0].split()[0].lower() == ".param" and not statement.kind]
    assert kept == params and len(params) > 300

    # the copy reaches no other file, so the cache key reads it alone
    assert ngspice.model_files(f'.lib "{path}" tt\n') == [path.resolve()]


def test_copy_is_the_same_bytes_twice(kit_spec, tmp_path):
    first = section.write_cut(kit_spec.models, "ss", netlists(kit_spec), tmp_path / "first")
    second = section.write_cut(kit_spec.models, "ss", netlists(kit_spec), tmp_path / "second")
    assert first.name == second.name and first.read_bytes() == second.read_bytes()
    again = section.write_cut(kit_spec.models, "ss", netlists(kit_spec), tmp_path / "first")
    assert again == first and sorted(os.listdir(tmp_path / "first")) == [first.name]


@pytest.fixture
def kit_copy(kit_spec, tmp_path):
    """The kit files that the tt section reads, copied with their layout."""
    _, files = section.read_section(kit_spec.models, "tt")
    root = Path(os.path.commonpath([path.resolve() for path in files]))
    copy = tmp_path / "pdk"
    for path in files:
        target = copy / path.resolve().relative_to(root)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, target)
    return copy / Path(kit_spec.models).resolve().relative_to(root)


def test_changed_kit_byte_changes_the_digest_and_the_key(kit_spec, kit_copy, tmp_path):
    original = section.write_cut(kit_copy, "tt", netlists(kit_spec), tmp_path / "before")
    assert body(original) == body(section.write_cut(kit_spec.models, "tt", netlists(kit_spec), tmp_path / "kit"))

    # one byte of a comment: the same models, but another digest, name and cache key
    parameters = kit_copy.parent / "continuous" / "parameters_fet_tt.spice"
    data = bytearray(parameters.read_bytes())
    assert data[0:1] == b"*"
    data[1:2] = b"!" if data[1:2] != b"!" else b"?"
    parameters.write_bytes(bytes(data))
    changed = section.write_cut(kit_copy, "tt", netlists(kit_spec), tmp_path / "after")
    assert body(changed) == body(original)
    assert changed.name != original.name
    assert changed.read_text().splitlines()[1] != original.read_text().splitlines()[1]
    assert cache_key(changed) != cache_key(original)


def test_missing_kit_file_of_the_copy_fails_naming_it(kit_spec, kit_copy):
    (kit_copy.parent / "continuous" / "models_bjt.spice").unlink()
    with pytest.raises(SectionError, match=r"kit file .*continuous/models_bjt\.spice \(named by .*sky130\.lib\.spice"):
        section.cut_text(kit_copy, "tt", netlists(kit_spec))


def test_decks_load_the_cut_copy_when_a_build_folder_is_given(kit_spec, tmp_path):
    corner = kit_spec.corner("ss_100C_1v60")
    [own] = stored.build_models(kit_spec, corner, ["inv_8"], NETLISTS, tmp_path / "build")
    [kit] = stored.build_models(kit_spec, corner, ["inv_8"], NETLISTS)
    library = own.characteriser.library
    assert library.parent == (tmp_path / "build" / "models").resolve() and library.name.startswith("ss_")
    assert f'.lib "{library}" ss' in own.characteriser.deck_header().splitlines()
    assert f'.lib "{kit_spec.models}" ss' in kit.characteriser.deck_header().splitlines()
