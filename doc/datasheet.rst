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
    twin PD --> inn -+                 re[1:0] ce[1:0]
    vdd --[ pd_bias ]--> pdb (cathodes of the photodiode and its twin)
    ibias --> [ bias ] --> one branch current for every block

    sclk, rst_n, sdi, load --> [ coral_rx_ctrl ] --> re[1:0], ce[1:0], sdo

The TIA is a resistively loaded NMOS pair with a tail source and 2.8 kOhm res_high_po
feedback resistors. Its second input, pin inn, takes the unlit twin element of the photodiode
die, so both inputs see the same source impedance. Both cathodes return to pin pdb, a low
pass of vdd whose pole sits where the TIA inputs start to fall behind vdd, so supply ripple and
ground bounce leave little voltage across the two photodiodes. The equalizer is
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
     - second TIA input, for the unlit twin element of the photodiode die
   * - pdb
     - output
     - photodiode bias, the cathodes of the photodiode and of its twin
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
   * - Photodiode, iin to pdb
     - 0.3 pF in parallel with 2 kOhm, 0.21 pF to 0.39 pF over the type's spread
     - the benches return the 2 kOhm through 1 uF, which keeps DC out of the model
   * - Twin on inn, inn to pdb
     - the photodiode's own model
     - the unlit twin element of the same die, within 4 % of the photodiode in capacitance and
       in shunt resistance, package and board path counted
   * - Capacitance from pdb to the board's ground
     - 0.5 pF in the benches
     - pad, bond and trace of the cathode net; fit no decoupler there, because with the twin
       4 % off 20 pF fails both board rows
   * - Average photocurrent
     - 0 to 50 uA
     - every small-signal row holds at both ends
   * - Load
     - 150 fF per output
     - the limiting post-amplifier's input
   * - Data
     - 1.25 Gb/s NRZ
     -

Application circuit
-------------------

::

               pdb o----+-------------+
                        |             |
                   PD  _|_ 0.21 to   _|_  twin PD, unlit,
       light -->       /_\ 0.39 pF   /_\  same die, within 4 %
                        |             |
               iin o----+      inn o--+
                        |             |
              20 uA --> ibias       coral_rx: outp, outn --> post-amplifier (150 fF a side)

