import pytest

from coralrx import datasheet


def write_runs(folder, corners, skip=None, extra=""):
    for corner_index, corner in enumerate(corners):
        for bench, figures in datasheet.FIGURES.items():
            path = datasheet.run_log(folder, corner, bench)
            path.parent.mkdir(parents=True)
            lines = ["Circuit: coral-rx", "supply_rise = 9.0e-06"]
            for index, (name, _, _) in enumerate(figures):
                if (corner, name) != skip:
                    lines.append(f"{name} = {corner_index + 0.25 * index:g}")
            path.write_text("\n".join(lines) + "\n" + extra)


def test_table_known_answer(tmp_path):
    corners = ["tt", "ss_cold"]
    write_runs(tmp_path, corners)
    text = datasheet.table(tmp_path, corners)
    startup = [line for line in text.splitlines() if line.startswith("startup_us ")][0].split()
    assert startup[:4] == ["startup_us", "us", "0.25", "1.25"]
    recovery = [line for line in text.splitlines() if line.startswith("recovery_us ")][0].split()
    assert recovery[2:4] == ["0.75", "1.75"]


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, ["tt"])
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.table(tmp_path, ["tt", "ss_hot"])


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, ["tt"], skip=("tt", "vc_settle_us"))
    with pytest.raises(datasheet.DatasheetError, match="vc_settle_us"):
        datasheet.table(tmp_path, ["tt"])


@pytest.mark.parametrize("extra", [
    "startup_us = 3.5\n",
    "recovery_us = fast\n",
    "Error: the output offset is still outside 8 mV at the end of the run\n",
])
def test_garbled_run_fails(tmp_path, extra):
    write_runs(tmp_path, ["tt"], extra=extra)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(tmp_path, ["tt"])
