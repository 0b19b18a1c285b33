import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from coralrx import MeasurementError
from coralrx import loop as loop_gain
from model import fit
from model.coral_rx import (CoralRx, ModelError, OffsetLoop, bandwidth_hz, ce_step_min_pct,
                            midband)

ROOT = Path(__file__).resolve().parent.parent
CE_CODES = ["00", "01", "10", "11"]
OFFSET_INSTANCES = 100
WIDE_BAND_HZ = (1e6, 20e9)
CHAIN_FILE = "chain_ac.txt"
NOISE_FILE = "chain_noise.txt"
LOOP_FILE = "loop.txt"
PARAMETERS_FILE = "model_parameters.json"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class BenchError(MeasurementError):
    pass


# DECKS

SUPPLY_AND_PHOTODIODE = """
vsupply vdd 0 {vdd}
iref vdd ibias 20u
rref vdd ibias 10meg

cpd iin pdb 0.3p
rpd iin pdret 2k
cpdret pdret pdb 1u
cdum inn pdb 0.3p
rdum inn dumret 2k
cdumret dumret pdb 1u
cpdb_board pdb 0 0.5p

cloadp outp 0 150f
cloadn outn 0 150f
"""

DC_CHECK = """
op
let pd_resistor_mv = 1000*(v(iin) - v(pdret))
echo "pd_resistor_mv = $&pd_resistor_mv"
if abs(pd_resistor_mv) > 1
  echo "Error: no DC operating point, the photodiode resistor carries $&pd_resistor_mv mV"
end
let dummy_resistor_mv = 1000*(v(inn) - v(dumret))
echo "dummy_resistor_mv = $&dummy_resistor_mv"
if abs(dummy_resistor_mv) > 1
  echo "Error: no DC operating point, the dummy photodiode's resistor carries $&dummy_resistor_mv mV"
end
"""

CHAIN_DECK = """model bench, whole chain with the offset loop, response and noise
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/coral_rx.spice
.include @ROOT@/benches/include/trim.sp
.param iavg = 0
@SUPPLY_AND_PHOTODIODE@
xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx
ipd pdb iin dc {iavg} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@DC_CHECK@
let vc_v = v(xdut.vc)
let buf_out_v = (v(outp) + v(outn))/2
echo "vc_v = $&vc_v"
echo "buf_out_v = $&buf_out_v"
let ce1_v = v(ce1)
let ce0_v = v(ce0)
echo "ce1_v = $&ce1_v"
echo "ce0_v = $&ce0_v"

* RESPONSE
ac dec 40 1k 10g
let zt_re = real(v(outp) - v(outn))
let zt_im = imag(v(outp) - v(outn))
wrdata @CHAIN_FILE@ zt_re zt_im
let zt_mag = mag(v(outp) - v(outn))
meas ac zt_mid find zt_mag at=10meg

* NOISE
noise v(outp,outn) ipd dec 40 1meg 1g
setplot noise1
wrdata @NOISE_FILE@ inoise_spectrum onoise_spectrum
setplot noise2
let chain_irn_na = 1e9*onoise_total/ac1.zt_mid
echo "chain_irn_na = $&chain_irn_na"

* NOISE OVER THE WHOLE BAND
* The sensitivity estimate carries the fitted spectrum past 1 GHz, and this total checks it.
noise v(outp,outn) ipd dec 20 1meg 20g
setplot noise4
let chain_irn_wide_na = 1e9*onoise_total/ac1.zt_mid
echo "chain_irn_wide_na = $&chain_irn_wide_na"
.endc
.end
"""

LOOP_DECK = """model bench, offset loop gain by double injection
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/coral_rx.spice
.include @ROOT@/benches/include/trim.sp
.param iavg = 0
@SUPPLY_AND_PHOTODIODE@
xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vc_int vc_snk vdd 0 coral_rx_open
ipd pdb iin dc {iavg}

* PROBE
vinject vc_snk vc_int dc 0 ac 1
iinject 0 vc_snk dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@DC_CHECK@

* VOLTAGE INJECTION
ac dec 40 100 100meg
let driver_re = real(v(vc_int))
let driver_im = imag(v(vc_int))
let load_re = real(v(vc_snk))
let load_im = imag(v(vc_snk))

* CURRENT INJECTION
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 100 100meg
let return_re = real(i(vinject))
let return_im = imag(i(vinject))
wrdata @LOOP_FILE@ ac1.driver_re ac1.driver_im ac1.load_re ac1.load_im return_re return_im
.endc
.end
"""

