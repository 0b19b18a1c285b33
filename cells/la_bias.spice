.subckt la_bias ibias_la ib_in ib_s1 ib_s2 ib_s3 ib_s4 ib_out ib_dc vdd vss

* REFERENCE
xmref ibias_la ibias_la vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ 20 uA at gm/ID 10, long for matching, as in the front end's bias

* NMOS GATE FILTER
* The branches feed 1:50 tail mirrors, so the reference's noise is filtered at 0.4 MHz.
xrfn ibias_la ngate vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm, 0.4 MHz with the capacitor
xcfn ngate vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, bottom plate on vss

* NMOS BRANCHES
xmnp pgate ngate vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ 20 uA into the PMOS diode
xmndc ib_dc ngate vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ 20 uA sunk from the offset loop's PMOS diode

* PMOS DIODE
xmpref pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4 $ gm/ID 10, VSG near 1.17 V, as in the front end's bias

* PMOS GATE FILTER
xrfp pgate pgatef vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm, 0.4 MHz with the capacitor
xcfp pgatef vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF to vdd, so that the branches follow the supply

* PMOS BRANCHES
* Each branch feeds the NMOS diode inside its block, so that every block sets its own tail
* from a current, not from a shared gate line.
xmpin ib_in pgatef vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4 $ 20 uA to la_in's reference diode
xmps1 ib_s1 pgatef vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4 $ 20 uA to stage 1's tail diode
xmps2 ib_s2 pgatef vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4 $ 20 uA to stage 2's tail diode
xmps3 ib_s3 pgatef vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4 $ 20 uA to stage 3's tail diode
xmps4 ib_s4 pgatef vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4 $ 20 uA to stage 4's tail diode
xmpout ib_out pgatef vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4 $ 20 uA to the output stage's tail diode

* WIRE LOADS
cwire_ngate ngate vss 5f
cwire_pgate pgate vss 5f
cwire_pgatef pgatef vss 10f

.ends la_bias
