.subckt bias ibias ib_tia ib_eq ib_buf ib_snk ib_int vdd vss

* REFERENCE
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ 20 uA at gm/ID 10, long for matching

* NMOS BRANCHES
xmnp pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ feeds the PMOS diode
xmnint ib_int ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ 20 uA sunk from the integrator

* PMOS BRANCHES
xmpref pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4 $ gm/ID 10, VSG 1.17 V
xmptia ib_tia pgate vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4 $ 20 uA to the TIA tail diode
xmpeq ib_eq pgate vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4 $ 20 uA to the equalizer tail diode
xmpbuf ib_buf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4 $ 20 uA to the buffer sink diode
xmpsnk ib_snk pgate vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4 $ 20 uA to the offset sink tail diode

.ends bias
