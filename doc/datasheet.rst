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

The figures below come from the CI run of commit b396c53 (``bash .ci/run`` on a clean clone,
with an empty HOME). The tables are signoff's own (``build/signoff/NAME/spec/table.md``),
converted by ``python -m coralrx.crossings crossings``, and the per-corner tables come from its
``values.csv`` through ``python -m coralrx.tables``. Every analog bench simulates coral_core from
its extraction and the other four blocks (bias, outbuf, dcoc_int, dcoc_sink) as schematic with
estimated wire loads. The sign-off table marks these rows "on the schematic" because those
four blocks are schematic. The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C, passives
high), ff_cold (1.89 V, -40 C, passives low) and ss_cold (1.71 V, -40 C, passives high), each
with its process's trim code, at 0 and 50 uA of average photocurrent.

Every row, on the capacitance-only extraction of the core (signoff/coral_rx.toml, which ends
SIGNOFF PASS):

=========================================================================================================================================  ======================  =======  =====  ====================================  =======  ========  ==============================
Row                                                                                                                                        Limit                   Worst    Unit   Where                                 Least    Greatest  Status
=========================================================================================================================================  ======================  =======  =====  ====================================  =======  ========  ==============================
Midband differential transimpedance                                                                                                        at least 62             69.176   dBOhm  ff_cold iavg=5e-05                    69.176   71.919    met on the schematic
-3 dB bandwidth                                                                                                                            at least 800            1115.5   MHz    ss_hot iavg=0                         1115.5   1280.2    met on the schematic
Peaking of the transimpedance above midband                                                                                                at most 2               0.01329  dB     ff_cold iavg=5e-05                    0.00363  0.01329   met on the schematic
Integrated input-referred noise, 1 MHz to 1 GHz                                                                                            at most 400             240.47   nA     ss_hot iavg=5e-05                     196.36   240.47    met on the schematic
Vertical eye opening, 1.25 Gb/s PRBS7, of the settled amplitude                                                                            at least 70             98.365   %      ff_cold iavg=1e-05 ipp=2e-05          98.365   99.996    met on the schematic
Untrimmed output offset after the offset loop settles, mean -/+ 3 sigma                                                                    at least -8, at most 8  -6.0582  mV     tt iavg=0, 3sigma of 30 samples       -6.0582  4.7886    met on the schematic
Low-frequency cutoff set by the offset loop                                                                                                at most 300             134.06   kHz    ff_cold iavg=5e-05                    53.024   134.06    met on the schematic
Phase margin of the offset loop                                                                                                            at least 55             77.568   deg    ss_cold iavg=5e-05                    77.568   83.752    met on the schematic
Power from the 1.8 V supply                                                                                                                at most 15              12.273   mW     tt                                    12.273   12.273    met on the schematic
Bit errors of the whole chain on PRBS7, typical corner                                                                                     at most 0               0               tt iavg=1e-05 ipp=2e-05               0        0         met on the schematic
Bit errors of the whole chain on PRBS7                                                                                                     at most 0               0               tt iavg=1e-05 ipp=2e-05               0        0         met on the schematic
Peaking of the TIA's own closed-loop transimpedance                                                                                        at most 1               0.01352  dB     ff_cold iavg=5e-05                    0.00249  0.01352   met on the schematic
Model against transistors, -3 dB bandwidth                                                                                                 at most 10              1.755    %      ff_cold                               0.25937  1.755     met on the schematic
Self-checking bench of the trim logic against its model                                                                                    at most 0               0               tt                                    0        0         met
Outputs unknown after reset in Icarus                                                                                                      at most 0               0               tt                                    0        0         met
Worst setup slack of the routed trim logic, slow and fast corners, 5% derate                                                               at least 0              11.885   ns     tt                                    11.885   11.885    met
Worst hold slack of the routed trim logic, slow and fast corners, 5% derate                                                                at least 0              0.112    ns     tt                                    0.112    0.112     met
Router DRC violations of the routed trim logic                                                                                             at most 0               0               tt                                    0        0         met
Integrated input-referred noise, stretch                                                                                                   at most 300             240.47   nA     ss_hot iavg=5e-05                     196.36   240.47    met on the schematic (stretch)
-3 dB bandwidth, stretch                                                                                                                   at least 1000           1115.5   MHz    ss_hot iavg=0                         1115.5   1280.2    met on the schematic (stretch)
Input-referred current per mV of chip ground moving against the board, worst from 1 MHz to 1 GHz, board dummy exact and 3 % off            at most 20              17.757   nA/mV  ff_cold dummy_error=-0.03 iavg=0      0.59555  17.757    met on the schematic
Input-referred current per mV of ripple on vdd, worst from 1 MHz to 1 GHz, board dummy exact and 3 % off                                   at most 10              7.8551   nA/mV  ff_cold dummy_error=0.03 iavg=0       0.65206  7.8551    met on the schematic
Untrimmed output offset, mean -/+ 3 sigma, at every locked corner                                                                          at least -8, at most 8  -6.0975  mV     ff_cold iavg=0, 3sigma of 30 samples  -6.0975  4.8028    met on the schematic
Integrator output above the low end of its 0.3 V to 1.4 V range, every mismatch sample                                                     at least 0.15           0.34947  V      ss_hot iavg=0 sample 12               0.34947  0.9218    met on the schematic
Integrator output below the high end of its 0.3 V to 1.4 V range, every mismatch sample                                                    at least 0.15           0.17821  V      ss_cold iavg=5e-05 sample 9           0.17821  0.75053   met on the schematic
Each Ce code step lowers the fitted equalizer zero by at least 5 %                                                                         at least 5              19.587   %      ss_hot                                19.587   20.739    met on the schematic
Committed trim code of the corner's process, at least 1.1 GHz, peaking under 1 dB and transimpedance of 62.5 dBOhm or more at 0 and 50 uA  at least 1              1               tt                                    1        1         met on the schematic
Time from vdd at 90 % until the output offset stays within 8 mV, every board part in place                                                 at most 100             2.4367   us     ss_cold                               0.25202  2.4367    met on the schematic
=========================================================================================================================================  ======================  =======  =====  ====================================  =======  ========  ==============================

