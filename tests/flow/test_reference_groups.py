"""The group rule of gapel reference on the CI sample, clean and with a21oi_1's hidden edges swapped."""

import re

from gapel import reference
from gapel import spec as spec_module

CORNER = "tt_025C_1v80"
HIDDEN = [(pin, "", table) for pin in ("A1", "A2", "B1") for table in ("rise_power", "fall_power")]


def flagged(build, path):
    kit = spec_module.expand(build.spec.kit_liberty.format(corner=CORNER))
    result = reference.compare(path, kit, floor_fj=float(build.spec.reference["energy_floor_fj"]))
    findings = reference.group_findings(result, float(build.spec.reference["group_info_pct"]))
    flags = {}
    for finding in findings:
        entry = finding.entries[0]
        flags[(entry.cell, entry.pin, entry.related_pin, entry.table)] = finding.median_pct
    return result, flags


def test_swapped_hidden_edges_are_flagged(build, tmp_path):
    clean, clean_flags = flagged(build, build.liberty_path)

    # the hidden groups' tables trade names, as planted fault hidden_swapped writes them
    text = build.liberty_path.read_text()
    swapped = re.sub(r'\b(rise|fall)_power \("gapel_power_inputs',
                     lambda match: f'{"fall" if match.group(1) == "rise" else "rise"}_power ("gapel_power_inputs',
                     text)
    assert swapped != text
    path = tmp_path / "swapped.lib"
    path.write_text(swapped)
    fault, fault_flags = flagged(build, path)

    cell = "sky130_fd_sc_hd__a21oi_1"
    print(f"\ncorner median {clean.median_pct:.2f} % clean, {fault.median_pct:.2f} % swapped")
    for group in HIDDEN:
        assert (cell, *group) not in clean_flags
        assert (cell, *group) in fault_flags
        print(f"{cell} {group[0]} hidden {group[2]}: median {fault_flags[(cell, *group)]:.1f} % swapped")
