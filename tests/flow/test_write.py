"""gapel write makes the CI sample's Liberty file again from its stored measurements alone."""

import shutil

CORNER = "tt_025C_1v80"


def test_write_from_measurements_gives_the_same_bytes(build, tmp_path):
    report = tmp_path / "build" / "report" / CORNER
    report.mkdir(parents=True)
    for name in ("summary.json", "grids.json", "measurements.json"):
        shutil.copy(build.report / name, report / name)

    result = build.gapel("write", "tests/cases/spec.toml", "--corner", CORNER, "--ci-grid", "--build", tmp_path / "build")
    assert result.returncode == 0, result.stdout + result.stderr
    written = tmp_path / "build" / "lib" / CORNER
    assert (written / f"gapel_{CORNER}.lib").read_bytes() == build.liberty_path.read_bytes()
    assert (written / f"gapel_{CORNER}.notes.csv").read_bytes() == build.notes_path.read_bytes()
    # no run folder, so nothing was simulated
    assert not (tmp_path / "build" / "runs").exists()


def test_write_without_measurements_fails(build, tmp_path):
    report = tmp_path / "build" / "report" / CORNER
    report.mkdir(parents=True)
    for name in ("summary.json", "grids.json"):
        shutil.copy(build.report / name, report / name)
    result = build.gapel("write", "tests/cases/spec.toml", "--corner", CORNER, "--ci-grid", "--build", tmp_path / "build")
    assert result.returncode == 2 and "measurements.json are missing" in result.stderr