The photodiode's anode goes to iin and its cathode to pdb. The unlit twin element of the same
die goes from pdb to inn, so that both inputs see the same capacitance and shunt resistance,
package and bond wires included. The board adds no capacitor on pdb. Its pad, bond and trace
must stay small (0.5 pF to the board's ground in the benches). With the twin 4 % off, a
decoupler of 20 pF on pdb fails both board rows. vdd comes from the board's regulator and
ibias from a 20 uA reference current. The trim pins come from coral_rx_ctrl on the same chip.

pd_bias makes pdb from vdd through a res_high_po of about 320 Ohm (270 Ohm at ff_cold to
375 Ohm at ss_hot) and decouples it to the chip's vss with a 1.4 pF MIM. The pole near
350 MHz lets pdb ripple with the TIA inputs, which follow vdd through RL and RF, so little
ripple lies across the photodiodes and the twin's mismatch turns little of it into input
current. The photocurrent flows through the resistor, 16 mV to 19 mV at 50 uA. The reverse
bias across the photodiode (pdb minus iin), from the board bench's operating point in the
CI run of a944719:

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Photocurrent
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - 0 uA
     - 0.560 V
     - 0.628 V
     - 0.483 V
     - 0.573 V
   * - 50 uA
     - 0.544 V
     - 0.609 V
     - 0.470 V
     - 0.555 V

Trim codes
----------

The code is chosen per process and held over supply and temperature. The trim search (bench
trim, ``make trim``) runs the whole chain's ``.ac`` and ``.noise`` for each of the 16 codes at
each locked corner and at 0 and 50 uA, with the core from the project's extraction with wire
resistance. For each process it keeps the code with the least input-referred noise at the
process's worst corner and photocurrent, among the codes whose bandwidth is at least
1.1 GHz, whose peaking stays under 1 dB and whose transimpedance stays at 62.5 dBOhm or more
at every corner of the process. A wider bandwidth buys nothing at 1.25 Gb/s and costs noise,
because it takes more equalizer boost. The search writes benches/include/trim.sp, which every
bench reads, and the typical code is the trim register's reset value.

Re is 286 Ohm with both Re bits low, and 222 Ohm, 250 Ohm or 200 Ohm with re1, re0 or both
set. Ce is 0.25 pF, plus 0.25 pF for ce0 and 0.5 pF for ce1. The tables below come from
``make trim`` on commit 72f0ae6 (0.3 pF) and from the runs of ``make trim-spread`` on commit
3543c72 (0.21 pF and 0.39 pF, the photodiode and its twin 30 % either side), with the same
layout and extraction. Noise is the worst over the process's corners and both photocurrents,
and bandwidth, peaking and transimpedance are the least or most over the same.

Photodiode and twin of 0.3 pF, the committed codes:

=======  ===============  ====  ========  =======  ================  ==============  =================  ================
Process  Corners          Code  Re (Ohm)  Ce (pF)  Worst noise (nA)  Least bw (MHz)  Most peaking (dB)  Least Zt (dBOhm)
=======  ===============  ====  ========  =======  ================  ==============  =================  ================
slow     ss_hot, ss_cold  1110  200       0.75     255.3             1103            0.39               71.95
typical  tt               1110  200       0.75     232.9             1140            0.01               70.26
fast     ff_cold          1001  222       0.50     208.6             1168            0.01               68.69
=======  ===============  ====  ========  =======  ================  ==============  =================  ================

Photodiode and twin of 0.21 pF:

=======  ===============  ====  ========  =======  ================  ==============  =================  ================
Process  Corners          Code  Re (Ohm)  Ce (pF)  Worst noise (nA)  Least bw (MHz)  Most peaking (dB)  Least Zt (dBOhm)
=======  ===============  ====  ========  =======  ================  ==============  =================  ================
slow     ss_hot, ss_cold  0100  250       0.25     241.0             1166            0.01               70.89
typical  tt               1101  200       0.50     223.3             1215            0.01               70.26
fast     ff_cold          1100  200       0.25     199.2             1110            0.01               69.17
=======  ===============  ====  ========  =======  ================  ==============  =================  ================

Photodiode and twin of 0.39 pF:

=======  ===============  ====  ========  =======  ================  ==============  =================  ================
Process  Corners          Code  Re (Ohm)  Ce (pF)  Worst noise (nA)  Least bw (MHz)  Most peaking (dB)  Least Zt (dBOhm)
=======  ===============  ====  ========  =======  ================  ==============  =================  ================
slow     ss_hot, ss_cold  0001  286       0.50     273.7             1103            0.26               70.19
typical  tt               0001  286       0.50     248.1             1104            0.01               68.55
fast     ff_cold          1111  200       1.00     216.0             1169            0.01               69.22
=======  ===============  ====  ========  =======  ================  ==============  =================  ================

At 0.3 pF the slow and typical processes share the lowest Re with a step of Ce to spare on
each side. At 0.21 pF the slow and fast codes reach the bottom of the Ce bank, and at
0.39 pF the fast code takes the top of the Ce bank, so a photodiode outside 0.21 pF to
0.39 pF leaves no code in reserve. At each of the three capacitances the searched codes meet
the bandwidth, peaking and transimpedance rows at every locked corner and both photocurrents,
because the search's own bounds are tighter. The noise target of 250 nA is missed on the
slow process at 0.3 pF (255.3 nA) and at 0.39 pF (273.7 nA).

Performance
-----------

The figures below come from the CI run of commit a944719 (``bash .ci/run`` on a clean clone,
with an empty HOME). The tables are signoff's own (``build/signoff/NAME/spec/table.md``),
converted to RST, and the per-corner tables come from its ``values.csv`` through ``python -m
coralrx.tables``. Every analog bench simulates coral_core from the project's extraction with
wire resistance (``make extract``) and the other five blocks (bias, outbuf, dcoc_int,
dcoc_sink, pd_bias) as schematic with estimated wire loads. The sign-off table marks these
rows "on the schematic" because those five blocks are schematic. The corners are tt (1.8 V,
27 C), ss_hot (1.71 V, 85 C, passives high), ff_cold (1.89 V, -40 C, passives low) and
ss_cold (1.71 V, -40 C, passives high), each with its process's trim code, at 0 and 50 uA of
average photocurrent.

Every row (signoff/coral_rx.toml, which ends SIGNOFF PASS):

====================================================================================================================================================================  ======================  =======  =====  ========================================================  =======  ========  ==============================
Row                                                                                                                                                                   Limit                   Worst    Unit   Where                                                     Least    Greatest  Status
====================================================================================================================================================================  ======================  =======  =====  ========================================================  =======  ========  ==============================
Midband differential transimpedance                                                                                                                                   at least 62             68.687   dBOhm  ff_cold iavg=5e-05                                        68.687   72.042    met on the schematic
-3 dB bandwidth                                                                                                                                                       at least 800            1102.6   MHz    ss_hot iavg=0                                             1102.6   1261      met on the schematic
Peaking of the transimpedance above midband                                                                                                                           at most 2               0.39208  dB     ss_cold iavg=5e-05                                        0.00576  0.39208   met on the schematic
Integrated input-referred noise, 1 MHz to 1 GHz                                                                                                                       at most 400             255.25   nA     ss_hot iavg=5e-05                                         205.78   255.25    met on the schematic
Vertical eye opening, 1.25 Gb/s PRBS7, of the settled amplitude                                                                                                       at least 70             98.718   %      ff_cold iavg=1e-05 ipp=2e-05                              98.718   99.999    met on the schematic
Untrimmed output offset after the offset loop settles, mean -/+ 3 sigma                                                                                               at least -8, at most 8  -6.058   mV     tt iavg=0, 3sigma of 30 samples                           -6.058   4.7885    met on the schematic
Low-frequency cutoff set by the offset loop                                                                                                                           at most 300             127.88   kHz    ff_cold iavg=5e-05                                        54.113   127.88    met on the schematic
Phase margin of the offset loop                                                                                                                                       at least 55             77.389   deg    ss_cold iavg=5e-05                                        77.389   83.996    met on the schematic
Power from the 1.8 V supply                                                                                                                                           at most 15              12.274   mW     tt                                                        12.274   12.274    met on the schematic
Bit errors of the whole chain on PRBS7, typical corner                                                                                                                at most 0               0               tt iavg=1e-05 ipp=2e-05                                   0        0         met on the schematic
Bit errors of the whole chain on PRBS7                                                                                                                                at most 0               0               tt iavg=1e-05 ipp=2e-05                                   0        0         met on the schematic
Peaking of the TIA's own closed-loop transimpedance                                                                                                                   at most 1               0.01253  dB     ff_cold iavg=5e-05                                        0.00256  0.01253   met on the schematic
Model against transistors, -3 dB bandwidth                                                                                                                            at most 10              3.0733   %      ff_cold                                                   0.27358  3.0733    met on the schematic
Self-checking bench of the trim logic against its model                                                                                                               at most 0               0               tt                                                        0        0         met
Outputs unknown after reset in Icarus                                                                                                                                 at most 0               0               tt                                                        0        0         met
Worst setup slack of the routed trim logic, slow and fast corners, 5% derate                                                                                          at least 0              11.885   ns     tt                                                        11.885   11.885    met
Worst hold slack of the routed trim logic, slow and fast corners, 5% derate                                                                                           at least 0              0.112    ns     tt                                                        0.112    0.112     met
Router DRC violations of the routed trim logic                                                                                                                        at most 0               0               tt                                                        0        0         met
Integrated input-referred noise, stretch                                                                                                                              at most 300             255.25   nA     ss_hot iavg=5e-05                                         205.78   255.25    met on the schematic (stretch)
-3 dB bandwidth, stretch                                                                                                                                              at least 1000           1102.6   MHz    ss_hot iavg=0                                             1102.6   1261      met on the schematic (stretch)
Input-referred current per mV of chip ground moving against the board, worst from 100 kHz to 1 GHz, photodiode 0.21 to 0.39 pF, twin dummy 4 % off in C and R         at most 20              6.0651   nA/mV  ff_cold cpd=0.39p dummy_c=-0.04 dummy_r=-0.04 iavg=5e-05  2.2426   6.0651    met on the schematic
Input-referred current per mV of ripple on vdd, worst from 100 kHz to 1 GHz, photodiode 0.21 to 0.39 pF, twin dummy 4 % off in C and R                                at most 10              6.0398   nA/mV  ff_cold cpd=0.39p dummy_c=-0.04 dummy_r=-0.04 iavg=5e-05  3.2764   6.0398    met on the schematic
Untrimmed output offset, mean -/+ 3 sigma, at every locked corner                                                                                                     at least -8, at most 8  -6.0966  mV     ff_cold iavg=0, 3sigma of 30 samples                      -6.0966  4.8022    met on the schematic
Integrator output above the low end of its 0.3 V to 1.4 V range, every mismatch sample                                                                                at least 0.15           0.35123  V      ss_hot iavg=0 sample 12                                   0.35123  0.92238   met on the schematic
Integrator output below the high end of its 0.3 V to 1.4 V range, every mismatch sample                                                                               at least 0.15           0.17762  V      ss_cold iavg=5e-05 sample 9                               0.17762  0.74877   met on the schematic
Each Ce code step lowers the fitted equalizer zero by at least 5 %                                                                                                    at least 5              19.874   %      ff_cold                                                   19.874   21.083    met on the schematic
Committed trim code of the corner's process, at least 1.1 GHz, peaking under 1 dB and transimpedance of 62.5 dBOhm or more at 0 and 50 uA                             at least 1              1               tt                                                        1        1         met on the schematic
Time from vdd at 90 % until iin, inn, the TIA tail and vc stay within 20 mV of their operating points and the output offset within 8 mV, board capacitors discharged  at most 100             2.4268   us     ss_cold                                                   0.85984  2.4268    met on the schematic
====================================================================================================================================================================  ======================  =======  =====  ========================================================  =======  ========  ==============================

Board
~~~~~

The board bench feeds the photodiode model between pdb and iin and the twin between pdb and
inn, with the photocurrent source beside the photodiode. Node 0 is the chip's vss, and the
board's ground joins it through an AC source. The regulator (vdd) and the reference current
sit on the board, and pdb carries 0.5 pF to the board's ground. One AC source ripples vdd,
the other moves the board's ground against the chip's vss, and each figure is the output per
mV over the transimpedance at the same frequency, the worst from 100 kHz to 1 GHz. The
photodiode takes 0.21, 0.30 and 0.39 pF, and the twin lies 4 % off in capacitance and in
resistance, both high, both low and apart in opposite directions. 10 mV of bounce then
injects at most 61 nA, and 10 mV of ripple at most 61 nA.

Photodiode 0.21 pF to 0.39 pF against its twin 4 % off, nA/mV:

================  ==============  ==============  ==============  =============
Row               tt              ss_hot          ff_cold         ss_cold
================  ==============  ==============  ==============  =============
ground_rejection  2.243 to 5.333  2.434 to 5.169  2.482 to 6.065  2.581 to 5.25
supply_rejection  3.848 to 5.317  3.276 to 5.162  4.006 to 6.04   3.51 to 5.237
================  ==============  ==============  ==============  =============

A fixed dummy of 0.30 pF against a 0.39 pF photodiode would give 18 nA/mV to 26 nA/mV of
ripple with a filter like the present one, which is why the board fits the twin (design notes,
Photodiode bias).

Per corner
~~~~~~~~~~

Each cell gives the range over 0 and 50 uA at that corner.

========================  ==================  ==================  ==================  =================
Row                       tt                  ss_hot              ff_cold             ss_cold
========================  ==================  ==================  ==================  =================
transimpedance            70.26 to 70.27      71.95 to 71.96      68.69 to 68.7       72.03 to 72.04
bandwidth                 1140 to 1141        1103 to 1103        1168 to 1170        1260 to 1261
peaking                   0.00576 to 0.01084  0.2455 to 0.2498    0.00607 to 0.01249  0.3871 to 0.3921
noise                     230.4 to 232.9      252.8 to 255.3      205.8 to 208.6      210.6 to 212.7
eye                       99.99               100                 98.72               100
lf_cutoff                 61.79 to 94.7       54.11 to 82.79      83.07 to 127.9      78.02 to 113.6
offset_loop_phase_margin  80.36 to 84         79.74 to 83.61      79.42 to 83.47      77.39 to 81.78
tia_peaking               0.00362 to 0.0075   0.00256 to 0.00553  0.00644 to 0.01253  0.0045 to 0.00831
offset_every_corner       -6.058 to 4.789     -5.819 to 4.638     -6.097 to 4.802     -5.822 to 4.619
startup                   1.334               2.175               0.8598              2.427
========================  ==================  ==================  ==================  =================

Units as in the sign-off tables: dBOhm, MHz, dB, nA, %, kHz, deg, dB, mV and us. The offset is
the mean -/+ 3 sigma pair of 30 samples.

Stability
~~~~~~~~~

The TIA is a shunt-feedback amplifier with no point where its loop can be opened without a
probe inside the drawn core. Its stability is read two ways. The chain's ac bench measures the
peaking of the TIA's own closed-loop transimpedance at tp and tn (row tia_peaking, per-corner
table above). The model fits the TIA's closed-loop response with two poles and gives the phase
margin of an equivalent two-pole loop from the fitted Q, PM = acos(sqrt(1+1/(4Q^4)) -
1/(2Q^2)), below from ``make sensitivity`` on commit 3543c72 at 0 uA. The offset loop is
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
     - 0.46
     - 0.50
   * - TIA phase margin (model, 0 uA)
     - 77.6 deg
     - 76.5 deg
     - 78.3 deg
     - 76.2 deg

