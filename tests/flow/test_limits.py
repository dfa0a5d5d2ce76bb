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
            tables = {key: t for key, t in build.tables.items() if key[:2] == (cell_name, name)}
            if str(pin.get("direction")).strip('"') == "output":
                # each load index holds the output's own capacitance of its edge, where it has one,
                # and the limit is the largest load that both edges' tables reach
                own = liberty.own_capacitance(build.pins[(cell_name, name)])
                loaded = {key: t for key, t in tables.items() if t.index_2 is not None}
                external = [t.index_2[-1] - own[liberty.table_edge(key[4])] for key, t in loaded.items()]
                assert np.allclose(external, external[0], rtol=1e-9, atol=0)
                largest = min(t.index_2[-1] for t in loaded.values())
                assert np.isclose(float(pin.get("max_capacitance")), largest, rtol=1e-9)
            else:
                slews = [t.index_1[-1] for key, t in build.tables.items() if key[0] == cell_name]
                assert np.isclose(float(pin.get("max_transition")), max(slews), rtol=1e-9)
            checked += 1
    pins = sum(len(entry["inputs"]) + len(entry["outputs"]) for name, entry in build.spec.cells.items()
               if any(key[0] == build.spec.full_name(name) for key in build.tables))
    assert pins >= 15 and checked == pins
