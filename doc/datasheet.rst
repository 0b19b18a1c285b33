coral-rx datasheet
==================

coral-rx is the photodiode receiver front end for one 1.25 Gb/s NRZ lane of a short-reach
optical link on SKY130 (sky130A, 1.8 V devices only). It turns the photodiode current into a
differential voltage for a limiting post-amplifier. A differential shunt-feedback TIA sets
the noise, an inductor-less RC-degenerated equalizer restores the bandwidth, source
followers drive the next stage, and a gm-C loop removes offset and up to 50 uA of average
photocurrent at the TIA inputs. Every bias current is mirrored from one 20 uA reference.

Block diagram
-------------

::

                 +------------------------------ dcoc_sink <---- dcoc_int <----+
                 |  sink on iin, reserve on inn    (degenerated)    (Miller)    |
                 v                                                              |
    PD --> iin -[ tia ]- tp/tn -[ eq ]- ep/en -[ outbuf ]- outp/outn --> 150 fF -+
    dummy PD --> inn -+                re[1:0] ce[1:0]
    ibias --> [ bias ] --> one branch current for every block

    sclk, rst_n, sdi, load --> [ coral_rx_ctrl ] --> re[1:0], ce[1:0], sdo

The TIA is a resistively loaded NMOS pair with a tail source and 2.8 kOhm res_high_po
feedback resistors. Its second input, pin inn, takes a dummy photodiode on the board, so both
inputs see the same source impedance and return to the board in the same way. The equalizer is
an NMOS pair with a separate tail on each side and Re and Ce between the sources, so that
EQ(s) = GmRL/(1+GmRe/2) x (1+s/wz)/((1+s/wp1)(1+s/wp2)) with wz = 1/(ReCe). Its zero is
trimmed near the TIA's input pole. The offset loop senses the buffer outputs, integrates their
difference on 1.24 pF and drives a degenerated NMOS sink on iin. A fixed reserve of about
8.5 uA on inn lets it cancel a TIA offset of either sign.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - iin
     - input
     - photodiode anode, photocurrent flows into the pin
   * - outp, outn
     - output
     - differential output, outp rises with photocurrent, 150 fF per side
   * - ibias
     - input
     - 20 uA reference current into the pin
   * - inn
     - input
     - second TIA input, for the dummy photodiode on the board
   * - re1, re0, ce1, ce0
     - input
     - static trim code, CMOS levels, driven by coral_rx_ctrl and held during operation
   * - vdd, vss
     - supply
     - 1.8 V, ground

The trim register coral_rx_ctrl (rtl/coral_rx_ctrl.sv) is a separate synthesised block on the
same supply.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - sclk
     - input
     - serial clock, rising edge active, 50 MHz in the flow's constraints
   * - rst_n
     - input
     - asynchronous reset to the typical code, active low, released with sclk stopped or load high
   * - sdi
     - input
     - serial data, re1 first
   * - load
     - input
     - load strobe, sampled on the rising edge of sclk
   * - sdo
     - output
     - last stage of the shift register, for the next register in a chain
   * - re[1:0], ce[1:0]
     - output
     - trim code of Re and Ce

A word is shifted in with load low, one bit on each rising edge, and moved to the outputs by
one rising edge with load high. re and ce never change while a word is shifted.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Value
     - Note
   * - Supply
     - 1.71 V to 1.89 V
     - 1.8 V typical
   * - Temperature
     - -40 C to 85 C
     -
   * - Reference current into ibias
     - 20 uA
     - from a bench source in every run
   * - Photodiode
     - 0.3 pF in parallel with 2 kOhm
     - the benches return the 2 kOhm through 1 uF, which keeps DC out of the model
   * - Dummy photodiode on inn
     - the photodiode's model
     - unlit, of the same type, returned to the same bias, within 3 % of the photodiode in
       capacitance and shunt resistance with package and board path counted
   * - Average photocurrent
     - 0 to 50 uA
     - every small-signal row holds at both ends
   * - Load
     - 150 fF per output
     - the limiting post-amplifier's input
   * - Data
     - 1.25 Gb/s NRZ
     -