No block has a self-biased start-up state. Every mirror takes its current from ibias, and the
TIA's DC point is set through RF. The start-up row (bench startup, at most 100 us at every
corner) ramps the supply from 0 V with every capacitor that the board holds discharged, pdb's
0.5 pF included, and ends when iin, inn, the TIA tail and vc stay within 20 mV of their
operating points and the output offset within 8 mV. A chain that did not come up would stay
outside those bands, although a dead chain is balanced. Only the benches' 1 uF returns of the
photodiode models, which keep DC out of their 2 kOhm and have no part on the board, start with
their operating voltage across them, as the bench states.

Model
~~~~~

The Python model (model/coral_rx.py) is the product of the TIA's two poles, the equalizer's
transfer function, the buffer pole and the offset loop's high pass. The model bench fits it at
each corner to its own block simulations on the project's extraction of the core with wire
resistance, and compares its -3 dB bandwidth with the transistor chain's at 0 uA. The figures
come from ``make sensitivity`` on commit 3543c72 (its uncommitted changes were comments and
documents only).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - -3 dB bandwidth, model / chain (MHz)
     - 1136.7 / 1139.8
     - 1127.2 / 1102.2
     - 1131.4 / 1167.3
     - 1289.8 / 1260.3
   * - Bandwidth error (row model_bandwidth, at most 10 %)
     - 0.27 %
     - 2.27 %
     - 3.07 %
     - 2.34 %
   * - Midband transimpedance, model / chain (dBOhm)
     - 70.34 / 70.27
     - 72.06 / 71.96
     - 68.73 / 68.70
     - 72.13 / 72.04
   * - TIA poles (MHz), Q, phase margin
     - 917 and 1762, 0.47, 77.6 deg
     - 1007 and 1226, 0.50, 76.5 deg
     - 1014 and 2326, 0.46, 78.3 deg
     - 1207 pair, 0.50, 76.2 deg
   * - Equalizer zero, pole pair (MHz), pole Q, gain
     - 938, 1840, 0.63, 6.32 dB
     - 739, 1503, 0.64, 6.95 dB
     - 1536, 2683, 0.65, 5.69 dB
     - 731, 1624, 0.62, 7.11 dB
   * - Buffer pole (MHz)
     - 8692
     - 6933
     - 11445
     - 8437
   * - High-pass corner (kHz)
     - 67.9
     - 59.8
     - 92.0
     - 88.4
   * - Offset sigma (mV)
     - 1.62
     - 1.55
     - 1.63
     - 1.53
   * - Input noise 1 MHz to 1 GHz, model / chain (nA)
     - 225.6 / 230.4
     - 246.0 / 252.8
     - 204.4 / 205.8
     - 205.3 / 210.6
   * - Smallest Ce step of the zero (row eq_zero_ce_steps, at least 5 %)
     - 21.08 %
     - 20.33 %
     - 19.87 %
     - 20.38 %

