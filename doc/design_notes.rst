Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures come from
simulations of the named bench at the named corner, run through ``signoff sim``. Block
benches simulate every block as schematic. Chain benches simulated the schematic core until
the core was drawn, and its extraction after that, with the other blocks as schematic. Each
entry from after that point says so.

TIA and equalizer
-----------------

- **TIA tail margin of 0.022 V at ss_hot, iavg 0.** The load drop is largest at ss_hot, so
  that corner, not ss_cold, is the tightest. RL went from 480 Ohm to 450 Ohm, the pair from
  70 um to 90 um and the tail from 648 um to 864 um, which gives 0.078 V (core_ac).
- **Buffer sinks with 0.254 V at ss_cold.** The equalizer outputs sat at 1.18 V. RL_eq went
  from 500 Ohm to 450 Ohm, which lifts them and gives 0.276 V (core_ac).
- **Noise of 276 nA at tt, 98 nA of it from the equalizer tails.** The separate tail on each
  side puts its noise into the differential output through Re at low frequency. The tails
  now run at L = 1 um and gm/ID 10 with a lower Re, and give 61 nA (core_ac).
- **Equalizer tails with 0.013 V of margin at ss_hot.** They ran at gm/ID 8. They now run at
  gm/ID 10 with a wider pair for a lower VGS, which gives 0.077 V (core_ac).
- **Re trim with its best code at the end of the bank.** The first bank spanned 400 Ohm to
  250 Ohm and the best code was the lowest Re at every corner. The bank now spans 286 Ohm
  to 200 Ohm, so the chosen 222 Ohm sits inside it (trim sweep of the 16 codes at all four
  corners).

- **Noise contributions of NaN at ff_cold.** The nodes between each Ce capacitor and its switch
  had no DC path, so they settled at vss, and the switch's channel noise at zero VDS and
  zero VSB read NaN in ``.noise``. ngspice left it out of the total, which made the figure
  quietly incomplete, and the noise split refused the record. Each such node is now held at
  the source level by 20 kOhm. The switches then sit 0.4 V higher, which costs 2.5 % of
  bandwidth at tt (noise and ac benches).

Board rejection
---------------

These figures come from the chain benches ground and supply on the schematic core, at 0 and
50 uA, because the drawn core still carried the old dummy when they were run. Each is the
input-referred current per mV, worst from 1 MHz to 1 GHz.

- **Dummy MIM returned to dret, 66 nA/mV to 80 nA/mV of ground bounce at ss_hot, ff_cold and
  ss_cold** (14 nA/mV at tt). With the MIM on vss it was 1.7 uA/mV at 1 GHz, the photodiode's
  own omega Cpd. On dret the rest came from the mismatch of the two shunts, which the chip's
  corners set: res_high_po moved the dummy's 2 kOhm by 15 % to 18 % (36 nA/mV at 10 MHz, ss_hot)
  and the MIM corner moved its 0.3 pF by about 11 % (87 nA/mV at 1 GHz). Supply ripple gave
  7 nA/mV at tt, 27 nA/mV at ss_hot and 43 nA/mV at ff_cold. A resistor trim could not reach the
  MIM's part without more trim bits, so the dummy left the chip. Pin inn (formerly dret) now
  takes a dummy photodiode on the board.
- **Exact dummy on the board, still 19 nA/mV to 24 nA/mV of ground bounce near 1 GHz.** The iin
  sink (10 um by 0.5 um) puts its drain capacitance on iin alone, and inn carried only the three
  small reserve units. That unequal capacitance to the chip's vss turned the common-mode
  bounce differential. dcoc_sink now carries an off copy of the sink on inn and off copies of
  the reserve units on iin. Ground bounce then gives 0.3 nA/mV to 1.1 nA/mV and supply ripple
  0.65 nA/mV to 2.0 nA/mV at the four corners.

Photodiode bias
---------------

The photodiode's and the dummy's cathodes return to pin pdb, which pd_bias makes from vdd
through about 320 Ohm (res_high_po of 5.73 um by 4.4 um, with its heads) and decouples to the
chip's vss with 1.4 pF. The figures below are the input-referred current per mV of supply
ripple, worst from 100 kHz to 1 GHz, from the board bench (``signoff sim signoff/coral_rx.toml
board``) on the capacitance-only extraction of the core, while the filter was being chosen. A
dummy of 0.309 pF against a 0.3 pF photodiode stands for a 3 % twin, and a fixed 0.3 pF dummy
against a 0.39 pF photodiode for a dummy that does not follow the photodiode.

- **A 20 pF decoupler on pdb gave 6.2 nA/mV (tt) and 7.4 nA/mV (ff_cold) with a 3 % twin, and
  53 nA/mV to 61 nA/mV with the fixed dummy.** With pdb held still, the whole common-mode
  ripple of the inputs lies across both photodiodes. The inputs follow vdd through RL and RF
  up to a few hundred MHz, so that ripple is large and any difference of capacitance turns it
  into input current.
- **The filter's pole was moved up to where the inputs fall behind vdd.** With that resistor and
  0.8 pF to 1.25 pF the 3 % twin gave 2.2 nA/mV to 3.5 nA/mV at the four corners, and the
  fixed dummy against 0.39 pF still 18 nA/mV to 26 nA/mV. At 100 MHz pdb follows vdd while the
  inputs already lag by about 18 %, and no first-order filter follows that lag at both ends of
  the band. So a fixed dummy can't serve the type's spread, and the board fits the unlit twin
  element of the photodiode die (1.4 pF was kept, about 0.45 ns with the resistor's heads).
- **A capacitance bank on inn was not built.** Its MIM moves by about 11.6 % with the chip's
  cap corner while the photodiode does not, 35 fF at 0.3 pF, which is the fixed dummy's case
  above. It would need a code per chip from a calibration as well as per photodiode.
- **The twin's tolerance.** On the project's extraction with resistance, at the four corners,
  0 and 50 uA and 0.21, 0.30 and 0.39 pF, a twin whose C and R each lie 3 % off (both ends,
  same and opposite directions) gives at most 5.08 nA/mV of ripple and 5.10 nA/mV of bounce,
  and 4 % gives 6.08 nA/mV and 6.06 nA/mV (ff_cold, 0.39 pF, 50 uA in both). The datasheet
  names 4 %, which keeps about 40 % of margin on the supply row. Wider tolerances were not run.
- **Capacitor of pd_bias returned to vdd, caught only at 4 %.** pdb then follows vdd at every
  frequency. With a 3 % twin that gave 9.55 nA/mV (ss_hot, 0.39 pF, capacitance-only
  extraction), inside the 10 nA/mV row, and so did pd_bias's resistor returned to vss
  (7.67 nA/mV at tt and ff_cold) and the subcircuit's supply ports exchanged (9.79 nA/mV).
  With a 4 % twin the first gives 13.4 nA/mV on the extraction with resistance, and it is the
  planted fault of pd_bias.
- **Board capacitance on pdb.** The benches carry 0.5 pF from pdb to the board's ground for the
  cathode's pad, bond and trace. With 0, 1, 2, 5 and 20 pF there instead and a 3 % twin,
  ripple reads 5.19, 5.12, 5.51, 6.77 and 7.78 nA/mV and bounce 5.19, 5.16, 6.17, 9.45 and
  12.0 nA/mV (ff_cold, 0.39 pF, 50 uA, capacitance-only extraction). A decoupler on pdb is
  not needed. With the 4 % twin that the datasheet names, 20 pF fails both board rows.
- **Ground bounce now reads nearly as supply ripple.** The photodiode and its dummy sit between
  two pins of the chip, so the board reaches the chip only through the regulator and the
  reference current, and moving the chip's vss against the board moves vdd - vss.

Output buffer
-------------

- **Buffer sink margin of 0.042 V at ss_hot.** The sinks ran at gm/ID 8 (VDSAT 0.19 V) and
  the followers at gm/ID 10. The sinks now run at gm/ID 12 with 140 um and the followers
  at 46 um, which gives 0.169 V at ss_hot (ac bench). The output common mode rises to
  0.68 V at ff_cold, which the integrator's input stage must accept.
- **Buffer noise of 33.5 nA of the chain's 252.1 nA at ss_hot, 50 uA** (chain noise bench,
  drawn core from its extraction). Each follower gave 17.8 nA and each sink 15.7 nA. A
  sink's current noise reaches the output divided by the follower's gm, so both parts fall
  with a larger follower gm, and the sink's part also falls with a lower sink gm. Doubling
  the follower width alone gave 27.6 nA, and so did 1.5 times the current at the old
  densities. The buffer now runs at 1.2 mA a side, with followers of 138 um (gm/ID 14) and
  sinks of 210 um by 1 um on a 1:60 mirror, which gives 22.0 nA. The chain reads 245.8 nA
  at ss_hot, 50 uA, its worst corner (Bias has the rest of this change). The cost is
  0.8 mA more from the supply (12.27 mW at tt, power bench) and a buffer output 40 mV to
  50 mV higher. That leaves the integrator tail 0.128 V in the worst of 30 samples at
  ff_cold instead of 0.167 V, and the buffer sinks 0.131 V in the worst sample at ss_hot
  (offset bench). The least bandwidth is 1170 MHz at ss_hot (ac bench).

