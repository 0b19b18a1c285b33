.subckt dcoc_sink vc iin inn ib vdd vss

* RESERVE REFERENCE
* Units are 0.64 um wide and separate. Narrower or multi-finger devices at L = 0.5 um fall in
* bins of the kit's binned models with a negative Dsub or Pdibl1, and the fallback transient
* of the operating-point test then fails.
xmrd1 ib ib srd vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ unit of the reserve mirror, seven carry 20 uA
xmrd2 ib ib srd vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ unit of the reserve mirror, seven carry 20 uA
xmrd3 ib ib srd vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ unit of the reserve mirror, seven carry 20 uA
xmrd4 ib ib srd vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ unit of the reserve mirror, seven carry 20 uA
xmrd5 ib ib srd vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ unit of the reserve mirror, seven carry 20 uA
xmrd6 ib ib srd vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ unit of the reserve mirror, seven carry 20 uA
xmrd7 ib ib srd vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ unit of the reserve mirror, seven carry 20 uA
xrrd srd vss vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kOhm, three sevenths of the reserve's 46.7 kOhm

* RESERVE GATE FILTER
xrfref ib ref vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm, 0.4 MHz with the capacitor
xcfref ref vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF

* RESERVE
* The reserve is kept small, because the capacitance on its source node shunts the 46.7 kOhm
* within the noise band. A 1 um by 4 um device gave twice the noise.
xmres1 inn ref sres vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ unit of the reserve mirror, three carry 8.6 uA
xmres2 inn ref sres vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ unit of the reserve mirror, three carry 8.6 uA
xmres3 inn ref sres vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ unit of the reserve mirror, three carry 8.6 uA
xrres sres vss vss sky130_fd_pr__res_high_po w=0.35 l=46.7 $ 46.7 kOhm, 0.4 V at 8.6 uA

* CONTROL GATE FILTER
* The integrator's second stage and its bias mirror leave broadband noise on vc. The 2 MHz
* pole keeps it out of the TIA input.
xrfvc vc vcf vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kOhm
xcfvc vcf vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 $ 1.5 pF

* PHOTOCURRENT SINK
xmsnk iin vcf ssnk vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ narrow and short for a small source node, up to 64 uA
xrsnk ssnk vss vss sky130_fd_pr__res_high_po w=0.69 l=9.7 $ 5 kOhm, the most that keeps vc below 1.25 V at ss_cold and 64 uA

* INPUT BALANCE
* Each input carries the other's devices switched off, so both show the chip's vss the same
* drain capacitance. Without them a bounce of vss against the board reached the inputs as
* 20 nA/mV at 1 GHz.
xmsnkd inn vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ off copy of xmsnk
xmresd1 iin vss vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ off copy of xmres1
xmresd2 iin vss vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ off copy of xmres2
xmresd3 iin vss vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ off copy of xmres3

* WIRE LOADS
cwire_vc vc vss 10f
cwire_ssnk ssnk vss 5f
cwire_sres sres vss 3f
.ends dcoc_sink
