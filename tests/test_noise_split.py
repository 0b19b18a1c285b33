import math

import pytest

from coralrx import noise_split

TRANSIMPEDANCE = 3000.0

# Input-referred noise of each device in nA, with the block it belongs to.
DEVICES = {
    "v(onoise_total_rpd)": ("photodiode", 90.0),
    "v(onoise_total_rdum)": ("dummy", 80.0),
    "v(onoise_total_r.xdut.xopen.xpdb.xrf.rbody)": ("pd_bias", 6.0),
    "v(onoise_total_r.xdut.xopen.xpdb.xrf.rhead)": ("pd_bias", 8.0),
    "v(onoise_total_r.xdut.xopen.xcore.xtia.xrfn.rbody)": ("feedback", 70.0),
    "v(onoise_total.m.xdut.xopen.xcore.xtia.xmin.msky130_fd_pr__nfet_01v8)": ("tia_pair", 50.0),
    "v(onoise_total.m.xdut.xopen.xcore.xtia.xmtail.msky130_fd_pr__nfet_01v8)": ("tia_other", 5.0),
    "v(onoise_total.m.xdut.xopen.xcore.xeq.xmn.msky130_fd_pr__nfet_01v8)": ("eq", 40.0),
    "v(onoise_total.m.xdut.xopen.xcore.x27.msky130_fd_pr__nfet_01v8)": ("core", 30.0),
    "v(onoise_total_r.xdut.xopen.xcore.rw552)": ("core", 20.0),
    "v(onoise_total.m.xdut.xopen.xsnk.xmsp.msky130_fd_pr__nfet_01v8)": ("sink", 120.0),
    "v(onoise_total.m.xdut.xopen.xint.xmpp.msky130_fd_pr__pfet_01v8)": ("integrator", 15.0),
}
# Parts of devices above, which must never be counted again.
PARTS = {
    "v(onoise_total_rpd_thermal)": 90.0,
    "v(onoise_total_rdum_thermal)": 80.0,
    "v(onoise_total_r.xdut.xopen.xcore.rw552_thermal)": 20.0,
    "v(onoise_total.m.xdut.xopen.xsnk.xmsp.msky130_fd_pr__nfet_01v8.id)": 110.0,
}


def expected():
    power = {}
    for group, value in DEVICES.values():
        power[group] = power.get(group, 0.0) + value ** 2
    return {group: math.sqrt(value) for group, value in power.items()}


def raw_text(total_scale=1.0, extra=None):
    entries = {name: value * 1e-9 * TRANSIMPEDANCE for name, (_, value) in DEVICES.items()}
    entries.update({name: value * 1e-9 * TRANSIMPEDANCE for name, value in PARTS.items()})
    total = math.sqrt(sum(value ** 2 for value in expected().values())) * 1e-9 * TRANSIMPEDANCE
    entries["v(onoise_total)"] = total * total_scale
    entries["zt_mid"] = TRANSIMPEDANCE
    entries.update(extra or {})
    names = list(entries)
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{entries[names[0]]:.12e}")
    lines += [f"\t{entries[name]:.12e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def test_groups_add_in_power_and_skip_parts(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text())
    result = noise_split.split(noise_split.read_raw(path))
    for group, value in expected().items():
        assert result[group] * 1e9 == pytest.approx(value, rel=1e-6), group
    assert "buffer" not in result
    assert result["pd_bias"] * 1e9 == pytest.approx(10.0, rel=1e-6)


def test_command_prints_each_block(tmp_path, capsys):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text())
    assert noise_split.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "irn_sink_na = 120" in out
    assert "irn_photodiode_na = 90" in out


@pytest.mark.parametrize("scale", [0.5, 2.0, 1.05])
def test_devices_that_miss_the_total_fail(tmp_path, capsys, scale):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(total_scale=scale))
    assert noise_split.main([str(path)]) == 1
    assert capsys.readouterr().out.startswith("Error:")


@pytest.mark.parametrize("damage", ["missing", "empty", "no_values", "garbled", "nan", "no_total"])
def test_bad_records_fail(tmp_path, capsys, damage):
    path = tmp_path / "noise.raw"
    text = raw_text()
    if damage == "empty":
        text = ""
    elif damage == "no_values":
        text = text.split("Values:")[0]
    elif damage == "garbled":
        text = text.replace("e-0", "x-0", 1)
    elif damage == "nan":
        lines = text.splitlines()
        lines[-2] = "\tnan"
        text = "\n".join(lines)
    elif damage == "no_total":
        text = text.replace("v(onoise_total)", "v(onoise_sum)")
    if damage != "missing":
        path.write_text(text)
    assert noise_split.main([str(path)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("Error:") and "irn_" not in out
