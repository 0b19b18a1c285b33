import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from coralrx import MeasurementError
from model import bench, la_fit
from model.bench import BenchError, complex_columns, environment, fill, need, read_columns
from model.coral_la import PostAmplifier, Receiver, bw_error_pct, cutoff_hz
from model.coral_rx import ModelError, bandwidth_hz, midband

ROOT = Path(__file__).resolve().parent.parent
FRONT_END_FOLDER = "front_end"
LA_AC_FILE = "la_ac.txt"
LA_NOISE_FILE = "la_noise.txt"
SWEEP_FILE = "la_sweep.txt"
RX_AC_FILE = "rx_ac.txt"
OFFSET_LOG = "la_offset.log"
RX_LOG = "rx.log"
PARAMETERS_FILE = "la_parameters.json"
FALLBACK_NOTE = "Transient op started"
OFFSET_INSTANCES = 30
SWEEP_V = 0.02  # differential peak at the source, about 12 times the limiter's input range

# Differential probes inside coral_la, in signal order: la_in's output, then each stage's.
PROBES = [("in", "inp", "inn"), ("a", "xla.ap", "xla.an"), ("s1", "xla.s1p", "xla.s1n"),
          ("s2", "xla.s2p", "xla.s2n"), ("s3", "xla.s3p", "xla.s3n"),
          ("s4", "xla.s4p", "xla.s4n"), ("out", "lop", "lon")]
STAGE_NAMES = ["stage1", "stage2", "stage3", "stage4", "out_stage"]

# la_stage has the zero of its overneutralizing MIMs and a pole pair. la_out is neutralized
# at about Cgd only, and its zero lies so far out that one pole fits it.
STAGE_FORMS = 4 * [{"poles": 2, "zero": True}] + [{"poles": 1, "zero": False}]


# DECKS

LA_SUPPLY = """
vsupply vdd 0 {vdd}
iref_la vdd ibias_la 20u
rref_la vdd ibias_la 10meg
"""

# The balun makes the differential input exactly v(drive), so .noise refers to it directly.
# The source resistors stand for the front end's outputs, whose noise the front end's model
# already holds, so they are kept silent.
LA_SOURCE = """
vcommon common 0 0.5
esourcep srcp common drive 0 0.5
esourcen srcn common drive 0 -0.5
rsourcep srcp inp 300 noisy=0
rsourcen srcn inn 300 noisy=0
cloadp lop 0 100f
cloadn lon 0 100f
"""

LA_DECK = """la_bench, post-amplifier alone, response and noise
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/coral_la.spice
@LA_SUPPLY@
@LA_SOURCE@
vdrive drive 0 dc 0 ac 1
xla inp inn lop lon ibias_la vc vc vdd 0 coral_la_open

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let la_common_v = (v(lop) + v(lon))/2
echo "la_common_v = $&la_common_v"

* RESPONSE
ac dec 40 1k 20g
@PROBE_LETS@
wrdata @LA_AC_FILE@ @PROBE_VECTORS@

* NOISE
noise v(lop,lon) vdrive dec 40 1meg 10g
setplot noise1
wrdata @LA_NOISE_FILE@ onoise_spectrum
.endc
.end
"""

# The coupling MIMs block DC, so the transfer curve is swept by a slow ramp and read against
# the signal after them, at ap and an. The loop is held at its operating point by the RC on
# vc_ctl, whose time constant is 1000 s.
SWEEP_DECK = """la_bench, post-amplifier transfer curve with its loop held
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/coral_la.spice
@LA_SUPPLY@
@LA_SOURCE@
xla inp inn lop lon ibias_la vc_int vc_ctl vdd 0 coral_la_open
rhold vc_int vc_ctl 1k
chold vc_ctl 0 1
vdrive drive 0 pwl(0 0 250n -@SWEEP_V@ 750n @SWEEP_V@ 1u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 1u 0 0.5n
let x_v = v(xla.ap) - v(xla.an)
let out_v = v(lop) - v(lon)
wrdata @SWEEP_FILE@ x_v out_v
.endc
.end
"""

OFFSET_DECK = """la_bench, residual output offset over @COUNT@ post-amplifiers with mismatch
.include @MISMATCH_HEADER@
.include @NETLIST@
.include @ROOT@/cells/coral_la.spice

vsupply vdd 0 {vdd}
vcommon common 0 0.5
@INSTANCES@
.control
set num_threads=1
op
@PRINTS@
.endc
.end
"""

OFFSET_INSTANCE = """
xla@K@ inp@K@ inn@K@ lop@K@ lon@K@ ib@K@ vdd 0 coral_la
iref@K@ vdd ib@K@ 20u
rref@K@ vdd ib@K@ 10meg
rinp@K@ common inp@K@ 300
rinn@K@ common inn@K@ 300
"""