Bias
----

- **Bias noise of 17.2 nA at ss_hot and 18.5 nA at ff_cold, 50 uA, against 5.4 nA at tt**
  (chain noise bench, drawn core). Almost all of it came through the TIA tail, which mirrors
  ib_tia 1:120, from xmnp (10.8 nA), xmref (9.8 nA), xmpref (5.9 nA) and xmptia (6.3 nA).
  The other branches gave under 0.3 nA each, and the reserve's mirror on inn only 0.24 nA,
  because its gate filter sits at 0.4 MHz. A current into ib_tia reaches the output with
  3170 Ohm at 1 MHz at ss_hot against 353 Ohm at tt. The tail's noise is common mode, and it
  turns differential through an input asymmetry that is much larger away from tt (at 1 MHz
  and ss_hot, iin and inn reach the output with 3920 Ohm and 4340 Ohm, at tt with 3450 Ohm
  and 3490 Ohm). The NMOS and PMOS gate lines of the bias block now each pass through
  200 kOhm to 2 pF, which leaves xmptia and xmnint, 7.5 nA at ss_hot. The filters change no
  DC level, and the offset stays within -4.75 mV to 5.21 mV at every corner (offset bench).

Offset loop
-----------

- **Integrator tail at 0.57 uA instead of 0.23 uA.** A narrow PMOS mirror output (0.7 um)
  carries far more than its W/L and drifts over corners. The tail is now 1 um by 5.5 um and
  gives 0.23 uA to 0.26 uA at every corner (dcoc_int_loop).
- **Miller node 131 mV below the mirror level.** This followed from the tail error, which ran
  the loads at 2.4 times their current. With the tail fixed and the second stage at 4 um by
  4 um, the shift is within 10 mV and the systematic offset is under 0.05 mV
  (dcoc_int_dc).
- **Integrator and bias noise reaching the TIA inputs through vc, 120 nA and 60 nA at tt.** The
  second stage and its mirror put broadband noise on vc. A 50 kOhm and 1.5 pF filter at the
  vc gate of the sink cuts both to about 17 nA, and costs about 8 degrees of loop phase
  margin at ss_cold (chain noise and dcoc_loop).
- **Sink gate at 1.265 V at ss_cold with the planned 20 um by 0.5 um sink on 6 kOhm**
  (dcoc_sink_dc, ss_cold). At 64 uA (50 uA, the reserve and 6 uA of offset current) this left
  only 0.135 V below 1.4 V, because the 6 kOhm reads 6.5 kOhm at -40 C with high resistors. A
  10 um by 0.5 um sink on 5 kOhm needs 1.248 V, and its smaller source node also makes it
  quieter (sink and reserve 63.1 nA against 65.8 nA at ss_hot and 50 uA).
- **Reserve noise of 32 nA and reserve margin of -0.012 V at ss_hot** with a 1 um by 4 um
  reserve on 50 kOhm (dcoc_sink_dc, zero light). The long device's source capacitance shunts
  the 50 kOhm inside the noise band, so its channel noise returns, and its 0.4 V VDSAT on top
  of the 0.4 V drop used up the headroom. Three separate 0.64 um by 0.5 um units on 46.7 kOhm
  give about 20 nA and 0.44 V of margin.
- **No model for 0.42 um fingers** (all chain benches, tt). ngspice stopped with "could not
  find a valid modelname" for 2.1 um in five fingers at L = 0.5 um. Wider units fixed it.
- **Operating-point guard test failed with narrow or multi-finger reserve devices**
  (test_operating_point, tt). Fingers of 0.5 um hit a bin with a negative Dsub, which is
  fatal. Fingers of 0.55 um passed, but the forced transient operating point stopped at
  "timestep too small", so the deck never printed its Error line. Multi-finger 0.64 um
  devices warned of a negative Pdibl1 and left a bsim4v5.out file in the working folder.
  Separate single 0.64 um units pass with no warning.
- **Reserve of 6.69 uA in one mismatch sample at ss_cold** (offset, 30 samples, zero light,
  2:5 mirror for 8 uA). The reserve follows the bias block's output, whose PMOS mirror
  mismatch spreads it from 16.9 uA to 20.5 uA. A 3:7 mirror (8.6 uA nominal) lifts the least
  sample at any corner to 7.27 uA.
- **Cutoff of 18.5 kHz to 55.7 kHz with the old 3.4 pF** (ac, every corner). The degenerated
  sink's Gm is about 0.12 mS at 50 uA and 0.08 mS at zero light, against 0.37 mS for the
  steering pair. C_int of 1.24 pF gives 99 kHz at tt and 50 uA, and at most 141 kHz at
  ff_cold.
- **Integrator tail 36 mV out of saturation at ff_cold.** The buffer output, which is the
  integrator's input common mode, sits at 0.68 V at ff_cold against 0.32 V at ss_cold. The
  pair's common source sat a VSG of 1.09 V above it, and the tail of 1 um by 5.5 um shared the
  0.16 V VDSAT of its 60 um by 2 um diode at 20 uA. The tail kept -36 mV nominal and -62 mV in
  the worst of 30 samples, and Gm_int fell by about 15 %. The cold crossings were no better,
  with -2 mV at ss_cold_rclow and +1 mV at ff_cold_rchigh in their worst samples. The diode is
  now 240 um by 2 um, so it runs in weak inversion at 20 uA, and the tail (4 um by 3.5 um,
  0.22 uA) and the load (60 um by 2 um, 5 uA) mirror it with a VDSAT of 0.07 V to 0.09 V. The
  pair keeps its area as 32 fingers of 1 um by 2 um, whose lower threshold takes another
  0.15 V off its VSG. The worst sample keeps 0.167 V at ff_cold and 0.233 V at ss_cold_rclow
  (offset bench, drawn core from its extraction), the offset stays within -4.53 mV to 4.51 mV, and Gm_int is 1.8 uS to 2.4 uS
  (dcoc_int_loop).
- **The integrator bench read its tail at a fixed 0.4 V common mode.** It gave 0.24 V of
  margin at ff_cold, where the chain gave -0.036 V. dcoc_int_loop now takes its common mode
  from the bias block, the core and the output buffer at zero light, which come within 5 mV of
  the chain's buffer output at every locked corner and crossing.

First offset sink
~~~~~~~~~~~~~~~~~

The entries below belong to the first offset sink, a steering pair on a common 66 uA tail.
Its degeneration sat in the common tail and left the pair's differential channel noise at
the inputs (152 nA of 266 nA at tt), so it was replaced by the degenerated sink and reserve
above.

- **Sink tail with 0.02 V of VDS margin.** Units of 7 um by 1 um with 3 kOhm used up the
  headroom. Units of 14 um with 2 kOhm and a 12.5 kOhm reference resistor give 0.04 V to
  0.09 V while vc stays at least 0.19 V below 1.4 V (dcoc_sink_dc).
- **One mismatch sample at ss_cold and 50 uA drove vc to the rail.** The tail gave only 55 uA
  because its mirror output sits at a low VDS, which left nothing for the TIA's own offset
  current (sigma about 2 uA) on top of 50 uA. Units of 17 um raise the tail to 63 uA to
  64 uA, and the least inn-side current over 30 samples is 1.8 uA (chain offset run).
- **Sink noise of 150 nA to 170 nA against the plan's 110 nA.**
  In ``.noise`` the nfet_01v8 shows a noise factor of about 2 at L = 1 um to 4 um, so 110 nA
  needs gm_sink near 0.18 mS, which pushes vc at 50 uA out of range. Degenerating the pair
  by 2 kOhm lowered neither the noise nor the noise per unit of gm, and was removed. The
  chain met the 400 nA row with this sink, which was then replaced.
- **The first sink noise bench read its own source resistors.** The sense node was a voltage
  node. The bench resistors are now noiseless and the noise is read across the drains.

Layout
------

- **RL and RF could not be split in series.** Their widths (5.73 um and 1.41 um) are kit
  strip widths, but a split in series for interdigitation adds a second head resistance,
  which raises RL by about 16 % and RF by about 10 % (model of res_high_po). Each is now two
  strips in parallel, 2 x 2.85 um for RL and 2 x 0.69 um for RF, and the schematic follows at
  5.70 um by 6.78 um and 1.38 um by 10.94 um, which keeps 450 Ohm and 2.8 kOhm. The drawn
  strips come out 0.3 % (RL) and 0.7 % (RF) below the schematic, because each narrow strip
  carries its own head.
