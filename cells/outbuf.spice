.subckt outbuf ep en outp outn ib vdd vss

* SINK REFERENCE
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ 20 uA, 1:60 to the sinks at their length

* FOLLOWERS
xmfp vdd ep outp vss sky130_fd_pr__nfet_01v8 w=138 l=0.15 nf=24 ad=40 as=40 pd=290 ps=290 $ 1.2 mA at gm/ID 14, gm sets the buffer's noise, output pole above 5 GHz into 150 fF
xmfn vdd en outn vss sky130_fd_pr__nfet_01v8 w=138 l=0.15 nf=24 ad=40 as=40 pd=290 ps=290 $ 1.2 mA at gm/ID 14, gm sets the buffer's noise, output pole above 5 GHz into 150 fF

* SINKS
* The sinks are 1 um long, so their gm and channel noise fall at the same current. The wider
* followers lift the outputs by 40 mV to 50 mV, which pays for the higher VDSAT.
xmsp outp ib vss vss sky130_fd_pr__nfet_01v8 w=210 l=1 nf=42 ad=60.9 as=60.9 pd=444 ps=444 $ 1.2 mA at gm/ID 9, VDSAT 0.19 V at tt, ss_hot leaves the least headroom
xmsn outn ib vss vss sky130_fd_pr__nfet_01v8 w=210 l=1 nf=42 ad=60.9 as=60.9 pd=444 ps=444 $ 1.2 mA at gm/ID 9, VDSAT 0.19 V at tt, ss_hot leaves the least headroom

.ends outbuf
