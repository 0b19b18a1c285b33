# coral-rx

coral-rx is the photodiode receiver front end for one 1.25 Gb/s NRZ lane of a short-reach
optical link on SKY130 (sky130A, 1.8 V devices only). It turns the photodiode current into a
differential voltage for the limiting post-amplifier that follows. The main figure is
sensitivity, so the front end is designed for low input-referred noise first, and the
bandwidth is bought back with an inductor-less equalizer.

```
              +------------------------------ dcoc_sink <---- dcoc_int <----+
              |  sink on iin, reserve on inn    (degenerated)    (Miller)    |
              v                                                              |
 PD --> iin -[ tia ]- tp/tn -[ eq ]- ep/en -[ outbuf ]- outp/outn --> 150 fF -+
 dummy PD --> inn -+                re[1:0] ce[1:0]
 ibias --> [ bias ] --> one branch current for every block
```

The TIA is a resistively loaded NMOS pair with a tail source and res_high_po feedback
resistors. Its second input, pin inn, takes a dummy photodiode on the board, so both inputs
see the same source impedance and both return to the board in the same way. Each input also
carries the other's offset-loop devices switched off, so ground bounce and supply ripple
reach the two inputs alike. The equalizer is an RC source-degenerated pair whose
zero is trimmed against the TIA input pole, with 2-bit trims of Re and Ce. Source followers drive the
next stage. A gm-C loop senses the outputs, integrates their difference and drives a
degenerated NMOS sink on iin, which removes offset and up to 50 uA of average photocurrent.
A fixed degenerated reserve of about 8.5 uA on inn lets the loop cancel a TIA offset of
either sign, so at zero light the iin sink carries only the reserve plus the offset
current. Every bias current is mirrored from ibias.

## Results

Figures from the CI run (`bash .ci/run` on a clean clone, with an empty HOME) of commit
@@COMMIT@@, copied from the tables that `signoff run` writes to
`build/signoff/NAME/spec/table.md`. Every analog bench simulates coral_core from its
extraction and the other four blocks (bias, outbuf, dcoc_int, dcoc_sink) as schematic, with
estimated wire loads. The tool's table marks these rows "on the schematic" because those four
blocks are schematic. The corners are the locked tt, ss_hot, ff_cold and ss_cold, each with
its process's trim code, at 0 and 50 uA of average photocurrent. The offset rows use 30
fixed-seed mismatch samples. The datasheet in doc/ gives every figure per corner, with the
model, the transients, the crossings and the plots.

signoff/coral_rx.toml, core from its capacitance-only extraction, ends @@RX_VERDICT@@:

@@RX_TABLE@@

signoff/coral_rx_rc.toml, core from its extraction with wire resistance, ends @@RC_VERDICT@@
because its eye, power, model, offset and logic rows are judged in coral_rx.toml (see Sign-off):

@@RC_TABLE@@

The four planted faults are caught in the same run: the offset sink's inputs swapped (offset
row), the Ce bank's ce1 switch on the ce0 bit (Ce-step row), the trim register's reset code
with re0 cleared (testbench row), and one TIA input device on the iin track (LVS of
coral_core).

### Design targets

These targets are tighter than the rows and gate nothing. Both are read from the noise
bench's split by block in the same CI run, where the sink group holds the iin sink, the
reserve and their gate filters.

| Target | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Offset sinks with the reserve, input-referred, 1 MHz to 1 GHz, every corner and both photocurrents | at most 70 nA | 68.6 nA | ss_hot, 50 uA | met |
| Whole chain, input-referred, worst corner | at most 250 nA | 269.1 nA | ss_hot, 50 uA | missed at ss_hot (266.4 nA and 269.1 nA), met at the other corners |

The chain met its 250 nA target (245.8 nA at ss_hot) with the earlier trim codes. The trim
search picks the code with the widest bandwidth, which lowers the equalizer's DC gain and
carries more noise, so the target is now missed at ss_hot. The design notes (Trim search)
record the trade.

## Model

