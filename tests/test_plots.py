import pytest

from coralrx import plots

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, lines):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return folder


@pytest.mark.parametrize("first, second", [(("ss_hot", 96.0), ("ff_cold", 99.9)),
                                           (("ff_cold", 99.9), ("ss_hot", 96.0))])
def test_worst_corner_is_the_smallest_eye_in_either_order(first, second):
    assert plots.worst_corner(dict([first, second])) == "ss_hot"


@pytest.mark.parametrize("first, second", [(("ss_hot", 0.011), ("tt", 0.004)),
                                           (("tt", 0.004), ("ss_hot", 0.011))])
def test_worst_corner_is_the_largest_jitter_in_either_order(first, second):
    assert plots.worst_corner(dict([first, second]), largest=True) == "ss_hot"


def test_eye_figures_read_another_row(tmp_path):
    folder = write_values(tmp_path, ["jitter,tt iavg=1e-05 ipp=2e-05,0.004,UI,",
                                     "swing,tt iavg=1e-05 ipp=2e-05,552,mV,",
                                     "jitter,ss_hot iavg=1e-05 ipp=2e-05,0.011,UI,"])
    assert plots.eye_figures(folder, ["tt", "ss_hot"], row="jitter") == {"tt": 0.004, "ss_hot": 0.011}
    with pytest.raises(plots.PlotError, match="no eye at"):
        plots.eye_figures(folder, ["tt"])


def test_worst_corner_of_nothing_fails():
    with pytest.raises(plots.PlotError):
        plots.worst_corner({})


def test_eye_figures_read_each_corner(tmp_path):
    folder = write_values(tmp_path, ['eye,tt iavg=1e-05 ipp=2e-05,99.94,%,schematic',
                                     'eye,ff_cold iavg=1e-05 ipp=2e-05,95.96,%,schematic',
                                     'bandwidth,tt iavg=0,1180,MHz,schematic'])
    assert plots.eye_figures(folder, ["tt", "ff_cold"]) == {"tt": 99.94, "ff_cold": 95.96}


def test_eye_figures_missing_corner_fails(tmp_path):
    folder = write_values(tmp_path, ['eye,tt iavg=1e-05 ipp=2e-05,99.94,%,schematic'])
    with pytest.raises(plots.PlotError, match="ff_cold"):
        plots.eye_figures(folder, ["tt", "ff_cold"])


def test_eye_figures_garbled_value_fails(tmp_path):
    folder = write_values(tmp_path, ['eye,tt iavg=1e-05 ipp=2e-05,nan%,%,schematic'])
    with pytest.raises(plots.PlotError):
        plots.eye_figures(folder, ["tt"])


def test_eye_figures_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.eye_figures(tmp_path, ["tt"])


def test_read_columns_by_name(tmp_path):
    path = tmp_path / "zt.txt"
    path.write_text(" frequency zt_chain zt_tia\n 1e3 30 25\n 1e4 50 45\n")
    columns = plots.read_columns(path, ["frequency", "zt_chain"])
    assert list(columns["zt_chain"]) == [30, 50]
    assert list(columns["frequency"]) == [1e3, 1e4]


@pytest.mark.parametrize("text", [" frequency zt_tia\n 1e3 25\n 1e4 45\n",
                                  " frequency zt_chain\n 1e3 x\n 1e4 45\n",
                                  " frequency zt_chain\n 1e3 30\n",
                                  ""])
def test_read_columns_garbled_fails(tmp_path, text):
    path = tmp_path / "zt.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, ["frequency", "zt_chain"])


def test_read_columns_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_columns(tmp_path / "none.txt", ["frequency"])