The small-signal and board rows on the extraction with wire resistance
(signoff/coral_rx_rc.toml, which ends SIGNOFF OPEN because its eye, power, model, offset and
logic rows have no bench there and are judged above):

===================================================================================================================  ======================  =======  =====  ==================  =======  ========  ==============================
Row                                                                                                                  Limit                   Worst    Unit   Where               Least    Greatest  Status
===================================================================================================================  ======================  =======  =====  ==================  =======  ========  ==============================
Midband differential transimpedance                                                                                  at least 62             68.668   dBOhm  ff_cold iavg=5e-05  68.668   71.482    met on the schematic
-3 dB bandwidth                                                                                                      at least 800            1087.3   MHz    ss_hot iavg=0       1087.3   1239.3    met on the schematic
Peaking of the transimpedance above midband                                                                          at most 2               0.04957  dB     ss_cold iavg=5e-05  0.00613  0.04957   met on the schematic
Integrated input-referred noise, 1 MHz to 1 GHz                                                                      at most 400             255.4    nA     ss_hot iavg=5e-05   210.3    255.4     met on the schematic
Vertical eye opening, 1.25 Gb/s PRBS7, of the settled amplitude                                                      at least 70                      %                                             not measured
Untrimmed output offset after the offset loop settles, mean -/+ 3 sigma                                              at least -8, at most 8           mV                                            not measured
Low-frequency cutoff set by the offset loop                                                                          at most 300             127.64   kHz    ff_cold iavg=5e-05  51.362   127.64    met on the schematic
Phase margin of the offset loop                                                                                      at least 55             78.159   deg    ss_cold iavg=5e-05  78.159   84.004    met on the schematic
Power from the 1.8 V supply                                                                                          at most 15                       mW                                            not measured
Bit errors of the whole chain on PRBS7, typical corner                                                               at most 0                                                                      not measured
Bit errors of the whole chain on PRBS7                                                                               at most 0                                                                      not measured
Peaking of the TIA's own closed-loop transimpedance                                                                  at most 1               0.01261  dB     ff_cold iavg=5e-05  0.0023   0.01261   met on the schematic
Model against transistors, -3 dB bandwidth                                                                           at most 10                       %                                             not measured
Self-checking bench of the trim logic against its model                                                              at most 0                                                                      not measured
Outputs unknown after reset in Icarus                                                                                at most 0                                                                      not measured
Worst setup slack of the routed trim logic, slow and fast corners, 5% derate                                         at least 0                       ns                                            not measured
Worst hold slack of the routed trim logic, slow and fast corners, 5% derate                                          at least 0                       ns                                            not measured
Router DRC violations of the routed trim logic                                                                       at most 0                                                                      not measured
Integrated input-referred noise, stretch                                                                             at most 300             255.4    nA     ss_hot iavg=5e-05   210.3    255.4     met on the schematic (stretch)
-3 dB bandwidth, stretch                                                                                             at least 1000           1087.3   MHz    ss_hot iavg=0       1087.3   1239.3    met on the schematic (stretch)
Input-referred current per mV of chip ground moving against the board, worst from 1 MHz to 1 GHz, board dummy exact  at most 20              0.84281  nA/mV  ff_cold iavg=5e-05  0.30243  0.84281   met on the schematic
Input-referred current per mV of ripple on vdd, worst from 1 MHz to 1 GHz, board dummy exact                         at most 10              2.0002   nA/mV  ff_cold iavg=5e-05  0.43462  2.0002    met on the schematic
===================================================================================================================  ======================  =======  =====  ==================  =======  ========  ==============================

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

