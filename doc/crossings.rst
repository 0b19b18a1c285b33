Crossing corners
================

The locked corners pair slow transistors with high resistors and capacitors, and fast
transistors with low ones. Every headroom stack in coral-rx hangs from vdd through a
res_high_po drop (RL in the TIA and the equalizer, the sinks' degeneration), so a corner that
sets the transistors against the passives moves the stacks in ways the locked corners do not.
We ran each block's bench and the chain's short benches once at those crossings, outside CI.
The block benches simulate every block as schematic, because they probe devices inside the
core and a capacitance-only extraction moves no DC level. The chain benches simulate the
extracted core with the other blocks as schematic, as the sign-off configuration does. Each
corner uses the trim code of its process, read by the benches from process_skew.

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
end for every stack, because the drops across the loads do not shrink with vdd. Hand runs of
the first design at 1.89 V gave more margin at every place they were read.

Both temperatures are run for each passive crossing because no single one is the hardest. Hot
is the harder case for transimpedance, bandwidth and the TIA and equalizer tails. Cold is the
harder case for the integrator tail and the offset loop's phase margin. Fast and hot at
1.71 V is run with both passive settings for the same reason.

Runs
----

The corners and the rows that judge the block benches are in
``benches/crossings/crossings.toml``. It includes the locked limits and points to the same
decks as the sign-off configuration, so every chain figure is held to its locked row. The
added rows hold the block benches to the same limits, every printed headroom margin (VDS less
VDSAT) to zero, and the vc margins to 0.15 V. ``benches/crossings/chain.toml`` includes it and
gives coral_core its layout key for the chain benches.

``make crossings`` runs ``signoff sim CONFIG BENCH --corner NAME -j 2 --out
build/crossings/NAME_BENCH`` for every corner and bench. The benches are core_ac, tia_dummy,
dcoc_int_dc, dcoc_int_loop and dcoc_sink_dc on the blocks, and ac, dcoc_loop and offset (30
mismatch samples) on the whole chain. Rows with an iavg list run at 0 and 50 uA.
``python -m coralrx.crossings`` reads each run's ``spec/values.csv``, keeps the worst value of
each row at each corner and photocurrent, and writes ``build/crossings/table.csv`` and
``build/crossings/table.rst``, from which the tables at the end are pasted. The target exits 1
when a figure is missed or void. Stretch rows are printed and gate nothing.

The figures below come from ``make crossings`` and ``make offset-300`` on commit 859c9cb. The
two took about 30 minutes on two cores.

Results
-------

All 384 judged figures are met, and no block stops working at any crossing.

- The transimpedance is least at ff_hot_rclow, 67.52 dBOhm at 50 uA, 5.5 dB inside the row
  (Design review, DR4, estimated about 61.5 dBOhm for low resistors at 85 C before the design).
- The bandwidth is least there too, 917 MHz at zero light. It misses the 1 GHz stretch row
  there and at ss_hot_rclow (997 MHz), which gates nothing.
- Peaking is at most 0.31 dB and the TIA's own peaking at most 0.052 dB, both at
  ff_cold_rchigh, where the fast code's largest Ce meets high capacitors.
- The offset loop keeps at least 77.9 degrees of phase margin (ff_cold_rchigh) and a cutoff
  of at most 127 kHz (ss_cold_rclow). The offset stays within 5.23 mV (ff_cold_rchigh, 30
  samples).
- vc keeps 0.30 V above its low end (ff_hot_rclow, zero light) and 0.18 V below its high end
  (ss_cold, 50 uA) in every sample. The sink's own bench, which adds 6 uA of offset current,
  reads 0.152 V at ss_cold.
- The least headroom is the equalizer tail at ss_cold, 0.142 V (core_ac). In the worst of 30
  samples the buffer sinks keep 0.167 V (ss_cold) and the integrator tail 0.190 V
  (ss_cold_rclow).

The first record, on commit e68c3ca with the first offset sink and the first integrator,
missed six headroom figures. The steering pair's tail was 14 mV out of saturation in the worst
sample at ss_hot_rclow and 6 mV at ff_hot_rclow, and the integrator tail 2 mV at
ss_cold_rclow. The sink was then replaced by the degenerated sink and reserve, and the
integrator's mirror diode moved into weak inversion (Design notes, Offset loop). Neither
figure is missed in the present record.

Offset over 300 samples
-----------------------

The offset row takes 30 samples, and an estimate of sigma from 30 samples scatters by about
13 %. ``make offset-300`` runs the offset bench at tt with 300 samples and reads offset_mv and
the printed margins from each sample's run log. It checks the mean and sigma against the mean
-/+ 3 sigma that sign-off writes for the offset row, and writes
``build/crossings/offset_300.rst``, pasted below.

Made by ``make offset-300`` (``signoff sim signoff/coral_rx.toml offset --corner tt --samples 300 -j 2 --out build/crossings/offset_300``) on commit 859c9cb, with the extracted core and the other blocks as schematic.

========  =======  =========  ==========  =================  =================  =====================  ==============
iavg (A)  Samples  Mean (mV)  Sigma (mV)  Mean-3 sigma (mV)  Mean+3 sigma (mV)  \|mean\|+3 sigma (mV)  Margin to 8 mV
========  =======  =========  ==========  =================  =================  =====================  ==============
0         300      +0.017     1.473       -4.403             +4.437             4.437                  +3.563
5e-05     300      +0.022     1.473       -4.398             +4.441             4.441                  +3.559
========  =======  =========  ==========  =================  =================  =====================  ==============

=================  ===================  =======================  =============
Figure             Least at iavg 0 (V)  Least at iavg 5e-05 (V)  Limit
=================  ===================  =======================  =============
vc_margin_low_v    0.334                0.787                    at least 0.15
vc_margin_high_v   0.658                0.246                    at least 0.15
buf_sink_margin_v  0.317                0.317                    at least 0
sink_margin_v      1.065                0.746                    at least 0
reserve_margin_v   0.616                0.616                    at least 0
int_tail_margin_v  0.331                0.331                    at least 0
=================  ===================  =======================  =============

The mean is within 0.03 mV of zero, so the systematic part is negligible. With sigma at
1.47 mV, \|mean\|+3 sigma is 4.44 mV at both photocurrents, 3.6 mV inside the specification's
8 mV and inside the design review's budget of 5.5 mV. Every margin that the offset bench
prints stays positive in all 600 runs.

What was not run
----------------

- The noise, eye and power benches were not run at the crossings, and no crossing takes more
  than 30 mismatch samples.
- The crossings were not repeated at 1.89 V on the present design.
- The block benches were not run at the locked corners here (``make blocks`` does that).

Figures at every crossing
-------------------------

Each cell is the worst value of the row at that corner and photocurrent, over 30 mismatch
samples where the row takes them. The offset row gives the worse of mean -/+ 3 sigma. Least
margin is in the row's unit, and "(miss)" marks a value outside its limit.

Made by ``make crossings`` (``signoff sim CONFIG BENCH --corner NAME -j 2``) on commit 859c9cb. The block benches use benches/crossings/crossings.toml, with every block as schematic. The chain benches (ac, dcoc_loop, offset) use benches/crossings/chain.toml, with the extracted core and the other blocks as schematic.

core_ac
~~~~~~~

=================  =====  =====  ============  =======  ============  =============  ============  =============  ==============  ============  ==============
Figure             iavg   Unit   Limit         ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
=================  =====  =====  ============  =======  ============  =============  ============  =============  ==============  ============  ==============
zt_dbohm           0      dBOhm  at least 62   71.92    67.53         70.44          68.6          68.95          71.97           +5.53         ff_hot_rclow
zt_dbohm           5e-05  dBOhm  at least 62   71.91    67.52         70.42          68.59         68.94          71.95           +5.52         ff_hot_rclow
bw_mhz             0      MHz    at least 800  1440     965.7         1196           1038          1147           1555            +166          ff_hot_rclow
bw_mhz             5e-05  MHz    at least 800  1441     967           1198           1040          1149           1556            +167          ff_hot_rclow
peaking_db         0      dB     at most 2     0.1321   0             0.1198         0             0              0.2739          +1.73         ff_cold_rchigh
peaking_db         5e-05  dB     at most 2     0.1354   0             0.1237         0             0              0.277           +1.72         ff_cold_rchigh
tia_peaking_db     0      dB     at most 1     0.03561  0             0.04175        0             0              0.03966         +0.958        ff_hot_rchigh
tia_peaking_db     5e-05  dB     at most 1     0.03707  0             0.04324        0             0              0.04094         +0.957        ff_hot_rchigh
tia_tail_margin_v  0      V      at least 0    0.1821   0.3359        0.208          0.2527        0.2937         0.2771          +0.182        ss_cold
tia_tail_margin_v  5e-05  V      at least 0    0.1825   0.3364        0.2089         0.2532        0.2939         0.2775          +0.183        ss_cold
eq_tail_margin_v   0      V      at least 0    0.1422   0.2778        0.155          0.1894        0.2492         0.2404          +0.142        ss_cold
eq_tail_margin_v   5e-05  V      at least 0    0.1425   0.278         0.1554         0.1897        0.2493         0.2406          +0.142        ss_cold
buf_sink_margin_v  0      V      at least 0    0.2147   0.3818        0.2712         0.2715        0.3161         0.3226          +0.215        ss_cold
buf_sink_margin_v  5e-05  V      at least 0    0.2156   0.3824        0.2726         0.2723        0.3164         0.3233          +0.216        ss_cold
=================  =====  =====  ============  =======  ============  =============  ============  =============  ==============  ============  ==============

tia_dummy
~~~~~~~~~

==============  =====  ====  =========  =======  ============  =============  ============  =============  ==============  ============  =============
Figure          iavg   Unit  Limit      ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
==============  =====  ====  =========  =======  ============  =============  ============  =============  ==============  ============  =============
tia_peaking_db  0      dB    at most 1  0.03561  0             0.04175        0             0              0.03966         +0.958        ff_hot_rchigh
tia_peaking_db  5e-05  dB    at most 1  0.03707  0             0.04324        0             0              0.04094         +0.957        ff_hot_rchigh
==============  =====  ====  =========  =======  ============  =============  ============  =============  ==============  ============  =============

dcoc_int_dc
~~~~~~~~~~~

==============  ====  ====  ============  =======  ============  =============  ============  =============  ==============  ============  ============
Figure          iavg  Unit  Limit         ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
==============  ====  ====  ============  =======  ============  =============  ============  =============  ==============  ============  ============
vc_low_0p25_v   -     V     at most 0.3   0.02436  0.07183       0.07183        0.0774        0.02436        0.02294         +0.223        ss_hot_rclow
vc_high_0p25_v  -     V     at least 1.4  1.71     1.71          1.71           1.71          1.71           1.71            +0.31         ff_hot_rclow
vc_low_0p55_v   -     V     at most 0.3   0.01644  0.03927       0.03927        0.04144       0.01644        0.0156          +0.259        ss_hot_rclow
vc_high_0p55_v  -     V     at least 1.4  1.71     1.71          1.71           1.71          1.71           1.71            +0.31         ff_hot_rclow
==============  ====  ====  ============  =======  ============  =============  ============  =============  ==============  ============  ============

dcoc_int_loop
~~~~~~~~~~~~~

================  ====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  =============
Figure            iavg  Unit  Limit        ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
================  ====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  =============
tail_margin_v     -     V     at least 0   0.3236   0.3602        0.4706         0.4441        0.2224         0.2391          +0.222        ss_cold_rclow
pair_margin_v     -     V     at least 0   0.5703   0.6024        0.492          0.4835        0.6714         0.689           +0.484        ss_hot_rclow
phase_margin_deg  -     deg   at least 55  74.51    74.06         75.9           73.47         72.44          75.2            +17.4         ss_cold_rclow
================  ====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  =============

dcoc_sink_dc
~~~~~~~~~~~~

==================  ====  ====  =============  =======  ============  =============  ============  =============  ==============  ============  ============
Figure              iavg  Unit  Limit          ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
==================  ====  ====  =============  =======  ============  =============  ============  =============  ==============  ============  ============
vc_margin_low_v     -     V     at least 0.15  0.3715   0.2357        0.2402         0.2724        0.3672         0.3351          +0.0857       ff_hot_rclow
vc_margin_high_v    -     V     at least 0.15  0.1522   0.3174        0.2009         0.2867        0.2588         0.179           +0.00219      ss_cold
sink_margin_v       -     V     at least 0     0.9782   1.29          1.277          0.9597        0.9903         1.308           +0.96         ss_hot_rclow
reserve_margin_v    -     V     at least 0     0.5214   0.875         0.7483         0.558         0.633          0.8285          +0.521        ss_cold
sink_margin_50ua_v  -     V     at least 0     0.5952   0.9335        0.844          0.6064        0.677          0.9189          +0.595        ss_cold
==================  ====  ====  =============  =======  ============  =============  ============  =============  ==============  ============  ============

ac
~~

=================  =====  =====  =======================  =======  ============  =============  ============  =============  ==============  ============  ==============
Figure             iavg   Unit   Limit                    ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
=================  =====  =====  =======================  =======  ============  =============  ============  =============  ==============  ============  ==============
zt_dbohm           0      dBOhm  at least 62              71.73    67.53         70.45          68.4          68.74          71.97           +5.53         ff_hot_rclow
zt_dbohm           5e-05  dBOhm  at least 62              71.73    67.52         70.44          68.39         68.72          71.96           +5.52         ff_hot_rclow
bw_mhz             0      MHz    at least 800             1325     916.9         1088           997           1113           1404            +117          ff_hot_rclow
bw_mhz             5e-05  MHz    at least 800             1326     918.5         1088           998.8         1116           1405            +119          ff_hot_rclow
peaking_db         0      dB     at most 2                0.1605   0             0.1197         0             0              0.3075          +1.69         ff_cold_rchigh
peaking_db         5e-05  dB     at most 2                0.1655   0             0.1232         0             0              0.3123          +1.69         ff_cold_rchigh
lf_cutoff_khz      0      kHz    at most 300              75.3     49.56         46.55          53.65         80.5           76.7            +219          ss_cold_rclow
lf_cutoff_khz      5e-05  kHz    at most 300              110.4    82.54         71.38          89.83         127.4          111.3           +173          ss_cold_rclow
tia_peaking_db     0      dB     at most 1                0.0432   0             0.04603        0             0              0.04735         +0.953        ff_cold_rchigh
tia_peaking_db     5e-05  dB     at most 1                0.04796  0             0.04916        0             0              0.05165         +0.948        ff_cold_rchigh
bw_mhz             0      MHz    at least 1000 (stretch)  1325     916.9 (miss)  1088           997 (miss)    1113           1404            -83.1         ff_hot_rclow
bw_mhz             5e-05  MHz    at least 1000 (stretch)  1326     918.5 (miss)  1088           998.8 (miss)  1116           1405            -81.5         ff_hot_rclow
buf_sink_margin_v  0      V      at least 0               0.2189   0.3806        0.2696         0.2748        0.3196         0.3207          +0.219        ss_cold
buf_sink_margin_v  5e-05  V      at least 0               0.2189   0.3806        0.2697         0.2748        0.3196         0.3207          +0.219        ss_cold
sink_margin_v      0      V      at least 0               1.047    1.098         0.9414         1.111         1.186          1.029           +0.941        ff_hot_rchigh
sink_margin_v      5e-05  V      at least 0               0.7141   0.7909        0.5573         0.8075        0.9226         0.6891          +0.557        ff_hot_rchigh
reserve_margin_v   0      V      at least 0               0.6175   0.6937        0.4308         0.7195        0.8465         0.577           +0.431        ff_hot_rchigh
reserve_margin_v   5e-05  V      at least 0               0.6175   0.6937        0.4308         0.7195        0.8465         0.577           +0.431        ff_hot_rchigh
int_tail_margin_v  0      V      at least 0               0.3193   0.3614        0.472          0.4408        0.2188         0.2409          +0.219        ss_cold_rclow
int_tail_margin_v  5e-05  V      at least 0               0.3193   0.3614        0.472          0.4408        0.2188         0.2409          +0.219        ss_cold_rclow
=================  =====  =====  =======================  =======  ============  =============  ============  =============  ==============  ============  ==============

dcoc_loop
~~~~~~~~~

======  =====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  ==============
Figure  iavg   Unit  Limit        ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
======  =====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  ==============
pm_deg  0      deg   at least 55  82.13    85.58         84.68          85.06         83.45          82.04           +27           ff_cold_rchigh
pm_deg  5e-05  deg   at least 55  77.86    82.33         81.51          81.32         79.05          77.85           +22.9         ff_cold_rchigh
======  =====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  ==============

offset
~~~~~~

=================  =====  ====  =============  =======  ============  =============  ============  =============  ==============  ============  ==============
Figure             iavg   Unit  Limit          ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
=================  =====  ====  =============  =======  ============  =============  ============  =============  ==============  ============  ==============
offset_mv          0      mV    -8 to 8        5.021    5.138         5.133          5.032         5.023          5.223           +2.78         ff_cold_rchigh
offset_mv          5e-05  mV    -8 to 8        5.025    5.142         5.139          5.037         5.026          5.227           +2.77         ff_cold_rchigh
buf_sink_margin_v  0      V     at least 0     0.1674   0.34          0.2229         0.2363        0.2748         0.2638          +0.167        ss_cold
buf_sink_margin_v  5e-05  V     at least 0     0.1674   0.34          0.2229         0.2363        0.2748         0.2638          +0.167        ss_cold
sink_margin_v      0      V     at least 0     0.9837   1.047         0.8825         1.062         1.131          0.9605          +0.883        ff_hot_rchigh
sink_margin_v      5e-05  V     at least 0     0.6524   0.743         0.5011         0.762         0.8702         0.6218          +0.501        ff_hot_rchigh
reserve_margin_v   0      V     at least 0     0.5237   0.6243        0.3466         0.6535        0.7694         0.4761          +0.347        ff_hot_rchigh
reserve_margin_v   5e-05  V     at least 0     0.5237   0.6243        0.3466         0.6535        0.7694         0.4761          +0.347        ff_hot_rchigh
int_tail_margin_v  0      V     at least 0     0.2855   0.3365        0.4425         0.4174        0.1904         0.2041          +0.19         ss_cold_rclow
int_tail_margin_v  5e-05  V     at least 0     0.2855   0.3365        0.4425         0.4174        0.1904         0.2041          +0.19         ss_cold_rclow
vc_margin_low_v    0      V     at least 0.15  0.4281   0.2997        0.3187         0.3327        0.4112         0.3962          +0.15         ff_hot_rclow
vc_margin_low_v    5e-05  V     at least 0.15  0.8724   0.7207        0.8241         0.7487        0.7788         0.847           +0.571        ff_hot_rclow
vc_margin_high_v   0      V     at least 0.15  0.6175   0.7336        0.7227         0.6995        0.6276         0.6511          +0.468        ss_cold
vc_margin_high_v   5e-05  V     at least 0.15  0.1824   0.3352        0.2298         0.3071        0.2781         0.2072          +0.0324       ss_cold
=================  =====  ====  =============  =======  ============  =============  ============  =============  ==============  ============  ==============
