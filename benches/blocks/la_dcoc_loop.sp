post-amplifier offset loop around a stand-in forward path, loop gain by double injection
.include benches/include/la_standin.sp
.param vos = 0

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iloop ib 0 20u
rloop ib 0 10meg
iref vdd nb 20u
xmref nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FORWARD PATH
vcm cm 0 1.1
voffset cm cmn {-vos}
rsrcp cm ap 1k
rsrcn cmn an 1k
xfwd ap an s1p s1n lop lon nb vdd 0 standin_la
cloadp lop 0 100f
cloadn lon 0 100f

xdut lop lon vc_int vc_ctl s1p s1n ib vdd 0 la_dcoc

* PROBE
* The loop is closed at DC through vinject. The integrator drives vc_int and the steering
* gate loads vc_ctl.
vinject vc_ctl vc_int dc 0 ac 1
iinject 0 vc_ctl dc 0 ac 0

.control
set num_threads=1

* OPERATING POINT
op
let out_offset_mv = 1000*(v(lop) - v(lon))
echo "out_offset_mv = $&out_offset_mv"
let lop_cm_v = (v(lop) + v(lon))/2
echo "lop_cm_v = $&lop_cm_v"
let s1_cm_v = (v(s1p) + v(s1n))/2
echo "s1_cm_v = $&s1_cm_v"
let vc_v = v(vc_int)
echo "vc_v = $&vc_v"
let vref_v = v(xdut.vref)
echo "vref_v = $&vref_v"

* FORWARD GAIN
* Gain from s1 to lop and lon, read at 10 kHz with the loop left as it is.
ac lin 1 10k 10k
let forward_db = db((v(lop) - v(lon))/(v(s1p) - v(s1n)))
echo "forward_db = $&forward_db"

* VOLTAGE INJECTION
ac dec 40 10 100meg
let driver_re = real(v(vc_int))
let driver_im = imag(v(vc_int))
let load_re = real(v(vc_ctl))
let load_im = imag(v(vc_ctl))

* CURRENT INJECTION
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10 100meg
let return_re = real(i(vinject))
let return_im = imag(i(vinject))

set wr_singlescale
set wr_vecnames
wrdata loop.txt ac2.driver_re ac2.driver_im ac2.load_re ac2.load_im return_re return_im
.endc
.end