Capacitance-only extraction (signoff/coral_rx.toml), board dummy exact and 3 % off, nA/mV:

================  ===============  ===============  ===============  ===============
Row               tt               ss_hot           ff_cold          ss_cold
================  ===============  ===============  ===============  ===============
ground_rejection  0.7653 to 17.3   0.6751 to 17.41  0.6403 to 17.76  0.5955 to 17.48
supply_rejection  0.8494 to 6.942  0.6521 to 5.936  1.081 to 7.855   0.8243 to 6.258
================  ===============  ===============  ===============  ===============

Extraction with wire resistance (signoff/coral_rx_rc.toml), board dummy exact, nA/mV:

================  ================  ================  ================  ================
Row               tt                ss_hot            ff_cold           ss_cold
================  ================  ================  ================  ================
ground_rejection  0.5342 to 0.6904  0.3024 to 0.8219  0.5196 to 0.8428  0.3101 to 0.7092
supply_rejection  0.8225 to 1.559   0.4346 to 1.068   1.128 to 2        0.7659 to 1.44
================  ================  ================  ================  ================

With the dummy exact, the mismatch that is left is the chip's own. A dummy 4 % to 5 % off
misses both limits at some corners (design review, DR25).

Per corner
~~~~~~~~~~

Each cell gives the range over 0 and 50 uA (and, for the board rows, over the dummy's three
cases) at that corner.

Capacitance-only extraction (signoff/coral_rx.toml):

========================  ==================  ==================  ==================  ==================
Row                       tt                  ss_hot              ff_cold             ss_cold
========================  ==================  ==================  ==================  ==================
transimpedance            70.68 to 70.69      71.81 to 71.82      69.18 to 69.19      71.91 to 71.92
bandwidth                 1181 to 1182        1116 to 1116        1168 to 1170        1279 to 1280
peaking                   0.0051 to 0.01014   0.00363 to 0.00743  0.00643 to 0.01329  0.00652 to 0.01128
noise                     220.9 to 223.6      238 to 240.5        196.4 to 199.4      196.4 to 198.4
eye                       99.99               100                 98.36               100
lf_cutoff                 64.1 to 98.75       53.02 to 81.68      86.65 to 134.1      76.64 to 112.2
offset_loop_phase_margin  79.89 to 83.75      79.91 to 83.75      78.82 to 83.16      77.57 to 81.94
tia_peaking               0.00391 to 0.00807  0.00249 to 0.00542  0.00693 to 0.01352  0.00439 to 0.00817
offset_every_corner       -6.058 to 4.789     -5.82 to 4.637      -6.098 to 4.803     -5.822 to 4.619
startup                   0.9922              1.955               0.252               2.437
========================  ==================  ==================  ==================  ==================