model/coral_rx.py describes the chain as the product of its blocks: the TIA as
Zt0 / (1 + s/(w0 Q) + s^2/w0^2), the equalizer as G (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)),
the buffer as one pole, and the offset loop as a high pass at its unity-gain frequency. It also
holds the input-referred noise spectrum S0 + S1/f + S2 f^2 and the offset sigma. The model
bench (`python3 -m model.bench`, bench model of signoff/coral_rx.toml) fits them at each
corner from its own simulations, all at zero average photocurrent:

| Part | Simulation |
|---|---|
| TIA, equalizer, buffer | the extracted core with the photodiode model, fed by the bias block, loaded by the output buffer and 150 fF, with the offset sinks held where the chain's loop settles; v(tp,tn) per ampere, v(ep,en)/v(tp,tn) and v(outp,outn)/v(ep,en) |
| Ce steps | the same fixture at the four Ce codes, the equalizer zero fitted at each |
| High-pass corner | the offset loop gain by double injection, as the dcoc_loop bench |
| Noise spectrum | `.noise` of the whole chain, 1 MHz to 1 GHz |
| Offset sigma | 100 separate dcoc_int instances with the kit's mismatch, each balanced in a DC fixture |
| Comparison | `.ac` of the whole chain with its loop |

The core is drawn flat, so the equalizer is fitted in place inside the core. The fit can't
tell the equalizer's two poles apart, and at every corner they come out as a complex pair, so
both are given at their natural frequency. The TIA's poles are a complex pair where its Q
exceeds 0.5. The figures below come from `make sensitivity` on commit d8caae5 (its
uncommitted changes were documents only), which runs `signoff sim signoff/coral_rx.toml
model` at each locked corner with the searched trim codes, on the capacitance-only
extraction of the core.

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| -3 dB bandwidth, model / chain (MHz) | 1165.2 / 1180.7 | 1104.8 / 1115.3 | 1147.0 / 1167.5 | 1275.6 / 1278.9 |
| Bandwidth error (row model_bandwidth, at most 10 %) | 1.31 % | 0.95 % | 1.75 % | 0.26 % |
| Midband transimpedance, model / chain (dBOhm) | 70.71 / 70.69 | 71.84 / 71.82 | 69.19 / 69.19 | 71.93 / 71.92 |
| TIA poles (MHz), Q, phase margin | 933 and 1910, 0.47, 77.8 deg | 1141 and 1186, 0.50, 76.3 deg | 1026 and 2650, 0.45, 78.8 deg | 1272 pair, 0.50, 76.1 deg |
| Equalizer zero, pole pair (MHz), pole Q, gain | 959, 2036, 0.59, 6.66 dB | 947, 1876, 0.64, 6.71 dB | 1543, 3027, 0.59, 6.11 dB | 950, 2076, 0.61, 6.89 dB |
| Buffer pole (MHz) | 8709 | 6972 | 11456 | 8477 |
| High-pass corner (kHz) | 70.7 | 58.5 | 96.4 | 86.6 |
| Offset sigma (mV) | 1.62 | 1.55 | 1.63 | 1.53 |
| Input noise 1 MHz to 1 GHz, model / chain (nA) | 217.6 / 220.9 | 233.8 / 238.0 | 196.2 / 196.4 | 193.9 / 196.4 |
| Smallest Ce step of the zero (row eq_zero_ce_steps, at least 5 %) | 20.74 % | 19.59 % | 19.84 % | 19.91 % |

The sensitivity estimate and its figures are in the note Sensitivity estimate in doc/.

## Pins

| Pin | Direction | Description |
|---|---|---|
| iin | input | photodiode anode, photocurrent flows into the pin |
| outp, outn | output | differential output, outp rises with photocurrent, 150 fF per side |
| ibias | input | 20 uA reference current into the pin |
| inn | input | second TIA input, for a dummy photodiode on the board that matches the photodiode within 3 % (unlit, same type, same bias return) |
| re1, re0, ce1, ce0 | input | static trim code for Re and Ce, CMOS levels, held during operation |
| vdd, vss | supply | 1.8 V (1.71 V to 1.89 V), ground |

