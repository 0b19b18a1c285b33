# coral-rx

coral-rx is the photodiode receiver front end for one 1.25 Gb/s NRZ lane of a short-reach
optical link on SKY130 (sky130A, 1.8 V devices only). It turns the photodiode current into a
differential voltage for the limiting post-amplifier coral_la, which follows it on the same
supply and delivers a limited swing to the clock and data recovery. The main figure is
sensitivity, so the front end is designed for low input-referred noise first, and the
bandwidth is bought back with an inductor-less equalizer.

```
              +------------------------------ dcoc_sink <---- dcoc_int <----+
              |  sink on iin, reserve on inn    (degenerated)    (Miller)    |
              v                                                              |
 PD --> iin -[ tia ]- tp/tn -[ eq ]- ep/en -[ outbuf ]- outp/outn --> 150 fF -+
 twin PD --> inn -+                 re[1:0] ce[1:0]
 vdd --[ pd_bias ]--> pdb (cathodes of the photodiode and its twin)
 ibias --> [ bias ] --> one branch current for every block
```

The TIA is a resistively loaded NMOS pair with a tail source and res_high_po feedback
resistors. Its second input, pin inn, takes the unlit twin element of the photodiode die, so
both inputs see the same source impedance. Both cathodes return to pin pdb, which pd_bias
makes from vdd through a 320 Ohm and 1.4 pF low pass whose pole sits where the TIA inputs
start to fall behind vdd, so little supply ripple or ground bounce appears across the
photodiodes and the twin's mismatch turns little of it into input current. Each input also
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
a944719, copied from the tables that `signoff run` writes to
`build/signoff/NAME/spec/table.md`. Every analog bench simulates coral_core from the project's
extraction with wire resistance (`make extract`) and the other five blocks (bias, outbuf,
dcoc_int, dcoc_sink, pd_bias) as schematic, with estimated wire loads. The tool's table marks
these rows "on the schematic" because those five blocks are schematic. The corners are the
locked tt, ss_hot, ff_cold and ss_cold, each with its process's trim code, at 0 and 50 uA of
average photocurrent. The offset rows use 30 fixed-seed mismatch samples. The board rows
hold the photodiode at 0.21, 0.30 and 0.39 pF against its twin 4 % off in capacitance and in
resistance, in both directions. The datasheet in doc/ gives every figure per corner, with the
model, the transients, the crossings and the plots.

signoff/coral_rx.toml ends SIGNOFF PASS. The whole run took 1299 s on 8 cores: 32 s for
signoff/coral_core.toml, 560 s for signoff/coral_la.toml, 660 s for signoff/coral_rx.toml and
the rest for the set-up and the tests (441 passed). The CI run of commit 779dd8c, which
changes no circuit or deck after a944719 (the crossing configurations and two readers of
the model code were changed), gave the same figures in 1147 s (23 s, 449 s and 627 s), and so did the run of 3e42ad7,
which shares a reader of the sensitivity code, in 1082 s (24 s, 426 s and 589 s). The figures of signoff/coral_rx.toml and
signoff/coral_core.toml are the same to the last digit as in the run of commit a340855, before
the post-amplifier was added.


| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Midband differential transimpedance | at least 62 | 68.687 | dBOhm | ff_cold iavg=5e-05 | 68.687 | 72.042 | met on the schematic |
| -3 dB bandwidth | at least 800 | 1102.6 | MHz | ss_hot iavg=0 | 1102.6 | 1261 | met on the schematic |
| Peaking of the transimpedance above midband | at most 2 | 0.39208 | dB | ss_cold iavg=5e-05 | 0.00576 | 0.39208 | met on the schematic |
| Integrated input-referred noise, 1 MHz to 1 GHz | at most 400 | 255.25 | nA | ss_hot iavg=5e-05 | 205.78 | 255.25 | met on the schematic |
| Vertical eye opening, 1.25 Gb/s PRBS7, of the settled amplitude | at least 70 | 98.718 | % | ff_cold iavg=1e-05 ipp=2e-05 | 98.718 | 99.999 | met on the schematic |
| Untrimmed output offset after the offset loop settles, mean -/+ 3 sigma | at least -8, at most 8 | -6.058 | mV | tt iavg=0, 3sigma of 30 samples | -6.058 | 4.7885 | met on the schematic |
| Low-frequency cutoff set by the offset loop | at most 300 | 127.88 | kHz | ff_cold iavg=5e-05 | 54.113 | 127.88 | met on the schematic |
| Phase margin of the offset loop | at least 55 | 77.389 | deg | ss_cold iavg=5e-05 | 77.389 | 83.996 | met on the schematic |
| Power from the 1.8 V supply | at most 15 | 12.274 | mW | tt | 12.274 | 12.274 | met on the schematic |
| Bit errors of the whole chain on PRBS7, typical corner | at most 0 | 0 |  | tt iavg=1e-05 ipp=2e-05 | 0 | 0 | met on the schematic |
| Bit errors of the whole chain on PRBS7 | at most 0 | 0 |  | tt iavg=1e-05 ipp=2e-05 | 0 | 0 | met on the schematic |
| Peaking of the TIA's own closed-loop transimpedance | at most 1 | 0.01253 | dB | ff_cold iavg=5e-05 | 0.00256 | 0.01253 | met on the schematic |
| Model against transistors, -3 dB bandwidth | at most 10 | 3.0733 | % | ff_cold | 0.27358 | 3.0733 | met on the schematic |
| Self-checking bench of the trim logic against its model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed trim logic, slow and fast corners, 5% derate | at least 0 | 11.885 | ns | tt | 11.885 | 11.885 | met |
| Worst hold slack of the routed trim logic, slow and fast corners, 5% derate | at least 0 | 0.112 | ns | tt | 0.112 | 0.112 | met |
| Router DRC violations of the routed trim logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Integrated input-referred noise, stretch | at most 300 | 255.25 | nA | ss_hot iavg=5e-05 | 205.78 | 255.25 | met on the schematic (stretch) |
| -3 dB bandwidth, stretch | at least 1000 | 1102.6 | MHz | ss_hot iavg=0 | 1102.6 | 1261 | met on the schematic (stretch) |
| Input-referred current per mV of chip ground moving against the board, worst from 100 kHz to 1 GHz, photodiode 0.21 to 0.39 pF, twin dummy 4 % off in C and R | at most 20 | 6.0651 | nA/mV | ff_cold cpd=0.39p dummy_c=-0.04 dummy_r=-0.04 iavg=5e-05 | 2.2426 | 6.0651 | met on the schematic |
| Input-referred current per mV of ripple on vdd, worst from 100 kHz to 1 GHz, photodiode 0.21 to 0.39 pF, twin dummy 4 % off in C and R | at most 10 | 6.0398 | nA/mV | ff_cold cpd=0.39p dummy_c=-0.04 dummy_r=-0.04 iavg=5e-05 | 3.2764 | 6.0398 | met on the schematic |
| Untrimmed output offset, mean -/+ 3 sigma, at every locked corner | at least -8, at most 8 | -6.0966 | mV | ff_cold iavg=0, 3sigma of 30 samples | -6.0966 | 4.8022 | met on the schematic |
| Integrator output above the low end of its 0.3 V to 1.4 V range, every mismatch sample | at least 0.15 | 0.35123 | V | ss_hot iavg=0 sample 12 | 0.35123 | 0.92238 | met on the schematic |
| Integrator output below the high end of its 0.3 V to 1.4 V range, every mismatch sample | at least 0.15 | 0.17762 | V | ss_cold iavg=5e-05 sample 9 | 0.17762 | 0.74877 | met on the schematic |
| Each Ce code step lowers the fitted equalizer zero by at least 5 % | at least 5 | 19.874 | % | ff_cold | 19.874 | 21.083 | met on the schematic |
| Committed trim code of the corner's process, at least 1.1 GHz, peaking under 1 dB and transimpedance of 62.5 dBOhm or more at 0 and 50 uA | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Time from vdd at 90 % until iin, inn, the TIA tail and vc stay within 20 mV of their operating points and the output offset within 8 mV, board capacitors discharged | at most 100 | 2.4268 | us | ss_cold | 0.85984 | 2.4268 | met on the schematic |

The five planted faults are caught in the same run: the offset sink's inputs swapped (offset
row), pd_bias's filter capacitor returned to vdd (supply_rejection), the Ce bank's ce1
switch on the ce0 bit (Ce-step row), the trim register's reset code with re0 cleared
(testbench row), and one TIA input device on the iin track (LVS of coral_core).

### Design targets