The equalizer's two poles come out as a complex pair at every corner, so they are given at
their natural frequency. With the noise-first codes the zero sits close to the TIA's input
pole at tt and below it on the slow process, whose code now takes the lowest Re, and above it
on the fast process, where the code takes less boost.

Sensitivity
~~~~~~~~~~~

The sensitivity is a model figure: a PRBS31 record of 2^20 bits carried through the fitted
model, with Gaussian statistics over its ISI-included levels for a bit error rate of 10^-12.
The note Sensitivity estimate in doc/ gives the method. ``make sensitivity`` on commit
3543c72 gives, as peak-to-peak photocurrent:

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - OMA at 10^-12
     - 4.81 uA
     - 4.87 uA
     - 4.86 uA
     - 4.23 uA
   * - With the decision threshold 3 sigma off by the offset
     - 7.74 uA
     - 7.14 uA
     - 8.52 uA
     - 6.49 uA

On the capacitance-only extraction, with the photodiodes returned to ground and the earlier
slow code, the same estimate gave 4.24 uA to 4.93 uA (commit d8caae5).

Transients
~~~~~~~~~~

Two transients come from ``make transients`` on commit 3543c72 (its uncommitted changes were
comments and documents only), benches startup (also the sign-off row startup) and overload of
benches/datasheet/, with the project's extraction of the core with wire resistance and the
other blocks as schematic.

