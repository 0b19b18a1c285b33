.subckt outbuf ep en outp outn ib vdd vss

* SINK REFERENCE
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 20 uA, 1:40 to the sinks

* FOLLOWERS
xmfp vdd ep outp vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5 $ 0.8 mA at gm/ID 10, output pole above 5 GHz into 150 fF
xmfn vdd en outn vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5 $ 0.8 mA at gm/ID 10, output pole above 5 GHz into 150 fF

* SINKS
xmsp outp ib vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=127 ps=127 $ 0.8 mA, VDSAT 0.19 V under 0.26 V of headroom at ss_cold
xmsn outn ib vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=17.4 as=17.4 pd=127 ps=127 $ 0.8 mA, VDSAT 0.19 V under 0.26 V of headroom at ss_cold

.ends outbuf
