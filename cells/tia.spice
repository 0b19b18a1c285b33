.subckt tia iin inn tp tn ib vdd vss

* TAIL MIRROR
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.5 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 20 uA, 1:120 to the tail
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=864 l=0.5 nf=96 ad=250.6 as=250.6 pd=1784 ps=1784 $ 2.4 mA at gm/ID 15, VDSAT 0.1 V

* INPUT PAIR
xmin tn iin tail vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=26.1 as=26.1 pd=190.4 ps=190.4 $ 1.2 mA at gm/ID 13, low VGS for tail headroom
xmip tp inn tail vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=26.1 as=26.1 pd=190.4 ps=190.4 $ 1.2 mA at gm/ID 13, low VGS for tail headroom

* LOADS
xrln vdd tn vss sky130_fd_pr__res_high_po w=5.70 l=6.78 $ 450 Ohm, 0.54 V drop at 1.2 mA, 5.70 um wide so that it is drawn as two of the kit's 2.85 um strips
xrlp vdd tp vss sky130_fd_pr__res_high_po w=5.70 l=6.78 $ 450 Ohm, 0.54 V drop at 1.2 mA, 5.70 um wide so that it is drawn as two of the kit's 2.85 um strips

* FEEDBACK
xrfn tn iin vss sky130_fd_pr__res_high_po w=1.38 l=10.94 $ 2.8 kOhm, 1.38 um wide so that it is drawn as two of the kit's 0.69 um strips
xrfp tp inn vss sky130_fd_pr__res_high_po w=1.38 l=10.94 $ 2.8 kOhm, 1.38 um wide so that it is drawn as two of the kit's 0.69 um strips


.ends tia