The trim code is chosen per process and held over supply and temperature. `make trim` runs
the whole chain's `.ac` and `.noise` for each of the 16 codes at each locked corner, on the
capacitance-only extraction of the core, and keeps for each process the code with the least
input-referred noise at its worst corner and photocurrent, among those with at least 1.1 GHz
of bandwidth, peaking under 1 dB and at least 62.5 dBOhm at every corner of the process. A
wider bandwidth buys nothing at 1.25 Gb/s and costs noise, because it takes more equalizer
boost. The search writes benches/include/trim.sp, which every bench includes. The typical
code is also the reset value of the trim register. The codes below come from `make trim` on
commit d8caae5, with a 0.3 pF photodiode and its dummy.

| Process | re1 re0 ce1 ce0 | Re | Ce | Worst noise | Least bandwidth |
|---|---|---|---|---|---|
| slow | 1 0 0 1 | 222 Ohm | 0.5 pF | 240.5 nA (ss_hot) | 1116 MHz |
| typical | 1 1 1 0 | 200 Ohm | 0.75 pF | 223.6 nA | 1181 MHz |
| fast | 1 0 0 1 | 222 Ohm | 0.5 pF | 199.4 nA | 1168 MHz |

Re is 286 Ohm with both Re bits low, and 222 Ohm, 250 Ohm or 200 Ohm with re1, re0 or both
set. Ce is 0.25 pF, plus 0.25 pF for ce0 and 0.5 pF for ce1. `make trim-spread` runs the
same search with the photodiode and its dummy at 0.21 pF and 0.39 pF, and the datasheet gives
its code tables.

## Use

On a fresh machine with the project's tools, two commands do all the set-up:

```
make sim      # draws coral_core, then the whole chain at tt: ac, noise and eye, with their figures
make check    # signoff run on every configuration in signoff/, then the tests
```

