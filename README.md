# coral-rx

coral-rx is the photodiode receiver front end for one 1.25 Gb/s NRZ lane of a short-reach
optical link on SKY130 (sky130A, 1.8 V devices only). It turns the photodiode current into a
differential voltage for the limiting post-amplifier that follows. The main figure is
sensitivity, so the front end is designed for low input-referred noise first, and the
bandwidth is bought back with an inductor-less equalizer.

```
              +------------------------------ dcoc_sink <---- dcoc_int <----+
              |  sinks on iin and inn           (steering pair)  (Miller)    |
              v                                                              |
 PD --> iin -[ tia ]- tp/tn -[ eq ]- ep/en -[ outbuf ]- outp/outn --> 150 fF -+
        inn -[ dummy 0.3 pF || 2 kOhm ]- dret   re[1:0] ce[1:0]
 ibias --> [ bias ] --> one branch current for every block
```

The TIA is a resistively loaded NMOS pair with a tail source and res_high_po feedback
resistors. Its second input carries a dummy that copies the photodiode model, so both
inputs see the same source impedance. The equalizer is an RC source-degenerated pair whose
zero cancels the TIA input pole, with 2-bit trims of Re and Ce. Source followers drive the
next stage. A gm-C loop senses the outputs, integrates their difference and steers a
60 uA sink pair at the TIA inputs, which removes offset and up to 50 uA of average
photocurrent. Every bias current is mirrored from ibias.

## Results

Figures from `signoff run signoff/coral_rx.toml` on the schematic netlists (every block as
transistors, estimated wire loads on the core's nets), at the locked corners tt, ss_hot,
ff_cold and ss_cold and at 0 and 50 uA of average photocurrent. The offset row uses 30
fixed-seed mismatch samples. No layout is drawn yet, so no figure comes from an extracted
netlist.

RESULTS_TABLE

Rows not met and parts not built are listed in `signoff/pending`, which CI prints.

## Pins

| Pin | Direction | Description |
|---|---|---|
| iin | input | photodiode anode, photocurrent flows into the pin |
| outp, outn | output | differential output, outp rises with photocurrent, 150 fF per side |
| ibias | input | 20 uA reference current into the pin |
| dret | analog | return of the dummy's 2 kOhm, decoupled off chip to vss |
| re1, re0, ce1, ce0 | input | static trim code for Re and Ce, CMOS levels, held during operation |
| vdd, vss | supply | 1.8 V (1.71 V to 1.89 V), ground |

The trim code is chosen per process and held over supply and temperature.

| Process | re1 re0 ce1 ce0 | Re | Ce |
|---|---|---|---|
| slow | 1 0 0 1 | 222 Ohm | 0.5 pF |
| typical | 1 0 1 0 | 222 Ohm | 0.6 pF |
| fast | 1 0 1 1 | 222 Ohm | 0.7 pF |

## Use

On a fresh machine with the project's tools, two commands do all the set-up:

```
make sim      # the whole chain at tt: ac, noise and eye, with their figures
make check    # signoff run on every configuration in signoff/, then the tests
```

`.ci/run` installs what the project uses and runs `make check`. `make gmid` writes the
gm/ID tables that the devices were sized from, and `make blocks` runs each block's own bench
at one corner (`CORNER=ss_hot`).

## Sign-off

The project needs `signoff`, the sign-off tool of this flow (`signoff help`). It runs the
benches in `benches/` at every locked corner and holds each figure to the locked limits in
`signoff/coral_rx.limits.toml`. Only `SIGNOFF PASS`, its last line, is signed off. While rows
are pending the run ends `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top levels in cells/coral_rx.spice |
| benches/ | the chain benches that sign-off runs, their includes, and block benches in benches/blocks/ |
| coralrx/ | PRBS7 stimulus, eye, loop-gain and noise measurements |
| tests/ | tests of the measurements and of the operating-point guard; tests/cases/ holds generated inputs |
| tools/gmid/ | gm/ID table generator and lookup |
| doc/ | design review and design notes |
| signoff/ | sign-off configuration, locked limits and the pending list |