- **Resistors extracted as res_generic_po.** The GDS was written after Magic had loaded its
  DRC style, and the resistor implant (RPM) was then missing from the written cells, so LVS
  read every poly resistor as the generic one. The script now writes the GDS before its DRC
  check (signoff extract).
- **Extracted core against its schematic (core_alone, tt, 0 uA).** The TIA's bandwidth at tp
  and tn falls from 876 MHz to 844 MHz and the bandwidth at the buffer outputs from 1383 MHz
  to 1299 MHz. Midband transimpedance at tp and tn moves from 65.36 dBOhm to 65.31 dBOhm. The
  schematic here carries no estimated wire loads.
- **inn carried 22.1 fF of wiring capacitance to vss against 7.3 fF on iin (signoff extract).**
  The long metal 4 run from the dummy MIM added only 1.3 fF of the difference. Most of it was
  the MIM itself, because Magic counts the metal 4 over the top plate as capacitance to the
  bottom plate, which is vss here. The generator's 12 um by 12 um cell with full contact
  coverage carries 14.7 fF, and its narrowest contact strip still carries 2.0 fF. The photodiode
  on iin is off chip, so nothing matches this on iin. The dummy MIM is now drawn in the script,
  with one 2 um strip of top plate contacts at the corner nearest the inn track (0.6 fF). It
  sits below the input tracks, so that iin still leaves to the left on metal 3, and about 3 um
  of metal 4 joins it to the end of the inn track. The dummy resistor's head lies under the inn
  track, each input track ends just past the last gate drop of its half, and the ring tap of the
  pair moved onto the ring, clear of the iin feedback drops. The extraction is capacitance only,
  so the spreading resistance of the top plate from one corner is not checked. iin now carries
  6.82 fF and inn 6.33 fF.
- **sn carried 13.3 fF more than sp.** Ce and the two n-side bank capacitors have their bottom
  plates on sn, as the schematic orders the plates, and these add about 11 fF to the substrate.
  The equalizer's two source tracks swapped nets. sn now takes the tail row next to its track,
  sp takes the lower row with the link through track g, and the sn track is 1 um wide instead of
  1.4 um.

- **Ce reads about 5 % high in the extraction (open, within every row).** The same Magic
  effect puts about 21 fF between sp and sn over the top plate of Ce, so every extracted run
  sees a slightly lower equalizer zero than the schematic. The rows hold with it (chain
  configuration, every corner), and the trim code was left as it is. Drawing Ce like the
  dummy MIM, with a corner contact strip, would remove most of it.

Capacitances are read from the capacitors of the netlist that ``signoff extract`` writes,
summed for each pair of nets. Total wiring capacitance went from 863 fF to 839 fF and the
area from 12767 um2 to 12703 um2. tp and tn were within 10 % before and were left alone. ep
and en differ by 0.9 fF.

.. list-table:: Extracted capacitance in fF, before and after
   :header-rows: 1

   * - Nets
     - To vss before
     - To vss after
     - Between before
     - Between after
   * - iin, inn
     - 7.26, 22.10
     - 6.82, 6.33
     - 5.26
     - 4.02
   * - tp, tn
     - 11.80, 12.40
     - 11.82, 12.40
     - 12.10
     - 12.10
   * - sp, sn
     - 36.49, 49.77
     - 41.83, 44.26
     - 39.87
     - 35.64
   * - ep, en
     - 4.83, 3.93
     - 4.83, 3.93
     - 6.02
     - 6.02

In ``signoff run`` of coral_core (core_alone), the TIA's bandwidth at tp and tn fell by 2.5 MHz
to 11.4 MHz (838 MHz at tt, 0 uA), and its own peaking fell wherever it was not zero. The extra
15 fF on inn had turned part of the common-mode half of the photocurrent into a differential
signal. Putting 14.7 fF back on inn in the extracted deck at tt gives 848 MHz again. Every row
keeps its worst case except the TIA's peaking, which is now 0.047 dB at ss_hot, 50 uA.

.. list-table:: core_alone on the extracted core, before and after
   :header-rows: 1

   * - Corner, photocurrent
     - Zt at tp and tn (dBOhm)
     - TIA bandwidth (MHz)
     - TIA peaking (dB)
     - Bandwidth at the buffer outputs (MHz)
   * - tt, 0
     - 65.31, 65.31
     - 843.9, 837.7
     - 0.002, 0.001
     - 1298.6, 1295.3
   * - tt, 50 uA
     - 65.28, 65.28
     - 841.5, 835.3
     - 0.002, 0.002
     - 1297.4, 1294.0
   * - ss_hot, 0
     - 66.35, 66.35
     - 854.4, 851.9
     - 0.046, 0.043
     - 1267.7, 1267.7
   * - ss_hot, 50 uA
     - 66.36, 66.36
     - 865.8, 863.0
     - 0.053, 0.047
     - 1284.3, 1284.2
   * - ff_cold, 0
     - 64.43, 64.43
     - 870.9, 859.5
     - 0, 0
     - 1388.7, 1376.3
   * - ff_cold, 50 uA
     - 64.34, 64.34
     - 856.0, 845.2
     - 0, 0
     - 1358.4, 1346.1

Dummy photodiode off chip, wider Ce bank and current density
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dummy photodiode now sits on the board at pin inn, so the dummy MIM, its 2 kOhm resistor
and pin dret left the layout, and the entries above on the dummy MIM describe the layout
before that. The Ce bank is drawn at its new sizes (Ce 11 um, the ce0 pair 15.7 um and the
ce1 pair 22.2 um), which widens the core by 25 um. The core's own configuration now
simulates its extraction with wire resistance (parasitics "rc"). The chain stays on the
capacitance-only extraction, for the reason in the last entry below.

We hold every DC path of the core to half of the DC limit that SkyWater gives for each layer
in the technology LEF of the sky130_fd_sc_hd library (LAYER sections, DCCURRENTDENSITY
AVERAGE, Iavg_max at Tj = 90 C). Half, because ss_hot runs at 85 C and current crowds into
the first cuts of an array. The LEF gives no limit for local interconnect, so the strips and
resistor heads are left as the generators draw them.

.. list-table:: DC current rule
   :header-rows: 1

   * - Layer
     - Kit limit
     - Our rule
   * - met1, met2
     - 2.8 mA/um
     - 1.4 mA/um
   * - met3, met4
     - 6.8 mA/um
     - 3.4 mA/um
   * - via
     - 0.29 mA a cut
     - 0.145 mA a cut
   * - via2, via3
     - 0.48 mA a cut
     - 0.24 mA a cut

.. list-table:: Paths that carry milliamperes, as drawn
   :header-rows: 1

   * - Path
     - Current
     - Drawn
     - Load
   * - TIA tail rows 2 and 3 to track e
     - 1.6 mA
     - two 2 um met4 straps, 10 via3 cuts at each end of each
     - 0.4 mA/um, 0.08 mA a cut
   * - Equalizer p tail to track f
     - 1 mA
     - three 2 um met4 straps, 10 via3 cuts at each end of each
     - 0.17 mA/um, 0.03 mA a cut
   * - TIA and equalizer pair sources, tail drains
     - 2.4 mA, 1 mA
     - one via2 cut on each strip's met2 drop
     - 0.12 mA a cut at most
   * - Loads to tp, tn, ep, en
     - 1.2 mA, 1 mA a side
     - 1.8 um met4 risers, 4 via3 cuts each, 1 um met3 tracks
     - 0.15 mA a cut, 1.2 mA/um
   * - vdd bar
     - 4.4 mA
     - 1.84 um of met1, met2 and met3 with full via arrays
     - 2.4 mA/um if met3 alone carried it
   * - vss bars
     - 3.6 mA, 4.4 mA at the pin
     - 2 um of met3
     - 2.2 mA/um

- **Tail straps with one via2 cut at each end.** The TIA's rows 2 and 3 (1.6 mA) reached
  track e through a 0.5 um met2 strap with a single via2 cut at each end, 3.3 times the kit's
  limit for a cut and 3.2 mA/um in the strap. The equalizer's p tail (1 mA) did the same
  through a 0.6 um strap. With resistance extracted (signoff extract, "rc"), the mean path
  from the tail fingers to the pair's source fingers came to 7.7 Ohm in the TIA and 18.1 Ohm
  on sp, against 4.9 Ohm on sn, whose tail drops straight onto its track. Both links are now
  met4 straps over the tail rows, two for the TIA and three for sp, which gives 2.1 Ohm and
  5.3 Ohm. What is left on sp and sn lies in the units' own strips and single-cut drops,
  which every finger has in parallel.
- **vdd bar over the rule.** It was 1.84 um of met1 carrying 4.4 mA at the pin end
  (2.4 mA/um). met2 and met3 now run over the same footprint with via1 and via2 arrays along
  its whole length, and the vdd pin is on met3.