Extraction with wire resistance (signoff/coral_rx_rc.toml):

========================  ==================  =================  ==================  ==================
Row                       tt                  ss_hot             ff_cold             ss_cold
========================  ==================  =================  ==================  ==================
transimpedance            70.24 to 70.25      71.44 to 71.45     68.67 to 68.68      71.47 to 71.48
bandwidth                 1140 to 1141        1087 to 1088       1176 to 1178        1239 to 1239
peaking                   0.00613 to 0.01132  0.00731 to 0.0114  0.00613 to 0.01256  0.04476 to 0.04957
noise                     235.8 to 238.3      253.1 to 255.4     210.5 to 213.3      210.3 to 212.3
lf_cutoff                 61.72 to 94.52      51.36 to 78.7      83.01 to 127.6      73.76 to 107.6
offset_loop_phase_margin  80.38 to 84         80.32 to 83.97     79.44 to 83.47      78.16 to 82.28
tia_peaking               0.00367 to 0.00753  0.0023 to 0.00504  0.00653 to 0.01261  0.00412 to 0.00765
========================  ==================  =================  ==================  ==================

Units as in the sign-off tables: dBOhm, MHz, dB, nA, %, kHz, deg, dB, mV and us. The offset is the mean -/+ 3 sigma pair of 30 samples.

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

- ``make offset-300`` on commit d8caae5 runs the offset bench at tt with 300 samples: mean
  +0.04 mV, sigma 1.60 mV, \|mean\|+3 sigma 4.85 mV at both photocurrents. Every printed
  margin stays positive in all 600 runs.
- ``make crossings`` on commit d8caae5 runs ``signoff run`` on the crossing configuration:
  the locked rows, the board rows and the blocks' own rows at the four locked corners and at
  five crossings of process against passives at 1.71 V. Every row that has a bench there is
  met. The least transimpedance is 67.37 dBOhm and the least bandwidth 888 MHz
  (ff_hot_rclow), which misses the 1 GHz stretch row there. The note Crossing corners in doc/
  has every figure and says why that run ended SIGNOFF FAIL (two stale pending rows, since
  removed).

Area and power
~~~~~~~~~~~~~~

- coral_core (TIA and equalizer) is drawn: 14419 um2, with 974 fF of extracted wiring
  (``signoff run signoff/coral_core.toml`` in the same CI run, which ends SIGNOFF PASS with
  DRC, LVS and the planted layout fault caught). The other blocks are not drawn.
- Power is 12.27 mW from 1.8 V at tt and 27 C (power bench, same CI run).
- The routed trim register is 60 um by 60 um (flow bench).

Plots
~~~~~

The plots are drawn by ``make plots`` (coralrx/plots.py) from ``signoff sim`` runs of the ac,
noise and eye benches at the four locked corners on commit cf6de6a (its uncommitted changes
were documents only), with the core from its capacitance-only extraction, and from the runs of
``make offset-300`` on commit d8caae5. The layout is drawn by ``make plot`` from the built GDS.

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
- The eye, bit-error, power, model and trim benches run on the capacitance-only extraction of
  the core. signoff's extraction with wire resistance gives the core 17,371 resistors, and
  the eye transient on it did not finish in 20 minutes, so only the small-signal and board
  rows are judged with resistance. With resistance the bandwidth falls by up to 3.5 % and the
  noise rises by up to 7 % (255.4 nA at ss_hot, over the 250 nA target).
- The board rows assume a dummy photodiode within 3 % of the photodiode. A plain capacitor
  and resistor on inn would not follow the photodiode's own spread.
- The trim search runs on the capacitance-only extraction, and its 1.1 GHz bound is not held
  with resistance.
- The extraction overstates Ce by about 5 % (Magic's MIM top-plate capacitance), and every
  row is met with it.
- The trim register has no LVS run, because the stock flow's LVS step fails as installed.
- The sensitivity is a model figure and leaves out the photodiode's shot noise and the
  post-amplifier's bandwidth.
