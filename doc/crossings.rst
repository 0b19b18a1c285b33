Crossing corners
================

The locked corners pair slow transistors with high resistors and capacitors, and fast
transistors with low ones. Every headroom stack in coral-rx hangs from vdd through a
res_high_po drop (RL in the TIA and the equalizer, the sinks' degeneration), so a corner that
sets the transistors against the passives moves the stacks in ways the locked corners do not.
We run each block's shortest bench and the chain's short benches once at those crossings,
outside CI, and hold them to the locked rows and to rows of our own. Each corner uses the
trim code of its process, read by the benches from process_skew.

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
     - 1110
     - slow and cold, the locked corner
   * - ff_hot_rclow
     - ff
     - 1.71 V
     - 85 C
     - low
     - 1001
     - fast and hot at the low supply, the harder passives for transimpedance and bandwidth
   * - ff_hot_rchigh
     - ff
     - 1.71 V
     - 85 C
     - high
     - 1001
     - fast and hot at the low supply, and fast transistors against high passives, hot
   * - ss_hot_rclow
     - ss
     - 1.71 V
     - 85 C
     - low
     - 1110
     - slow transistors against low passives, the transimpedance case of Design review, DR4
   * - ss_cold_rclow
     - ss
     - 1.71 V
     - -40 C
     - low
     - 1110
     - slow transistors against low passives, cold
   * - ff_cold_rchigh
     - ff
     - 1.71 V
     - -40 C
     - high
     - 1001
     - fast transistors against high passives, cold

The trim codes are re1 re0 ce1 ce0, as committed in the trim include. All crossings sit at
1.71 V. The low supply is the harder end for every stack, because the drops across the loads
do not shrink with vdd. Hand runs of the first design at 1.89 V gave more margin at every
place they were read.

Both temperatures are run for each passive crossing because no single one is the hardest. Hot
is the harder case for transimpedance, bandwidth and the TIA and equalizer tails. Cold is the
harder case for the integrator tail and the offset loop's phase margin. Fast and hot at
1.71 V is run with both passive settings for the same reason.

Method
------

The sign-off tool judges the crossings, and its verdict and table are the result.
``make crossings`` runs ``signoff run benches/crossings/crossings.toml -D core=chain -j 2``.
The configuration includes the locked limits, so every locked row stands at the four locked
corners and at the five crossings above, and it adds the crossing rows. Its cells and the
core's layout key are those of the chain's configuration, so the core is simulated from its
capacitance-only extraction and the other blocks as schematic. ``make crossings
CORE=schematic`` takes the core as schematic too. The configuration also includes the board
rows of the chain (ground and supply, with the board dummy exact and 3 % off).

The TIA and equalizer tails and the buffer sinks are read through device probes, which the
extraction renumbers. Their rows are added only where the core is schematic, and
``make crossings`` first runs them through ``signoff sim benches/crossings/crossings.toml
core_ac -D core=schematic -j 2`` at every corner. The extraction carries capacitance alone,
so these DC margins hold for the extracted core as well.

The target exits 1 when the headroom run misses a row or voids a figure, or when the
crossing run ends SIGNOFF FAIL. A void figure fails its row. signoff prints the verdict as
the last line of the run. The locked rows that have no bench in the crossing run are listed
in the pending list under ``crossings``, so a run in which every other row holds ends
SIGNOFF OPEN. ``python -m coralrx.crossings`` copies each run's own table (``spec/table.md``)
into ``build/crossings/core_ac.rst`` and ``build/crossings/table.rst``, headed by the command
and commit, for this note.

The crossing rows take the limits of the locked rows and of the core's own configuration.
Every headroom margin (VDS less VDSAT) must stay above zero and each vc margin above 0.15 V.
The runs are listed below. "All nine" stands for the four locked corners and the five
crossings, and "the six crossings" for ss_cold and the five.

.. list-table::
   :header-rows: 1
   :widths: 14 46 14 26

   * - Bench
     - Rows
     - Corners
     - Netlist
   * - core_alone
     - core_transimpedance, core_bandwidth, core_peaking, core_tia_transimpedance,
       core_tia_peaking
     - all nine
     - extracted core, other blocks as schematic
   * - core_ac
     - core_tia_tail_margin, core_eq_tail_margin, core_buf_sink_margin (``signoff sim``)
     - all nine
     - schematic
   * - dcoc_int_dc
     - int_reach_low_0p25, int_reach_high_0p25, int_reach_low_0p55, int_reach_high_0p55
     - all nine
     - schematic (no core)
   * - dcoc_int_loop
     - int_tail_margin, int_pair_margin, int_phase_margin
     - all nine
     - schematic (no core)
   * - dcoc_sink_dc
     - sink_vc_margin_low, sink_vc_margin_high, sink_margin, sink_reserve_margin,
       sink_margin_50ua
     - all nine
     - schematic (no core)
   * - ac
     - the locked transimpedance, bandwidth, peaking, lf_cutoff, tia_peaking and
       bandwidth_stretch, and chain_buf_sink_margin, chain_sink_margin,
       chain_reserve_margin, chain_int_tail_margin
     - all nine
     - extracted core, other blocks as schematic
   * - dcoc_loop
     - the locked offset_loop_phase_margin
     - all nine
     - extracted core, other blocks as schematic
   * - offset
     - the locked offset, 30 samples
     - tt
     - extracted core, other blocks as schematic
   * - offset
     - offset_crossings, sample_buf_sink_margin, sample_sink_margin, sample_reserve_margin,
       sample_int_tail_margin, vc_margin_low, vc_margin_high, 30 samples
     - the six crossings
     - extracted core, other blocks as schematic
   * - none
     - the locked noise, eye, function, function_typical, power, model_bandwidth and the five
       logic rows (pending), noise_stretch (printed only)
     - not run
     - none

With ``CORE=schematic`` every entry above is simulated as schematic. Rows with an iavg list
run at 0 and 50 uA.

Offset over 300 samples
-----------------------

The offset row takes 30 samples, and an estimate of sigma from 30 samples scatters by about
13 %. ``make offset-300`` runs ``signoff sim benches/crossings/crossings.toml offset -D
core=chain --corner tt --samples 300 -j 2``, which holds every row of the offset bench at tt
to 300 samples. These are the offset's mean -/+ 3 sigma within 8 mV, and every printed
headroom margin and both vc margins in every sample. signoff sim exits 1 on a missed row or a
void figure. ``python -m coralrx.crossings offset`` copies the run's table into
``build/crossings/offset_300.rst`` and adds the mean and sigma at each photocurrent, taken
from the pair of values that signoff gives for mean -/+ 3 sigma. The datasheet's offset
histogram reads the sample runs in ``build/crossings/offset_300``.

Present design
--------------

``make crossings JOBS=4`` ran on commit 26a6532 (its uncommitted changes were documents only),
with the core from the project's extraction with wire resistance and the other blocks as
schematic. It took 8.5 minutes on four cores next to other jobs, and ``make offset-300 JOBS=6``
ran on the same commit.

The run ends SIGNOFF OPEN. Every row that has a bench in the crossing run is met at all nine
corners, and the 11 locked rows with no bench there are listed as pending.

- The transimpedance is least at ff_hot_rclow, 66.96 dBOhm at 50 uA.
- The bandwidth is least there too, 890 MHz at zero light. That meets the 800 MHz row but
  misses the 1 GHz stretch row, which gates nothing. The fast code 1001 was searched for
  1.1 GHz at ff_cold, and low resistors at 85 C and 1.71 V take about a quarter of it away.
- Peaking stays under 0.40 dB (ss_cold, the slow code 1110) and the TIA's own peaking under
  0.014 dB at every crossing.
- The offset loop keeps at least 77.4 degrees of phase margin (ss_cold) and a cutoff of at most
  128 kHz (ff_cold). The offset stays within 6.11 mV (ff_cold_rchigh, 30 samples).
- Over the photodiode's spread with the twin 4 % off, ground bounce gives at most
  6.07 nA/mV and supply ripple at most 6.04 nA/mV, both at the locked ff_cold. No crossing is
  worse.
- vc keeps 0.30 V above its low end and 0.18 V below its high end in every sample. The
  sink's own bench, which adds 6 uA of offset current, reads 0.152 V at ss_cold.
- The headroom run on the schematic core leaves the equalizer tail 0.074 V, the TIA tail
  0.132 V and the buffer sinks 0.167 V, least at ss_hot at zero light.

Made by ``signoff run benches/crossings/crossings.toml -D core=chain -j 4`` on commit 26a6532 with uncommitted changes.

=============================================================================================================================================================  ======================  ========  =====  ========================================================  ========  ========  =================================
Row                                                                                                                                                            Limit                   Worst     Unit   Where                                                     Least     Greatest  Status
=============================================================================================================================================================  ======================  ========  =====  ========================================================  ========  ========  =================================
Midband differential transimpedance                                                                                                                            at least 62             66.959    dBOhm  ff_hot_rclow iavg=5e-05                                   66.959    72.042    met on the schematic
-3 dB bandwidth                                                                                                                                                at least 800            889.58    MHz    ff_hot_rclow iavg=0                                       889.58    1295.5    met on the schematic
Peaking of the transimpedance above midband                                                                                                                    at most 2               0.39208   dB     ss_cold iavg=5e-05                                        0.00124   0.39208   met on the schematic
Integrated input-referred noise, 1 MHz to 1 GHz                                                                                                                at most 400                       nA                                                                                   not measured
Vertical eye opening, 1.25 Gb/s PRBS7, of the settled amplitude                                                                                                at least 70                       %                                                                                    not measured
Untrimmed output offset after the offset loop settles, mean -/+ 3 sigma                                                                                        at least -8, at most 8  -6.058    mV     tt iavg=0, 3sigma of 30 samples                           -6.058    4.7885    met on the schematic
Low-frequency cutoff set by the offset loop                                                                                                                    at most 300             127.88    kHz    ff_cold iavg=5e-05                                        46.02     127.88    met on the schematic
Phase margin of the offset loop                                                                                                                                at least 55             77.389    deg    ss_cold iavg=5e-05                                        77.389    85.824    met on the schematic
Power from the 1.8 V supply                                                                                                                                    at most 15                        mW                                                                                   not measured
Bit errors of the whole chain on PRBS7, typical corner                                                                                                         at most 0                                                                                                              not measured
Bit errors of the whole chain on PRBS7                                                                                                                         at most 0                                                                                                              not measured
Peaking of the TIA's own closed-loop transimpedance                                                                                                            at most 1               0.01393   dB     ss_cold_rclow iavg=5e-05                                  0.00108   0.01393   met on the schematic
Model against transistors, -3 dB bandwidth                                                                                                                     at most 10                        %                                                                                    not measured
Self-checking bench of the trim logic against its model                                                                                                        at most 0                                                                                                              not measured
Outputs unknown after reset in Icarus                                                                                                                          at most 0                                                                                                              not measured
Worst setup slack of the routed trim logic, slow and fast corners, 5% derate                                                                                   at least 0                        ns                                                                                   not measured
Worst hold slack of the routed trim logic, slow and fast corners, 5% derate                                                                                    at least 0                        ns                                                                                   not measured
Router DRC violations of the routed trim logic                                                                                                                 at most 0                                                                                                              not measured
Integrated input-referred noise, stretch                                                                                                                       at most 300                       nA                                                                                   not measured (stretch)
-3 dB bandwidth, stretch                                                                                                                                       at least 1000           889.58    MHz    ff_hot_rclow iavg=0                                       889.58    1295.5    missed on the schematic (stretch)
Input-referred current per mV of chip ground moving against the board, worst from 100 kHz to 1 GHz, photodiode 0.21 to 0.39 pF, twin dummy 4 % off in C and R  at most 20              6.0651    nA/mV  ff_cold cpd=0.39p dummy_c=-0.04 dummy_r=-0.04 iavg=5e-05  1.9116    6.0651    met on the schematic
Input-referred current per mV of ripple on vdd, worst from 100 kHz to 1 GHz, photodiode 0.21 to 0.39 pF, twin dummy 4 % off in C and R                         at most 10              6.0398    nA/mV  ff_cold cpd=0.39p dummy_c=-0.04 dummy_r=-0.04 iavg=5e-05  3.2764    6.0398    met on the schematic
Core and buffer, midband transimpedance                                                                                                                        at least 62             66.97     dBOhm  ff_hot_rclow iavg=5e-05                                   66.97     72.054    met on the schematic
Core and buffer, -3 dB bandwidth                                                                                                                               at least 800            901.36    MHz    ff_hot_rclow iavg=0                                       901.36    1309.7    met on the schematic
Core and buffer, peaking above midband                                                                                                                         at most 2               0.4077    dB     ss_cold iavg=5e-05                                        0         0.4077    met on the schematic
Core alone, midband transimpedance at tp and tn                                                                                                                at least 62             63.581    dBOhm  ff_hot_rclow iavg=5e-05                                   63.581    66.587    met on the schematic
Core alone, the TIA's own peaking with the dummy photodiode on inn                                                                                             at most 1               1e-05     dB     ss_hot iavg=5e-05                                         0         1e-05     met on the schematic
Integrator output driven low, input common mode 0.25 V                                                                                                         at most 0.3             0.077396  V      ss_hot                                                    0.02294   0.077396  met on the schematic
Integrator output driven high, input common mode 0.25 V                                                                                                        at least 1.4            1.71      V      ss_hot                                                    1.71      1.89      met on the schematic
Integrator output driven low, input common mode 0.55 V                                                                                                         at most 0.3             0.041438  V      ss_hot                                                    0.015597  0.041438  met on the schematic
Integrator output driven high, input common mode 0.55 V                                                                                                        at least 1.4            1.71      V      ff_hot_rclow                                              1.71      1.89      met on the schematic
Integrator alone, PMOS tail VDS above VDSAT                                                                                                                    at least 0              0.16886   V      ff_cold                                                   0.16886   0.55129   met on the schematic
Integrator alone, input pair VDS above VDSAT                                                                                                                   at least 0              0.37635   V      ss_hot                                                    0.37635   0.93701   met on the schematic
Integrator alone in a unity-feedback loop, phase margin                                                                                                        at least 55             72.433    deg    ss_cold_rclow                                             72.433    75.892    met on the schematic
Sink alone, balance gate above 0.3 V                                                                                                                           at least 0.15           0.23575   V      ff_hot_rclow                                              0.23575   0.37153   met on the schematic
Sink alone, gate for 50 uA below 1.4 V                                                                                                                         at least 0.15           0.15219   V      ss_cold                                                   0.15219   0.31744   met on the schematic
Sink alone at zero light, iin sink VDS above VDSAT                                                                                                             at least 0              0.94693   V      ss_hot                                                    0.94693   1.3202    met on the schematic
Sink alone, reserve VDS above VDSAT                                                                                                                            at least 0              0.43927   V      ss_hot                                                    0.43927   0.94726   met on the schematic
Sink alone at 50 uA, iin sink VDS above VDSAT                                                                                                                  at least 0              0.51941   V      ss_hot                                                    0.51941   1.0032    met on the schematic
Whole chain, buffer sink VDS above VDSAT                                                                                                                       at least 0              0.16395   V      ss_hot iavg=0                                             0.16395   0.57055   met on the schematic
Whole chain, iin sink VDS above VDSAT                                                                                                                          at least 0              0.54639   V      ff_hot_rchigh iavg=5e-05                                  0.54639   1.3161    met on the schematic
Whole chain, reserve VDS above VDSAT                                                                                                                           at least 0              0.42104   V      ff_hot_rchigh iavg=0                                      0.42104   0.95361   met on the schematic
Whole chain, integrator tail VDS above VDSAT                                                                                                                   at least 0              0.16881   V      ff_cold iavg=0                                            0.16881   0.55134   met on the schematic
Untrimmed output offset, mean -/+ 3 sigma, at the crossings                                                                                                    at least -8, at most 8  -6.1115   mV     ff_cold_rchigh iavg=0, 3sigma of 30 samples               -6.1115   4.8164    met on the schematic
Whole chain, buffer sink VDS above VDSAT, every mismatch sample                                                                                                at least 0              0.16715   V      ss_cold iavg=0 sample 15                                  0.16715   0.40594   met on the schematic
Whole chain, iin sink VDS above VDSAT, every mismatch sample                                                                                                   at least 0              0.48952   V      ff_hot_rchigh iavg=5e-05 sample 15                        0.48952   1.2284    met on the schematic
Whole chain, reserve VDS above VDSAT, every mismatch sample                                                                                                    at least 0              0.34531   V      ff_hot_rchigh iavg=0 sample 15                            0.34531   0.90521   met on the schematic
Whole chain, integrator tail VDS above VDSAT, every mismatch sample                                                                                            at least 0              0.19388   V      ss_cold_rclow iavg=0 sample 6                             0.19388   0.51091   met on the schematic
Integrator output above the low end of its 0.3 V to 1.4 V range, every mismatch sample                                                                         at least 0.15           0.29831   V      ff_hot_rclow iavg=0 sample 12                             0.29831   0.92238   met on the schematic
Integrator output below the high end of its 0.3 V to 1.4 V range, every mismatch sample                                                                        at least 0.15           0.17762   V      ss_cold iavg=5e-05 sample 9                               0.17762   0.80169   met on the schematic
=============================================================================================================================================================  ======================  ========  =====  ========================================================  ========  ========  =================================

Made by ``signoff sim benches/crossings/crossings.toml core_ac -D core=schematic -j 4`` on commit 26a6532 with uncommitted changes.

===============================================  ==========  ========  ====  =============  ========  ========  ====================
Row                                              Limit       Worst     Unit  Where          Least     Greatest  Status
===============================================  ==========  ========  ====  =============  ========  ========  ====================
Core and buffer, TIA tail VDS above VDSAT        at least 0  0.13237   V     ss_hot iavg=0  0.13237   0.53704   met on the schematic
Core and buffer, equalizer tail VDS above VDSAT  at least 0  0.074428  V     ss_hot iavg=0  0.074428  0.49641   met on the schematic
Core and buffer, buffer sink VDS above VDSAT     at least 0  0.16716   V     ss_hot iavg=0  0.16716   0.58149   met on the schematic
===============================================  ==========  ========  ====  =============  ========  ========  ====================

Made by ``signoff sim benches/crossings/crossings.toml offset -D core=chain --corner tt --samples 300 -j 6`` on commit 26a6532.

=======================================================================================  ======================  =======  ====  ====================================  =======  ========  ====================
Row                                                                                      Limit                   Worst    Unit  Where                                 Least    Greatest  Status
=======================================================================================  ======================  =======  ====  ====================================  =======  ========  ====================
Untrimmed output offset after the offset loop settles, mean -/+ 3 sigma                  at least -8, at most 8  4.8524   mV    tt iavg=5e-05, 3sigma of 300 samples  -4.7714  4.8524    met on the schematic
Untrimmed output offset, mean -/+ 3 sigma, at the crossings                              at least -8, at most 8  4.8524   mV    tt iavg=5e-05, 3sigma of 300 samples  -4.7714  4.8524    met on the schematic
Whole chain, buffer sink VDS above VDSAT, every mismatch sample                          at least 0              0.30506  V     tt iavg=0 sample 233                  0.30506  0.40183   met on the schematic
Whole chain, iin sink VDS above VDSAT, every mismatch sample                             at least 0              0.72535  V     tt iavg=5e-05 sample 188              0.72535  1.2005    met on the schematic
Whole chain, reserve VDS above VDSAT, every mismatch sample                              at least 0              0.59349  V     tt iavg=0 sample 88                   0.59349  0.7784    met on the schematic
Whole chain, integrator tail VDS above VDSAT, every mismatch sample                      at least 0              0.34796  V     tt iavg=0 sample 6                    0.34796  0.429     met on the schematic
Integrator output above the low end of its 0.3 V to 1.4 V range, every mismatch sample   at least 0.15           0.33622  V     tt iavg=0 sample 213                  0.33622  0.85358   met on the schematic
Integrator output below the high end of its 0.3 V to 1.4 V range, every mismatch sample  at least 0.15           0.24642  V     tt iavg=5e-05 sample 188              0.24642  0.76378   met on the schematic
=======================================================================================  ======================  =======  ====  ====================================  =======  ========  ====================

=============  =======  =========  ==========  =================  =================
Place          Samples  Mean (mV)  Sigma (mV)  Mean-3 sigma (mV)  Mean+3 sigma (mV)
=============  =======  =========  ==========  =================  =================
tt iavg=0      300      +0.038     1.603       -4.771             +4.848
tt iavg=5e-05  300      +0.043     1.603       -4.767             +4.852
=============  =======  =========  ==========  =================  =================

Post-amplifier blocks
---------------------

``signoff sim benches/crossings/crossings.toml la_fwd la_dcoc_dc --samples 0 -j 8`` ran on
commit 3faf6f6 with the post-amplifier rows then held in the crossing configuration, every
block of coral_la as schematic. It took 54 s. Those rows now stand in a configuration of their
own, benches/crossings/la_blocks.toml, which ``make crossings`` runs after the chain's.

- **The post-amplifier's gain misses 40 dB hot with low resistors:** 34.7 dB at ss_hot_rclow
  and 36.4 dB at ff_hot_rclow, against 44.8 dB to 51.5 dB at the locked corners. Each stage's
  gain is gm times RL, and low resistors at 85 C take about 1.3 dB a stage away. The
  bandwidth (at least 1771 MHz), the limited swing (452 mV to 646 mV) and every margin hold
  there. The row stays in that configuration and is listed in signoff/pending. A
  bias whose current follows the load resistors would hold gm times RL and is the first
  thing to try.
- la_dcoc keeps vc 0.166 V below its high end (ff_hot_rchigh) and 0.78 V above its low end,
  and its steering tails 0.22 V of margin at -80 uA (ss_hot_rclow).
- The receiver's own benches (benches/la/) were not run at the crossings.

What was not run
----------------

- The noise, eye and power benches are not run at the crossings, and no crossing takes more
  than 30 mismatch samples.
- The crossings were not repeated at 1.89 V on the present design.
- The trim search and the start-up and overload transients were not run at the crossings.
  Each crossing uses the code of its process.
- The schematic headroom run (core_ac) has no wire resistance, because its device probes need the
  schematic core.

Earlier design
--------------

The figures below come from the earlier design, before the dummy photodiode moved to the
board and the Ce bank was widened, and are to be rerun. ``make crossings`` then ran
``signoff sim`` for each bench and corner and judged the values in its own script, on commit
aa92c32, and ``make offset-300`` ran on commit 5e799e4, with the trim codes of the trim search
(slow 0001, typical 0011, fast 0011). The block benches simulated every block as schematic,
and the chain benches the extracted core with the other blocks as schematic.

Results of the earlier design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

All 384 judged figures are met, and no block stops working at any crossing.

- The transimpedance is least at ff_hot_rclow, 66.46 dBOhm at 50 uA, 4.5 dB inside the row
  (Design review, DR4, estimated about 61.5 dBOhm for low resistors at 85 C before the design).
- The bandwidth is least there too, 1137 MHz at zero light, and meets the 1 GHz stretch row
  at every crossing.
- Peaking is at most 1.19 dB and the TIA's own peaking at most 0.050 dB, both at
  ff_cold_rchigh, where the fast code's largest Ce meets high capacitors. That peaking is
  under the 2 dB row but over the 1 dB that the trim search keeps at the locked corners.
- The offset loop keeps at least 79.6 degrees of phase margin (ff_cold_rchigh) and a cutoff
  of at most 113 kHz (ss_cold_rclow). The offset stays within 5.23 mV (ff_cold_rchigh, 30
  samples).
- vc keeps 0.30 V above its low end (ff_hot_rclow, zero light) and 0.18 V below its high end
  (ss_cold, 50 uA) in every sample. The sink's own bench, which adds 6 uA of offset current,
  reads 0.152 V at ss_cold.
- The least headroom is the equalizer tail at ss_cold, 0.142 V (core_ac). In the worst of 30
  samples the buffer sinks keep 0.167 V (ss_cold) and the integrator tail 0.190 V
  (ss_cold_rclow).

The earlier record, on commit 859c9cb with the earlier trim codes (slow 1001, typical 1010,
fast 1011), also met all 384 figures. Its least bandwidth was 917 MHz (ff_hot_rclow) and its
largest peaking 0.31 dB (ff_cold_rchigh).

The first record, on commit e68c3ca with the first offset sink and the first integrator,
missed six headroom figures. The steering pair's tail was 14 mV out of saturation in the worst
sample at ss_hot_rclow and 6 mV at ff_hot_rclow, and the integrator tail 2 mV at
ss_cold_rclow. The sink was then replaced by the degenerated sink and reserve, and the
integrator's mirror diode moved into weak inversion (Design notes, Offset loop). Neither
figure is missed in the record of aa92c32.

Offset over 300 samples, earlier design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Made by ``make offset-300`` (``signoff sim signoff/coral_rx.toml offset --corner tt --samples 300 -j 2 --out build/crossings/offset_300``) on commit 5e799e4, with the extracted core and the other blocks as schematic.

========  =======  =========  ==========  =================  =================  =====================  ==============
iavg (A)  Samples  Mean (mV)  Sigma (mV)  Mean-3 sigma (mV)  Mean+3 sigma (mV)  \|mean\|+3 sigma (mV)  Margin to 8 mV
========  =======  =========  ==========  =================  =================  =====================  ==============
0         300      +0.017     1.473       -4.403             +4.437             4.437                  +3.563
5e-05     300      +0.022     1.473       -4.398             +4.441             4.441                  +3.559
========  =======  =========  ==========  =================  =================  =====================  ==============

=================  ===================  =======================  =============
Figure             Least at iavg 0 (V)  Least at iavg 5e-05 (V)  Limit
=================  ===================  =======================  =============
vc_margin_low_v    0.329                0.785                    at least 0.15
vc_margin_high_v   0.655                0.244                    at least 0.15
buf_sink_margin_v  0.317                0.317                    at least 0
sink_margin_v      1.065                0.746                    at least 0
reserve_margin_v   0.616                0.616                    at least 0
int_tail_margin_v  0.331                0.331                    at least 0
=================  ===================  =======================  =============

The mean is within 0.03 mV of zero, so the systematic part is negligible. With sigma at
1.47 mV, \|mean\|+3 sigma is 4.44 mV at both photocurrents, 3.6 mV inside the specification's
8 mV and inside the design review's budget of 5.5 mV. Every margin that the offset bench
prints stays positive in all 600 runs.

Figures at every crossing, earlier design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each cell is the worst value of the row at that corner and photocurrent, over 30 mismatch
samples where the row takes them. The offset row gives the worse of mean -/+ 3 sigma. Least
margin is in the row's unit, and "(miss)" marks a value outside its limit.

Made by ``make crossings`` (``signoff sim CONFIG BENCH --corner NAME -j 2``) on commit aa92c32. The block benches use benches/crossings/crossings.toml, with every block as schematic. The chain benches (ac, dcoc_loop, offset) use benches/crossings/chain.toml, with the extracted core and the other blocks as schematic.

core_ac
^^^^^^^

=================  =====  =====  ============  =======  ============  =============  ============  =============  ==============  ============  ==============
Figure             iavg   Unit   Limit         ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
=================  =====  =====  ============  =======  ============  =============  ============  =============  ==============  ============  ==============
zt_dbohm           0      dBOhm  at least 62   70.59    66.47         69.28          67.46         67.71          70.63           +4.47         ff_hot_rclow
zt_dbohm           5e-05  dBOhm  at least 62   70.58    66.46         69.26          67.45         67.7           70.62           +4.46         ff_hot_rclow
bw_mhz             0      MHz    at least 800  1715     1203          1422           1278          1453           1840            +403          ff_hot_rclow
bw_mhz             5e-05  MHz    at least 800  1717     1204          1424           1280          1454           1841            +404          ff_hot_rclow
peaking_db         0      dB     at most 2     0.6041   0             0.5483         0             0              1.077           +0.923        ff_cold_rchigh
peaking_db         5e-05  dB     at most 2     0.6076   0             0.5531         0             0              1.08            +0.92         ff_cold_rchigh
tia_peaking_db     0      dB     at most 1     0.03551  0             0.04173        0             0              0.0396          +0.958        ff_hot_rchigh
tia_peaking_db     5e-05  dB     at most 1     0.03694  0             0.04323        0             0              0.04089         +0.957        ff_hot_rchigh
tia_tail_margin_v  0      V      at least 0    0.1821   0.3359        0.208          0.2527        0.2937         0.2771          +0.182        ss_cold
tia_tail_margin_v  5e-05  V      at least 0    0.1825   0.3364        0.2089         0.2532        0.2939         0.2775          +0.183        ss_cold
eq_tail_margin_v   0      V      at least 0    0.1422   0.2778        0.155          0.1894        0.2492         0.2404          +0.142        ss_cold
eq_tail_margin_v   5e-05  V      at least 0    0.1425   0.278         0.1554         0.1897        0.2493         0.2406          +0.142        ss_cold
buf_sink_margin_v  0      V      at least 0    0.2147   0.3818        0.2712         0.2715        0.3161         0.3226          +0.215        ss_cold
buf_sink_margin_v  5e-05  V      at least 0    0.2154   0.3823        0.2724         0.2722        0.3164         0.3232          +0.215        ss_cold
=================  =====  =====  ============  =======  ============  =============  ============  =============  ==============  ============  ==============

tia_dummy
^^^^^^^^^

==============  =====  ====  =========  =======  ============  =============  ============  =============  ==============  ============  =============
Figure          iavg   Unit  Limit      ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
==============  =====  ====  =========  =======  ============  =============  ============  =============  ==============  ============  =============
tia_peaking_db  0      dB    at most 1  0.03551  0             0.04173        0             0              0.0396          +0.958        ff_hot_rchigh
tia_peaking_db  5e-05  dB    at most 1  0.03694  0             0.04323        0             0              0.04089         +0.957        ff_hot_rchigh
==============  =====  ====  =========  =======  ============  =============  ============  =============  ==============  ============  =============

dcoc_int_dc
^^^^^^^^^^^

==============  ====  ====  ============  =======  ============  =============  ============  =============  ==============  ============  ============
Figure          iavg  Unit  Limit         ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
==============  ====  ====  ============  =======  ============  =============  ============  =============  ==============  ============  ============
vc_low_0p25_v   -     V     at most 0.3   0.02436  0.07183       0.07183        0.0774        0.02436        0.02294         +0.223        ss_hot_rclow
vc_high_0p25_v  -     V     at least 1.4  1.71     1.71          1.71           1.71          1.71           1.71            +0.31         ff_hot_rclow
vc_low_0p55_v   -     V     at most 0.3   0.01644  0.03927       0.03927        0.04144       0.01644        0.0156          +0.259        ss_hot_rclow
vc_high_0p55_v  -     V     at least 1.4  1.71     1.71          1.71           1.71          1.71           1.71            +0.31         ff_hot_rclow
==============  ====  ====  ============  =======  ============  =============  ============  =============  ==============  ============  ============

dcoc_int_loop
^^^^^^^^^^^^^

================  ====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  =============
Figure            iavg  Unit  Limit        ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
================  ====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  =============
tail_margin_v     -     V     at least 0   0.3236   0.3602        0.4706         0.4441        0.2224         0.2391          +0.222        ss_cold_rclow
pair_margin_v     -     V     at least 0   0.5703   0.6024        0.492          0.4835        0.6714         0.689           +0.484        ss_hot_rclow
phase_margin_deg  -     deg   at least 55  74.51    74.06         75.9           73.47         72.44          75.2            +17.4         ss_cold_rclow
================  ====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  =============

dcoc_sink_dc
^^^^^^^^^^^^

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
^^

=================  =====  =====  =======================  =======  ============  =============  ============  =============  ==============  ============  ==============
Figure             iavg   Unit   Limit                    ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
=================  =====  =====  =======================  =======  ============  =============  ============  =============  ==============  ============  ==============
zt_dbohm           0      dBOhm  at least 62              70.4     66.47         69.29          67.26         67.5           70.63           +4.47         ff_hot_rclow
zt_dbohm           5e-05  dBOhm  at least 62              70.39    66.46         69.29          67.25         67.49          70.63           +4.46         ff_hot_rclow
bw_mhz             0      MHz    at least 800             1562     1137          1283           1226          1402           1648            +337          ff_hot_rclow
bw_mhz             5e-05  MHz    at least 800             1563     1138          1283           1227          1404           1649            +338          ff_hot_rclow
peaking_db         0      dB     at most 2                0.7687   0             0.6052         0             0              1.189           +0.811        ff_cold_rchigh
peaking_db         5e-05  dB     at most 2                0.7733   0             0.6089         0             0              1.194           +0.806        ff_cold_rchigh
lf_cutoff_khz      0      kHz    at most 300              65.66    44.2          41.17          47.45         70.67          66.84           +229          ss_cold_rclow
lf_cutoff_khz      5e-05  kHz    at most 300              96.89    73.95         63.42          79.94         112.6          97.69           +187          ss_cold_rclow
tia_peaking_db     0      dB     at most 1                0.04194  0             0.04545        0             0              0.04625         +0.954        ff_cold_rchigh
tia_peaking_db     5e-05  dB     at most 1                0.04604  0             0.04821        0             0              0.04997         +0.95         ff_cold_rchigh
bw_mhz             0      MHz    at least 1000 (stretch)  1562     1137          1283           1226          1402           1648            +137          ff_hot_rclow
bw_mhz             5e-05  MHz    at least 1000 (stretch)  1563     1138          1283           1227          1404           1649            +138          ff_hot_rclow
buf_sink_margin_v  0      V      at least 0               0.2189   0.3806        0.2696         0.2748        0.3196         0.3207          +0.219        ss_cold
buf_sink_margin_v  5e-05  V      at least 0               0.2189   0.3806        0.2697         0.2748        0.3196         0.3207          +0.219        ss_cold
sink_margin_v      0      V      at least 0               1.047    1.098         0.9413         1.111         1.186          1.029           +0.941        ff_hot_rchigh
sink_margin_v      5e-05  V      at least 0               0.7141   0.7909        0.5573         0.8076        0.9226         0.689           +0.557        ff_hot_rchigh
reserve_margin_v   0      V      at least 0               0.6175   0.6936        0.4308         0.7195        0.8465         0.577           +0.431        ff_hot_rchigh
reserve_margin_v   5e-05  V      at least 0               0.6175   0.6937        0.4308         0.7195        0.8465         0.577           +0.431        ff_hot_rchigh
int_tail_margin_v  0      V      at least 0               0.3193   0.3614        0.472          0.4408        0.2188         0.2409          +0.219        ss_cold_rclow
int_tail_margin_v  5e-05  V      at least 0               0.3193   0.3614        0.472          0.4408        0.2188         0.2409          +0.219        ss_cold_rclow
=================  =====  =====  =======================  =======  ============  =============  ============  =============  ==============  ============  ==============

dcoc_loop
^^^^^^^^^

======  =====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  ==============
Figure  iavg   Unit  Limit        ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
======  =====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  ==============
pm_deg  0      deg   at least 55  83.24    86.09         85.34          85.67         84.32          83.16           +28.2         ff_cold_rchigh
pm_deg  5e-05  deg   at least 55  79.56    83.21         82.56          82.38         80.49          79.55           +24.6         ff_cold_rchigh
======  =====  ====  ===========  =======  ============  =============  ============  =============  ==============  ============  ==============

offset
^^^^^^

=================  =====  ====  =============  =======  ============  =============  ============  =============  ==============  ============  ==============
Figure             iavg   Unit  Limit          ss_cold  ff_hot_rclow  ff_hot_rchigh  ss_hot_rclow  ss_cold_rclow  ff_cold_rchigh  Least margin  At
=================  =====  ====  =============  =======  ============  =============  ============  =============  ==============  ============  ==============
offset_mv          0      mV    -8 to 8        5.021    5.138         5.133          5.032         5.023          5.223           +2.78         ff_cold_rchigh
offset_mv          5e-05  mV    -8 to 8        5.025    5.142         5.139          5.037         5.026          5.227           +2.77         ff_cold_rchigh
buf_sink_margin_v  0      V     at least 0     0.1674   0.34          0.2229         0.2363        0.2748         0.2638          +0.167        ss_cold
buf_sink_margin_v  5e-05  V     at least 0     0.1674   0.34          0.2229         0.2363        0.2748         0.2638          +0.167        ss_cold
sink_margin_v      0      V     at least 0     0.983    1.046         0.8817         1.062         1.131          0.9593          +0.882        ff_hot_rchigh
sink_margin_v      5e-05  V     at least 0     0.6515   0.7424        0.5004         0.7615        0.8695         0.6206          +0.5          ff_hot_rchigh
reserve_margin_v   0      V     at least 0     0.5236   0.6242        0.3465         0.6534        0.7694         0.476           +0.346        ff_hot_rchigh
reserve_margin_v   5e-05  V     at least 0     0.5236   0.6242        0.3465         0.6534        0.7694         0.476           +0.346        ff_hot_rchigh
int_tail_margin_v  0      V     at least 0     0.2855   0.3365        0.4425         0.4174        0.1904         0.2041          +0.19         ss_cold_rclow
int_tail_margin_v  5e-05  V     at least 0     0.2855   0.3365        0.4425         0.4174        0.1904         0.2041          +0.19         ss_cold_rclow
vc_margin_low_v    0      V     at least 0.15  0.4273   0.2989        0.3179         0.3318        0.4104         0.3956          +0.149        ff_hot_rclow
vc_margin_low_v    5e-05  V     at least 0.15  0.873    0.7199        0.8247         0.7488        0.7794         0.8475          +0.57         ff_hot_rclow
vc_margin_high_v   0      V     at least 0.15  0.6175   0.7335        0.7227         0.6994        0.6276         0.6511          +0.468        ss_cold
vc_margin_high_v   5e-05  V     at least 0.15  0.1824   0.3352        0.2298         0.307         0.278          0.2072          +0.0324       ss_cold
=================  =====  ====  =============  =======  ============  =============  ============  =============  ==============  ============  ==============
