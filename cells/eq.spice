.subckt eq tp tn ep en re1 re0 ce1 ce0 ib vdd vss

* TAIL MIRROR
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 20 uA, 1:50 to each tail
xmtailp sp ib vss vss sky130_fd_pr__nfet_01v8 w=225 l=1 nf=25 ad=65.25 as=65.25 pd=464.5 ps=464.5 $ 1 mA at gm/ID 10, low gm for its noise
xmtailn sn ib vss vss sky130_fd_pr__nfet_01v8 w=225 l=1 nf=25 ad=65.25 as=65.25 pd=464.5 ps=464.5 $ 1 mA at gm/ID 10, low gm for its noise

* INPUT PAIR
xmp en tp sp vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.3 ps=169.3 $ 1 mA at gm/ID 14, low VGS for tail headroom
xmn ep tn sn vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.3 ps=169.3 $ 1 mA at gm/ID 14, low VGS for tail headroom

* LOADS
xrlp vdd ep vss sky130_fd_pr__res_high_po w=5.70 l=6.78 $ 450 Ohm, output near 1.33 V, 5.70 um wide so that it is drawn as two of the kit's 2.85 um strips
xrln vdd en vss sky130_fd_pr__res_high_po w=5.70 l=6.78 $ 450 Ohm, output near 1.33 V, 5.70 um wide so that it is drawn as two of the kit's 2.85 um strips

* DEGENERATION
xre sp sn vss sky130_fd_pr__res_high_po w=2.85 l=1.29 $ 286 Ohm, 222 Ohm with re1 set
xce sp sn sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, the bank's lowest step for a 0.21 pF photodiode

* RE BANK
xre0p sp ra0p vss sky130_fd_pr__res_high_po w=1.41 l=3.21 $ half of 2 kOhm
xre0n ra0n sn vss sky130_fd_pr__res_high_po w=1.41 l=3.21 $ half of 2 kOhm
xsre0 ra0p re0 ra0n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ about 50 Ohm on, small against its branch
xre1p sp ra1p vss sky130_fd_pr__res_high_po w=2.85 l=3.21 $ half of 1 kOhm
xre1n ra1n sn vss sky130_fd_pr__res_high_po w=2.85 l=3.21 $ half of 1 kOhm
xsre1 ra1p re1 ra1n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ about 50 Ohm on, small against its branch

* CE BANK
* Each node between a capacitor and its switch is held at the source level by 20 kOhm.
* Left floating, it settles at vss through the junctions, and at ff_cold the switch's
* channel noise at zero VDS and VSB reads NaN in .noise.
xce0p sp ca0p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, 0.25 pF in series with its twin
xce0n ca0n sn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, 0.25 pF in series with its twin
xsce0 ca0p ce0 ca0n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ RC corner well above 5 GHz
xce1p sp ca1p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, 0.5 pF in series with its twin, 1 pF at the top of the bank
xce1n ca1n sn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, 0.5 pF in series with its twin, 1 pF at the top of the bank
xsce1 ca1p ce1 ca1n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ RC corner well above 5 GHz
xrce0p sp ca0p vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm, 40 kOhm across Re when on, short for little substrate capacitance
xrce0n ca0n sn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm, 40 kOhm across Re when on, short for little substrate capacitance
xrce1p sp ca1p vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm, 40 kOhm across Re when on, short for little substrate capacitance
xrce1n ca1n sn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm, 40 kOhm across Re when on, short for little substrate capacitance

.ends eq
