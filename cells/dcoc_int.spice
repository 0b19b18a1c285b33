.subckt dcoc_int outp outn vc ib vdd vss

* INPUT RESISTORS
xrinp outp gp vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm
xrinn outn gn vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm

* PMOS MIRROR
xmpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5 $ 20 uA at gm/ID 12
xmtail cs ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=5.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.24 uA, long rather than narrow because narrow PMOS mirrors drift over corners
xmload vc ib vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 5.5 uA, VDSAT 0.14 V, keeps vc up to 1.4 V at 1.71 V

* INPUT PAIR
* The pair sits in its own n-well tied to the common source, which lowers VSG by about 0.15 V.
xmpp mil gp cs cs sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 0.12 uA at gm/ID 17, 2 uS, sized for offset
xmpn dio gn cs cs sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 0.12 uA at gm/ID 17, 2 uS, sized for offset

* MIRROR LOADS
xmld dio dio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.12 uA at gm/ID 9, long for matching
xmlm mil dio vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.12 uA at gm/ID 9, long for matching

* SECOND STAGE
xmcs vc mil vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5.5 uA near the loads' current density, so mil rests at the diode level

* INTEGRATING CAPACITOR
xcint1 vc mil sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 $ half of 1.24 pF, cutoff near 100 kHz at tt and 50 uA
xcint2 vc mil sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 $ half of 1.24 pF, cutoff near 100 kHz at tt and 50 uA

* WIRE LOADS
cwire_mil mil vss 5f
cwire_vc vc vss 10f
cwire_cs cs vss 5f
.ends dcoc_int