# The core is drawn flat, so the extraction has no equalizer subcircuit and the equalizer is
# fitted in place, as v(ep,en) over v(tp,tn) inside the core.
CORE_DECK = """model bench, extracted core with the photodiode, bias block, sinks and output buffer
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/include/trim.sp
.param iavg = 0
@SUPPLY_AND_PHOTODIODE@
xbias ibias ib_tia ib_eq ib_buf ib_snk ib_int vdd 0 bias
xintload ib_int ib_int vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=4.93 as=4.93 pd=35.16 ps=35.16
xcore iin inn tp tn ep en re1 re0 ce1 ce0 ib_tia ib_eq vdd 0 coral_core
xbuf ep en outp outn ib_buf vdd 0 outbuf
xpdb pdb vdd 0 pd_bias
ipd pdb iin dc {iavg} ac 1

* OFFSET SINKS
* The sink gate is held where the whole chain's loop settles, so that both sinks carry the
* chain's currents and load the TIA inputs as they do there.
xsnk vhold iin inn ib_snk vdd 0 dcoc_sink
vhold vhold 0 @VC_HOLD@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@CODES@
.endc
.end
"""

CORE_CODE = """
* CE CODE @CODE@
alterparam ce1_code = @CE1@
alterparam ce0_code = @CE0@
reset
@DC_CHECK@
ac dec 40 1meg 10g
let tia_re = real(v(tp) - v(tn))
let tia_im = imag(v(tp) - v(tn))
let eq_re = real(v(ep) - v(en))
let eq_im = imag(v(ep) - v(en))
let out_re = real(v(outp) - v(outn))
let out_im = imag(v(outp) - v(outn))
wrdata core_ce@CODE@.txt tia_re tia_im eq_re eq_im out_re out_im
"""

# Every instance draws its own mismatch. Its outn input is returned from its output through
# two equal resistors to a level that sets vc where the chain's loop settles, so the operating
# point leaves each integrator balanced with its own offset at the input.
OFFSET_DECK = """model bench, integrator offset over @COUNT@ separate instances with mismatch
.include @MISMATCH_HEADER@
.include @NETLIST@

vsupply vdd 0 {vdd}
vcommon common 0 @COMMON@
vreturn return 0 @RETURN@
@INSTANCES@
.control
set num_threads=1
op
@PRINTS@
.endc
.end
"""

OFFSET_INSTANCE = """
xint@K@ common outn@K@ vc@K@ ib@K@ vdd 0 dcoc_int
iint@K@ ib@K@ 0 20u
rint@K@ ib@K@ 0 10meg
rtop@K@ vc@K@ outn@K@ 1meg
rbottom@K@ outn@K@ return 1meg
"""


def fill(text, **values):
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise BenchError(f"deck template left unfilled: {left}")
    return text


def deck_text(template, header, netlist, **values):
    return fill(template, HEADER=header, NETLIST=netlist, ROOT=ROOT,
                SUPPLY_AND_PHOTODIODE=SUPPLY_AND_PHOTODIODE, DC_CHECK=DC_CHECK,
                CHAIN_FILE=CHAIN_FILE, NOISE_FILE=NOISE_FILE, LOOP_FILE=LOOP_FILE, **values)


# RUNNING