# As benches/include/chain.sp, with coral_la in place of the front end's 150 fF loads.
RX_DECK = """la_bench, receiver from the photodiode to lop/lon
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/coral_rx.spice
.include @ROOT@/cells/coral_la.spice
.include @ROOT@/benches/include/trim.sp
.param iavg = 0

* SUPPLY
vboard board 0 dc 0 ac 0
vsupply vdd board dc {vdd} ac 0
iref vdd ibias 20u
rref vdd ibias 10meg
iref_la vdd ibias_la 20u
rref_la vdd ibias_la 10meg

* PHOTODIODE AND ITS TWIN
cpd iin pdb 0.3p
rpd iin pdret 2k
cpdret pdret pdb 1u
cdum inn pdb 0.3p
rdum inn dumret 2k
cdumret dumret pdb 1u
cpdb_board pdb board 0.5p
ipd pdb iin dc {iavg} ac 1

* RECEIVER
xfe iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx
xla outp outn lop lon ibias_la vdd 0 coral_la
cloadp lop 0 100f
cloadn lon 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@DC_CHECK@

* RESPONSE
ac dec 40 1k 10g
let zt_re = real(v(lop) - v(lon))
let zt_im = imag(v(lop) - v(lon))
wrdata @RX_AC_FILE@ zt_re zt_im
let zt_mag = mag(v(lop) - v(lon))
meas ac zt_mid find zt_mag at=10meg

* NOISE
noise v(lop,lon) ipd dec 40 1meg 1g
setplot noise2
let rx_irn_na = 1e9*onoise_total/ac1.zt_mid
echo "rx_irn_na = $&rx_irn_na"
.endc
.end
"""


def probe_lets():
    lines = []
    for name, plus, minus in PROBES:
        lines.append(f"let {name}_re = real(v({plus}) - v({minus}))")
        lines.append(f"let {name}_im = imag(v({plus}) - v({minus}))")
    return "\n".join(lines)


def probe_vectors():
    return " ".join(f"{name}_re {name}_im" for name, _, _ in PROBES)


def deck_text(template, header, netlist, **values):
    return fill(template, HEADER=header, NETLIST=netlist, ROOT=ROOT, LA_SUPPLY=LA_SUPPLY,
                LA_SOURCE=LA_SOURCE, DC_CHECK=bench.DC_CHECK, LA_AC_FILE=LA_AC_FILE,
                LA_NOISE_FILE=LA_NOISE_FILE, SWEEP_FILE=SWEEP_FILE, RX_AC_FILE=RX_AC_FILE,
                **values)


def decks(header, netlist, mismatch_header):
    """Deck text by name, in the order they run."""
    instances = "".join(fill(OFFSET_INSTANCE, K=k) for k in range(OFFSET_INSTANCES))
    prints = "\n".join(f'let offset{k}_mv = 1000*(v(lop{k}) - v(lon{k}))\n'
                       f'echo "offset{k}_mv = $&offset{k}_mv"' for k in range(OFFSET_INSTANCES))
    return {
        "la": deck_text(LA_DECK, header, netlist, PROBE_LETS=probe_lets(),
                        PROBE_VECTORS=probe_vectors()),
        "la_sweep": deck_text(SWEEP_DECK, header, netlist, SWEEP_V=SWEEP_V),
        "la_offset": deck_text(OFFSET_DECK, header, netlist, MISMATCH_HEADER=mismatch_header,
                               COUNT=OFFSET_INSTANCES, INSTANCES=instances, PRINTS=prints),
        "rx": deck_text(RX_DECK, header, netlist),
    }


# RUNNING

def run_deck(folder, name, text):
    figures = bench.run_deck(folder, name, text)
    if FALLBACK_NOTE in (Path(folder) / f"{name}.log").read_text(errors="replace"):
        raise BenchError(f"{name} deck reports '{FALLBACK_NOTE}', no DC operating point")
    return figures


def simulate(folder, header, netlist):
    folder = Path(folder)
    mismatch = folder / "header_mismatch.spice"
    mismatch.write_text(bench.offset_header(header))
    for name, text in decks(header, netlist, mismatch).items():
        run_deck(folder, name, text)


# RECORDS

def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = bench.FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def read_results(folder):
    folder = Path(folder)
    offsets = read_figures(folder / OFFSET_LOG)
    return {
        "la_ac": read_columns(folder / LA_AC_FILE, 2 * len(PROBES)),
        "la_noise": read_columns(folder / LA_NOISE_FILE, 1),
        "sweep": read_columns(folder / SWEEP_FILE, 2),
        "rx_ac": read_columns(folder / RX_AC_FILE, 2),
        "rx_irn_na": need(read_figures(folder / RX_LOG), "rx_irn_na", "rx"),
        "offsets_mv": np.array([need(offsets, f"offset{k}_mv", "la_offset")
                                for k in range(OFFSET_INSTANCES)]),
    }


# FIT

