* STAND-IN FORWARD PATH
* Four NMOS pairs with res_high_po loads of 500 Ohm. The first makes s1p and s1n from a fixed
* input level, the next three give about 30 dB from s1 to lop and lon. Each stage is
* non-inverting from its inp - inn to its outp - outn.
.subckt standin_stage inp inn outp outn nb vdd vss
xrlp vdd outp vss sky130_fd_pr__res_high_po w=5.7 l=7.5
xrln vdd outn vss sky130_fd_pr__res_high_po w=5.7 l=7.5
xmp outn inp tail vss sky130_fd_pr__nfet_01v8 w=64 l=0.25 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
xmn outp inn tail vss sky130_fd_pr__nfet_01v8 w=64 l=0.25 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20 ad=58 as=58 pd=411.6 ps=411.6
cwire_outp outp vss 20f
cwire_outn outn vss 20f
.ends standin_stage

.subckt standin_last inp inn outp outn nb vdd vss
xrlp vdd outp vss sky130_fd_pr__res_high_po w=5.7 l=7.5
xrln vdd outn vss sky130_fd_pr__res_high_po w=5.7 l=7.5
xmp outn inp tail vss sky130_fd_pr__nfet_01v8 w=64 l=0.25 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
xmn outp inn tail vss sky130_fd_pr__nfet_01v8 w=64 l=0.25 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28
.ends standin_last

* ap and an come from a 1.1 V level through 1 kOhm. vos sets the input offset of the first
* stage, which stands for the post-amplifier's own mismatch.
.subckt standin_la ap an s1p s1n lop lon nb vdd vss
xs1 ap an s1p s1n nb vdd vss standin_stage
xs2 s1p s1n s2p s2n nb vdd vss standin_stage
xs3 s2p s2n s3p s3n nb vdd vss standin_stage
xs4 s3p s3n lop lon nb vdd vss standin_last
.ends standin_la