Trim codes
----------

The code is chosen per process and held over supply and temperature. The trim search (bench
trim, ``make trim``) runs the whole chain's ``.ac`` and ``.noise`` for each of the 16 codes at
each locked corner and at 0 and 50 uA, with the core from its capacitance-only extraction. For
each process it keeps the code with the least input-referred noise at the process's worst
corner and photocurrent, among the codes whose bandwidth is at least 1.1 GHz, whose peaking
stays under 1 dB and whose transimpedance stays at 62.5 dBOhm or more at every corner of the
process. A wider bandwidth buys nothing at 1.25 Gb/s and costs noise, because it takes more
equalizer boost. The search writes benches/include/trim.sp, which every bench reads, and the
typical code is the trim register's reset value.

Re is 286 Ohm with both Re bits low, and 222 Ohm, 250 Ohm or 200 Ohm with re1, re0 or both
set. Ce is 0.25 pF, plus 0.25 pF for ce0 and 0.5 pF for ce1. The tables below come from
``make trim`` (0.3 pF) and ``make trim-spread`` (0.21 pF and 0.39 pF, the photodiode and its
dummy 30 % either side) on commit d8caae5, on the capacitance-only extraction of the core.
Noise is the worst over the process's corners and both photocurrents, and bandwidth, peaking
and transimpedance are the least or most over the same.

Photodiode and dummy of 0.3 pF, the committed codes:

=======  ===============  ====  ========  =======  ================  ==============  =================  ================
Process  Corners          Code  Re (Ohm)  Ce (pF)  Worst noise (nA)  Least bw (MHz)  Most peaking (dB)  Least Zt (dBOhm)
=======  ===============  ====  ========  =======  ================  ==============  =================  ================
slow     ss_hot, ss_cold  1001  222       0.50     240.5             1116            0.01               71.81
typical  tt               1110  200       0.75     223.6             1181            0.01               70.68
fast     ff_cold          1001  222       0.50     199.4             1168            0.01               69.18
=======  ===============  ====  ========  =======  ================  ==============  =================  ================

Photodiode and dummy of 0.21 pF:

=======  ===============  ====  ========  =======  ================  ==============  =================  ================
Process  Corners          Code  Re (Ohm)  Ce (pF)  Worst noise (nA)  Least bw (MHz)  Most peaking (dB)  Least Zt (dBOhm)
=======  ===============  ====  ========  =======  ================  ==============  =================  ================
slow     ss_hot, ss_cold  0100  250       0.25     232.9             1179            0.01               71.24
typical  tt               1101  200       0.50     215.4             1238            0.01               70.68
fast     ff_cold          1100  200       0.25     192.4             1127            0.01               69.66
=======  ===============  ====  ========  =======  ================  ==============  =================  ================

Photodiode and dummy of 0.39 pF:

=======  ===============  ====  ========  =======  ================  ==============  =================  ================
Process  Corners          Code  Re (Ohm)  Ce (pF)  Worst noise (nA)  Least bw (MHz)  Most peaking (dB)  Least Zt (dBOhm)
=======  ===============  ====  ========  =======  ================  ==============  =================  ================
slow     ss_hot, ss_cold  0001  286       0.50     261.9             1140            0.13               70.58
typical  tt               1111  200       1.00     230.5             1103            0.01               70.70
fast     ff_cold          1111  200       1.00     205.2             1201            0.02               69.70
=======  ===============  ====  ========  =======  ================  ==============  =================  ================

At 0.3 pF every code sits inside the Ce bank with a step to spare on each side, and the
typical code takes the lowest Re. At 0.21 pF the slow and fast codes reach the bottom of the
Ce bank, and at 0.39 pF the typical and fast codes take the top of the Ce bank and the lowest
Re, so a photodiode outside 0.21 pF to 0.39 pF leaves no code in reserve. At each of the
three capacitances the searched codes meet the bandwidth, peaking and transimpedance rows at
every locked corner and both photocurrents, because the search's own bounds are tighter.
The noise target of 250 nA is missed only at 0.39 pF on the slow process (261.9 nA).