These targets are tighter than the rows and gate nothing. Both are read from the noise
bench's split by block in the same CI run, where the sink group holds the iin sink, the
reserve, their off copies and their gate filters.

| Target | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Offset sinks with the reserve, input-referred, 1 MHz to 1 GHz, every corner and both photocurrents | at most 70 nA | 64.1 nA | ss_hot, 50 uA | met |
| Whole chain, input-referred, worst corner | at most 250 nA | 255.3 nA | ss_hot, 50 uA | missed at ss_hot (252.8 nA at 0 uA), met at the other corners |

Gate contacts at both ends of every finger of the two input pairs took the wiring's share of
the output noise power from about 10 % to 6 %, and the noise at ss_hot from 255.4 nA to
249.8 nA with the slow code of the time (1001). On the extraction with resistance that code
gives 1088 MHz at ss_hot, under the trim search's 1.1 GHz bound, so the slow process now
takes 1110, which costs 5.5 nA (design notes, Extraction with resistance).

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
exceeds 0.5. The figures below come from `make sensitivity` on commit 3543c72 (its
uncommitted changes were comments and documents only), which runs `signoff sim
signoff/coral_rx.toml model` at each locked corner with the searched trim codes, on the
project's extraction of the core with wire resistance.

| Figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| -3 dB bandwidth, model / chain (MHz) | 1136.7 / 1139.8 | 1127.2 / 1102.2 | 1131.4 / 1167.3 | 1289.8 / 1260.3 |
| Bandwidth error (row model_bandwidth, at most 10 %) | 0.27 % | 2.27 % | 3.07 % | 2.34 % |
| Midband transimpedance, model / chain (dBOhm) | 70.34 / 70.27 | 72.06 / 71.96 | 68.73 / 68.70 | 72.13 / 72.04 |
| TIA poles (MHz), Q, phase margin | 917 and 1762, 0.47, 77.6 deg | 1007 and 1226, 0.50, 76.5 deg | 1014 and 2326, 0.46, 78.3 deg | 1207 pair, 0.50, 76.2 deg |
| Equalizer zero, pole pair (MHz), pole Q, gain | 938, 1840, 0.63, 6.32 dB | 739, 1503, 0.64, 6.95 dB | 1536, 2683, 0.65, 5.69 dB | 731, 1624, 0.62, 7.11 dB |
| Buffer pole (MHz) | 8692 | 6933 | 11445 | 8437 |
| High-pass corner (kHz) | 67.9 | 59.8 | 92.0 | 88.4 |
| Offset sigma (mV) | 1.62 | 1.55 | 1.63 | 1.53 |
| Input noise 1 MHz to 1 GHz, model / chain (nA) | 225.6 / 230.4 | 246.0 / 252.8 | 204.4 / 205.8 | 205.3 / 210.6 |
| Smallest Ce step of the zero (row eq_zero_ce_steps, at least 5 %) | 21.08 % | 20.33 % | 19.87 % | 20.38 % |

The sensitivity estimate and its figures are in the note Sensitivity estimate in doc/.

model/coral_la.py carries the post-amplifier on to the receiver. Each gain stage is
G (1 + s/wz) / (1 + s/(w0 Q) + s^2/w0^2), with the left-half-plane zero of its neutralizing
capacitors, the output stage a gain with one pole, the coupling and la_dcoc high passes
K s/(s + wc), and the limiter out = A tanh(G x / A), with x the differential input and A half
the limited swing. The noise is a voltage density at inp/inn, S0 + S1/f + S2 f^2, and the
residual offset is a sigma at lop/lon. The receiver is the front end's model times the
post-amplifier's linear response. The command bench `python3 -m model.la_bench` (bench model
of signoff/coral_la.toml) fits it at each corner from the post-amplifier's own simulations and
compares its -3 dB bandwidth with the transistor receiver's (row rx_model_bandwidth), and
`python3 -m model.la_sensitivity` gives the receiver's OMA at lop/lon beside the front end's
own.

