.subckt dcoc_int outp outn vc ib vdd vss

* INPUT RESISTORS
xrinp outp gp vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm
xrinn outn gn vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm

* PMOS MIRROR
xmpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=24 ad=69.6 as=69.6 pd=493.9 ps=493.9 $ 20 uA at gm/ID 14 to 20, wide so that the tail and the load mirror it with a small VDSAT
xmtail cs ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=3.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.22 uA, VDSAT 0.07 V to 0.09 V, 4 um wide because narrower PMOS mirrors drift over corners
xmload vc ib vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5 $ 5 uA, VDSAT 0.07 V to 0.09 V, keeps vc up to 1.4 V at 1.71 V

* INPUT PAIR
* The pair sits in its own n-well tied to the common source, which lowers VSG by about 0.15 V.
* Its fingers are 1 um wide and 2 um long, which lowers VSG by another 0.15 V against 16 um by
* 4 um of the same area, because the narrow bins of pfet_01v8 have a lower threshold. The tail
* needs that room where the buffer output, the input common mode, is highest (0.68 V at ff_cold).
xmpp mil gp cs cs sky130_fd_pr__pfet_01v8 w=32 l=2 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56 $ 0.11 uA at gm/ID 17 to 21, 1.8 uS to 2.4 uS, area sized for offset
xmpn dio gn cs cs sky130_fd_pr__pfet_01v8 w=32 l=2 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56 $ 0.11 uA at gm/ID 17 to 21, 1.8 uS to 2.4 uS, area sized for offset

* MIRROR LOADS
xmld dio dio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.11 uA at gm/ID 9, long for matching
xmlm mil dio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.11 uA at gm/ID 9, long for matching

* SECOND STAGE
xmcs vc mil vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA near the loads' current density, so mil rests at the diode level

* INTEGRATING CAPACITOR
xcint1 vc mil sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 $ half of 1.24 pF, cutoff near 100 kHz at tt and 50 uA
xcint2 vc mil sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 $ half of 1.24 pF, cutoff near 100 kHz at tt and 50 uA

* WIRE LOADS
cwire_mil mil vss 5f
cwire_vc vc vss 10f
cwire_cs cs vss 5f
.ends dcoc_int