Performance
-----------

The figures below come from the CI run of commit @@COMMIT@@ (``bash .ci/run`` on a clean clone,
with an empty HOME). The tables are signoff's own (``build/signoff/NAME/spec/table.md``),
converted by ``python -m coralrx.crossings crossings``, and the per-corner tables come from its
``values.csv`` through ``python -m coralrx.tables``. Every analog bench simulates coral_core from
its extraction and the other four blocks (bias, outbuf, dcoc_int, dcoc_sink) as schematic with
estimated wire loads. The sign-off table marks these rows "on the schematic" because those
four blocks are schematic. The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, passives
high), ff_cold (1.89 V, -40 C, passives low) and ss_cold (1.71 V, -40 C, passives high), each
with its process's trim code, at 0 and 50 uA of average photocurrent.

Every row, on the capacitance-only extraction of the core (signoff/coral_rx.toml, which ends
@@RX_VERDICT@@):

@@RX_RST@@

The small-signal and board rows on the extraction with wire resistance
(signoff/coral_rx_rc.toml, which ends @@RC_VERDICT@@ because its eye, power, model, offset and
logic rows have no bench there and are judged above):

@@RC_RST@@

Board
~~~~~

The board places a dummy photodiode on inn: unlit, of the photodiode's type and returned to
the same bias, within 3 % of the photodiode in capacitance and in shunt resistance, package
and board path counted. The benches ground and supply feed the photodiode model at exactly
0.3 pF and 2 kOhm and the dummy exact, 3 % low or 3 % high in both parts. ground gives the
chip a vss of its own, joined to the board's ground (photodiode, dummy and their returns)
through an AC source, with vdd on the chip's vss. supply puts an AC source on vdd. Each
figure is the output per mV over the transimpedance at the same frequency, the worst from
1 MHz to 1 GHz. 10 mV of bounce then injects at most 0.2 uA, and 10 mV of ripple at most
0.1 uA.

@@BOARD_RST@@

With the dummy exact, the mismatch that is left is the chip's own. A dummy 4 % to 5 % off
misses both limits at some corners (design review, DR25).

Per corner
~~~~~~~~~~

Each cell gives the range over 0 and 50 uA (and, for the board rows, over the dummy's three
cases) at that corner.

@@CORNER_RST@@

Stability
~~~~~~~~~

The TIA is a shunt-feedback amplifier with no point where its loop can be opened without a
probe inside the drawn core. Its stability is read two ways. The chain's ac bench measures the
peaking of the TIA's own closed-loop transimpedance at tp and tn (row tia_peaking, per-corner
table above). The model fits the TIA's closed-loop response with two poles and gives the phase
margin of an equivalent two-pole loop from the fitted Q, PM = acos(sqrt(1+1/(4Q^4)) -
1/(2Q^2)), below from ``make sensitivity`` on commit d8caae5 at 0 uA. The offset loop is
opened by double injection at the sink gates (dcoc_loop bench, row
offset_loop_phase_margin).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - TIA closed-loop Q (model, 0 uA)
     - 0.47
     - 0.50
     - 0.45
     - 0.50
   * - TIA phase margin (model, 0 uA)
     - 77.8 deg
     - 76.3 deg
     - 78.8 deg
     - 76.1 deg

No block has a self-biased start-up state. Every mirror takes its current from ibias, and the
TIA's DC point is set through RF. The start-up row (bench startup, at most 100 us at every
corner) ramps the supply and times the output offset into 8 mV for good. No off-chip
capacitor of the product charges at power-up. The photodiode and its dummy pass no DC
current, so the benches' 1 uF returns, which only keep DC out of the models' 2 kOhm, start at
their operating level, as the bench states.

