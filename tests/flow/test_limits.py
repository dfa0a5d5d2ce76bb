"""Pin limits of the written library are the characterised range."""

import numpy as np

from gapel import liberty


def test_limits_are_the_table_ranges(build):
    library = liberty.read(build.liberty_path)
    checked = 0
    for cell in library.get_groups("cell"):
        cell_name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            name = str(pin.args[0]).strip('"')
            tables = [t for key, t in build.tables.items() if key[0] == cell_name and key[1] == name]
            if str(pin.get("direction")).strip('"') == "output":
                largest = max(t.index_2[-1] for t in tables)
                assert np.isclose(float(pin.get("max_capacitance")), largest, rtol=1e-9)
                assert all(np.isclose(t.index_2[-1], largest) for t in tables)
            else:
                slews = [t.index_1[-1] for key, t in build.tables.items() if key[0] == cell_name]
                assert np.isclose(float(pin.get("max_transition")), max(slews), rtol=1e-9)
            checked += 1
    pins = sum(len(entry["inputs"]) + len(entry["outputs"]) for name, entry in build.spec.cells.items()
               if any(key[0] == build.spec.full_name(name) for key in build.tables))
    assert pins >= 15 and checked == pins
