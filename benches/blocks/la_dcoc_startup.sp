post-amplifier offset loop around a stand-in forward path, supply ramp with an input offset
.include benches/include/la_standin.sp
.param tramp = 10u
.param vos = 11m

* SUPPLY
* The op analysis takes the dc value, the transient the ramp from 0 V.
vsource source 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsource source vdd 0.5

* BIAS
* Both references are NMOS mirrors from bench currents, so that they sink nothing until the
* supply is up.
iref vdd nb 20u
xmref nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmloop ib nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FORWARD PATH
* voffset of 11 mV at the first stage's input gives about 35 mV at s1, the three-sigma
* offset of the post-amplifier referred to s1.
vcm cm 0 dc 1.1 pwl(0 0 {tramp} 1.1)
voffset cm cmn {-vos}
rsrcp cm ap 1k
rsrcn cmn an 1k
xfwd ap an s1p s1n lop lon nb vdd 0 standin_la
cloadp lop 0 100f
cloadn lon 0 100f

xdut lop lon vc vc s1p s1n ib vdd 0 la_dcoc

.control
set num_threads=1
save v(lop) v(lon) v(vdd) v(vc) v(xdut.hold) v(s1p) v(s1n)
let t90 = 0.9*10u

* AN LOW
tran 10n 70u 0 20n
let out_abs = abs(v(lop) - v(lon))
meas tran settle_low_s when out_abs=0.04 cross=last
meas tran release_s when v(xdut.hold)=0.9 fall=last
let release_us = 1e6*(release_s - t90)
echo "release_us = $&release_us"
let startup_an_low_us = 1e6*(settle_low_s - t90)
echo "startup_an_low_us = $&startup_an_low_us"
let out_mv = 1000*out_abs
meas tran out_end_an_low_mv find out_mv at=70u
meas tran vc_end_an_low_v find v(vc) at=70u
set low = "$&startup_an_low_us"

* AN HIGH
alter voffset dc = 11m
tran 10n 70u 0 20n
let out_abs = abs(v(lop) - v(lon))
meas tran settle_high_s when out_abs=0.04 cross=last
let startup_an_high_us = 1e6*(settle_high_s - t90)
echo "startup_an_high_us = $&startup_an_high_us"
let out_mv = 1000*out_abs
meas tran out_end_an_high_mv find out_mv at=70u
meas tran vc_end_an_high_v find v(vc) at=70u
let startup_us = max($low, startup_an_high_us)
echo "startup_us = $&startup_us"
.endc
.end