Model
~~~~~

The Python model (model/coral_rx.py) is the product of the TIA's two poles, the equalizer's
transfer function, the buffer pole and the offset loop's high pass. The model bench fits it at
each corner to its own block simulations on the capacitance-only extraction of the core, and
compares its -3 dB bandwidth with the transistor chain's at 0 uA. The figures come from
``make sensitivity`` on commit d8caae5 (its uncommitted changes were documents only).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - -3 dB bandwidth, model / chain (MHz)
     - 1165.2 / 1180.7
     - 1104.8 / 1115.3
     - 1147.0 / 1167.5
     - 1275.6 / 1278.9
   * - Bandwidth error (row model_bandwidth, at most 10 %)
     - 1.31 %
     - 0.95 %
     - 1.75 %
     - 0.26 %
   * - Midband transimpedance, model / chain (dBOhm)
     - 70.71 / 70.69
     - 71.84 / 71.82
     - 69.19 / 69.19
     - 71.93 / 71.92
   * - TIA poles (MHz), Q, phase margin
     - 933 and 1910, 0.47, 77.8 deg
     - 1141 and 1186, 0.50, 76.3 deg
     - 1026 and 2650, 0.45, 78.8 deg
     - 1272 pair, 0.50, 76.1 deg
   * - Equalizer zero, pole pair (MHz), pole Q, gain
     - 959, 2036, 0.59, 6.66 dB
     - 947, 1876, 0.64, 6.71 dB
     - 1543, 3027, 0.59, 6.11 dB
     - 950, 2076, 0.61, 6.89 dB
   * - Buffer pole (MHz)
     - 8709
     - 6972
     - 11456
     - 8477
   * - High-pass corner (kHz)
     - 70.7
     - 58.5
     - 96.4
     - 86.6
   * - Offset sigma (mV)
     - 1.62
     - 1.55
     - 1.63
     - 1.53
   * - Input noise 1 MHz to 1 GHz, model / chain (nA)
     - 217.6 / 220.9
     - 233.8 / 238.0
     - 196.2 / 196.4
     - 193.9 / 196.4
   * - Smallest Ce step of the zero (row eq_zero_ce_steps, at least 5 %)
     - 20.74 %
     - 19.59 %
     - 19.84 %
     - 19.91 %

The equalizer's two poles come out as a complex pair at every corner, so they are given at
their natural frequency. With the noise-first codes the zero sits close to the TIA's input
pole at tt and on the slow process, and above it on the fast process, where the code takes
less boost.

Sensitivity
~~~~~~~~~~~

The sensitivity is a model figure: a PRBS31 record of 2^20 bits carried through the fitted
model, with Gaussian statistics over its ISI-included levels for a bit error rate of 10^-12.
The note Sensitivity estimate in doc/ gives the method. ``make sensitivity`` on commit
d8caae5 gives, as peak-to-peak photocurrent:

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - OMA at 10^-12
     - 4.78 uA
     - 4.93 uA
     - 4.72 uA
     - 4.24 uA
   * - With the decision threshold 3 sigma off by the offset
     - 7.59 uA
     - 7.26 uA
     - 8.19 uA
     - 6.54 uA

With the widest-bandwidth codes of the earlier design the same estimate gave 4.68 uA to
5.70 uA. The noise-first codes give up bandwidth that 1.25 Gb/s does not need and gain 9 % to
17 % of sensitivity.

Transients
~~~~~~~~~~

Two transients come from ``make transients`` on commit d8caae5, benches startup (also the
sign-off row startup) and overload of benches/datasheet/, with the capacitance-only
extraction of the core and the other blocks as schematic.

- startup: the supply ramps from 0 to its corner value in 10 us through 0.5 Ohm, with ibias
  from its 20 uA source and 10 uA of average photocurrent. The returns of the photodiode and
  of its dummy start at their operating level. The time counts from the supply reaching 90 %.