- startup: the supply ramps from 0 to its corner value in 10 us through 0.5 Ohm, with ibias
  from its 20 uA source and 10 uA of average photocurrent. pdb's board capacitance starts at
  0 V, and the 1 uF returns of the photodiode models start with their operating voltage
  across them. The time counts from the supply reaching 90 %, and each band is held around
  the node's DC operating point.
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
   * - Start-up, every node inside its band for good (row startup, at most 100 us)
     - 1.33 us
     - 2.18 us
     - 0.86 us
     - 2.43 us
   * - Start-up, iin and inn within 20 mV
     - 0.83 us, 0.84 us
     - 0.80 us, 0.81 us
     - 0.86 us, 0.86 us
     - 0.74 us, 0.76 us
   * - Start-up, TIA tail within 20 mV
     - 0.82 us
     - 0.77 us
     - 0.85 us
     - 0.69 us
   * - Start-up, vc within 20 mV
     - 1.33 us
     - 2.18 us
     - 0.56 us
     - 2.36 us
   * - Start-up, output offset within 8 mV
     - 0.97 us
     - 2.00 us
     - 0.25 us
     - 2.43 us
   * - Overload, output offset at its end
     - 483 mV
     - 643 mV
     - 295 mV
     - 648 mV
   * - Overload, recovery of the offset inside 8 mV
     - 12.6 us
     - 13.9 us
     - 10.7 us
     - 12.3 us