- **vss bars over the rule.** The met3 bar under the tails was 1 um wide and carried 3.6 mA
  toward the pin. Both bars and the link between them are now 2 um wide.
- **inn carried 2 fF less than iin to vss once the dummy photodiode had gone** (7.04 fF
  against 5.05 fF, signoff extract). The iin track is 5.5 um longer, because the last iin
  gate drop lies further right, and the dummy's MIM and resistor head had made up for it.
  The outer RF strips, whose pads see more of the substrate, now feed inn instead of iin.
  This gives 6.44 fF and 5.62 fF to vss, and 9.06 fF and 9.80 fF of coupling to the tail, tp
  and tn, so each input carries about 19.1 fF in all.
- **sn carried 6.7 fF more than sp with the wider bank** (51.21 fF against 44.50 fF). The
  bottom plates of Ce, ce1n and ce0n, all on sn as the schematic orders the plates, add about
  20 fF to the substrate. The schematic was kept, and the third met4 strap on sp brings sp to
  49.94 fF against 51.60 fF on sn.

Capacitances are summed for each pair of nets from the netlist that ``signoff extract``
writes. Before is the layout with the dummy photodiode and the old bank against its own
schematic, after is this layout.

.. list-table:: Extracted capacitance in fF, before and after
   :header-rows: 1

   * - Nets
     - To vss before
     - To vss after
     - Between before
     - Between after
   * - iin, inn
     - 6.82, 6.33
     - 6.44, 5.62
     - 4.02
     - 3.67
   * - tp, tn
     - 11.82, 12.40
     - 12.27, 11.77
     - 12.10
     - 12.07
   * - sp, sn
     - 41.83, 44.26
     - 49.94, 51.60
     - 35.64
     - 32.85
   * - ep, en
     - 4.83, 3.93
     - 4.75, 3.85
     - 6.02
     - 6.02

The total wiring capacitance went from 839 fF to 958 fF and the area from 12703 um2 to
14736 um2, most of both from the larger bank. The tail resistances below come from a DC
solution of each tail net's extracted resistor network, with the tail current drawn evenly
from the tail fingers and fed evenly into the pair's source fingers. They are the mean
voltage between the two sets of fingers per ampere.

.. list-table:: Tail path resistance in Ohm, mean over fingers (worst tail finger)
   :header-rows: 1

   * - Net
     - Before
     - After
   * - TIA tail
     - 7.7 (10.8)
     - 2.1 (2.2)
   * - sp
     - 18.1 (20.2)
     - 5.3 (7.9)
   * - sn
     - 4.9 (7.7)
     - 4.9 (7.7)

- **Noise split refused the rc record** (noise, ss_hot, 50 uA, chain on "rc"). The wire
  resistors of the extraction (Rw and a number) matched no device pattern of
  coralrx.noise_split, and they carry 9.8 % of the output noise power, most of it from the
  gate poly of the input pairs. The split now counts them as core.
- **Chain too slow on the rc extraction** (eye, tt). The extraction holds 17371 resistors,
  15825 of them in the vss mesh of taps, rings and substrate, against 379 capacitors. The
  first 31 ns of the eye's 310 ns transient took 1138 s, where the whole run on the
  capacitance-only extraction takes 272 s, so the eye cannot finish in its 20 minutes. ac and
  noise runs take about 105 s against 7 s (one run of ``signoff sim``). signoff/coral_rx.toml, the datasheet and the
  crossings' chain configuration therefore stay on "c", and the tails and supply bars are
  judged on "rc" in coral_core's own configuration.

``signoff run signoff/coral_core.toml -j 2`` ends SIGNOFF PASS after 119 s, with DRC in
KLayout and Magic, LVS, the rc extraction, the core_alone rows at tt, ss_hot and ff_cold, and
the LVS fault caught. Its least bandwidth at the buffer outputs is 1271 MHz (ss_hot, 0 uA).

We ran the chain at ss_hot, 0 and 50 uA, on both extractions of this layout (``signoff sim``
of signoff/coral_rx.toml, and of a copy with "rc", outside CI). The two runs give the same
figure at both photocurrents where a single value is shown. Other corners were not run for
this change.

.. list-table:: Chain at ss_hot, capacitance-only and rc extraction
   :header-rows: 1

   * - Figure
     - "c"
     - "rc"
   * - bw_mhz (ac)
     - 1313.2, 1313.8
     - 1258.0, 1258.5
   * - peaking_db (ac)
     - 0.336, 0.340
     - 0.522, 0.526
   * - zt_dbohm (ac)
     - 70.60
     - 70.28, 70.27
   * - tia_tail_v, eq_source_v (ac)
     - 0.259, 0.282
     - 0.248, 0.272
   * - irn_na (noise, 50 uA only)
     - 263.5
     - 280.6
   * - ground_na_per_mv (ground)
     - 4.43, 4.12
     - 3.24, 2.67
   * - supply_na_per_mv (supply)
     - 6.77, 6.78
     - 5.33, 5.38

Most of the difference is not in the tails. From the pair's source fingers to the terminal of
Re the rc extraction holds 12.1 Ohm on sp and 13.1 Ohm on sn, which adds about 9 % to Re's
286 Ohm and lowers the equalizer's gain, and 6 Ohm to 7 Ohm lie between the vdd pin and the
top of each RL strip. Part of both may be Magic's resistance of the resistor heads, which the
kit's model of res_high_po already holds as its own head resistor, so the rc figures may be
on the low side. The schematic core gives
0.132 V of TIA tail margin and 0.074 V of equalizer tail margin at ss_hot, 0 uA (core_ac).

Balance of supply ripple and ground bounce
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows supply_rejection and ground_rejection hold the chain with the board's dummy
photodiode exact and 3 % off in both parts. On the schematic core the 3 % cases set the worst
figures, and the exact dummy gives 0.65 nA/mV to 1.96 nA/mV of supply ripple and 0.31 nA/mV
to 1.11 nA/mV of ground bounce. Any difference between the two halves of the drawn core adds
a differential part that grows with frequency and shows near 1 GHz.

We traced the paths on the capacitance-only extraction, with the chain's supply and ground
decks run directly in ngspice. Each pair of mirrored capacitances (iin to vss against inn to
vss, tp to sp against tn to sn, and so on) was made equal in turn in the extracted netlist,
and the trim switches were given equal junctions on both sides. With every pair equal, the
extracted core gave the schematic's figure at ff_cold within 0.02 nA/mV. The wiring and the
switch junctions therefore held the whole difference. The supply and ground bars play no
part in these figures, because the capacitance-only extraction has no bar resistance. The rc
extraction (signoff/coral_rx_rc.toml) gives 7.62 nA/mV, 1.13 nA/mV and 7.59 nA/mV at
ff_cold, 0 uA, for the dummy 3 % low, exact and 3 % high, against 11.78 nA/mV, 4.12 nA/mV
and 6.86 nA/mV before, close to the capacitance-only figures in both cases.

- **Supply ripple of 11.68 nA/mV at ff_cold with the dummy 3 % low** (supply, 0 uA, extracted
  core, 7.84 nA/mV on the schematic). The dummy 3 % low also missed at ss_hot (10.23 nA/mV)
  and ss_cold (10.26 nA/mV), and the exact dummy gave 3.3 nA/mV to 4.5 nA/mV. At 1 GHz about
  half of the extra output came from the coupling of the inputs to tp and tn, and half from
  the junctions of the open trim switches. The next entries fix both.
- **inn coupled 0.4 fF more to tp and tn than iin.** Supply ripple moves tp and tn together
  through the loads, and each femtofarad of difference between the inputs' coupling to them
  gives about 4 nA/mV at the input at 1 GHz. Every gate frame of the TIA pair lay on the left
  of its unit. B1's gate faced A1's tn drain, B2's gate faced B1's tp drain and A2's gate
  faced B2's tp drain, while A1's gate faced the dummy. The pair now has a metal 1 line from
  the ring between each two units, and the unit pitch went from 5.4 um to 5.7 um to make room.
  Every gate frame and every outer drain strip now faces the ring, as the end units face
  their dummies.
- **Mirrored TIA units cost 2 % of bandwidth** (ac, ss_hot, 0 uA, extracted core). Our first
  fix drew the units in mirror image, with each gate frame beside its own drain strip, so
  that the gates of A1 and B1 and of B2 and A2 faced each other. The inputs then matched
  within 0.02 fF, but iin carried 1.5 fF and inn 1.0 fF more to their own outputs, and iin
  carried 1.9 fF more to inn. The chain's bandwidth fell from 1118.6 MHz to 1095.5 MHz, under
  the trim search's 1.1 GHz bound for the committed code. The shield lines balance the inputs
  as well and keep the gate to drain wiring of the earlier layout.
