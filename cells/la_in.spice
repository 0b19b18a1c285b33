.subckt la_in inp inn ap an ib vdd vss

* COUPLING
* coral_rx's outputs sit at 0.36 V to 0.72 V, too low for the NMOS pair, so they are AC
* coupled. The MIM's top plate (c0, reached through metal4) carries little parasitic and goes
* on inp/inn, which count against the 150 fF that coral_rx is specified into. The metal3
* bottom plate (c1) goes on ap/an, where its capacitance only divides the signal by 1 %.
xccp inp ap sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2.0 pF, top plate on inp
xccn inn an sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2.0 pF, top plate on inn

* BIAS RESISTORS
* 1 MOhm with 2.0 pF and about 0.1 pF on ap gives 76 kHz at tt and about 105 kHz at ff_cold
* (res low, MIM low, -40 C). A few hundred kOhm would put the corner above 150 kHz and the
* receiver's cutoff near 300 kHz at ff_cold. Minimum width for the least area and capacitance.
xrbp ap ref vss sky130_fd_pr__res_high_po w=0.35 l=1002.5 $ 1.0 MOhm, coupling corner 76 kHz at tt
xrbn an ref vss sky130_fd_pr__res_high_po w=0.35 l=1002.5 $ 1.0 MOhm, coupling corner 76 kHz at tt

* COMMON-MODE REFERENCE
* ref is a replica of a gain stage's load drop: 20 uA through 25 times RL (same material and
* width) drops what 0.5 mA drops across RL, so ref equals a stage's output common mode,
* vdd - 0.275 V at tt, and tracks vdd, temperature and the resistor corner with it.
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ diode of the 20 uA branch, gm/ID 10, long for matching
xmsnk ref ib vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ 20 uA through the replica, VDS near 1.5 V
xrref vdd ref vss sky130_fd_pr__res_high_po w=2.85 l=119.3 $ 13.75 kOhm, 25 times the stage load of 550 Ohm

* WIRE LOADS
* cwire_plate_* estimate the MIM plate parasitics, which the kit's model leaves out: about 3 fF of
* metal4 on the top plate, and 1000 um2 of metal3 at 0.012 fF/um2 plus its edge on the bottom.
cwire_plate_inp inp vss 3f
cwire_plate_inn inn vss 3f
cwire_plate_ap ap vss 17f
cwire_plate_an an vss 17f
cwire_inp inp vss 5f
cwire_inn inn vss 5f
cwire_ap ap vss 3f
cwire_an an vss 3f
cwire_ref ref vss 5f
cwire_ib ib vss 2f

.ends la_in
