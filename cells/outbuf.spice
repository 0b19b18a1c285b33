.subckt outbuf ep en outp outn ib vdd vss

* SINK REFERENCE
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ 20 uA, 1:40 to the sinks

* FOLLOWERS
xmfp vdd ep outp vss sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=8 ad=13.3 as=13.3 pd=96.6 ps=96.6 $ 0.8 mA at gm/ID 12, output pole above 5 GHz into 150 fF
xmfn vdd en outn vss sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=8 ad=13.3 as=13.3 pd=96.6 ps=96.6 $ 0.8 mA at gm/ID 12, output pole above 5 GHz into 150 fF

* SINKS
xmsp outp ib vss vss sky130_fd_pr__nfet_01v8 w=140 l=0.5 nf=28 ad=40.6 as=40.6 pd=296 ps=296 $ 0.8 mA at gm/ID 12, VDSAT 0.13 V, ss_hot leaves the least headroom
xmsn outn ib vss vss sky130_fd_pr__nfet_01v8 w=140 l=0.5 nf=28 ad=40.6 as=40.6 pd=296 ps=296 $ 0.8 mA at gm/ID 12, VDSAT 0.13 V, ss_hot leaves the least headroom

.ends outbuf