- **Open trim switches loaded their n-side node more than their p-side node.** Each switch
  was one device of two fingers, and both outer strips, which carry more junction, went to
  the n side (6.2 um2 and 41.2 um of junction against 3.3 um2 and 20.7 um). An open switch's
  node follows sp or sn through its capacitor or resistor. Each switch is now three fingers
  of 6.67 um, which LVS takes as the schematic's two of 10 um, and each side has one outer and
  one inner strip (4.27 um2 and 28.0 um each). The switches also have a gate frame on both
  sides, because a single frame put 1.4 fF to 1.8 fF of gate on the strip beside it against
  0.4 fF on the other side. The Re0 switch moved to x = 96.52 um and the two Ce switches
  0.12 um to the left, so that each resistor drop still lands on a strip of its own net. In
  their old places Magic DRC found metal 2 and via 2 spacing errors.
- **Dummy 3 % high at 8.83 nA/mV at ff_cold once the switches were even** (supply, 0 uA,
  extracted core with the mirrored TIA units, 1.65 nA/mV with the exact dummy). The bottom
  plate of each p-side bank capacitor lies on its local node and that of each n-side
  capacitor on sn, as the schematic orders the plates. With the ce1 switch open (slow and
  fast codes), ca1p carried 5.6 fF more to the substrate than ca1n, and with the ce0 switch
  open (typical code) ca0p carried 2.4 fF more than ca0n. A metal 1 plate on the top plate
  riser of each n-side capacitor makes up the difference, 9.5 um by 15.6 um on ca1n and 6.5 um
  by 8.1 um on ca0n.
- **Ground bounce of 18.22 nA/mV at ff_cold, 50 uA, with the dummy 3 % high** (ground,
  extracted core with the shield lines, 16.96 nA/mV on the schematic). iin carried 7.17 fF
  to vss and inn 6.94 fF, because the iin track runs one unit pitch further to the right. The
  inn track now starts 2.4 um further to the left, and both carry 7.17 fF.
- **Metal spacing errors at the ring tap** (Magic DRC, 2 to 4 errors). Centring the tails
  under the wider pair moved the first tail strip off the ring tap's drop, and the drop and
  its via then left gaps of 0.005 um to 0.125 um to the supply strip, the ring and the
  dummy's strap. The tap now drops in line with the first tail strip, and the metal 1 of its
  via reaches the ring's side and the dummy's strap.

The rejection figures below come from ``signoff sim`` of signoff/coral_rx.toml at the four
locked corners, at 0 and 50 uA, and each is the worse of the two photocurrents. The
schematic column is the same run with ``--schematic``, and before is the layout described in
the section above. The dummy 3 % low now gives figures within 0.3 nA/mV of the schematic's
for supply ripple. For ground bounce it stays 0.6 nA/mV to 0.9 nA/mV above. With every
mirrored pair made equal in the extraction, the ground figure at ff_cold, 0 uA, falls only
from 17.70 nA/mV to 17.50 nA/mV (direct ngspice run). That part comes from the drawn core's
larger capacitance at both inputs, not from a difference between them.

.. list-table:: Supply ripple in nA/mV, schematic / before / after, extracted core
   :header-rows: 1

   * - Corner
     - Dummy 3 % low
     - Exact dummy
     - Dummy 3 % high
   * - tt
     - 6.74 / 9.83 / 6.94
     - 1.58 / 3.32 / 1.56
     - 6.68 / 6.70 / 6.70
   * - ss_hot
     - 5.74 / 10.23 / 5.94
     - 1.29 / 4.53 / 1.29
     - 5.76 / 5.81 / 5.81
   * - ff_cold
     - 7.88 / 11.68 / 7.61
     - 1.96 / 4.17 / 1.96
     - 7.77 / 7.74 / 7.86
   * - ss_cold
     - 6.01 / 10.26 / 6.08
     - 1.50 / 4.29 / 1.50
     - 6.21 / 6.26 / 6.26

.. list-table:: Ground bounce in nA/mV, schematic / before / after, extracted core
   :header-rows: 1

   * - Corner
     - Dummy 3 % low
     - Exact dummy
     - Dummy 3 % high
   * - tt
     - 16.38 / 17.31 / 17.30
     - 0.99 / 2.08 / 1.05
     - 16.35 / 16.53 / 16.39
   * - ss_hot
     - 16.76 / 19.16 / 17.41
     - 1.03 / 2.83 / 0.95
     - 16.75 / 14.99 / 16.50
   * - ff_cold
     - 16.88 / 17.99 / 17.76
     - 1.11 / 2.12 / 1.08
     - 16.96 / 17.31 / 17.37
   * - ss_cold
     - 16.91 / 18.99 / 17.48
     - 0.93 / 2.47 / 0.90
     - 16.93 / 15.57 / 16.88

Capacitances are summed for each pair of nets from the netlist that ``signoff extract``
writes for coral_core, with the pieces of each net merged. The p-side net is given first in
each row. The switch rows hold for all four switches.

.. list-table:: Extracted capacitance in fF, before and after
   :header-rows: 1

   * - Nets
     - Before
     - After
   * - iin, inn to vss
     - 6.44, 5.62
     - 7.17, 7.17
   * - iin to tn, inn to tp
     - 2.48, 2.80
     - 2.47, 2.38
   * - iin to tp, inn to tn
     - 0.52, 0.63
     - 0.11, 0.22
   * - iin, inn to the TIA tail
     - 6.06, 6.37
     - 6.04, 6.35
   * - iin to inn
     - 3.67
     - 3.69
   * - tp, tn to vss
     - 12.27, 11.77
     - 13.72, 12.54
   * - tp to sp, tn to sn
     - 5.02, 5.94
     - 5.02, 5.94
   * - tp to sn, tn to sp
     - 1.57, 4.35
     - 1.57, 4.37
   * - ep, en to vss
     - 4.75, 3.85
     - 4.75, 3.85
   * - sp, sn to vss
     - 49.94, 51.60
     - 49.86, 51.54
   * - sp, sn to ib_eq
     - 22.35, 18.09
     - 22.35, 18.10
   * - ca1p, ca1n to vss
     - 12.78, 9.60
     - 13.41, 13.32
   * - ca0p, ca0n to vss
     - 9.30, 9.53
     - 10.09, 10.24
   * - ra0p, ra0n to vss
     - 1.96, 3.71
     - 2.80, 2.10
   * - ra1p, ra1n to vss
     - 1.84, 4.61
     - 2.58, 3.09
   * - Switch gate to its p-side and n-side node
     - 0.37, 1.79
     - 1.43, 1.44
   * - Switch junction area, p side and n side (um2)
     - 3.3, 6.2
     - 4.27, 4.27

Some differences were left as drawn, among them tp and tn to vss, ep and en to vss, and sp
and sn to vss and ib_eq. Making any one of them equal moves the exact-dummy supply figure at
1 GHz by up to 1 nA/mV, but they offset one another, and with all of them as drawn the exact
dummy gives the schematic's figure at every corner. The ra0 and ra1 nodes differ by under
0.8 fF, and their switches are closed at every locked corner except ra0 at ss_hot, ss_cold
and ff_cold, where equal values move the figure by 0.2 nA/mV.

Total wiring capacitance went from 958 fF to 974 fF, and the area from 14736 um2 to
14419 um2, because the three-finger switches are shorter. The chain's ac bench gives a least
bandwidth of 1115.5 MHz at ss_hot and 1167.9 MHz at ff_cold, both at 0 uA, against
1118.6 MHz and 1170.0 MHz before. Its transimpedance, peaking and low-frequency cutoff move by
under 0.01 dB and 0.02 kHz. The noise bench gives 240.5 nA at ss_hot, 50 uA, as before.
``signoff run signoff/coral_core.toml -j 2`` ends SIGNOFF PASS with a least bandwidth at the buffer
outputs of 1100.1 MHz (ss_hot, 0 uA), against 1103.4 MHz for the layout before in the same
bench. Both layout fault patches were redrawn against the new script and make the same slips.
The LVS fault is caught in that run, and the Ce switch fault still misses eq_zero_ce_steps
(-241.8 %, model bench at tt). The eye, offset, trim, start-up and crossing runs and the
model bench of the design itself were not repeated for this change.

Gate contacts of the input pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The units of both input pairs have fingers of 5 um by 0.15 um, nine in a TIA unit and eight
in an equalizer unit. Magic's generator contacts a finger this short at one end only and
alternates the ends, because two poly pads at the 0.48 um finger pitch would break the poly
spacing rule. Its top and bottom contact options do not change this. Each end of every unit
now has a poly bar that ties the free finger ends together, with a licon and an mcon on every
finger that the generator left open, under local interconnect and metal 1 bars that join the
generator's pads. The drop from each unit's gate frame to its track has two cuts each of via 1
and via 2 instead of one. The devices and the schematic are unchanged, and LVS still matches
33 devices.

