coral-rx offset sinks alone, transfer, transconductance, headroom, reserve and noise

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
isnk vdd ib 20u
rsnk vdd ib 10meg

* TIA INPUTS
* The drains are held at the TIA input level of the corner through 1 kOhm, near the TIA's
* closed-loop input resistance. The resistors are noiseless, so .noise reads the sinks alone.
.param vin_level = {process_skew < 0 ? 1.09 : process_skew > 0 ? 1.42 : 1.25}
vtia tia 0 dc {vin_level} ac 1
rinp tia iin 1k noisy=0
rinn tia inn 1k noisy=0

* GATE DRIVE
vgate gate 0 1
rgate gate vc 1k noisy=0

xdut vc iin inn ib vdd 0 dcoc_sink

.control
set num_threads=1

* TRANSFER
dc vgate 0.3 1.4 1m
let i_sink = (v(tia) - v(iin))/1k
let i_reserve = (v(tia) - v(inn))/1k
let i_net = i_sink - i_reserve
let i_sink_ua = 1e6*i_sink
let i_reserve_ua = 1e6*i_reserve
wrdata transfer.txt i_sink_ua i_reserve_ua
let gm_curve = 1e3*deriv(i_sink)/deriv(v(vc))

* The loop sets the iin sink to the reserve plus the photocurrent plus the TIA's offset
* current, so the range ends take 6 uA (3 sigma) of offset current on either side.
meas dc vc_zero_v find v(vc) when i_net=0
meas dc vc_full_v find v(vc) when i_net=50u
meas dc vc_low_end find v(vc) when i_net=-6u
meas dc vc_high_end find v(vc) when i_net=56u
set vc_zero = "$&vc_zero_v"
set vc_full = "$&vc_full_v"
meas dc gm_zero_ms find gm_curve at=$&vc_zero_v
meas dc gm_full_ms find gm_curve at=$&vc_full_v
meas dc reserve_ua find i_reserve_ua at=$&vc_zero_v
let vc_margin_low_v = vc_low_end - 0.3
let vc_margin_high_v = 1.4 - vc_high_end
echo "vc_margin_low_v = $&vc_margin_low_v"
echo "vc_margin_high_v = $&vc_margin_high_v"

* ZERO LIGHT
alter vgate dc = $vc_zero
op
let sink_margin_v = v(iin) - v(xdut.ssnk) - @m.xdut.xmsnk.msky130_fd_pr__nfet_01v8[vdsat]
let reserve_margin_v = v(inn) - v(xdut.sres) - @m.xdut.xmres1.msky130_fd_pr__nfet_01v8[vdsat]
let supply_ua = -1e6*i(vsupply)
echo "sink_margin_v = $&sink_margin_v"
echo "reserve_margin_v = $&reserve_margin_v"
echo "supply_ua = $&supply_ua"
noise v(iin,inn) vtia dec 20 1meg 1g
let noise_0ua_na = 1e9*onoise_total/1k
echo "noise_0ua_na = $&noise_0ua_na"

* FULL PHOTOCURRENT
alter vgate dc = $vc_full
op
let sink_margin_50ua_v = v(iin) - v(xdut.ssnk) - @m.xdut.xmsnk.msky130_fd_pr__nfet_01v8[vdsat]
echo "sink_margin_50ua_v = $&sink_margin_50ua_v"
noise v(iin,inn) vtia dec 20 1meg 1g
let noise_50ua_na = 1e9*onoise_total/1k
echo "noise_50ua_na = $&noise_50ua_na"
.endc
.end