def input_noise_density(ac, noise):
    """Output noise of .noise over the gain from the pins inp/inn, in V^2/Hz."""
    frequency = noise[:, 0]
    gain = np.abs(complex_columns(ac, 2 * len(PROBES) - 1) / complex_columns(ac, 1))
    if not (ac[0, 0] <= frequency[0] and frequency[-1] <= ac[-1, 0] * (1 + 1e-9)):
        raise BenchError("the noise sweep reaches beyond the response sweep")
    gain_there = np.exp(np.interp(np.log(frequency), np.log(ac[:, 0]), np.log(gain)))
    return frequency, (noise[:, 1] / gain_there) ** 2


def build_post_amplifier(record):
    ac = record["la_ac"]
    frequency = ac[:, 0]
    nodes = [complex_columns(ac, 1 + 2 * k) for k in range(len(PROBES))]
    total = nodes[-1] / nodes[0]

    coupling = la_fit.fit_high_pass(frequency, nodes[1] / nodes[0])
    stages = [la_fit.fit_stage(frequency, after / before, **form)
              for before, after, form in zip(nodes[1:-1], nodes[2:], STAGE_FORMS)]

    # la_dcoc steers the first stage's loads, so its high pass is what the stages leave.
    forward = coupling.response(frequency)
    for stage in stages:
        forward = forward * stage.response(frequency)
    loop = la_fit.fit_high_pass(frequency, total / forward)

    sweep = record["sweep"]
    limiter = la_fit.fit_limiter(sweep[:, 1] / coupling.gain, sweep[:, 2])
    noise = la_fit.fit_noise(*input_noise_density(ac, record["la_noise"]), la_fit.NOISE_BAND_HZ)
    offset_sigma = float(np.std(record["offsets_mv"], ddof=1)) * 1e-3
    return PostAmplifier(coupling, stages, loop, limiter, noise, offset_sigma)


def figures_of(receiver, record):
    post = receiver.post_amplifier
    rx = record["rx_ac"]
    rx_frequency = rx[:, 0]
    rx_response = complex_columns(rx, 1)
    figures = {
        "bw_error_pct": bw_error_pct(receiver, rx_frequency, rx_response),
        "bw_mhz": receiver.bandwidth_hz() / 1e6,
        "rx_bw_mhz": bandwidth_hz(rx_frequency, rx_response) / 1e6,
        "zt_dbohm": 20 * math.log10(receiver.midband_ohm()),
        "rx_zt_dbohm": 20 * math.log10(midband(rx_frequency, rx_response)),
        "cutoff_khz": receiver.cutoff_hz() / 1e3,
        "rx_cutoff_khz": cutoff_hz(rx_frequency, rx_response) / 1e3,
        "irn_na": receiver.input_noise_a() * 1e9,
        "rx_irn_na": record["rx_irn_na"],
        "la_gain_db": 20 * math.log10(post.midband_gain()),
        "la_bw_mhz": post.bandwidth_hz() / 1e6,
        "coupling_khz": post.coupling.corner_hz / 1e3,
        "coupling_gain_db": 20 * math.log10(post.coupling.gain),
        "loop_khz": post.loop.corner_hz / 1e3,
    }
    for name, stage in zip(STAGE_NAMES, post.stages):
        figures[f"{name}_gain_db"] = 20 * math.log10(stage.gain)
        figures[f"{name}_natural_mhz"] = stage.natural_hz / 1e6
        if stage.q is not None:
            figures[f"{name}_q"] = stage.q
        if stage.zero_hz is not None:
            figures[f"{name}_zero_mhz"] = stage.zero_hz / 1e6
    figures.update({
        "limiter_swing_mv": post.limiter.swing_v() * 1e3,
        "limiter_gain_db": 20 * math.log10(post.limiter.gain),
        "la_noise_uv": post.input_noise_v() * 1e6,
        "la_offset_sigma_mv": post.offset_sigma_v * 1e3,
    })
    return figures


def front_end_model(folder, header, netlist, vdd):
    """The front end's own model, fitted by the model bench's simulations in a subfolder."""
    folder = Path(folder) / FRONT_END_FOLDER
    folder.mkdir(exist_ok=True)
    record = bench.simulate(folder, header, netlist)
    record["vdd"] = vdd
    record["code"] = bench.corner_code(record["chain_figures"], vdd)
    model, _, _ = bench.build_model(record)
    return model


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        front_end = front_end_model(folder, header, netlist, vdd)
        simulate(folder, header, netlist)
        record = read_results(folder)
        receiver = Receiver(front_end, build_post_amplifier(record))
        figures = figures_of(receiver, record)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite")
        (folder / PARAMETERS_FILE).write_text(json.dumps({
            "corner": os.environ.get("SIGNOFF_CORNER"), "vdd": vdd,
            "temp": os.environ.get("SIGNOFF_TEMP"), "model": receiver.to_dict(),
            "figures": figures}, indent=2) + "\n")
    except (MeasurementError, ModelError, ValueError, OSError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