- **Wire noise sat on the TIA inputs more than on the equalizer** (noise, ss_hot, 50 uA,
  chain on "rc"). Summed by net, the extraction's wire resistors carried 9.6 % of the output
  noise power, 6.8 % of it on iin and inn and 1.5 % on tp and tn. Nearly all of it was in
  resistors of about 1 kOhm between each finger's gate and its single licon, which counts
  152 Ohm in Magic's extraction rules. Both pairs therefore have contacts at both ends.
- **Poly bars alone took off 29 % of the wire noise power.** With the free finger ends tied to
  the neighbouring pads through poly only, the chain gave 251.3 nA. A licon and an mcon on
  every finger end brought it to 250.1 nA, and the two-cut gate drops to 249.8 nA.
- **Metal 1 enclosure errors at the ends of the contact rows** (Magic DRC, 32 errors of
  met1.4). The generator's gate bar stops at its own last pad, and the new mcon on the last
  finger beyond it had 0.03 um of metal 1 at its end where 0.06 um is needed. A metal 1 bar
  now runs along the whole of each contact row.

The extraction joins each finger's gate terminal to the two contact rows through two lumped
resistors of about 1.1 kOhm. A distributed gate of 1.6 kOhm (48.2 Ohm per square over 33
squares) acts as a third of that when contacted at one end and a twelfth at both, so the gate
noise left in the figures below is likely on the high side.

.. list-table:: Chain on signoff's "rc" extraction (configuration coral_rx_rc, since removed), at 0 and 50 uA
   :header-rows: 1

   * - Figure
     - ss_hot before
     - ss_hot after
     - tt before
     - tt after
   * - irn_na (noise)
     - 253.05, 255.40
     - 247.40, 249.77
     - 235.81, 238.33
     - 230.31, 232.87
   * - Wire resistors, share of output noise power (%)
     - 9.74, 9.58
     - 6.01, 5.90
     - 10.37, 10.17
     - 6.45, 6.33
   * - Of it on iin and inn, 50 uA (%)
     - 6.81
     - 3.67
     - 6.88
     - 3.73
   * - Of it on tp and tn, 50 uA (%)
     - 1.48
     - 0.88
     - 1.87
     - 1.11
   * - bw_mhz (ac)
     - 1087.3, 1087.9
     - 1085.8, 1086.4
     - 1139.7, 1140.6
     - 1138.5, 1139.5
   * - zt_dbohm (ac)
     - 71.451, 71.443
     - 71.451, 71.443
     - 70.248, 70.239
     - 70.248, 70.239
   * - peaking_db (ac)
     - 0.0073, 0.0114
     - 0.0041, 0.0081
     - 0.0061, 0.0113
     - 0.0056, 0.0107

The bars add 1.33 fF to vss on each input (8.50 fF on iin and 8.49 fF on inn) and about
1 fF on tp and on tn. Total wiring capacitance went from 974 fF to 981 fF and the resistors
of the rc extraction from 15580 to 16011, and the area is unchanged. The capacitance-only
extraction has no gate resistance to gain back, so there the chain only pays for the extra
capacitance. Its least bandwidth fell from 1115.5 MHz to 1103.2 MHz at ss_hot and from
1180.9 MHz to 1168.5 MHz at tt (0 uA), and its noise fell by 0.4 nA. The trim bench at ss_hot
keeps code 9, which meets the search's 1.1 GHz bound with 3.2 MHz to spare. In core_alone
the least bandwidth at the buffer outputs went from 1100.1 MHz to 1098.7 MHz (ss_hot, 0 uA).

With the board dummy exact, the rc extraction at ff_cold gives 1.04 nA/mV and 1.19 nA/mV of
ground bounce at 0 and 50 uA against 0.52 nA/mV and 0.84 nA/mV before, nearly all of the
rise near 1 GHz, and the same supply figures as before (1.13 nA/mV and 2.00 nA/mV). Both are
far inside their rows.

``signoff run signoff/coral_core.toml -j 3`` ends SIGNOFF PASS with DRC in KLayout and Magic,
LVS, the core_alone rows and the LVS fault caught. Both layout fault patches still apply to
the script and were left as they are. The Ce switch fault still misses eq_zero_ce_steps
(-243.5 % at tt, model bench at the four locked corners). The other corners on "rc", the
eye, offset, start-up and crossing runs, and the trim search at the other corners were not
repeated for this change.

Extraction with resistance
--------------------------

Every chain bench simulates the core from the project's own extraction with resistance
(``make extract``). Magic's extresist writes the full resistor network at threshold 0, and
``python -m coralrx.extract`` merges it: nodes that lie within 0.05 Ohm of each other along a
wire become one, nodes with no device terminal or port are removed exactly, and vss is merged
whole. The capacitors come from Magic's plain extraction. Both tolerances are set once in the
Makefile. On the layout with gate contacts at both ends the result holds 2208 resistors and
981 fF of wiring, against 16,011 resistors in signoff's own extraction with resistance.

- **Magic's merge could not reduce this layout.** extresist's tolerance only selects which
  nets it writes. Its threshold simplifier leaves every net that a device drives untouched,
  joins parallel contacts as if they were in series, and moves the substrate capacitors from
  vss to node 0. The full network is therefore written and merged in Python.
- **extresist's capacitors counted coupling twice.** One copy went to the substrate, and tp
  came out with 61 fF to ground against 13.7 fF. The plain extraction's capacitors are kept,
  each net's ground capacitance is spread over its pieces as extresist spreads it, and each
  coupling capacitor sits at the heaviest piece of each net.
- **vss is merged whole, so the vss bars lose their 2 Ohm.** With vss kept at 0.05 Ohm, a
  short eye run took 14 times as long as on the capacitance-only extraction, because the tap
  rings hold thousands of contacts. Device bodies are tied to the vss port, because Magic
  attaches them to arbitrary pieces of the tap rings and models no substrate resistance.
  Merging vss moved the small-signal figures by at most 0.1 %. The vss mesh with its
  resistance is still judged in signoff/coral_core.toml, on signoff's own extraction.
- **Merging along a long chain loses more than the tolerance.** Each merged group drops at
  most 0.05 Ohm, so a chain of 0.02 Ohm steps keeps about a third of its resistance
  (tests/test_extract.py). Magic numbers the pieces differently on each run, so piece names
  change between runs while the values do not.

The two extractions agree within 0.25 % on the chain's ac and noise benches (``signoff sim``
of signoff/coral_rx.toml and of a copy without the extracted key, commit 72f0ae6, slow code
1001 at ss_hot and typical code 1110 at tt):

.. list-table::
   :header-rows: 1

   * - Corner, photocurrent
     - Bandwidth (MHz), signoff's / own
     - Transimpedance (dBOhm), signoff's / own
     - Noise (nA), signoff's / own
   * - tt, 0 uA
     - 1138.5 / 1140.2
     - 70.248 / 70.267
     - 230.31 / 230.40
   * - tt, 50 uA
     - 1139.4 / 1141.1
     - 70.239 / 70.259
     - 232.85 / 232.95
   * - ss_hot, 0 uA
     - 1085.7 / 1087.6
     - 71.451 / 71.462
     - 247.39 / 247.44
   * - ss_hot, 50 uA
     - 1086.3 / 1088.2
     - 71.444 / 71.454
     - 249.75 / 249.80

The ac and noise runs took 170 s on signoff's extraction and 14 s on the project's, both on
two cores. The eye bench at tt took 302 s on the project's extraction (before the gate
contacts) against 144 s on the capacitance-only one.

- **Trim code of the slow process out of bounds with resistance** (trim bench at the four
  locked corners, commit 72f0ae6). Code 1001 gives 1087.6 MHz at ss_hot, under the search's
  1.1 GHz bound, which the capacitance-only extraction had met with 3 MHz to spare. The search
  on the extraction with resistance keeps 1110 for the slow process as for the typical one,
  at 255.3 nA of worst noise (ss_hot) against 249.8 nA for 1001. The fast code stays 1001 and
  the typical code, the register's reset value, stays 1110.

Post-amplifier
--------------

coral_la is AC coupled to the front end's outputs (2 pF and 1 MOhm a side to a replica of the
stages' common mode), then four gain stages, an output stage and the offset loop la_dcoc,
which steers the first stage's load currents. Block figures come from the benches la_fwd,
la_dcoc_dc, la_dcoc_loop and la_dcoc_startup of benches/blocks/blocks.toml on the schematic;
la_dcoc's loop benches close it around a stand-in forward path of kit devices.

- **Stage gain fell short at L = 0.15 um** (la_fwd, tt). The pair's gm/gds was only about
  17.5, so its own output resistance cut each stage to 9.0 dB and the chain to 38.9 dB. At
  L = 0.18 um the same width gives gm/gds of about 33 and 10.4 dB a stage.
