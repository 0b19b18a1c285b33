Crossing corners
================

The locked corners pair slow transistors with high resistors and capacitors, and fast
transistors with low ones. Every headroom stack in coral-rx hangs from vdd through a
res_high_po drop (RL in the TIA and the equalizer, xrref in the offset sink's reference), so a
corner that sets the transistors against the passives moves the stacks in ways the locked
corners do not. We ran each block's bench and the chain's short benches once at those
crossings, outside CI, on the schematic netlists (every block as transistors, estimated wire
loads on the core's nets). No figure here comes from an extracted netlist. Each corner uses
the trim code of its process, read by the benches from process_skew.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 8 10 8 40

   * - Corner
     - Process
     - Supply
     - Temp
     - res, cap
     - Trim
     - Case
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
     - 1001
     - slow and cold, the locked corner, here for the block benches
   * - ff_hot_rclow
     - ff
     - 1.71 V
     - 85 C
     - low
     - 1011
     - fast and hot at the low supply, the harder passives for transimpedance and bandwidth
   * - ff_hot_rchigh
     - ff
     - 1.71 V
     - 85 C
     - high
     - 1011
     - fast and hot at the low supply, and fast transistors against high passives, hot
   * - ss_hot_rclow
     - ss
     - 1.71 V
     - 85 C
     - low
     - 1001
     - slow transistors against low passives, the transimpedance case of Design review, DR4
   * - ss_cold_rclow
     - ss
     - 1.71 V
     - -40 C
     - low
     - 1001
     - slow transistors against low passives, cold
   * - ff_cold_rchigh
     - ff
     - 1.71 V
     - -40 C
     - high
     - 1011
     - fast transistors against high passives, cold

The trim codes are re1 re0 ce1 ce0. All crossings sit at 1.71 V. The low supply is the harder
end for every stack, because the drops across the loads do not shrink with vdd. Two hand runs
of the ac bench at 1.89 V (``--at vdd=1.89``) agree. At ss_cold_rclow the integrator tail
margin rises from 0.025 V to 0.057 V, and at ss_hot_rclow the offset sink tail margin moves
from -7.6 mV to -5.2 mV.

Both temperatures are run for each passive crossing because no single one is the hardest. Hot
is the harder case for transimpedance, bandwidth and the TIA, equalizer and offset sink tails.
Cold is the harder case for the integrator tail and the offset loop's phase margin. Fast and
hot at 1.71 V is run with both passive settings for the same reason. Low resistors give the
least transimpedance and bandwidth (67.38 dBOhm and 943 MHz against 70.28 dBOhm and 1197 MHz)
and the least sink tail margin. High resistors give the least TIA and equalizer tail margins
(0.096 V and 0.108 V in the worst mismatch sample, against 0.240 V and 0.232 V).

Runs
----

The corners and the rows that judge the block benches are in
``benches/crossings/crossings.toml``. It includes the locked limits and points to the same
decks as the sign-off configuration, so every chain figure is held to its locked row. The
added rows hold the block benches to the same limits, and every printed headroom margin (VDS
less VDSAT) to zero. The vc margins are held to 0.15 V.

``make crossings`` runs the following command for every corner and bench.

``signoff sim benches/crossings/crossings.toml BENCH --corner NAME -j 2 --out build/crossings/NAME_BENCH``

The benches are core_ac, tia_dummy, dcoc_int_dc, dcoc_int_loop and dcoc_sink_dc on the blocks,
and ac, dcoc_loop and offset (30 mismatch samples) on the whole chain. Rows with an iavg list
run at 0 and 50 uA. ``python -m coralrx.crossings`` reads each run's ``spec/values.csv``,
keeps the worst value of each row at each corner and photocurrent, and writes
``build/crossings/table.csv`` (every figure, its limit, margin and worst sample) and
``build/crossings/table.rst``, from which the tables below are pasted. The command
``python -m coralrx.crossings crossings --from-runs`` rebuilds both from the runs in build/.
The target exits 1 when a figure is missed or void. Stretch rows are printed and gate
nothing.

The figures below come from commit e68c3ca. The whole run takes about 6 minutes on two
cores.

Results
-------

Of 414 judged figures, 408 are met. No binding row is missed at any crossing. The
transimpedance is least at ff_hot_rclow with 67.38 dBOhm, 5.4 dB of margin (Design review,
DR4, estimated about 61.5 dBOhm for low resistors at 85 C). The bandwidth is least there
too, 943 MHz at 50 uA, which misses only the 1 GHz stretch row. Peaking is at most 0.35 dB
(ff_cold_rchigh, where the fast code's largest Ce meets high capacitors), and the offset loop
keeps at least 69.2 degrees. The offset stays within -6.32 mV to 5.51 mV.

Six headroom figures are missed, at two places:

- The offset sink tail is out of saturation at zero light with low resistors and hot. The
  worst is ss_hot_rclow, -7.6 mV nominal and -14.1 mV in the worst of 30 samples, with
  -6.7 mV from the sink's own bench. At ff_hot_rclow it keeps 1.2 mV nominal and loses
  6.2 mV in the worst sample.
- The integrator tail is out of saturation in the worst mismatch sample at ss_cold_rclow,
  by 2.3 mV at zero light and 2.2 mV at 50 uA. Its nominal margin there is 25 mV.

Neither block stops working. The rows that the two tails serve (offset, vc margins,
low-frequency cutoff and phase margin) are all met at both crossings.

Offset sink tail
----------------

The steering pair's common source sits a VGS below the reference gate, and the reference
gate sits above the tail diode by the bias current in xrref (12.5 kOhm). That step shrinks
with the resistors, while the tail's VDSAT does not. At zero light vc sits near the
reference, so the common source is at its lowest. The tail margin at iavg 0 falls by 50 mV
from ss_cold to ss_cold_rclow, and by 35 mV more from -40 C to 85 C.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 22 20

   * - Corner
     - Sink bench
     - Chain, iavg 0
     - Chain, worst of 30, iavg 0
     - Chain, iavg 50 uA
   * - ss_cold
     - 0.086 V
     - 0.078 V
     - 0.062 V
     - 0.157 V
   * - ff_hot_rclow
     - 0.003 V
     - 0.001 V
     - -0.006 V
     - 0.089 V
   * - ff_hot_rchigh
     - 0.061 V
     - 0.057 V
     - 0.044 V
     - 0.149 V
   * - ss_hot_rclow
     - -0.007 V
     - -0.008 V
     - -0.014 V
     - 0.081 V
   * - ss_cold_rclow
     - 0.032 V
     - 0.028 V
     - 0.018 V
     - 0.104 V
   * - ff_cold_rchigh
     - 0.097 V
     - 0.088 V
     - 0.071 V
     - 0.166 V

At 50 uA, where the tail must deliver the photocurrent and the reserve, it keeps at least
73 mV in every sample. At zero light the sink bench still reads 62.1 uA in the tail at
ss_hot_rclow (63.8 uA at ss_cold), and the loop balances with the vc margins met.

A larger xrref moves the reference up, but it moves vc with it. We tried 14 kOhm
(0.69 um by 28 um) in a copy of the cells under build/, through a copy of the crossings
configuration that points its schematics there. The worst sample's tail margin rose to
+1.8 mV at ss_hot_rclow and +10.8 mV at ff_hot_rclow, while vc_margin_high at ss_cold and
50 uA fell from 0.199 V to 0.168 V. That trade leaves too little on either side to count as
a mend. The next revision of the sink must be run through ``make crossings`` before the
corners are closed.

Integrator tail
---------------

The integrator's PMOS tail takes its VDS from vdd less the pair's common source, which sits a
VSG above the buffer output, the integrator's input common mode. Low resistors raise the
buffer output through the smaller drop across the equalizer loads, and cold raises the pair's
VSG. In the run of commit e68c3ca the tail (1 um by 5.5 um) shared the 0.16 V VDSAT of its
20 uA diode. Its worst sample was 62 mV out of saturation at ff_cold and 2 mV out at
ss_cold_rclow, and ff_cold_rchigh kept only 1 mV. The tables at the end still show those
figures.

The integrator was then revised (Design notes, Offset loop). Its diode runs in weak
inversion, so the tail's VDSAT is 0.07 V to 0.09 V, and narrow fingers take 0.15 V off the
pair's VSG. The table below gives the tail's VDS less VDSAT after the revision. The nominal
figures come from the ac bench and the worst of 30 samples from the offset bench, and both
are the same at 0 and 50 uA. The integrator bench (dcoc_int_loop) now takes its common mode
from the bias block, the core and the output buffer at zero light, so it reads what the chain
reads.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16

   * - Corner
     - Buffer output
     - Chain, nominal
     - Chain, worst of 30
     - Integrator bench
   * - tt (locked)
     - 0.499 V
     - 0.423 V
     - 0.390 V
     - 0.424 V
   * - ss_hot (locked)
     - 0.337 V
     - 0.594 V
     - 0.564 V
     - 0.598 V
   * - ff_cold (locked)
     - 0.682 V
     - 0.201 V
     - 0.167 V
     - 0.199 V
   * - ss_cold (locked)
     - 0.321 V
     - 0.363 V
     - 0.324 V
     - 0.367 V
   * - ff_hot_rclow
     - 0.542 V
     - 0.411 V
     - 0.384 V
     - 0.410 V
   * - ff_hot_rchigh
     - 0.432 V
     - 0.520 V
     - 0.487 V
     - 0.519 V
   * - ss_hot_rclow
     - 0.440 V
     - 0.492 V
     - 0.466 V
     - 0.495 V
   * - ss_cold_rclow
     - 0.421 V
     - 0.264 V
     - 0.233 V
     - 0.267 V
   * - ff_cold_rchigh
     - 0.423 V
     - 0.280 V
     - 0.238 V
     - 0.278 V

ff_cold stays the worst place, with 0.167 V in the sample whose buffer output is highest
(0.713 V). Every corner keeps at least 50 mV in every sample. At the five crossings the loop
keeps at least 77.97 degrees of phase margin and a cutoff of at most 126.5 kHz, and the
offset stays within -4.53 mV to 4.51 mV.

The chain benches of the crossings configuration simulate the schematic core, in which the
operating-point include cannot find the core's labelled tail nets, so their ac and offset
runs are void. The chain figures above were run with the crossing corners added to the
sign-off configuration, which simulates the extracted core as the locked rows do. The
integrator bench figures come from the block configuration and the crossings configuration.

Offset over 300 samples
-----------------------

The offset row takes 30 samples, and an estimate of sigma from 30 samples scatters by about
13 %. ``make offset-300`` runs the offset bench at tt with 300 samples.

``signoff sim signoff/coral_rx.toml offset --corner tt --samples 300 -j 2 --out build/crossings/offset_300``

It reads offset_mv and the printed margins from each sample's run log. It checks the mean and
sigma against the mean -/+ 3 sigma that sign-off writes for the offset row, and writes
``build/crossings/offset_300.rst`` and ``offset_300.csv`` (``--from-runs`` rebuilds them). The
run takes about 4 minutes on two cores. The figures below come from commit e68c3ca.

========  =======  =========  ==========  =================  =================  =====================  ==============
iavg (A)  Samples  Mean (mV)  Sigma (mV)  Mean-3 sigma (mV)  Mean+3 sigma (mV)  \|mean\|+3 sigma (mV)  Margin to 8 mV
========  =======  =========  ==========  =================  =================  =====================  ==============
0         300      -0.017     1.627       -4.899             +4.866             4.899                  +3.101
5e-05     300      -0.015     1.627       -4.898             +4.867             4.898                  +3.102
========  =======  =========  ==========  =================  =================  =====================  ==============

==================  ===================  =======================  =============
Figure              Least at iavg 0 (V)  Least at iavg 5e-05 (V)  Limit
==================  ===================  =======================  =============
vc_margin_low_v     0.635                0.799                    at least 0.15
vc_margin_high_v    0.402                0.251                    at least 0.15
tia_tail_margin_v   0.197                0.258                    at least 0
eq_tail_margin_v    0.214                0.216                    at least 0
buf_sink_margin_v   0.322                0.321                    at least 0
sink_tail_margin_v  0.028                0.110                    at least 0
int_tail_margin_v   0.120                0.120                    at least 0
==================  ===================  =======================  =============

The mean is within 0.02 mV of zero, so the systematic part is negligible. With sigma at
1.63 mV, \|mean\|+3 sigma is 4.90 mV at both photocurrents, 3.1 mV inside the specification's
8 mV and inside the design review's budget of 5.5 mV. The 30-sample row at tt reads -6.0 mV in
the CI run of commit 8115d78, which is within the scatter of a 30-sample sigma. Every margin
that the offset bench prints stays positive in all 600 runs. The least is the offset sink tail
at zero light, 28 mV.

What was not run
----------------

- The noise, eye and power benches were not run at the crossings, and no crossing takes more
  than 30 mismatch samples.
- The block benches were not run at the locked corners here (``make blocks`` does that).
- Nothing here uses an extracted netlist, because the core is not drawn yet.
- The sink bench (dcoc_sink_dc) holds the TIA inputs at a level chosen by process alone
  (0.95 V slow, 1.15 V fast). At the crossings the chain puts them elsewhere, for example
  1.166 V at ss_hot_rclow and 1.0 V at ff_hot_rchigh. This moves only the pair margins of
  that bench, not its tail margin. They keep at least 0.43 V, so the level 0.15 V lower at
  ff_hot_rchigh still leaves about 0.4 V.

Figures at every crossing
-------------------------

Each cell is the worst value of the row at that corner and photocurrent, over 30 mismatch
samples where the row takes them. The offset row gives the worse of mean -/+ 3 sigma. Least
margin is in the row's unit, and "(miss)" marks a value outside its limit.

core_ac
~~~~~~~

=================  =====  =====  ============  =======  ============  =============  ============  =============  ==============  ============  ==============
Figure             iavg   Unit   Limit         ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
=================  =====  =====  ============  =======  ============  =============  ============  =============  ==============  ============  ==============
zt_dbohm           0      dBOhm  at least 62   71.81    67.48         70.38          68.51         68.86          71.94           +5.48         ff_hot_rclow
zt_dbohm           5e-05  dBOhm  at least 62   71.81    67.39         70.29          68.52         68.86          71.84           +5.39         ff_hot_rclow
bw_mhz             0      MHz    at least 800  1471     967.3         1220           1024          1148           1628            +167          ff_hot_rclow
bw_mhz             5e-05  MHz    at least 800  1480     953.4         1210           1028          1148           1606            +153          ff_hot_rclow
peaking_db         0      dB     at most 2     0.1321   0             0.1262         0             0              0.326           +1.67         ff_cold_rchigh
peaking_db         5e-05  dB     at most 2     0.1463   0             0.1239         0             0              0.2895          +1.71         ff_cold_rchigh
tia_peaking_db     0      dB     at most 1     0.03559  0             0.04175        0             0              0.04004         +0.958        ff_hot_rchigh
tia_peaking_db     5e-05  dB     at most 1     0.03742  0             0.04311        0             0              0.04101         +0.957        ff_hot_rchigh
tia_tail_margin_v  0      V      at least 0    0.1273   0.2868        0.1488         0.2051        0.2483         0.2187          +0.127        ss_cold
tia_tail_margin_v  5e-05  V      at least 0    0.1918   0.3445        0.2188         0.2611        0.3015         0.2873          +0.192        ss_cold
eq_tail_margin_v   0      V      at least 0    0.1427   0.2745        0.1545         0.1866        0.2463         0.2387          +0.143        ss_cold
eq_tail_margin_v   5e-05  V      at least 0    0.1427   0.2787        0.1557         0.1902        0.2498         0.241           +0.143        ss_cold
buf_sink_margin_v  0      V      at least 0    0.2082   0.3839        0.2749         0.2728        0.3087         0.321           +0.208        ss_cold
buf_sink_margin_v  5e-05  V      at least 0    0.2089   0.3841        0.2759         0.2732        0.3087         0.3214          +0.209        ss_cold
=================  =====  =====  ============  =======  ============  =============  ============  =============  ==============  ============  ==============

tia_dummy
~~~~~~~~~

==============  =====  ====  =========  =======  ============  =============  ============  =============  ==============  ============  =============
Figure          iavg   Unit  Limit      ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
==============  =====  ====  =========  =======  ============  =============  ============  =============  ==============  ============  =============
tia_peaking_db  0      dB    at most 1  0.03559  0             0.04175        0             0              0.04004         +0.958        ff_hot_rchigh
tia_peaking_db  5e-05  dB    at most 1  0.03742  0             0.04311        0             0              0.04101         +0.957        ff_hot_rchigh
==============  =====  ====  =========  =======  ============  =============  ============  =============  ==============  ============  =============

dcoc_int_dc
~~~~~~~~~~~

==============  ====  ====  ============  =======  ============  =============  ============  =============  ==============  ============  ============
Figure          iavg  Unit  Limit         ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
==============  ====  ====  ============  =======  ============  =============  ============  =============  ==============  ============  ============
vc_low_0p25_v   -     V     at most 0.3   0.02231  0.05352       0.05352        0.05639       0.02231        0.02123         +0.244        ss_hot_rclow
vc_high_0p25_v  -     V     at least 1.4  1.71     1.71          1.71           1.71          1.71           1.71            +0.31         ff_hot_rclow
vc_low_0p55_v   -     V     at most 0.3   0.01674  0.03542       0.03542        0.03702       0.01674        0.01593         +0.263        ss_hot_rclow
vc_high_0p55_v  -     V     at least 1.4  1.71     1.71          1.71           1.71          1.71           1.71            +0.31         ff_hot_rclow
==============  ====  ====  ============  =======  ============  =============  ============  =============  ==============  ============  ============

dcoc_int_loop
~~~~~~~~~~~~~

================  ====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  =============
Figure            iavg  Unit  Limit        ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
================  ====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  =============
tail_margin_v     -     V     at least 0   0.03915  0.2701        0.2701         0.2446        0.03915        0.06105         +0.0391       ss_cold
pair_margin_v     -     V     at least 0   0.7547   0.5791        0.5791         0.5638        0.7547         0.7706          +0.564        ss_hot_rclow
phase_margin_deg  -     deg   at least 55  82.12    82.77         83.41          82.72         81.31          81.98           +26.3         ss_cold_rclow
================  ====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  =============

dcoc_sink_dc
~~~~~~~~~~~~

==================  ====  ====  =============  =======  ============  =============  ================  =============  ==============  ============  ============
Figure              iavg  Unit  Limit          ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow      ss_cold_rclow  ff_cold_rchigh  Least margin  At
==================  ====  ====  =============  =======  ============  =============  ================  =============  ==============  ============  ============
vc_margin_low_v     -     V     at least 0.15  0.7499   0.5982        0.6865         0.6228            0.669          0.7276          +0.448        ff_hot_rclow
vc_margin_high_v    -     V     at least 0.15  0.2133   0.3315        0.243          0.3035            0.2942         0.2378          +0.0633       ss_cold
tail_margin_v       -     V     at least 0     0.08604  0.002686      0.06092        -0.006663 (miss)  0.03177        0.09679         -0.00666      ss_hot_rclow
pair_margin_v       -     V     at least 0     0.5803   0.7875        0.7126         0.593             0.648          0.7725          +0.58         ss_cold
tail_margin_50ua_v  -     V     at least 0     0.1581   0.08856       0.1498         0.07947           0.1024         0.1682          +0.0795       ss_hot_rclow
pair_margin_50ua_v  -     V     at least 0     0.4484   0.624         0.5488         0.4265            0.5165         0.6423          +0.427        ss_hot_rclow
==================  ====  ====  =============  =======  ============  =============  ================  =============  ==============  ============  ============

ac
~~

==================  =====  =====  =======================  =======  ============  =============  ================  =============  ==============  ============  ==============
Figure              iavg   Unit   Limit                    ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow      ss_cold_rclow  ff_cold_rchigh  Least margin  At
==================  =====  =====  =======================  =======  ============  =============  ================  =============  ==============  ============  ==============
zt_dbohm            0      dBOhm  at least 62              71.77    67.44         70.35          68.47             68.8           71.9            +5.44         ff_hot_rclow
zt_dbohm            5e-05  dBOhm  at least 62              71.79    67.38         70.28          68.5              68.83          71.83           +5.38         ff_hot_rclow
bw_mhz              0      MHz    at least 800             1460     961.1         1211           1016              1144           1621            +161          ff_hot_rclow
bw_mhz              5e-05  MHz    at least 800             1464     943.1         1197           1014              1135           1593            +143          ff_hot_rclow
peaking_db          0      dB     at most 2                0.1602   0.00204       0.1407         0.00288           0.00614        0.3459          +1.65         ff_cold_rchigh
peaking_db          5e-05  dB     at most 2                0.1503   0             0.1253         0                 0              0.2871          +1.71         ff_cold_rchigh
lf_cutoff_khz       0      kHz    at most 300              139.1    65.58         75.88          68.22             121.4          148.7           +151          ff_cold_rchigh
lf_cutoff_khz       5e-05  kHz    at most 300              78.47    39.84         45.5           42.11             68.35          83.97           +216          ff_cold_rchigh
tia_peaking_db      0      dB     at most 1                0.07129  0.00343       0.06172        0.00491           0.00771        0.07346         +0.927        ff_cold_rchigh
tia_peaking_db      5e-05  dB     at most 1                0.05397  0             0.05307        0                 0              0.05642         +0.944        ff_cold_rchigh
bw_mhz              0      MHz    at least 1000 (stretch)  1460     961.1 (miss)  1211           1016              1144           1621            -38.9         ff_hot_rclow
bw_mhz              5e-05  MHz    at least 1000 (stretch)  1464     943.1 (miss)  1197           1014              1135           1593            -56.9         ff_hot_rclow
tia_tail_margin_v   0      V      at least 0               0.1268   0.2852        0.1443         0.2046            0.2489         0.2177          +0.127        ss_cold
tia_tail_margin_v   5e-05  V      at least 0               0.1902   0.3394        0.2125         0.2564            0.3001         0.2853          +0.19         ss_cold
eq_tail_margin_v    0      V      at least 0               0.1428   0.2743        0.1545         0.1866            0.2463         0.2387          +0.143        ss_cold
eq_tail_margin_v    5e-05  V      at least 0               0.1424   0.2782        0.1552         0.1898            0.2497         0.2408          +0.142        ss_cold
buf_sink_margin_v   0      V      at least 0               0.2082   0.3839        0.2749         0.2728            0.3087         0.321           +0.208        ss_cold
buf_sink_margin_v   5e-05  V      at least 0               0.2083   0.3838        0.2748         0.2726            0.3085         0.3209          +0.208        ss_cold
sink_tail_margin_v  0      V      at least 0               0.07806  0.001193      0.05705        -0.007647 (miss)  0.02773        0.08837         -0.00765      ss_hot_rclow
sink_tail_margin_v  5e-05  V      at least 0               0.1569   0.08933       0.1488         0.08147           0.1045         0.1657          +0.0815       ss_hot_rclow
int_tail_margin_v   0      V      at least 0               0.1241   0.1279        0.2368         0.2083            0.0247         0.03816         +0.0247       ss_cold_rclow
int_tail_margin_v   5e-05  V      at least 0               0.1241   0.1281        0.2369         0.2084            0.02483        0.03828         +0.0248       ss_cold_rclow
==================  =====  =====  =======================  =======  ============  =============  ================  =============  ==============  ============  ==============

dcoc_loop
~~~~~~~~~

======  =====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  ==============
Figure  iavg   Unit  Limit        ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
======  =====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  ==============
pm_deg  0      deg   at least 55  70.66    82.69         78.73          82.17         77.53          69.21           +14.2         ff_cold_rchigh
pm_deg  5e-05  deg   at least 55  80.28    85.83         83.73          85.48         83.67          79.58           +24.6         ff_cold_rchigh
======  =====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  ==============

offset
~~~~~~

==================  =====  ====  =============  =======  ================  =============  ===============  ================  ==============  ============  =============
Figure              iavg   Unit  Limit          ss_cold  ff_hot_rclow      ff_hot_rchigh  ss_hot_rclow     ss_cold_rclow     ff_cold_rchigh  Least margin  At
==================  =====  ====  =============  =======  ================  =============  ===============  ================  ==============  ============  =============
offset_mv           0      mV    -8 to 8        -5.591   -6.324            -6.319         -6.064           -5.62             -5.85           +1.68         ff_hot_rclow
offset_mv           5e-05  mV    -8 to 8        -5.59    -6.323            -6.318         -6.062           -5.619            -5.849          +1.68         ff_hot_rclow
tia_tail_margin_v   0      V     at least 0     0.07606  0.2397            0.09582        0.1618           0.2001            0.1598          +0.0761       ss_cold
tia_tail_margin_v   5e-05  V     at least 0     0.134    0.2935            0.1607         0.2132           0.2503            0.2248          +0.134        ss_cold
eq_tail_margin_v    0      V     at least 0     0.09656  0.2322            0.1103         0.147            0.2013            0.1861          +0.0966       ss_cold
eq_tail_margin_v    5e-05  V     at least 0     0.09171  0.2354            0.108          0.1493           0.2038            0.1861          +0.0917       ss_cold
buf_sink_margin_v   0      V     at least 0     0.1652   0.3496            0.2354         0.2399           0.271             0.2747          +0.165        ss_cold
buf_sink_margin_v   5e-05  V     at least 0     0.166    0.3494            0.2357         0.2398           0.2709            0.2747          +0.166        ss_cold
sink_tail_margin_v  0      V     at least 0     0.06166  -0.006231 (miss)  0.04361        -0.01413 (miss)  0.01763           0.0707          -0.0141       ss_hot_rclow
sink_tail_margin_v  5e-05  V     at least 0     0.1488   0.08102           0.1413         0.07292          0.09642           0.1577          +0.0729       ss_hot_rclow
int_tail_margin_v   0      V     at least 0     0.08844  0.1044            0.2063         0.186            -0.002286 (miss)  0.0006636       -0.00229      ss_cold_rclow
int_tail_margin_v   5e-05  V     at least 0     0.0886   0.1046            0.2065         0.1861           -0.002157 (miss)  0.0008255       -0.00216      ss_cold_rclow
vc_margin_low_v     0      V     at least 0.15  0.6954   0.5708            0.6478         0.5948           0.6285            0.6733          +0.421        ff_hot_rclow
vc_margin_low_v     5e-05  V     at least 0.15  0.8622   0.752             0.8382         0.7788           0.7862            0.838           +0.602        ff_hot_rclow
vc_margin_high_v    0      V     at least 0.15  0.3316   0.4782            0.3869         0.4563           0.4143            0.3506          +0.182        ss_cold
vc_margin_high_v    5e-05  V     at least 0.15  0.1993   0.3099            0.2236         0.2821           0.2769            0.2215          +0.0493       ss_cold
==================  =====  ====  =============  =======  ================  =============  ===============  ================  ==============  ============  =============