The receiver's eye benches run two pattern periods and measure them with
`python3 -m coralrx.eye --log $SIGNOFF_DIR/run.log --periods 2 --swing --jitter`, which adds
swing_mv (the settled amplitude, positive when lop rises with photocurrent) and jitter_ui
(the peak-to-peak spread of the last period's zero crossings, folded on 1 UI).

## Receiver with the post-amplifier

coral_la takes coral_rx's outputs through 2 pF MIMs and 1 MOhm bias resistors a side, so it
does not care about the front end's 0.36 V to 0.72 V output common mode, and limits the
signal to a CML swing of about 550 mV peak to peak at 100 fF a side. Four NMOS gain stages of
about 10.5 dB each are over-neutralized by cross-coupled MIMs of about twice the pair's Cgd,
which lifts each stage's gain-bandwidth into the next stage from about 9 GHz to the 18 GHz
that four stages need for 2 GHz. The offset loop la_dcoc senses lop and lon through a low
pass, integrates their difference on 10 pF and steers the first stage's load currents, never
its inputs. A power-on hold keeps its integrator at mid-range until the supply has settled,
so the loop never starts from a rail.

```
 coral_rx outp/outn --[ la_in ]-- ap/an --[ la_stage ] x 4 --[ la_out ]-- lop/lon --> 100 fF
   (86 fF a side)    2 pF, 1 MOhm         ^ s1p/s1n                      |
                                         +---------- la_dcoc <----------+
 ibias_la --> [ la_bias ] --> one 20 uA branch for every block
```

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | from coral_rx outp and outn |
| lop, lon | output | limited output, lop rises with photocurrent, 100 fF a side |
| ibias_la | input | 20 uA reference current into the pin |
| vdd, vss | supply | shared with coral_rx |

The PAM-4 mode (pin lin) is not built yet. Each stage has split tails joined by metal, where
the linear mode's degeneration resistor and switch will go.

signoff/coral_la.toml judges the receiver, coral_rx from the photodiode model followed by
coral_la, on the project's extraction of the core with wire resistance and every other block
as schematic. In the CI run of commit a944719 it ends SIGNOFF OPEN, because the two PAM-4 rows
have no bench yet, and every other row is met. The swing,
jitter and bit errors come from the noise-free transient and the noise from `.noise`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bit errors at the post-amplifier's output on 1.25 Gb/s PRBS7, NRZ, typical corner | at most 0 | 0 |  | tt iavg=1e-05 ipp=2e-05 | 0 | 0 | met on the schematic |
| Bit errors at the post-amplifier's output on 1.25 Gb/s PRBS7, NRZ | at most 0 | 0 |  | tt iavg=1e-05 ipp=2e-05 | 0 | 0 | met on the schematic |
| Symbol errors at the post-amplifier's output on 1.25 GBd PAM-4, linear mode, typical corner | at most 0 |  |  |  |  |  | not measured |
| Symbol errors at the post-amplifier's output on 1.25 GBd PAM-4, linear mode | at most 0 |  |  |  |  |  | not measured |
| Phase margin of the post-amplifier's offset loop | at least 55 | 72.603 | deg | ss_hot | 72.603 | 72.785 | met on the schematic |
| Time from the supply reaching 90 % until the post-amplifier's differential output, with no light, stays within 40 mV of zero | at most 50 | 25.599 | us | ss_cold | 11.574 | 25.599 | met on the schematic |
| Model against transistors, -3 dB bandwidth of the receiver from iin to the post-amplifier's output | at most 10 | 6.5365 | % | ss_cold | 0.80698 | 6.5365 | met on the schematic |
| Post-amplifier's own small-signal gain | at least 40 | 44.9 | dB | ff_cold iavg=0 | 44.9 | 51.531 | met on the schematic |
| Post-amplifier's own -3 dB bandwidth | at least 1500 | 1973.5 | MHz | tt iavg=0 | 1973.5 | 2463.9 | met on the schematic |
| Receiver's -3 dB bandwidth, iin to lop/lon | at least 800 | 1009.3 | MHz | ff_cold iavg=0 | 1009.3 | 1305.8 | met on the schematic |
| Receiver's -3 dB bandwidth, stretch | at least 1000 | 1009.3 | MHz | ff_cold iavg=0 | 1009.3 | 1305.8 | met on the schematic (stretch) |
| Receiver's peaking above midband | at most 2 | 0.4856 | dB | ss_cold iavg=5e-05 | 0.0283 | 0.4856 | met on the schematic |
| Post-amplifier's input capacitance at 1 GHz, inp side | at most 150 | 85.953 | fF | ff_cold | 65.665 | 85.953 | met on the schematic |
| Post-amplifier's input capacitance at 1 GHz, inn side | at most 150 | 85.866 | fF | ff_cold | 65.508 | 85.866 | met on the schematic |
| Receiver's low-frequency cutoff | at most 300 | 155.93 | kHz | ff_cold iavg=5e-05 | 81.911 | 155.93 | met on the schematic |
| Receiver's input-referred noise, output noise 1 MHz to 1 GHz over midband transimpedance | at most 300 | 256.96 | nA | ss_hot iavg=5e-05 | 206.66 | 256.96 | met on the schematic |
| Settled differential swing at lop/lon, 20 uA pp on 10 uA | at least 400, at most 800 | 455.4 | mV | ff_cold iavg=1e-05 ipp=2e-05 | 455.4 | 648.3 | met on the schematic |
| Settled differential swing at lop/lon, 5 uA pp on 2.5 uA | at least 400, at most 800 | 455.49 | mV | ff_cold iavg=2.5e-06 ipp=5e-06 | 455.49 | 648.42 | met on the schematic |
| Settled differential swing at lop/lon, 100 uA pp on 50 uA | at least 400, at most 800 | 455.32 | mV | ff_cold iavg=5e-05 ipp=0.0001 | 455.32 | 648.32 | met on the schematic |
| Peak-to-peak spread of the zero crossings, 20 uA pp on 10 uA | at most 0.1 | 0.01141 | UI | ss_hot iavg=1e-05 ipp=2e-05 | 0.00216 | 0.01141 | met on the schematic |
| Peak-to-peak spread of the zero crossings, 5 uA pp on 2.5 uA | at most 0.1 | 0.01087 | UI | ss_hot iavg=2.5e-06 ipp=5e-06 | 0.00189 | 0.01087 | met on the schematic |
| Peak-to-peak spread of the zero crossings, 100 uA pp on 50 uA | at most 0.1 | 0.01161 | UI | ss_hot iavg=5e-05 ipp=0.0001 | 0.0027 | 0.01161 | met on the schematic |
| Bit errors at the post-amplifier's output, 5 uA pp on 2.5 uA | at most 0 | 0 |  | tt iavg=2.5e-06 ipp=5e-06 | 0 | 0 | met on the schematic |
| Bit errors at the post-amplifier's output, 100 uA pp on 50 uA | at most 0 | 0 |  | tt iavg=5e-05 ipp=0.0001 | 0 | 0 | met on the schematic |
| Post-amplifier's output offset with no light, mean -/+ 3 sigma | at least -20, at most 20 | -12.017 | mV | ss_cold, 3sigma of 30 samples | -12.017 | 9.9122 | met on the schematic |
| Post-amplifier's supply power | at most 10 | 9.5849 | mW | tt | 9.5849 | 9.5849 | met on the schematic |

The planted fault la_dcoc_outputs_swapped wires la_dcoc's outputs to the first stage the wrong
way round, so the loop is positive, and the start-up row catches it (the output never
settles). The receiver's model (`make sensitivity` on commit a944719) needs 4.21 uA to
4.63 uA pp of photocurrent for a bit error ratio of 10^-12 at lop/lon, against 4.23 uA to
4.87 uA pp for the front end alone, because the post-amplifier's own bandwidth cuts the
front end's noise above 1 GHz and its AC coupling removes the front end's offset. The note
Sensitivity estimate in doc/ has the table.

## Pins

| Pin | Direction | Description |
|---|---|---|
| iin | input | photodiode anode, photocurrent flows into the pin |
| outp, outn | output | differential output, outp rises with photocurrent, 150 fF per side |
| ibias | input | 20 uA reference current into the pin |
| inn | input | second TIA input, for the unlit twin element of the photodiode die, within 4 % of the photodiode in capacitance and in shunt resistance |
| pdb | output | photodiode bias, vdd through a 320 Ohm and 1.4 pF low pass on the chip's vss, for the cathodes of the photodiode and its twin |
| re1, re0, ce1, ce0 | input | static trim code for Re and Ce, CMOS levels, held during operation |
| vdd, vss | supply | 1.8 V (1.71 V to 1.89 V), ground |

The trim code is chosen per process and held over supply and temperature. `make trim` runs
the whole chain's `.ac` and `.noise` for each of the 16 codes at each locked corner, on the
project's extraction of the core with wire resistance, and keeps for each process the code
with the least input-referred noise at its worst corner and photocurrent, among those with at
least 1.1 GHz of bandwidth, peaking under 1 dB and at least 62.5 dBOhm at every corner of the
process. A wider bandwidth buys nothing at 1.25 Gb/s and costs noise, because it takes more
equalizer boost. The search writes benches/include/trim.sp, which every bench includes. The
typical code is also the reset value of the trim register. The codes below come from `make
trim` on commit 72f0ae6 (the layout with gate contacts at both finger ends), with a 0.3 pF
photodiode and its twin.

| Process | re1 re0 ce1 ce0 | Re | Ce | Worst noise | Least bandwidth |
|---|---|---|---|---|---|
| slow | 1 1 1 0 | 200 Ohm | 0.75 pF | 255.3 nA (ss_hot) | 1103 MHz |
| typical | 1 1 1 0 | 200 Ohm | 0.75 pF | 232.9 nA | 1140 MHz |
| fast | 1 0 0 1 | 222 Ohm | 0.5 pF | 208.6 nA | 1168 MHz |

Re is 286 Ohm with both Re bits low, and 222 Ohm, 250 Ohm or 200 Ohm with re1, re0 or both
set. Ce is 0.25 pF, plus 0.25 pF for ce0 and 0.5 pF for ce1. `make trim-spread` runs the
same search with the photodiode and its dummy at 0.21 pF and 0.39 pF, and the datasheet gives
its code tables.

## Use

On a fresh machine with the project's tools, two commands do all the set-up:

```
make sim      # draws and extracts coral_core, then the whole chain at tt: ac, noise and eye, with their figures
make check    # signoff run on every configuration in signoff/, then the tests
```

`.ci/run` installs what the project uses, runs `make check` and prints the time of each
configuration and of the whole run. `make extract` writes the core's extraction with wire
resistance that every chain bench simulates. `make gmid` writes the
gm/ID tables that the devices were sized from, and `make blocks` runs each block's own bench
at one corner (`CORNER=ss_hot`). Longer runs stay outside CI. `make crossings` runs `signoff run`
on benches/crossings/crossings.toml, which holds the locked rows and the crossing rows at the
four locked corners and five crossings of process against passives at 1.71 V, with the core
extracted as in the chain's configuration (`CORE=schematic` takes it as schematic). The
core's headroom rows run before it, through `signoff sim` on the schematic core, and the
post-amplifier's block benches after it, through `signoff sim` of benches/crossings/la_blocks.toml. `make
offset-300` holds the offset bench's rows at tt to 300 mismatch samples through `signoff sim`.
Both take `JOBS=N` cores (2 by default),
exit 1 on a missed row or a void figure, write their tables under `build/crossings/`,
and the note Crossing corners in doc/ records the figures.
`make sensitivity` runs the model bench at the four locked corners and the model's
sensitivity estimate, writes `build/sensitivity/table.rst`, then does the same for the
receiver with the post-amplifier into `build/la_sensitivity/table.rst`.
`make plot` redraws doc/coral_core_layout.png from the GDS. `make logic` runs the trim
register's two Icarus testbenches, and `make flow` takes the register through the stock
OpenROAD flow and prints its slack and router violations.
`make trim` runs the trim search at the four locked corners and rewrites the trim codes, and
`make trim-spread` runs it again with the photodiode and its dummy at 0.21 pF and 0.39 pF
without touching the codes. `make transients` runs the start-up bench (also a sign-off
row) and the overload bench of benches/datasheet/ at the same corners and tables their
figures in `build/transients/table.rst`. `make plots` redraws the
datasheet's plots from runs of the ac, noise and eye benches at the four locked corners, of
the receiver's ac and eye benches, and from the runs of `make offset-300`.

## Sign-off

The project needs `signoff`, the sign-off tool of this flow (`signoff help`). It runs the
benches in `benches/` at every locked corner and holds each figure to the locked limits in
`signoff/coral_rx.limits.toml`. Only `SIGNOFF PASS`, its last line, is signed off. While rows
are pending the run ends `SIGNOFF OPEN`.

| Configuration | Core | Rows |
|---|---|---|
| signoff/coral_rx.toml | the project's extraction with wire resistance (`make extract`) | every locked row, the board rejection rows over the photodiode's spread with the twin 4 % off, start-up, and the project's offset, Ce-step and trim rows |
| signoff/coral_core.toml | signoff's own extraction with wire resistance | DRC, LVS and the core's own rows |
| signoff/coral_la.toml | the project's extraction with wire resistance | the receiver's locked rows of signoff/coral_la.limits.toml and the post-amplifier's project rows, on coral_rx followed by coral_la |

`make extract` has Magic write the core's full resistor network and merges nodes that lie
within 0.05 Ohm of each other along a wire, with vss merged whole (`python -m
coralrx.extract`). signoff takes it through the cell's extracted key, checks that it matches
the schematic and holds at least half of Magic's capacitance, and simulates it in every
bench, the eye, model and trim search included. It has about 2,200 resistors where signoff's
own has about 16,000, and the two agree within 0.25 % on bandwidth, transimpedance and
noise at tt and ss_hot (design notes, Extraction with resistance). The vss mesh keeps its
resistance in signoff/coral_core.toml.

## Layout

coral_core (the TIA and the equalizer) is drawn by layout/coral_core.tcl with Magic's device
generators for sky130A and wired by hand. The build writes build/layout/coral_core.gds, which
is never committed. Every bench of signoff/coral_rx.toml simulates the core from the
project's extraction with wire resistance, with the other blocks as schematic. The core's own
configuration uses signoff's extraction with wire resistance.

![coral_core](doc/coral_core_layout.png)

- Both input pairs are split into two unit devices per side, placed ABBA with a dummy at each
  end (tied to vss), inside their own p-tap guard ring.
- Every finger of both input pairs is contacted at both ends, through a poly bar with a licon
  and an mcon on each finger end, because the generator contacts a 5 um finger at one end
  only. The gate poly then carries about 6 % of the chain's output noise power instead of
  about 10 %.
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

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peaking of the TIA's own closed-loop transimpedance, extracted core | at most 1 | 1e-05 | dB | ss_hot iavg=5e-05 | 0 | 1e-05 | met |
| Midband transimpedance at tp and tn, extracted core | at least 62 | 64.071 | dBOhm | ff_cold iavg=5e-05 | 64.071 | 66.58 | met |
| -3 dB bandwidth at the buffer outputs, extracted core without the offset loop | at least 800 | 1112.3 | MHz | ss_hot iavg=0 | 1112.3 | 1179.6 | met |

These figures come from `signoff run signoff/coral_core.toml` in the same CI run of commit
a944719, which ends SIGNOFF PASS. The area is 14419 um2, and the extracted
wiring adds 981 fF over all nets.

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
| Worst setup slack | at least 0 ns | 11.885 ns | slow corner |
| Worst hold slack | at least 0 ns | 0.112 ns | fast corner |
| Router DRC violations | 0 | 0 | routed design |

These figures come from the benches logic and flow in the CI run of commit a944719. The
routed register holds 30 cells (8 flip-flops, 8 multiplexers, 10 buffers from port and hold
repair and 4 clock buffers) on a 60 um by 60 um die, and the flow takes about two minutes.
The detailed router's seed is fixed (OR_SEED = 1). The planted fault ctrl_reset_re0 clears
re0 in the reset code, and the self-checking testbench then reports 72 failures.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top levels in cells/coral_rx.spice and cells/coral_la.spice |
| layout/ | the script that draws coral_core, the Magic script that extracts it with wire resistance, and the plot of its GDS |
| benches/ | the chain benches that sign-off runs, their includes, the receiver's benches in benches/la/, block benches in benches/blocks/, the crossing corners in benches/crossings/, the trim register's testbenches in benches/logic/, and the start-up and overload benches of the datasheet in benches/datasheet/ |
| rtl/ | the trim register |
| flow/ | the trim register's script, settings and constraints for the stock OpenROAD flow |
| coralrx/ | PRBS7 stimulus, eye, loop-gain and noise measurements, the merge of the core's wire resistance, the trim search, the reading of the flow's slack and router violations, and the tables of the longer runs |
| tests/ | tests of the measurements, the model and the operating-point guard; tests/cases/ holds generated inputs, tests/faults/ the planted faults |
| model/ | the Python model of the chain, its fits, its command bench and the sensitivity estimate |
| tools/gmid/ | gm/ID table generator and lookup |
| doc/ | design review, design notes, the record of the crossing corners and the sensitivity estimate |
| signoff/ | sign-off configuration, locked limits and the pending list |