After the overload vc ends 3.3 mV to 9.3 mV from its level before it, because the bench's
1 uF photodiode return took charge through 2 kOhm during the overload and leaks it back with a
2 ms time constant. The output offset stays inside 8 mV meanwhile.

Mismatch and crossings
~~~~~~~~~~~~~~~~~~~~~~

- ``make offset-300 JOBS=6`` on commit 26a6532 runs the offset bench at tt with 300 samples:
  mean +0.04 mV, sigma 1.60 mV, \|mean\|+3 sigma 4.85 mV at both photocurrents. Every printed
  margin stays positive in all 600 runs.
- ``make crossings JOBS=4`` on the same commit runs ``signoff run`` on the crossing
  configuration: the locked rows, the board rows and the blocks' own rows at the four locked
  corners and at five crossings of process against passives at 1.71 V. Every row that has a
  bench there is met. The least transimpedance is 66.96 dBOhm and the least bandwidth 890 MHz
  (ff_hot_rclow), which misses the 1 GHz stretch row there. The note Crossing corners in doc/
  has every figure.

Area and power
~~~~~~~~~~~~~~

- coral_core (TIA and equalizer) is drawn: 14419 um2, with 981 fF of extracted wiring
  (``signoff run signoff/coral_core.toml`` in the CI run of a944719, which ends SIGNOFF PASS
  with DRC, LVS and the planted layout fault caught). The other blocks, pd_bias among them,
  are not drawn. pd_bias's 1.4 pF MIM takes about 680 um2.
