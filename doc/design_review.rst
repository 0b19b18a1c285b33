Design review
=============

The plan was reviewed before any circuit was designed, against the specification and its
locked limits. The reviewers worked concrete cases by hand arithmetic and the kit's model
files and simulated nothing. Each fault below was folded into the plan before design
started, and no limit was eased. A second reading of the plan and the specification added
DR8. The offset sink was changed after the first design, and one more reading of the whole
plan with that change added DR9 and DR10. The trim register was read after its first
design, with its testbenches and flow constraints, by a reviewer who had no part in it and
who ran Icarus and OpenSTA on scratch copies. That reading added DR11 to DR14.

A later reading of the landed front end put it on its board: the chip's ground apart from the
board's, ripple on vdd, dret's capacitor discharged at power-up, resistance in the core's
wiring, and a spread of photodiode capacitance. Each of DR20 to DR24 was reproduced by
simulation on a scratch copy while every row still passed. Their fixes changed the plan
(the dummy photodiode left the chip), and that change was read again before it was designed,
by a reviewer who got only the specification, the plan and the change. That reviewer
worked cases by hand and with small ngspice decks of its own, not the project's netlists, and
added DR25 to DR27. It found the rest of the change to hold: the exact board dummy, the
balance over 0 uA to 64 uA of sink current (its drain admittance moves by at most 2 uS at
1 GHz), no DC path or noise from the off copies, unchanged loop range and cutoff, and Ce
switches of 20 um (35 Ohm to 50 Ohm at 1.71 V).

A review of the landed front end on its board then moved the photodiode away from its dummy,
returned it where the product must return it, powered the chip up from discharged board
capacitors and asked for every row with wire resistance. Each of DR28 to DR31 was reproduced
on a scratch copy with the project's own benches and one stated change while every row still
passed. The plan already held pin pdb and the photodiode bias filter, so the fixes were
designed without a further review of the plan.

