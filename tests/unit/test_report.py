import pytest

from gapel import report
from gapel.report import ReportError

CORNER = "tt_025C_1v80"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

POWER_HEADER = "cell,pin,related_pin,table,when,slew_ns,load_pf,ours_fj,kit_fj,error_pct"
REFERENCE_HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"
VALIDATION_HEADER = ("cell,pin,related_pin,timing_type,when,table,point,slew,load,other_load,table_value,direct,bound,"
                     "ratio,ok")

# power errors 5, 60, 20 %; timing errors 10, 150, 30 %; validation ratios 0.2, 0.9, 2.5
POWER_ROWS = [
    "sky130_fd_sc_hd__inv_8,Y,A,rise_power,,0.01,0.0005,2.1,2.0,5.0",
    "sky130_fd_sc_hd__a21oi_1,Y,A1,fall_power,,0.05,0.005,1.6,1.0,60.0",
    "sky130_fd_sc_hd__a21oi_1,A1,,rise_power,,0.05,,0.6,0.5,20.0",
]
REFERENCE_ROWS = [
    "sky130_fd_sc_hd__a21oi_1,A1-Y,combinational,cell_fall,0 1,110,100",
    "sky130_fd_sc_hd__a21oi_1,A1-Y,combinational,rise_transition,0 1,50,20",
    "sky130_fd_sc_hd__inv_8,A-Y,combinational,cell_rise,0 0,-13,-10",
]
VALIDATION_ROWS = [
    "sky130_fd_sc_hd__inv_8,Y,A,,,cell_rise,published,0.01,0.0005,,0.0132,0.0136,0.002,0.2,yes",
    "sky130_fd_sc_hd__inv_8,Y,A,,,fall_transition,off_grid,0.02,0.001,,0.0200,0.0218,0.002,0.9,yes",
    "sky130_fd_sc_hd__a21oi_1,A1,,,,rise_power,published,0.01,nan,,0.0010,0.0035,0.001,2.5,no",
]


def write(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([header, *rows]) + "\n")


@pytest.fixture
def folders(tmp_path):
    report_folder = tmp_path / "report" / CORNER
    signoff_folder = tmp_path / "signoff" / "ci"
    return report_folder, signoff_folder


def write_inputs(folders, order=1):
    report_folder, signoff_folder = folders
    write(report_folder / "power_vs_kit_entries.csv", POWER_HEADER, POWER_ROWS[::order])
    write(signoff_folder / "models" / f"reference.{CORNER}.csv", REFERENCE_HEADER, REFERENCE_ROWS[::order])
    write(report_folder / "validation.csv", VALIDATION_HEADER, VALIDATION_ROWS[::order])


# pictures and summaries

@pytest.mark.parametrize("order", [1, -1], ids=["as written", "reversed"])
def test_pictures_and_summaries(folders, order):
    write_inputs(folders, order)
    paths, summaries = report.histograms(*folders, CORNER, 40.0)

    assert [path.name for path in paths] == ["power_vs_kit.png", "timing_vs_kit.png", "validation.png"]
    for path in paths:
        data = path.read_bytes()
        assert data.startswith(PNG_SIGNATURE)
        assert len(data) > len(PNG_SIGNATURE)

    power, timing, validation = summaries
    assert power.count == 3 and power.median == pytest.approx(20.0) and power.greatest == pytest.approx(60.0)
    assert timing.count == 3 and timing.median == pytest.approx(30.0) and timing.greatest == pytest.approx(150.0)
    assert validation.count == 3 and validation.median == pytest.approx(0.9)
    assert validation.greatest == pytest.approx(2.5)
    assert "median 20.0 %" in str(power)


# failures

def test_missing_reference_names_file_and_signoff_run(folders):
    write_inputs(folders)
    reference = folders[1] / "models" / f"reference.{CORNER}.csv"
    reference.unlink()
    with pytest.raises(ReportError, match="signoff run") as error:
        report.histograms(*folders, CORNER, 40.0)
    assert str(reference) in str(error.value)
    assert not list(folders[0].glob("*.png"))


def test_garbled_number_fails(folders):
    write_inputs(folders)
    rows = [VALIDATION_ROWS[0], VALIDATION_ROWS[1].replace(",0.9,", ",0.9x,")]
    write(folders[0] / "validation.csv", VALIDATION_HEADER, rows)
    with pytest.raises(ReportError, match=r"validation\.csv:3: ratio '0\.9x' is not a number"):
        report.histograms(*folders, CORNER, 40.0)


def test_missing_column_fails(folders):
    write_inputs(folders)
    header = POWER_HEADER.replace(",error_pct", "")
    rows = [row.rsplit(",", 1)[0] for row in POWER_ROWS]
    write(folders[0] / "power_vs_kit_entries.csv", header, rows)
    with pytest.raises(ReportError, match=r"power_vs_kit_entries\.csv.*missing \['error_pct'\]"):
        report.histograms(*folders, CORNER, 40.0)


@pytest.mark.parametrize("text", ["", REFERENCE_HEADER + "\n"], ids=["no header", "header only"])
def test_empty_file_fails(folders, text):
    write_inputs(folders)
    reference = folders[1] / "models" / f"reference.{CORNER}.csv"
    reference.write_text(text)
    with pytest.raises(ReportError, match=rf"reference\.{CORNER}\.csv"):
        report.histograms(*folders, CORNER, 40.0)