def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"ngspice exit status {result.returncode}"
        raise BenchError(f"{name} deck failed: {detail}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def need(figures, name, deck):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise BenchError(f"the {deck} deck printed no finite {name}")
    return value


# RECORDS

def read_columns(path, count):
    """Columns of a wrdata file with one scale and count vectors, as a float array."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    while lines and lines[0].lstrip().startswith("*"):
        lines.pop(0)
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds no sweep")
    header = lines[0].split()
    if len(header) != count + 1:
        raise BenchError(f"{path.name} has {len(header)} names, not {count + 1}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != count + 1:
            raise BenchError(f"{path.name} line {number} has {len(words)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise BenchError(f"{path.name} line {number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path.name} has a scale that does not increase")
    return data


def complex_columns(data, first):
    return data[:, first] + 1j * data[:, first + 1]


def offset_header(header):
    text = Path(header).read_text()
    switched, count = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise BenchError("the corner header has no single MC_MM_SWITCH line to switch on")
    return switched


# MEASUREMENT

def simulate(folder, header, netlist):
    folder = Path(folder)

    # whole chain and its noise
    chain = run_deck(folder, "chain", deck_text(CHAIN_DECK, header, netlist))
    vc_hold = need(chain, "vc_v", "chain")
    common = need(chain, "buf_out_v", "chain")
    chain_irn_na = need(chain, "chain_irn_na", "chain")
    chain_irn_wide_na = need(chain, "chain_irn_wide_na", "chain")
    chain_ac = read_columns(folder / CHAIN_FILE, 2)
    noise = read_columns(folder / NOISE_FILE, 2)

    # offset loop
    run_deck(folder, "loop", deck_text(LOOP_DECK, header, netlist))
    loop_record = loop_gain.read_record(folder / LOOP_FILE)
    loop_figures = loop_gain.margins(loop_record[0], loop_gain.loop_gain(*loop_record[1:]))

    # core at the four Ce codes
    codes = "".join(fill(CORE_CODE, CODE=code, CE1=code[0], CE0=code[1], DC_CHECK=DC_CHECK)
                    for code in CE_CODES)
    run_deck(folder, "core", deck_text(CORE_DECK, header, netlist, VC_HOLD=f"{vc_hold:.6f}",
                                       CODES=codes))
    core = {code: read_columns(folder / f"core_ce{code}.txt", 6) for code in CE_CODES}

    # integrator mismatch ensemble
    (folder / "header_mismatch.spice").write_text(offset_header(header))
    instances = "".join(fill(OFFSET_INSTANCE, K=k) for k in range(OFFSET_INSTANCES))
    prints = "\n".join(f'let offset{k}_mv = 1000*(v(common) - v(outn{k}))\n'
                       f'echo "offset{k}_mv = $&offset{k}_mv"' for k in range(OFFSET_INSTANCES))
    offset = run_deck(folder, "offset", deck_text(
        OFFSET_DECK, header, netlist, MISMATCH_HEADER=folder / "header_mismatch.spice",
        COUNT=OFFSET_INSTANCES, COMMON=f"{common:.6f}", RETURN=f"{2 * common - vc_hold:.6f}",
        INSTANCES=instances, PRINTS=prints))
    offsets_mv = np.array([need(offset, f"offset{k}_mv", "offset")
                           for k in range(OFFSET_INSTANCES)])

    return {
        "chain_figures": chain, "chain_ac": chain_ac, "chain_irn_na": chain_irn_na,
        "chain_irn_wide_na": chain_irn_wide_na, "noise": noise,
        "loop": loop_figures, "core": core, "offsets_mv": offsets_mv,
    }


def corner_code(chain_figures, vdd):
    """Ce code that the trim pins carry at this corner, read from the chain's operating point."""
    bits = []
    for pin in ("ce1", "ce0"):
        level = need(chain_figures, f"{pin}_v", "chain")
        bits.append("1" if level > vdd / 2 else "0")
    return "".join(bits)


# FIT

def fit_error_db(frequency, model, data, limits=fit.FIT_BAND_HZ):
    keep = (frequency >= limits[0]) & (frequency <= limits[1])
    error = 20 * np.log10(np.abs(model[keep] / data[keep]))
    return float(np.sqrt(np.mean(error ** 2)))


def build_model(record):
    code = record["code"]
    core = record["core"][code]
    frequency = core[:, 0]
    tia_response = complex_columns(core, 1)
    eq_output = complex_columns(core, 3)
    buffer_output = complex_columns(core, 5)

    tia = fit.fit_tia(frequency, tia_response)
    equalizer = fit.fit_equalizer(frequency, eq_output / tia_response)
    buffer = fit.fit_buffer(frequency, buffer_output / eq_output)
    loop = OffsetLoop(float(record["loop"]["ugf_khz"]) * 1e3)
    noise = fit.fit_noise(record["noise"][:, 0], record["noise"][:, 1] ** 2)
    offsets_v = record["offsets_mv"] * 1e-3
    model = CoralRx(tia, equalizer, buffer, loop, noise, float(np.std(offsets_v, ddof=1)))

    zeros = {}
    for ce_code in CE_CODES:
        data = record["core"][ce_code]
        ratio = complex_columns(data, 3) / complex_columns(data, 1)
        zeros[ce_code] = fit.fit_equalizer(data[:, 0], ratio).zero_hz

    errors = {
        "tia": fit_error_db(frequency, tia.response(frequency), tia_response),
        "equalizer": fit_error_db(frequency, equalizer.response(frequency),
                                  eq_output / tia_response),
        "buffer": fit_error_db(frequency, buffer.response(frequency),
                               buffer_output / eq_output),
    }
    return model, zeros, errors


def figures_of(model, zeros, record):
    chain = record["chain_ac"]
    chain_frequency = chain[:, 0]
    chain_response = complex_columns(chain, 1)
    chain_bw = bandwidth_hz(chain_frequency, chain_response)
    model_bw = model.bandwidth_hz()
    input_pole, output_pole = model.tia.poles_hz()
    pole1, pole2 = model.equalizer.poles_hz()
    return {
        "bw_error_pct": abs(model_bw - chain_bw) / chain_bw * 100,
        "bw_mhz": model_bw / 1e6,
        "chain_bw_mhz": chain_bw / 1e6,
        "zt_dbohm": 20 * math.log10(model.midband_ohm()),
        "chain_zt_dbohm": 20 * math.log10(midband(chain_frequency, chain_response)),
        "tia_input_pole_mhz": input_pole / 1e6,
        "tia_output_pole_mhz": output_pole / 1e6,
        "tia_q": model.tia.q,
        "tia_pm_deg": model.tia.phase_margin_deg(),
        "eq_zero_mhz": model.equalizer.zero_hz / 1e6,
        "eq_pole1_mhz": pole1 / 1e6,
        "eq_pole2_mhz": pole2 / 1e6,
        "eq_pole_q": model.equalizer.q,
        "eq_gain_db": 20 * math.log10(model.equalizer.gain),
        "buffer_pole_mhz": model.buffer.pole_hz / 1e6,
        "hp_corner_khz": model.loop.corner_hz / 1e3,
        "offset_sigma_mv": model.offset_sigma_v * 1e3,
        "irn_na": model.input_noise_a() * 1e9,
        "chain_irn_na": record["chain_irn_na"],
        "irn_wide_na": model.input_noise_a(WIDE_BAND_HZ) * 1e9,
        "chain_irn_wide_na": record["chain_irn_wide_na"],
        "ce_step_min_pct": ce_step_min_pct([zeros[code] for code in CE_CODES]),
    }


def parameters_record(model, zeros, errors, record, figures):
    return {
        "corner": os.environ.get("SIGNOFF_CORNER"),
        "vdd": record["vdd"],
        "temp": os.environ.get("SIGNOFF_TEMP"),
        "ce_code": record["code"],
        "model": model.to_dict(),
        "ce_zero_hz": zeros,
        "fit_error_db": errors,
        "offset_samples": int(record["offsets_mv"].size),
        "offset_mean_mv": float(np.mean(record["offsets_mv"])),
        "figures": figures,
    }


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        record = simulate(folder, header, netlist)
        record["vdd"] = vdd
        record["code"] = corner_code(record["chain_figures"], vdd)
        model, zeros, errors = build_model(record)
        figures = figures_of(model, zeros, record)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite")
        (folder / PARAMETERS_FILE).write_text(
            json.dumps(parameters_record(model, zeros, errors, record, figures), indent=2) + "\n")
    except (MeasurementError, ModelError, ValueError, OSError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