The post-amplifier's plan was reviewed before any design work by one fresh reader of the
specification, the plan's new sections and the locked rows of coral_la, who worked the cases
by hand from the kit's figures and simulated nothing. DR15 to DR19 are its findings. The plan
was fixed for each, and the rows named below cover them on the built receiver.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - The photodiode's 2 kOhm on iin alone with a tailed pair. The common-mode half of the
       input current sees RF + RL, so the unequal shunts turn it into a differential signal:
       Zt about 60.4 dBOhm, a shelf of +2.5 dB near 450 MHz, 2.6 dB of chain peaking.
     - serious
     - The dummy on inn copies the whole photodiode model, 0.3 pF MIM in parallel with
       2 kOhm res_high_po returned through pin dret. RF raised to 2.8 kOhm. The dummy's
       noise is budgeted.
     - ac bench at every corner and both iavg, printing Zt at 1, 100 and 500 MHz; rows
       transimpedance, peaking and tia_peaking; block bench of the TIA with and without the
       dummy resistor
   * - DR2
     - Integrator offset. An 8 um x 2 um PMOS pair with weak-inversion loads and a finite
       gain with vc far from the mirror level gives 9 mV to 13 mV against 8 mV.
     - serious
     - Two-stage Miller integrator, pair of 16 um x 4 um, long strong-inversion loads,
       separate instances, 100 kOhm ahead of each input. Budget 5.5 mV.
     - offset row, 30 samples at both iavg; project row offset_every_corner takes the same
       30 samples at every locked corner; ``make offset-300`` takes 300 samples at tt
   * - DR3
     - Offset-loop range. A five-transistor OTA cannot reach the sink gate voltage that
       50 uA needs at ss_cold, and the steeper sink then raises the cutoff to 314 kHz.
     - serious
     - Miller integrator with vc from 0.3 V to 1.4 V. gm_sink about 0.3 mS, C_int about
       4.5 pF, Gm_int about 2 uS, with 0.15 V of vc margin at both ends.
     - offset and lf_cutoff rows at every corner and both iavg; project rows vc_margin_low
       and vc_margin_high hold vc 0.15 V inside its range in every mismatch sample at every
       corner
   * - DR4
     - Transimpedance margin. The budget's items did not add up, and the buffer's body
       effect costs 2.1 dB to 2.8 dB. Low resistors at 85 C and 1.71 V give about 61.5 dBOhm.
     - serious
     - Typical target 66 dBOhm from items that add up. The trim choice keeps Zt at
       62.5 dBOhm or more.
     - ac rows at every corner; ``make crossings`` with low resistors at 85 C and 1.71 V
   * - DR5
     - A failed operating point silently becomes a short transient. The 1 uF photodiode
       return stays uncharged and pulls about 0.5 mA from iin, while ngspice exits 0.
     - serious
     - Every deck prints the voltage across the bench's 2 kOhm and an Error line above
       1 mV. The eye measurement also fails on the fallback note in the log.
     - test of the operating-point guard, which forces the fallback on the real chain;
       tests of the eye measurement's log check
   * - DR6
     - TIA tail headroom at ss_cold is 0.15 V to 0.23 V, not 0.45 V.
     - minor
     - Tail sized for a saturation voltage of 0.12 V or less.
     - the core's block bench (core_ac, schematic) prints the tail's VDS minus VDSAT, and
       ``make crossings`` judges every such margin against zero at the crossing corners; the
       chain benches print the tail's level from the extracted core's labelled net
   * - DR7
     - Sink noise at 50 uA is 106 nA to 115 nA, not 60 nA.
     - minor
     - Sinks budgeted at 110 nA with a degenerated tail. Total about 230 nA.
     - noise row at every corner and both iavg; the noise bench prints the input-referred
       noise of every block
   * - DR8
     - The rows that the specification binds to the extracted core (transimpedance,
       bandwidth, peaking, noise and eye) can all pass on the schematic alone. Wiring on
       iin, inn, tp, tn and the equalizer sources could take ss_hot from 830 MHz to
       760 MHz while CI stays green.
     - serious
     - coral_core gets its layout key in the chain's configuration, so every bench of the
       chain simulates the extracted core (capacitance only) with the other blocks as
       schematic. The core's own configuration of kind analog judges DRC, LVS and its own
       rows on the extracted netlist.
     - every row of the chain's configuration at every locked corner; ``signoff run`` of the
       core's configuration (DRC, LVS, core_alone rows at tt, ss_hot and ff_cold)
   * - DR9
     - Separately degenerated iin sink on 10 kOhm. Its source sits at 0.70 V to 0.76 V at
       ss_cold, body effect and the cold threshold lift VT to about 0.78 V, and the gate
       needs 1.53 V for 63 uA (50 uA of photocurrent, 7 uA of reserve, 6 uA of three-sigma
       offset current). That is beyond the integrator's range, so the loop rails and leaves
       about 14 mV of offset.
     - serious
     - Rs of about 6 kOhm, set from the ss_cold gate budget with body effect. The iin sink
       is short and narrow. The reserve on inn is at least 7 uA at its weakest corner.
     - project rows vc_margin_high and offset_every_corner, 30 samples at every corner and
       both iavg; sink block bench at every corner; ``make crossings``
   * - DR10
     - The source node's Cgs and Csb shunt Rs above about 100 MHz, so a wide low-VGS sink
       (40 um to 100 um by 1 um) gives 98 nA to 136 nA at 50 uA, not 40 nA.
     - minor
     - Short narrow iin sink with fT near 2.5 GHz. Sinks budgeted from noise integrated to
       1 GHz with the source capacitance, about 65 nA with the reserve.
     - sink-only noise to 1 GHz at both photocurrents in the sink's block bench; noise split
       of the chain at every corner and both iavg
   * - DR11
     - The self-checking testbench sampled re and ce only 1 ns after each clock edge, with
       load changing only at falling edges. A transparent output latch, an output register
       clocked by load, or a bypass that shows the shift register while load is high all
       passed with no failures, and put a half-shifted word (re 01, ce 00) on the trim pins
       for a 4 ns load pulse between edges.
     - moderate
     - A monitor in the testbench fails on any move of re or ce other than under reset or
       within 2 ns of an edge that saw load high. New cases: a short load pulse inside the
       high phase, and load raised in the high phase and dropped 0.5 ns after the edge.
     - logic bench (row logic_bench). The load-clocked register and the bypass were run on
       scratch copies and each now gives failures.
   * - DR12
     - One input delay of 4 ns set both minimum and maximum on sdi, so hold on the chain hop
       from an upstream sdo (about 0.2 ns after the edge at the fast corner) was never
       checked. With zero minimum delay the sdi path missed hold by 0.124 ns in the
       an unrouted mapping of the RTL.
     - moderate
     - sdi and load also get an input delay of 0 ns for hold, and the flow repairs it.
     - flow bench (row logic_hold_slack): 0.112 ns at the fast corner after routing
   * - DR13
     - The RTL wrote its enables as if statements, so an unknown or floating load was taken
       as low in simulation while the gates give unknown outputs.
     - minor
     - The enables are selects, so an unknown load gives unknown outputs in simulation too.
     - logic and reset benches (rows logic_bench and logic_reset)
   * - DR14
     - rst_n is timed against sclk with a 4 ns input delay. Released at a clock edge with
       load low, it can leave any of 16 words in the shift register. re and ce are safe,
       because the output register's input equals its reset value.
     - minor
     - Reset is released with sclk stopped or with load high, as the README states. The
       recovery and removal checks of OpenSTA stay on.
     - none beyond the flow's recovery and removal checks; the release rule is a condition
       of use
   * - DR15
     - (post-amplifier plan) Four plain resistively loaded stages of 11 dB reach about
       9.2 GHz of gain-bandwidth each into the next stage, so 1.17 GHz at tt and 1.00 GHz at
       ss_hot, against 1.5 GHz. A fifth stage gives 1.40 GHz for 11.2 mW.
     - serious
     - Every gain stage is over-neutralized by cross-coupled MIMs of about twice the pair's
       Cgd (22.4 fF). No fifth stage.
     - project rows gain (at least 40 dB) and la_bandwidth (at least 1500 MHz) at every
       corner; the post-amplifier gives 44.9 dB to 51.5 dB and 1974 MHz to 2464 MHz
   * - DR16
     - (PAM-4 plan) One linear gain that gives 150 mV at 20 uApp gives 750 mVpp to 966 mVpp at
       100 uApp, beyond the output stage's full scale. The symbol-error row with thresholds at
       the level midpoints still passes.
     - serious
     - The PAM-4 mode raises the output stage's full scale with lin and has rows of its own for
       RLM, THD and outer amplitude. The mode is not built yet, and each stage keeps split
       tails for its degeneration.
     - pending: pam4_mode and the rows pam4_function_typical and pam4_function
   * - DR17
     - (post-amplifier plan) A correction at ap and an passes through the bias resistor and the
       coupling MIM, one more pole inside the loop, which leaves 51 deg to 55 deg at ss_cold.
       The root sum of squares also understates the receiver's cutoff.
     - serious
     - la_dcoc steers the first stage's load currents only. The coupling corner (77 kHz at
       tt, 101 kHz at ff_cold) was sized from the product of the three high-pass magnitudes.
     - locked la_loop_phase_margin, 72.6 deg to 72.8 deg; project row rx_lf_cutoff, at most
       156 kHz (ff_cold, 50 uA)
   * - DR18
     - (post-amplifier plan) While limited, the correction moves at about 0.5 mV/us at the
       input, so start-up from a rail with a three-sigma offset takes 46 us to 52 us against
       50 us.
     - serious
     - A power-on RC holds la_dcoc's integrator at mid-range through transmission gates of
       kit devices until the supply has settled, and its degenerated input pair keeps half its
       rate while the output is limited.
     - locked rx_startup, 11.6 us to 25.6 us; planted fault la_dcoc_outputs_swapped caught by
       it
   * - DR19
     - (post-amplifier plan) The receiver's transients cost about 6.5 CPU minutes each, and a
       start-up bench carrying PRBS7 through 20 us would take about 28 CPU hours.
     - serious
     - The eye benches start at the settled operating point and run two pattern periods at
       8 ps steps. The 5 uApp and 100 uApp eyes run at tt, ss_hot and ff_cold only. The
       start-up bench carries no data. The planted fault aims at the start-up bench.
     - CI time printed by .ci/run for each configuration
   * - DR20
     - The dummy's 0.3 pF MIM returned to the chip's vss while the photodiode's capacitance
       returns to the board. With chip vss moved against the board, the output at tt and 0 uA
       was -5.6 dB at 100 MHz and +4.0 dB at 300 MHz (V/V), 0.56 uA per mV input-referred at
       300 MHz. 10 mV of ground bounce closed half the 20 uApp eye.
     - serious
     - The dummy photodiode left the chip (DR21). Pin inn takes a dummy photodiode on the
       board, returned with the photodiode. Returning the MIM to dret alone left 66 nA/mV to
       80 nA/mV at the corners whose MIMs are high or low (design notes).
     - project row ground_rejection (bench ground), at most 20 nA/mV from 1 MHz to 1 GHz,
       every corner, 0 and 50 uA
   * - DR21
     - The dummy's 2 kOhm res_high_po follows the resistor corner, the photodiode's 2 kOhm
       does not. vdd to output at 10 MHz and 0 uA was -38.8 dB at tt and -21.5 dB at ss_hot,
       25.6 nA input-referred per mV of ripple.
     - serious
     - Dummy photodiode on the board at pin inn, so neither its resistance nor its
       capacitance follows the chip's corners. The inputs carry each other's offset-loop
       devices switched off, so both show the chip the same drain capacitance.
     - project row supply_rejection (bench supply), at most 10 nA/mV from 1 MHz to 1 GHz,
       every corner, 0 and 50 uA; ground_rejection
   * - DR22
     - TIA tail rows carrying 1.6 mA reached the pair through one 0.2 um via2 cut at each end
       of a 0.5 um metal 2 strap, the equalizer's p tail 1 mA through a 0.6 um strap, and the
       vdd bar was 2 um of metal 1 at 4.4 mA. The capacitance-only extraction hid about
       13 Ohm in each tail path. With resistance the equalizer tail margin at ss_hot fell from
       0.079 V to 0.051 V and the least bandwidth from 1365 MHz to 1296 MHz.
     - serious
     - Straps, via arrays and supply bars sized for their current under a stated
       current-density rule (Layout section of the design notes), which took the tail paths
       from 7.7 Ohm to 2.1 Ohm (TIA) and from 18.1 Ohm to 5.3 Ohm (equalizer sp). The core is
       extracted with resistance in its own configuration and in coral_rx_rc. The eye, power
       and model rows stay on the capacitance-only extraction, because signoff's extraction
       with resistance gives the core 17,371 resistors and the eye transient did not finish in
       20 minutes. They are listed in signoff/pending with reasons that start with 'tool:'.
     - signoff/coral_core.toml (DRC, LVS, core rows) and signoff/coral_rx_rc.toml
       (transimpedance, bandwidth, peaking, noise, cutoff, loop phase margin, TIA peaking,
       board rejection) on the extraction with resistance; not covered with resistance: eye,
       bit errors, power, model
   * - DR23
     - The start-up of 0.62 us assumed both 1 uF returns charged. With dret at 0 V the offset
       took 3.5 ms to come inside 8 mV (tt, 10 uA).
     - serious
     - No part of the product charges through 2 kOhm any more. The dummy is a photodiode on
       the board, and a photodiode passes no DC current, so the benches' 1 uF returns (which
       only keep DC out of the models' 2 kOhm) start at their level, as the bench states.
     - project row startup (bench startup), at most 100 us, every corner
   * - DR24
     - The fast code already had the largest Re and Ce. At ff_cold and 0 uA the bandwidth was
       1561 MHz at 0.30 pF, 942 MHz at 0.45 pF and 763 MHz at 0.50 pF, where no code helped. At
       0.15 pF the typical code peaked 2.29 dB at ss_hot.
     - moderate
     - Ce bank widened to 0.25, 0.5, 0.75 and 1.0 pF. The trim search is run at 0.21 pF and
       0.39 pF as well, and the datasheet gives the three code tables.
     - ``make trim`` and its spread runs (outside CI, recorded in the datasheet); row
       trim_committed_code; row eq_zero_ce_steps
   * - DR25
     - (the dummy on the board) The rows model the board dummy exactly. A dummy 4 % off the
       photodiode's capacitance gives 22.6 nA/mV of ground bounce at ss_cold and 12.2 nA/mV of
       supply ripple at ff_cold in the reviewer's own TIA deck, and 5 % fails ground at every
       corner. The error is about the mismatch times omega Cpd times the inputs' common-mode
       swing (0.29 of the bounce at 1 GHz).
     - serious
     - The datasheet requires the dummy within 3 % of the photodiode in capacitance and
       shunt resistance, package and board path included. Both rejection rows also run with
       the dummy 3 % low and 3 % high in both parts.
     - rows ground_rejection and supply_rejection with the twin 4 % off in C and R, over the
       photodiode's spread (DR28), every corner, 0 and 50 uA
   * - DR26
     - (the dummy on the board) A supply-ramp deck that starts from 0 V leaves both 1 uF
       returns at 0 V, so each 2 kOhm pulls about 0.58 mA from its input, six times what the
       offset loop cancels. The decks checked only the photodiode's 2 kOhm for a true DC point.
     - minor
     - The start-up bench presets both returns from a full-supply operating point at its
       corner and says that the row measures the IP's own start-up. Every deck that checks its
       operating point now also prints the dummy's resistor voltage and an Error line above
       1 mV.
     - row startup; every chain deck's DC check
   * - DR27
     - (the dummy on the board) The plan sizes the iin sink near 20 um by 0.5 um while the
       design uses 10 um by 0.5 um. The balance rests on exact copies, and 1 fF between a
       device and its off copy costs 3 nA/mV to 5 nA/mV near 1 GHz.
     - minor
     - The off copies are exact replicas (width, length, fingers, junction areas) in the
       schematic. dcoc_sink is not drawn yet, so the copies' wiring is not checked. The
       rejection rows must run on the extraction of the coral_rx macro once it is drawn.
     - rows ground_rejection and supply_rejection on the schematic dcoc_sink; not covered
       on a drawn dcoc_sink, which does not exist yet
   * - DR28
     - The rejection rows held only with the board dummy within 3 % of the photodiode, while the
       type's spread is 0.21 pF to 0.39 pF. A 0.39 pF photodiode against a 0.30 pF dummy gave
       158.6 nA/mV of ground bounce at tt and 63.9 nA/mV to 73.6 nA/mV of supply ripple. The
       inputs' common mode follows vdd through RL and RF, and omega times the difference in
       capacitance turns it into input current, about 0.7 nA/mV per fF at 1 GHz.
     - serious
     - The board fits the unlit twin element of the photodiode die, within 4 % of the
       photodiode in capacitance and in shunt resistance. pdb's filter pole sits near
       350 MHz, where the inputs start to fall behind vdd, so that little ripple lies across
       the photodiodes. A fixed dummy still gave 18 nA/mV to 26 nA/mV with the best filter,
       and an on-chip bank would follow the MIM corner (design notes, Photodiode bias).
     - rows ground_rejection and supply_rejection at 0.21, 0.30 and 0.39 pF with the twin 4 %
       off in C and R in both directions, 100 kHz to 1 GHz, every corner, 0 and 50 uA; worst
       6.07 nA/mV and 6.04 nA/mV (ff_cold, 0.39 pF)
   * - DR29
     - The supply bench returned the photodiode's capacitance to ground. The anode sits at
       1.09 V to 1.25 V with photocurrent flowing in, so the cathode must sit above it. With
       both diodes on vdd, 3 % of mismatch gave 11.1 nA/mV to 12.0 nA/mV.
     - serious
     - pd_bias makes pdb from vdd through about 320 Ohm and 1.4 pF to the chip's vss. Every
       bench puts the photodiode between pdb and iin and the twin between pdb and inn, with
       the photocurrent source beside it and 0.5 pF from pdb to the board for pad and trace.
       The reverse bias is 0.47 V (ff_cold, 50 uA) to 0.63 V (ss_hot, 0 uA).
     - every chain bench; board bench prints pdb and the reverse bias; planted fault
       pd_bias_cap_on_vdd caught by supply_rejection
   * - DR30
     - The start-up figure read only the differential offset. With both 1 uF returns at 0 V it
       printed 0 us while iin sat at 0.65 V and the TIA tail at 12 mV 100 us after vdd reached
       90 %.
     - serious
     - Start-up ends when iin, inn, the TIA tail and vc stay within 20 mV of their operating
       points and the offset within 8 mV. pdb's board capacitance starts at 0 V. Only the
       1 uF returns of the photodiode models start at their operating voltage, as the bench
       states.
     - row startup at every corner, 0.86 us to 2.43 us
   * - DR31
     - The eye, bit-error, power and model rows of the chain with wire resistance were pending
       with 'tool:' reasons, although the command takes the project's own extraction through
       the cell's extracted key. 15,825 of signoff's 17,371 resistors sat in the vss mesh.
     - serious
     - ``make extract`` writes the core with wire resistance merged within 0.05 Ohm and vss
       merged whole (about 2,200 resistors), and signoff/coral_rx.toml judges every row on it,
       the trim search included. It agrees with signoff's own extraction within 0.25 % on
       bandwidth, transimpedance and noise at tt and ss_hot. The configuration coral_rx_rc
       and its pending rows are gone.
     - every row of signoff/coral_rx.toml; the vss mesh with resistance in
       signoff/coral_core.toml
   * - DR32
     - (the documents) The datasheet allowed 20 pF on pdb, which fails both board rows with the
       twin 4 % off.
     - serious
     - The datasheet and design notes say to fit no decoupler there.
     - no row; the benches carry 0.5 pF
