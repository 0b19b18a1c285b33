.subckt dcoc_sink vc iin inn ib vdd vss

* TAIL REFERENCE
* The bias current drops 0.25 V across xrref, so the reference gate sits that far above
* the tail diode and the tail keeps its saturation voltage at every corner.
xrref ib tg vss sky130_fd_pr__res_high_po w=0.69 l=25 $ 12.5 kOhm
xmtd tg tg td vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 20 uA at gm/ID 15, VDSAT 0.1 V, unit of the tail
xrtd td vss vss sky130_fd_pr__res_high_po w=1.41 l=7.65 $ 2 kOhm, 40 mV

* TAIL
xmt1 cs tgf t1 vss sky130_fd_pr__nfet_01v8 w=17 l=1 nf=2 ad=4.93 as=4.93 pd=35.16 ps=35.16 $ 22 uA, wider than the diode so that 3 sigma of TIA offset still leaves 5 uA in each sink
xmt2 cs tgf t2 vss sky130_fd_pr__nfet_01v8 w=17 l=1 nf=2 ad=4.93 as=4.93 pd=35.16 ps=35.16 $ 22 uA, wider than the diode so that 3 sigma of TIA offset still leaves 5 uA in each sink
xmt3 cs tgf t3 vss sky130_fd_pr__nfet_01v8 w=17 l=1 nf=2 ad=4.93 as=4.93 pd=35.16 ps=35.16 $ 22 uA, wider than the diode so that 3 sigma of TIA offset still leaves 5 uA in each sink
xrt1 t1 vss vss sky130_fd_pr__res_high_po w=1.41 l=7.65 $ 2 kOhm, degeneration for low tail noise
xrt2 t2 vss vss sky130_fd_pr__res_high_po w=1.41 l=7.65 $ 2 kOhm, degeneration for low tail noise
xrt3 t3 vss vss sky130_fd_pr__res_high_po w=1.41 l=7.65 $ 2 kOhm, degeneration for low tail noise

* TAIL GATE FILTER
xrftail tg tgf vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm, keeps the diode's noise out of the tail
xcftail tgf vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF

* CONTROL GATE FILTER
* The integrator's second stage and its bias mirror leave broadband noise on vc. The 2 MHz
* pole keeps it out of the TIA inputs and costs about 6 degrees of loop phase at 170 kHz.
xrfvc vc vcf vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kOhm
xcfvc vcf vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 $ 1.5 pF

* REFERENCE GATE FILTER
xrfref ib ref vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm, 0.4 MHz with the capacitor
xcfref ref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF

* STEERING PAIR
xmsp iin vcf cs vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 32 uA at gm/ID 12, gm 0.37 mS
xmsn inn ref cs vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 32 uA at gm/ID 12, gm 0.37 mS

* WIRE LOADS
cwire_cs cs vss 5f
cwire_vc vc vss 10f
.ends dcoc_sink