- Power is 12.27 mW from 1.8 V at tt and 27 C (power bench, same CI run). pd_bias carries only
  the photocurrent.
- The routed trim register is 60 um by 60 um (flow bench).

Plots
~~~~~

The plots are drawn by ``make plots`` (coralrx/plots.py) from ``signoff sim`` runs of the ac,
noise and eye benches at the four locked corners on commit 26a6532 (its uncommitted changes
were documents only), with the core from the project's extraction with wire resistance, and
from the runs of ``make offset-300`` on the same commit. The layout is drawn by ``make plot``
from the built GDS.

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

Post-amplifier
--------------

coral_la follows coral_rx on the same supply. It is AC coupled to the front end's outputs
(2 pF MIM and 1 MOhm res_high_po a side to a replica of the stages' input common mode), has
four NMOS gain stages of about 10.5 dB, each over-neutralized by cross-coupled MIMs of
22.4 fF, and an output stage that limits the swing to about 550 mV peak to peak at 100 fF a
side. Its offset loop la_dcoc senses lop and lon through 100 kOhm and 1 pF, integrates their
difference on 10 pF after NMOS level-shifting followers, and steers 100 uA +- 80 uA from each
of the first stage's outputs. A power-on RC of 10 us holds the integrator at mid-range through
transmission gates until the supply has settled. Every block takes a 20 uA branch mirrored
from ibias_la. The PAM-4 mode (pin lin) is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - from coral_rx outp and outn
   * - lop, lon
     - output
     - limited output, lop rises with photocurrent, 100 fF per side
   * - ibias_la
     - input
     - 20 uA reference current into the pin
   * - vdd, vss
     - supply
     - shared with coral_rx

The figures below come from the CI run of commit a944719, signoff/coral_la.toml, on coral_rx
(core from the project's extraction with wire resistance) followed by coral_la, every block
of coral_la as schematic with estimated wire loads. Each cell gives the range over 0 and
50 uA where the row runs at both. Swing and jitter are the 20 uA pp on 10 uA eye, and the
5 uA pp and 100 uA pp eyes at tt, ss_hot and ff_cold give the same swing within 0.2 mV, at
most 0.0116 UI of jitter and no bit error. The swing, jitter and bit errors come from the
noise-free transient, and the noise from ``.noise``.

====================  ================  ================  ================  ================
Row                   tt                ss_hot            ff_cold           ss_cold
====================  ================  ================  ================  ================
gain                  45.11             45.76             44.9              51.53
la_bandwidth          1973              2027              2012              2464
rx_bandwidth          1044 to 1045      1076 to 1076      1009 to 1011      1305 to 1306
rx_peaking            0.0283 to 0.0335  0.2354 to 0.2397  0.0383 to 0.0454  0.4806 to 0.4856
input_cap             80.29             73.54             85.95             65.67
rx_lf_cutoff          101.2 to 115.4    81.91 to 94.66    136.6 to 155.9    132.9 to 148.5
rx_noise              230.3 to 232.8    254.5 to 257      206.7 to 209.4    215.6 to 217.8
swing                 552.5             648.3             455.4             600
jitter                0.00383           0.01141           0.00216           0.00758
la_offset             -10.09 to 8.163   -9.575 to 7.701   -10.97 to 8.984   -12.02 to 9.912
la_loop_phase_margin  72.78             72.6              72.77             72.67
rx_startup            11.57             13.3              12.33             25.6
rx_model_bandwidth    0.807             4.954             3.54              6.536
====================  ================  ================  ================  ================

Units: dB, MHz, MHz, dB, fF, kHz, nA, mV, UI, mV (mean -/+ 3 sigma of 30 samples), deg, us and
%. The post-amplifier draws 9.58 mW at tt (row la_power, at most 10 mW): about 0.96 mA a gain
stage, 0.97 mA in the output stage, 0.25 mA in la_dcoc with its steering pair and 0.16 mA in
the bias block. Its common modes at tt are 1.52 V at the stages' inputs, 1.54 V at their
outputs (1.48 V at the first stage, whose loads also carry la_dcoc's 100 uA) and 1.67 V at
lop and lon (la_fwd block bench, schematic).

.. image:: rx_transimpedance.png

Transimpedance from iin to lop/lon at every corner, 0 uA, core from the extraction with wire
resistance (the receiver's ac and eye runs of ``make plots``, made on the tree of commit
a944719).

.. image:: rx_eye_worst.png

Eye at lop/lon at the corner with the most jitter (ss_hot), PRBS7 at 1.25 Gb/s, 20 uA pp on
10 uA, second pattern period.

The receiver's low-frequency response rises 2.2 dB to 3.4 dB above its 10 MHz value between
240 kHz and 450 kHz (same runs), where the front end's loop, the coupling and la_dcoc's loop
overlap. The peaking row is read from 10 MHz up and does not cover it. The sensitivity of the
receiver at lop/lon is 4.21 uA to 4.63 uA pp for a bit error ratio of 10^-12 (model, note
Sensitivity estimate).

Not covered
-----------

- The bias, buffer, offset-loop and photodiode-bias blocks are not drawn, so their figures are
  schematic with estimated wire loads.
- Noise, eye and power were not run at the crossings, nor the crossings at 1.89 V.
- The project's extraction merges the core's vss whole, so the chain's benches do not see the
  vss bars' 2 Ohm. signoff/coral_core.toml judges the core's own rows with them.
- The board rows assume the twin within 4 % of the photodiode. A plain capacitor and resistor
  on inn would not follow the photodiode's own spread, and a fixed dummy misses the supply
  row (design notes, Photodiode bias).
- Pad and ESD capacitance on iin, inn and pdb are not modelled beyond the 0.5 pF of the
  cathode net.
- The extraction overstates Ce by about 5 % (Magic's MIM top-plate capacitance), and every
  row is met with it.
- The trim register has no LVS run, because the stock flow's LVS step fails as installed.
- The sensitivity is a model figure and leaves out the photodiode's shot noise.
- coral_la is not drawn, its PAM-4 mode is not built, and the receiver's low-frequency bump
  near 300 kHz is not a row.
