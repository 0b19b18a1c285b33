.subckt bias ibias ib_tia ib_eq ib_buf ib_snk ib_int vdd vss

* REFERENCE
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ 20 uA at gm/ID 10, long for matching

* NMOS GATE FILTER
* The TIA tail mirrors its branch 1:120, and away from tt part of the tail's noise reaches
* the output as a differential signal. Both gate lines are filtered at 0.4 MHz.
xrfn ibias ngate vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm, 0.4 MHz with the capacitor
xcfn ngate vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF

* NMOS BRANCHES
xmnp pgate ngate vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ feeds the PMOS diode
xmnint ib_int ngate vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ 20 uA sunk from the integrator

* PMOS DIODE
xmpref pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4 $ gm/ID 10, VSG 1.17 V

* PMOS GATE FILTER
xrfp pgate pgatef vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm, 0.4 MHz with the capacitor
xcfp pgatef vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF to vdd, so that the branches follow the supply

* PMOS BRANCHES
xmptia ib_tia pgatef vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4 $ 20 uA to the TIA tail diode
xmpeq ib_eq pgatef vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4 $ 20 uA to the equalizer tail diode
xmpbuf ib_buf pgatef vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4 $ 20 uA to the buffer sink diode
xmpsnk ib_snk pgatef vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4 $ 20 uA to the offset sink tail diode

.ends bias