- **Neutralizing at Cgd left the chain at 1.34 GHz** (la_fwd, tt). Cross-coupled MIMs equal to
  the pair's Cgd (9.2 fF) only removed the Miller term. About twice Cgd is needed: 19, 22.4
  and 26.6 fF gave 1.80, 2.04 and 2.25 GHz, and 26.6 fF peaked 2.7 dB at ss_cold. The stages
  carry 22.4 fF. A 0.1 mV step still overshoots by 19.6 % at ss_cold, where the gain is
  6.5 dB above tt, so the bench prints the small-step overshoot as well as the AC peaking.
- **A few hundred kOhm put the coupling corner too high.** With 2 pF the corner moved well above
  80 kHz and the receiver's cutoff toward 300 kHz at ff_cold. 1 MOhm gives 77 kHz at tt and
  101 kHz at ff_cold.
- **The MIM model has no plate parasitics.** la_in carries estimated plate capacitances under
  its wire loads (3 fF on the top plate, 17 fF on the metal 3 bottom plate), so that the
  input-capacitance figure counts them.
- **Models stop at L = 20 um** (la_dcoc_dc). Lengths of 35 um and 38 um found no model, so each
  long tail of the integrator is two L = 19 um devices in series.
- **lop and lon too high for the integrator's pair.** They sit within 0.25 V of vdd, and an
  NMOS pair on a PMOS mirror had its drain below its source. NMOS followers in weak inversion
  now shift the inputs down by one VGS, and the integrator tail keeps 0.135 V at ss_cold.
- **Phase margin of 66 deg with a long second stage** (la_dcoc_loop, tt). Its 6.8 pF of gate
  and the mirror's pole near 150 kHz cost about 12 deg. A short second stage with a replica
  for the hold level and smaller filter capacitors give 78 deg.
- **vc stepped 0.1 V to 0.24 V when the power-on hold released** (la_dcoc_startup, tt), because
  the first stage's whole current flowed into the replica during the hold. Shorting the two
  sensed inputs during the hold and a full-size replica cut the stand-in's start-up from
  29 us to 23.4 us (38.2 us at ss_cold).
- **Currents read as a voltage over 500 Ohm were wrong at the resistor corners** (la_dcoc_dc,
  114 uA at ss_hot), and a first DC bench shared one bias current between two instances,
  which halved every current. Currents now come from series sources and each instance has
  its own bias.

- **Low-frequency bump of the receiver (open, not a row).** The receiver's transimpedance rises
  2.2 dB to 3.4 dB above its 10 MHz value between 240 kHz and 450 kHz at zero light (ac bench
  of signoff/coral_la.toml at the four corners, commit a944719, run for the plots), most at
  ss_cold. The front end alone shows 0.75 dB to 1.0 dB there and the post-amplifier alone
  1.5 dB to 2.4 dB, so the three high passes (front end's loop, coupling, la_dcoc's loop)
  overlap with too little damping. The peaking row is read from 10 MHz up and does not see
  it, and the PRBS7 eyes do not either. Long runs of equal bits would show it as baseline
  wander. No attempt has been made on it yet.
- **The receiver's eye took 7.5 minutes a run at 4 ps steps** (eye at tt). Ten eye runs then
  held signoff/coral_la.toml at 16 minutes on seven cores. At 8 ps steps the figures at
  ss_hot were the same to four digits (swing 648.3 mV, jitter 0.0114 UI) and the run took
  2.2 minutes.

Benches
-------

- **Every figure of a measure printed twice.** ngspice's ``meas`` prints its own result in the
  ``name = value`` form, so a measure named after a figure reached sign-off twice. Measures
  now carry names of their own and the figure is set from them.
- **Midband transimpedance lost between analyses.** A measure of one analysis is not visible
  after the next one (the noise analysis), so the noise deck keeps midband Zt as a vector of
  the AC plot and reads it from there.
- **Core bench with the retired sink currents.** benches/blocks/core_alone.sp, the bench of
  coral_core's own configuration, still stood in 30 uA plus or minus half the photocurrent on
  each input, the currents of the first offset sink. It now stands in about 8.5 uA on inn and
  8.5 uA plus the photocurrent on iin, as core_ac does. The least core bandwidth at the
  buffer outputs moved from 1171 MHz to 1184 MHz at ss_hot (``signoff sim`` of
  signoff/coral_core.toml at tt, ss_hot and ff_cold, extracted core).
- **Every ac and offset figure void at every corner** (``make crossings CORE=schematic``).
  benches/include/operating_point.sp reads the core's tails as xtia_tail and xeq_sp, the names
  that the extraction gives them, so the chain benches can't run on the schematic core. It
  also reads the reserve's drain as v(xdut.xopen.inn), and inn has been a pin of coral_rx since
  the dummy photodiode moved to the board, so that probe fails on the extraction too. Reading
  it as v(inn) mends the second. The first holds once the redrawn core labels both tails. The
  include is not mended yet, and the crossing run reports these figures void until it is.

- **Every chain bench that reads the operating point was void after pin inn came out**
  (ac, ss_hot). The reserve margin was read at v(xdut.xopen.inn), which stopped existing
  once inn became a port of coral_rx_open, and ngspice rejected the line. It is now read at
  the deck's own node inn.

- **Ground and supply benches ran the same operating point twice.** Both rejection figures
  now come from one deck, benches/board.sp, with the regulator on the board and the board's
  ground joined to the chip's vss through an AC source. One operating point and three AC
  sweeps (transimpedance, ripple, bounce) serve both rows, which matters because each row
  takes 24 cases at every corner.

- **The Ce-switch fault stopped being a catch once the chain used the project's extraction**
  (faults of signoff/coral_rx.toml, commit de37174). First its build rebuilt only the GDS, so
  the old extraction no longer matched the patched schematic and the row gave no value. With
  ``make layout extract`` as its build, the extraction itself failed, because with both Ce
  switches on ce0 the bank's plate nets are joined alike and can't be named from the
  schematic. Such nets now keep Magic's names when the drawn cell holds as many of them as the
  schematic, and the row reads -319 % at tt on the patched copy.
- **The receiver's start-up bench lost its operating-point figure** (startup of
  signoff/coral_la.toml, tt). ``reset`` before the transient clears every vector of the
  operating point, so the offset at the operating point is kept in a string variable instead.
- **The receiver's model bench probed nets one level too high** (model, tt). Inside coral_la the
  stages sit in its instance xopen, so v(xla.ap) did not exist. The bench now instantiates
  coral_la_open with vc_int and vc_ctl on one node, which is coral_la itself.
- **A positive offset loop in the post-amplifier passed its operating point.** With la_dcoc's
  outputs swapped the DC solution is the loop's unstable balance, so the offset row could not
  see it, and the loop bench found no unity crossing and voided its run instead of failing.
  The planted fault is aimed at the start-up row, where the output runs to a rail (91 us at
  tt). The start-up bench no longer voids a run whose output never settles, because the
  figure then reads the end of the run, past its limit.

Trim search
-----------

The trim bench sweeps the 16 codes of the whole chain at 0 and 50 uA, with an AC sweep and a
``.noise`` run for each, and ``make trim`` picks one code per process from the four locked
corners. Sensitivity comes first. Each process keeps the code with the least input-referred
noise at its worst corner and photocurrent, among the codes that give at least 1.1 GHz,
peaking under 1 dB and 62.5 dBOhm or more at every corner of the process. Noise is taken as
in the noise bench (1 MHz to 1 GHz, divided by the transimpedance at 10 MHz). The entries
below up to the rule change were made under the earlier rule, which kept the widest
bandwidth under the same peaking and transimpedance bounds. ``make trim-spread`` repeats the
search with the photodiode and its dummy at 0.21 pF and 0.39 pF and leaves
benches/include/trim.sp alone.

- **The search moved every code to the end of the Re bank** (trim bench at the four locked
  corners). The earlier codes were slow 1001, typical 1010 and fast 1011, with Re at
  222 Ohm. The search picks slow 0001, typical 0011 and fast 0011, with Re at 286 Ohm. Code
  0011 is the widest code at tt and ff_cold, with 0.28 dB and 0 dB of peaking, so a wider
  bank would let the rule go further. At the slow corners the 1 dB bound decides (0010 gives
  1.09 dB at ss_hot and 1.30 dB at ss_cold). The bank is kept, because every code meets the
  rows and the bandwidth already clears the 1 GHz stretch row.
- **The new codes cost noise and eye amplitude** (noise and eye benches at the four locked
  corners, extracted core). The bandwidth rises from 1170 to 1325 MHz to 1365 to 1563 MHz,
  and the midband transimpedance falls by 1.2 dB, because Re at 286 Ohm lowers the
  equalizer's DC gain. The worst noise rises from 245.8 nA to 269.1 nA (ss_hot, 50 uA), over
  the 250 nA design target, and the eye amplitude falls by 13 % at every corner. The
  equalizer zero now sits below the TIA's input pole (710 MHz against 1002 MHz at tt, model
  bench). Every row is still met, the 300 nA stretch row too. The pick rule decides this
  trade, and the design target stays missed, as README records.
