import dataclasses
import re

import pytest

from gapel import netlist, section
from gapel.characterise import Characteriser, MeasurementError
from gapel.cells import cell_from_spec
from gapel.netlist import NetlistError

from .conftest import CASES

SUBCKT = """* twin
.subckt unit__inv_1 A VGND VNB VPB VPWR Y
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""
TWINS = ["inv_8", "a21oi_1", "mux2i_1", "fa_1", "ebufn_2", "sdfxtp_1"]
PREFIX = "sky130_fd_sc_hd__"


def written(tmp_path, text, name="unit__inv_1.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def twin(name):
    return CASES / "netlists" / f"{PREFIX}{name}.spice"


def swapped(ports, first, second):
    ports = list(ports)
    i, j = ports.index(first), ports.index(second)
    ports[i], ports[j] = ports[j], ports[i]
    return ports


# reading

def test_ports_and_devices(tmp_path):
    read = netlist.read(written(tmp_path, SUBCKT), "unit__inv_1")
    assert read.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [(device.name, device.model, device.line) for device in read.devices] == [
        ("XN0", "sky130_fd_pr__nfet_01v8", 3), ("XP0", "sky130_fd_pr__pfet_01v8_hvt", 4)]
    assert read.line == 2


def test_continuation_lines_and_comments(tmp_path):
    text = SUBCKT.replace("XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
                          "XP0 Y A VPWR\n* the body\n+ VPB sky130_fd_pr__pfet_01v8_hvt $ hvt\n+ w=1 l=0.15")
    read = netlist.read(written(tmp_path, text), "unit__inv_1")
    assert [(device.model, device.line) for device in read.devices][1] == ("sky130_fd_pr__pfet_01v8_hvt", 4)


def test_other_subcircuits_are_passed_over(tmp_path):
    other = ".subckt unit__buf_1 A Y\nR1 A Y 1k\n.ends\n"
    read = netlist.read(written(tmp_path, other + SUBCKT), "unit__inv_1")
    assert read.line == 5 and len(read.devices) == 2


def test_twin_ports():
    read = netlist.read(twin("a21oi_1"), PREFIX + "a21oi_1")
    assert read.ports == ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(read.devices) == 6


def test_missing_netlist(tmp_path):
    with pytest.raises(NetlistError, match="absent.spice is missing"):
        netlist.read(tmp_path / "absent.spice", "unit__inv_1")


@pytest.mark.parametrize("old, new, message", [
    (".subckt unit__inv_1", ".subckt unit__inv_2", r"unit__inv_1.spice: no .subckt unit__inv_1"),
    (".ends\n", "", r"unit__inv_1.spice:2: .subckt unit__inv_1 has no .ends"),
    (".ends\n", ".subckt unit__buf_1 A Y\n.ends\n",
     r"unit__inv_1.spice:5: .subckt unit__buf_1 starts inside .subckt unit__inv_1 \(line 2\)"),
    ("XP0", "R1 Y A 1k\nXP0", r"unit__inv_1.spice:4: R1 is not a transistor"),
    ("XP0", ".param w=1\nXP0", r"unit__inv_1.spice:4: .param inside .subckt unit__inv_1 is not read"),
    ("* twin\n", "+ w=1\n", r"unit__inv_1.spice:1: continuation line follows no statement"),
    (".ends\n", ".ends\n.subckt unit__inv_1 A VGND VNB VPB VPWR Y\nXN0 Y A VGND VNB n\n.ends\n",
     r"unit__inv_1.spice:6: a second .subckt unit__inv_1"),
])
def test_broken_netlist(tmp_path, old, new, message):
    assert old in SUBCKT
    with pytest.raises(NetlistError, match=message):
        netlist.read(written(tmp_path, SUBCKT.replace(old, new, 1)), "unit__inv_1")


def test_netlist_without_devices(tmp_path):
    path = written(tmp_path, ".subckt unit__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(NetlistError, match=r"unit__inv_1.spice:1: .subckt unit__inv_1 holds no device"):
        netlist.read(path, "unit__inv_1")


@pytest.mark.parametrize("line, model", [
    ("XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "sky130_fd_pr__nfet_01v8"),
    ("XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 params: w=0.65", "sky130_fd_pr__nfet_01v8"),
    ("XN0 Y A VGND VNB w=0.65 l=0.15", "VNB"),
    ("X1 w=1", ""),
    ("M0 Y A VGND VNB nshort w=0.65 l=0.15", "nshort"),
    ("M0 Y A VGND VNB w=0.65 l=0.15", ""),
])
def test_model_of_a_device_line(line, model):
    assert section.model_word(line.split()) == model


# the kit's port order

@pytest.mark.parametrize("name", TWINS)
def test_twin_ports_follow_the_kit(kit_spec, name):
    read = netlist.read(twin(name), PREFIX + name)
    netlist.check_ports(read, kit_spec.kit_netlist)


@pytest.mark.parametrize("first, second", [("A1", "B1"), ("VPWR", "Y"), ("A1", "A2")])
def test_one_swap_of_the_kit_order_fails(kit_spec, tmp_path, first, second):
    read = netlist.read(twin("a21oi_1"), PREFIX + "a21oi_1")
    kit_order = " ".join(read.ports)
    read = dataclasses.replace(read, ports=swapped(read.ports, first, second))
    message = (rf"a21oi_1.spice:2: ports {' '.join(read.ports)} are not in the kit cell's order {kit_order} "
               rf"\({re.escape(str(kit_spec.kit_netlist))}\)")
    with pytest.raises(NetlistError, match=message):
        netlist.check_ports(read, kit_spec.kit_netlist)


def test_a_cell_that_the_kit_lacks(kit_spec, tmp_path):
    text = twin("a21oi_1").read_text().replace(PREFIX + "a21oi_1", PREFIX + "nokit_1")
    read = netlist.read(written(tmp_path, text, f"{PREFIX}nokit_1.spice"), PREFIX + "nokit_1")
    with pytest.raises(NetlistError, match=rf"nokit_1.spice:2: the kit's cell netlist .* has no .subckt "
                                           rf"{PREFIX}nokit_1, so its port order cannot be checked"):
        netlist.check_ports(read, kit_spec.kit_netlist)


def test_kit_cell_netlist_missing(tmp_path):
    read = netlist.read(twin("inv_8"), PREFIX + "inv_8")
    with pytest.raises(NetlistError, match="kit cell netlist .*nokit.spice is missing"):
        netlist.check_ports(read, tmp_path / "nokit.spice")


def test_kit_port_order_ignores_case(kit_spec):
    read = netlist.read(twin("inv_8"), PREFIX + "inv_8")
    netlist.check_ports(dataclasses.replace(read, ports=[port.lower() for port in read.ports]), kit_spec.kit_netlist)


# the kit's models

@pytest.mark.parametrize("name", TWINS)
def test_twin_devices_have_kit_models(kit_spec, name):
    netlist.check_models(netlist.read(twin(name), PREFIX + name), kit_spec.models, "tt")


@pytest.mark.parametrize("old, new, message", [
    ("XN1 Y A1 nstack VNB sky130_fd_pr__nfet_01v8 w=0.65", "XN1 Y A1 nstack VNB w=0.65",
     "a21oi_1.spice:4: device XN1 names VNB, which section tt of the kit's model library"),
    ("sky130_fd_pr__pfet_01v8_hvt", "nokit_pfet", "a21oi_1.spice:6: device XP3 names nokit_pfet, which section tt"),
])
def test_device_without_a_kit_model(kit_spec, tmp_path, old, new, message):
    text = twin("a21oi_1").read_text()
    assert old in text
    path = written(tmp_path, text.replace(old, new, 1), f"{PREFIX}a21oi_1.spice")
    read = netlist.read(path, PREFIX + "a21oi_1")
    with pytest.raises(NetlistError, match=message):
        netlist.check_models(read, kit_spec.models, "tt")


def test_defined_models_leave_out_the_bin_number(kit_spec):
    defined = netlist.defined_models(kit_spec.models, "tt")
    assert "sky130_fd_pr__nfet_01v8" in defined
    assert not any(re.search(r"\.\d+$", name) for name in defined)


def test_model_library_missing(tmp_path):
    read = netlist.read(twin("inv_8"), PREFIX + "inv_8")
    with pytest.raises(NetlistError, match="kit model library .*nokit.lib.spice is missing"):
        netlist.check_models(read, tmp_path / "nokit.lib.spice", "tt")


# where the netlist is read

def test_characteriser_checks_the_port_order(kit_spec, tmp_path):
    text = twin("a21oi_1").read_text().replace("A1 A2 B1 VGND", "B1 A2 A1 VGND", 1)
    path = written(tmp_path, text, f"{PREFIX}a21oi_1.spice")
    cell = cell_from_spec(kit_spec, "a21oi_1")
    with pytest.raises(NetlistError, match="ports B1 A2 A1 VGND VNB VPB VPWR Y are not in the kit cell's order"):
        Characteriser(kit_spec, kit_spec.corner("tt_025C_1v80"), cell, path)


def test_characteriser_checks_the_spec_ports(kit_spec, tmp_path):
    # a kit cell's ports in the kit's order, under another cell's name in the spec
    text = twin("a21oi_1").read_text().replace("__a21oi_1", "__inv_8")
    path = written(tmp_path, text, f"{PREFIX}inv_8.spice")
    edited = dataclasses.replace(kit_spec, kit_netlist=written(tmp_path, text, "kit.spice"))
    cell = cell_from_spec(kit_spec, "inv_8")
    with pytest.raises(MeasurementError, match=r"inv_8.spice:2: ports A1 A2 B1 VGND VNB VPB VPWR Y differ from "
                                               r"the spec's A VGND VNB VPB VPWR Y \(.*spec.toml, cell inv_8\)"):
        Characteriser(edited, kit_spec.corner("tt_025C_1v80"), cell, path)