`.ci/run` installs what the project uses and runs `make check`. `make gmid` writes the
gm/ID tables that the devices were sized from, and `make blocks` runs each block's own bench
at one corner (`CORNER=ss_hot`). Longer runs stay outside CI. `make crossings` runs `signoff run`
on benches/crossings/crossings.toml, which holds the locked rows and the crossing rows at the
four locked corners and five crossings of process against passives at 1.71 V, with the core
extracted as in the chain's configuration (`CORE=schematic` takes it as schematic). The
core's headroom rows run before it, through `signoff sim` on the schematic core. `make
offset-300` holds the offset bench's rows at tt to 300 mismatch samples through `signoff sim`.
Both exit 1 on a missed row or a void figure, write their tables under `build/crossings/`,
and the note Crossing corners in doc/ records the figures.
`make sensitivity` runs the model bench at the four locked corners and the model's
sensitivity estimate, writes `build/sensitivity/table.rst`, and takes about three minutes.
`make plot` redraws doc/coral_core_layout.png from the GDS. `make logic` runs the trim
register's two Icarus testbenches, and `make flow` takes the register through the stock
OpenROAD flow and prints its slack and router violations.
`make trim` runs the trim search at the four locked corners and rewrites the trim codes, and
`make trim-spread` runs it again with the photodiode and its dummy at 0.21 pF and 0.39 pF
without touching the codes. `make transients` runs the start-up bench (also a sign-off
row) and the overload bench of benches/datasheet/ at the same corners and tables their
figures in `build/transients/table.rst`. `make plots` redraws the
datasheet's plots from runs of the ac, noise and eye benches at the four locked corners and
from the runs of `make offset-300`.

## Sign-off

The project needs `signoff`, the sign-off tool of this flow (`signoff help`). It runs the
benches in `benches/` at every locked corner and holds each figure to the locked limits in
`signoff/coral_rx.limits.toml`. Only `SIGNOFF PASS`, its last line, is signed off. While rows
are pending the run ends `SIGNOFF OPEN`.

| Configuration | Core | Rows |
|---|---|---|
| signoff/coral_rx.toml | capacitance-only extraction | every locked row, the board rejection rows with the dummy exact and 3 % off, start-up, and the project's offset, Ce-step and trim rows |
| signoff/coral_rx_rc.toml | extraction with wire resistance | the small-signal rows (transimpedance, bandwidth, peaking, noise, cutoff, loop phase margin, TIA peaking) and the board rejection rows with the dummy exact |
| signoff/coral_core.toml | extraction with wire resistance | DRC, LVS and the core's own rows |

The eye, power and model rows can't run on the extraction with resistance within CI's time
(signoff's extraction gives the core 17,371 resistors, and the eye transient did not finish
in 20 minutes), so signoff/pending lists them for coral_rx_rc with reasons that start with
'tool:'. coral_rx_rc therefore ends SIGNOFF OPEN.

## Layout

coral_core (the TIA and the equalizer) is drawn by layout/coral_core.tcl with Magic's device
generators for sky130A and wired by hand. The build writes build/layout/coral_core.gds, which
is never committed. Every bench of signoff/coral_rx.toml simulates the core from its
capacitance-only extraction, with the other blocks as schematic. The core's own configuration
and signoff/coral_rx_rc.toml use the extraction with wire resistance (parasitics "rc"), which
is too slow for the chain's transients.

![coral_core](doc/coral_core_layout.png)

- Both input pairs are split into two unit devices per side, placed ABBA with a dummy at each
  end (tied to vss), inside their own p-tap guard ring.
- RL and RF are placed ABBA with their twins. Each is drawn as two strips in parallel, because
  the kit's poly resistor comes in fixed widths and a split in series would add a second head
  resistance. The schematic sizes follow the strips (RL 5.70 um by 6.78 um, RF 1.38 um by
  10.94 um), which keeps 450 Ohm and 2.8 kOhm.
- iin and inn run as parallel tracks from the pair to the left edge. The dummy photodiode is
  on the board at pin inn, not in the core. The outer RF strips feed inn, metal 1 shields run
  between the TIA's input units, and the inn track starts further left, so that both inputs
  carry 7.17 fF to vss and 2.6 fF to tp and tn. Each Ce and Re switch has three fingers with
  equal junctions on its two sides, and metal plates on the n-side bank nodes match the
  bottom plates of the p side. Without this balance, supply ripple reached 11.7 nA/mV with the
  board dummy 3 % low.
- tp, tn, sp and sn are 1 um to 1.4 um metal 3 tracks next to the devices that they join.
- Every path that carries milliamperes is held to half of the DC current limits in the
  technology LEF of sky130_fd_sc_hd. The tails reach their pairs through metal 4 straps with
  10 via 3 cuts at each end, and the vdd and vss bars are 1.84 um of metal 1 to 3 and 2 um of
  metal 3. The design notes (Layout) give the rule and the sized paths.

`signoff run signoff/coral_core.toml` checks DRC (KLayout deck and Magic's full rules), LVS and
the rows below on the extracted netlist with wire resistance. Its bench, benches/blocks/core_alone.sp,
feeds the core from the bias block and loads it with the output buffer (both schematic), and
stands mirrors in for the offset sinks. Corners are tt, ss_hot and ff_cold, at 0 and 50 uA.

@@CORE_TABLE@@

These figures come from `signoff run signoff/coral_core.toml` in the same CI run of commit
@@COMMIT@@, which ends @@CORE_VERDICT@@. The area is @@AREA@@ um2, and the extracted
wiring adds @@WIRING@@ fF over all nets.

## Trim register

The trim pins are driven by coral_rx_ctrl, a 4-bit serial shift register followed by a 4-bit
output register, both clocked by sclk. A word is shifted in with load low and moved to the
outputs by a load strobe, so re and ce never change while a word is shifted. Both registers
are reset asynchronously to the typical code (re = 11, ce = 10), which is held in the
parameter RESET_CODE.

| Port | Direction | Description |
|---|---|---|
| sclk | input | serial clock, rising edge active, 50 MHz in the flow's constraints |
| rst_n | input | asynchronous reset to the typical code, active low |
| sdi | input | serial data, re1 first |
| load | input | load strobe, sampled on the rising edge of sclk |
| sdo | output | last stage of the shift register, for the sdi of the next register in a chain |
| re[1:0], ce[1:0] | output | trim code of Re and Ce |

A code is loaded as follows:

1. With load low, shift in re1, re0, ce1 and ce0, one bit on each rising edge of sclk. Only the
   last four bits shifted before the strobe are kept.
2. Hold load high over one rising edge. The output register takes the word, and the shift
   register holds it instead of shifting.
3. Return load low. The next word can follow on the next edge.

Reset is released with sclk stopped or with load high. Released at a clock edge with load
low, it can leave any word in the shift register, although re and ce stay at the typical
code.

In a chain of registers, the word for the register farthest from the source is shifted in
first, and one strobe loads every register. An edge of sclk with load low moves only the
shift register, so a clock left running never disturbs the code.

The register is static while the receiver runs, so the chain's benches leave it out and drive
re1, re0, ce1 and ce0 from sources through 1 kOhm with the code of the corner's process.

We verify the register with two Icarus testbenches and the stock sky130hd flow:

- The self-checking testbench runs two registers in a chain against a reference model and
  checks every output after each clock edge (148 steps). It loads all 16 codes, words back to
  back, and words after a reset between words, in the middle of a shift and on a strobe edge.
  A monitor fails the run whenever re or ce moves other than under reset or within 2 ns of a
  strobe edge, and a short load pulse between edges must change nothing.
- The reset testbench asserts reset with every input unknown, then toggles sclk, sdi and load
  through 0, 1, x and z from a fixed seed, and counts every output bit that is x or z.
- The flow script synthesises, places and routes the register with the slow
  (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, a hold repair margin of
  0.1 ns, and sclk at 50 MHz with 4 ns of input and output delay and 0.2 ns of uncertainty.
  sdi and load are also timed for hold at zero input delay, because the sdo of an upstream
  register in a chain changes about 0.2 ns after the same edge.
  OpenSTA then times the routed design from its OpenRCX extraction with a derate of 0.95
  early and 1.05 late on cells and nets. The flow stops after detailed routing, and the
  register gets no LVS run, because the flow's own LVS step fails as installed.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Self-checking testbench, failures | 0 | 0 | Icarus |
| Reset test, unknown outputs | 0 | 0 | Icarus |
| Worst setup slack | at least 0 ns | @@SETUP@@ ns | slow corner |
| Worst hold slack | at least 0 ns | @@HOLD@@ ns | fast corner |
| Router DRC violations | 0 | 0 | routed design |

These figures come from the benches logic and flow in the CI run of commit @@COMMIT@@. The
routed register holds 30 cells (8 flip-flops, 8 multiplexers, 10 buffers from port and hold
repair and 4 clock buffers) on a 60 um by 60 um die, and the flow takes about two minutes.
The detailed router's seed is fixed (OR_SEED = 1). The planted fault ctrl_reset_re0 clears
re0 in the reset code, and the self-checking testbench then reports 72 failures.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top levels in cells/coral_rx.spice |
| layout/ | the script that draws coral_core, and the plot of its GDS |
| benches/ | the chain benches that sign-off runs, their includes, block benches in benches/blocks/, the crossing corners in benches/crossings/, the trim register's testbenches in benches/logic/, and the start-up and overload benches of the datasheet in benches/datasheet/ |
| rtl/ | the trim register |
| flow/ | the trim register's script, settings and constraints for the stock OpenROAD flow |
| coralrx/ | PRBS7 stimulus, eye, loop-gain and noise measurements, the trim search, the reading of the flow's slack and router violations, and the tables of the longer runs |
| tests/ | tests of the measurements, the model and the operating-point guard; tests/cases/ holds generated inputs, tests/faults/ the planted faults |
| model/ | the Python model of the chain, its fits, its command bench and the sensitivity estimate |
| tools/gmid/ | gm/ID table generator and lookup |
| doc/ | design review, design notes, the record of the crossing corners and the sensitivity estimate |
| signoff/ | sign-off configuration, locked limits and the pending list |