- overload: 300 uA of average photocurrent for 50 us, well beyond the loop's range, which
  drives vc to the supply, then a step back to 10 uA with a 1 ns edge. The time counts from
  the step.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - Start-up, offset inside 8 mV for good (row startup, at most 100 us)
     - 0.99 us
     - 1.96 us
     - 0.25 us
     - 2.44 us
   * - Start-up, vc within 10 mV of its final value
     - 2.36 us
     - 3.48 us
     - 1.33 us
     - 3.26 us
   * - Start-up, end state less DC operating point (offset, vc)
     - 0.00 mV, 0.17 mV
     - 0.00 mV, 0.18 mV
     - 0.00 mV, 0.14 mV
     - 0.00 mV, 0.20 mV
   * - Overload, output offset at its end
     - 502 mV
     - 637 mV
     - 309 mV
     - 643 mV
   * - Overload, recovery of the offset inside 8 mV
     - 12.5 us
     - 13.9 us
     - 10.6 us
     - 12.3 us

After the overload vc ends 3.2 mV to 9.1 mV from its level before it, because the bench's
1 uF photodiode return took charge through 2 kOhm during the overload and leaks it back with a
2 ms time constant. The output offset stays inside 8 mV meanwhile.

Mismatch and crossings
~~~~~~~~~~~~~~~~~~~~~~

- ``make offset-300`` on commit 5e799e4 runs the offset bench at tt with 300 samples: mean
  +0.02 mV, sigma 1.47 mV, \|mean\|+3 sigma 4.44 mV at both photocurrents. Every printed
  margin stays positive in all 600 runs.
- ``make crossings`` on commit aa92c32 runs the block benches and the chain's ac, dcoc_loop
  and offset benches at five crossings of process against passives at 1.71 V, and at ss_cold.
  All 384 figures are met. The least transimpedance is 66.46 dBOhm and the least bandwidth
  1137 MHz (ff_hot_rclow), and the largest peaking 1.19 dB (ff_cold_rchigh, fast code on high
  capacitors). The note Crossing corners in doc/ has every figure.

Both runs use the circuits and codes of the CI run.

Area and power
~~~~~~~~~~~~~~

- coral_core (TIA and equalizer) is drawn: 12703 um2, with 839 fF of extracted wiring
  (``signoff run signoff/coral_core.toml`` in the same CI run, which ends SIGNOFF PASS with
  DRC, LVS and the planted layout fault caught). The other blocks are not drawn.
- Power is 12.27 mW from 1.8 V at tt and 27 C (power bench, same CI run).
- The routed trim register is 60 um by 60 um with 30 logic cells (flow bench).

Plots
~~~~~

The plots are drawn by ``make plots`` (coralrx/plots.py) from ``signoff sim`` runs of the ac,
noise and eye benches at the four locked corners on commit 5301010, and from the runs of
``make offset-300``. The layout is drawn by ``make plot`` from the built GDS.

.. image:: transimpedance.png

Transimpedance against frequency at every corner, 0 uA, extracted core.

.. image:: noise_density.png

Input-referred noise density at every corner, 0 uA, extracted core.

.. image:: eye_worst.png

Eye at the worst corner of the four (ff_cold), PRBS7 at 1.25 Gb/s, 20 uA pp on 10 uA,
extracted core, last pattern period.

.. image:: offset_histogram.png

Output offset of 300 mismatch samples at tt, both photocurrents.

.. image:: coral_core_layout.png

coral_core as drawn.

Not covered
-----------

- The bias, buffer and offset-loop blocks are not drawn, so their figures are schematic with
  estimated wire loads.
- Noise, eye and power were not run at the crossings, nor the crossings at 1.89 V.
- The extraction overstates Ce by about 5 % (Magic's MIM top-plate capacitance), and every
  row is met with it.
- The trim register has no LVS run, because the stock flow's LVS step fails as installed.
- The sensitivity is a model figure and leaves out the photodiode's shot noise and the
  post-amplifier's bandwidth.