- **Peaking of 1.19 dB at ff_cold_rchigh** (ac bench of ``make crossings``). The fast code's
  0.7 pF meets high capacitors there. It is under the 2 dB row and over the search's own
  1 dB bound, which only the locked corners set.
- **Rule change, and the committed typical code now peaks 1.18 dB at tt** (trim bench at tt,
  schematic core). Since the Ce bank was widened, ce1 ce0 = 11 stands for 1.0 pF instead of
  0.7 pF, and code 0011 gives 1.18 dB at 50 uA, so the trim_committed_code row is missed at
  tt. The slow code 0001 and the fast code 0011 still meet the bounds at their corners. The
  search under the noise rule, on the schematic core at the four locked corners, picks 1001
  (Re 222 Ohm, Ce 0.5 pF) for every process, with a worst noise of 236.5 nA (slow, ss_hot),
  217.0 nA (typical) and 197.9 nA (fast), against 256.7 nA, 263.2 nA and 228.6 nA for the
  committed codes. benches/include/trim.sp was not rewritten from the schematic. The search on
  the redrawn core's capacitance-only extraction (``make trim`` on commit a6460f8, and again
  on the balanced core at d8caae5 with the same result) picks slow 1001, typical 1110 (Re
  200 Ohm, Ce 0.75 pF) and fast 1001, and the row is met at every corner.
- **No noise from the first search deck** (trim bench at tt, schematic core). The deck kept
  its ``.save`` list from the AC-only search, and ngspice then refused every ``.noise`` run
  with "no data saved for Noise analysis". The deck now saves every vector, which costs
  little because each code's plots are destroyed after use. The search reads 260.2 nA for
  code 0011 at tt and 0 uA. The noise bench's log gives the same 260.2 nA on the schematic
  core, though that run is voided by its operating-point probes, which need the labelled nets
  of the extracted core.
- **Peaking of 2.04 dB at ff_cold_rchigh, 50 uA** (core_alone in ``make crossings
  CORE=schematic``, schematic core). Since the Ce bank was widened, code 0011 switches in
  1.0 pF of Ce, where it switched in 0.7 pF when the search chose it, and the search has not
  been run on the new bank. The same code gives 1.21 dB at tt and 0.59 dB at ff_cold, so most
  of the excess comes from the crossing's high capacitors and low supply. The chain's ac bench read 2.01 dB
  at the same corner in a run whose operating-point include read the probes by their
  schematic names. The fix was a new trim search on the present bank, then the crossing run
  again. The crossing run of d8caae5, with the searched codes, gives at most 0.014 dB of
  peaking at every crossing, and both rows left the pending list.

- **Chain noise target missed with wire resistance at ss_hot (open, not a row).** The chain
  met its own 250 nA target on the capacitance-only extraction (240.5 nA at ss_hot, 50 uA, CI
  run of b396c53), but signoff's extraction with resistance gave 253.1 nA and 255.4 nA there,
  about 6 % to 7 % more at every corner. Gate contacts at both ends of every finger of the two
  input pairs (Layout, Gate contacts of the input pairs) brought it to 249.8 nA with the slow
  code of the time. The trim search on the extraction with resistance then moved the slow
  process to 1110, because 1001 no longer reaches 1.1 GHz at ss_hot, and the noise there is
  255.3 nA at 50 uA and 252.8 nA at 0 uA (signoff run of signoff/coral_rx.toml, commit
  de37174). The other corners meet the target (232.9 nA at tt). The noise row (400 nA) and
  the stretch row (300 nA) are met.

Model
-----

The model bench fits the model to its own simulations of the extracted core, with the other
blocks as schematic, so every chain figure below is from the extracted core.

- **Equalizer zero at 649 MHz with two real poles** (model bench, ss_hot). Fitted with real
  wp1 and wp2, the two poles merged at 1686 MHz, the zero fell far below the 1.2 GHz of a
  linear fit, and the magnitude was off by 3 % to 6 % from 0.5 to 3 GHz. The source node's
  own capacitance makes the pole pair complex. The pair is now held as its natural frequency
  and Q, which puts the zero where the magnitude fits.
- **Noise fit dropped the f^2 term** (model bench, ss_hot). Least squares on unscaled columns
  that span 27 decades set S2 to zero, and the model read 228 nA against the chain's
  243 nA. The columns are now scaled to unit norm, and all three terms are kept.
- **First layout fault crashed instead of being caught** (model bench, tt). Renaming the gate
  pin of the 0.2 pF Ce switch to ce0 left a separate floating shape, and the chain had no DC
  operating point (643 mV across the photodiode resistor). Dropping ce1 altogether stopped
  the extraction, because the port ce1 lost its label. The patch now straps the gate to the
  ce0 switch gate on metal 2 and leaves the ce1 pin on a loose stub.
- **Sensitivity record from the all-ones PRBS31 seed** (sensitivity estimate, ss_cold). In
  the first 10^6 bits after that state the share of ones falls to 28 % over 2340 bits, which
  the offset loop turns into baseline wander, and the estimate read 4.69 uA instead of
  4.18 uA. The record now starts from a mixed state.
- **Counted errors 24 % low in the sensitivity check.** The noise record only reaches its
  5 GHz Nyquist frequency, while the Q statistics use the whole band. The record is now
  scaled to the whole-band sigma.
- **Post-amplifier model 22 % narrow** (model bench of coral_la, tt). Each la_stage was
  fitted as a gain and a pole pair, which can't follow the zero that the overneutralizing
  MIMs put in the left half plane. The model read 1530 MHz for the post-amplifier against
  1973 MHz, and 905 MHz for the receiver against 1044 MHz. The four gain stages are now
  fitted as G (1 + s/wz) / (1 + s/(w0 Q) + s^2/w0^2), started from Levy's linear fit, and
  la_out as a gain and one pole. The fit band runs from 10 MHz to 3 GHz. Above it the
  response of a stage in place bends with the next stage's input, and a band to 5 GHz left
  the post-amplifier 4 % narrow at ss_cold.

  ========  ============  ============  ==============  ==============
  Corner    Model (MHz)   Chain (MHz)   Error (%)       Post-amplifier
  ========  ============  ============  ==============  ==============
  tt        1035          1044          0.81            1974 / 1973
  ss_hot    1129          1075          4.95            2006 / 2027
  ff_cold   973           1009          3.54            2008 / 2012
  ss_cold   1390          1305          6.54            2478 / 2463
  ========  ============  ============  ==============  ==============

  Chain is the receiver on transistors. The post-amplifier column gives the model's
  bandwidth over that of coral_la_open in place, in MHz. At ff_cold the front end's own
  model accounts for the error, since it reads 975 MHz with the transistor post-amplifier.
  At ss_hot and ss_cold stages 1 and 2 peak more sharply near 2 GHz than the form can, and
  at ss_hot the model's gain sits 0.35 dB high near 1 GHz.
- **Limiter fit failed at ss_cold** (model bench of coral_la). Most samples of the sweep sit on
  the upper level, so the median of the output lay there, and the slope that started the
  fit was read on the flat top. The middle third is now taken around the midpoint of the
  two levels.

Trim register
-------------

- **No reset at the start of the testbench** (logic bench). The testbench set rst_n low where
  it was declared, and Icarus sees no falling edge from that, so the asynchronous reset never
  fired and re, ce and sdo were unknown at the first check. rst_n now starts unknown and is
  driven low at time 0.
- **Testbench blind between clock edges, and sdi not timed for hold.** Design review, DR11 to
  DR14, has the cases and their fixes.

Datasheet transients
--------------------

The startup and overload benches simulate the extracted core with the other blocks as
schematic.

- **A dead chain passed the start-up row.** The row read only the output offset, which a chain
  that never came up also holds at zero, because both sides are dead alike. The bench now
  also holds iin, inn, the TIA tail and vc within 20 mV of their DC operating points, and the
  last time any of them is outside its band sets the figure. pdb's board capacitance starts
  at 0 V. The figure went from 0.25 us to 2.44 us to 0.86 us to 2.43 us (signoff run of
  signoff/coral_rx.toml, commit de37174), set by vc and the offset at the slow corners and by
  the inputs at ff_cold.
- **An overload of 100 uA did not overload the loop** (overload bench, every locked corner).
  vc stayed between 1.38 V and 1.59 V and the offset within 0.05 mV, so the loop's real range
  is wider than the 50 uA that the specification asks. The bench now holds 300 uA, which
  drives vc to the supply.
- **Start-up with the bench's 1 uF returns discharged** (startup bench, tt). The offset came
  inside 8 mV 4.3 us after the supply, but the TIA inputs still sat at 0.67 V instead of
  1.25 V after 200 us, rising with the 2 ms time constant of 2 kOhm and 1 uF. Those returns
  are decoupling outside the IP, so the bench starts them at their operating level, and says
  so in a comment.
