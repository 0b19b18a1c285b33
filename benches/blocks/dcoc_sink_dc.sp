coral-rx offset sink alone, steering, transconductance, headroom and noise

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
isnk vdd ib 20u
rsnk vdd ib 10meg

* TIA INPUTS
* The drains are held at the TIA input level of the corner through 1 kOhm, near the TIA's
* closed-loop input resistance. The resistors are noiseless, so .noise reads the sink alone.
.param vin_level = {process_skew < 0 ? 0.95 : process_skew > 0 ? 1.15 : 1.05}
vtia tia 0 dc {vin_level} ac 1
rinp tia iin 1k noisy=0
rinn tia inn 1k noisy=0

* GATE DRIVE
vgate gate 0 1
rgate gate vc 1k noisy=0

xdut vc iin inn ib vdd 0 dcoc_sink

.control
set num_threads=1

* STEERING SWEEP
dc vgate 0.3 1.4 1m
let i_iin = (v(tia) - v(iin))/1k
let i_inn = (v(tia) - v(inn))/1k
let i_diff = i_iin - i_inn
let i_iin_ua = 1e6*i_iin
let i_inn_ua = 1e6*i_inn
wrdata steering.txt i_iin_ua i_inn_ua
meas dc vc_balance_v find v(vc) when i_diff=0
meas dc vc_50ua_v find v(vc) when i_diff=50u
set vc_balance = "$&vc_balance_v"
set vc_50ua = "$&vc_50ua_v"
let gm_curve = 1e3*deriv(i_diff)/deriv(v(vc))
meas dc gm_sink_ms find gm_curve at=$&vc_balance_v
let vc_margin_low_v = vc_balance_v - 0.3
let vc_margin_high_v = 1.4 - vc_50ua_v
echo "vc_margin_low_v = $&vc_margin_low_v"
echo "vc_margin_high_v = $&vc_margin_high_v"
meas dc i_iin_50ua_ua find i_iin_ua at=$&vc_50ua_v
meas dc i_inn_50ua_ua find i_inn_ua at=$&vc_50ua_v

* BALANCE
alter vgate dc = $vc_balance
op
let ref_v = v(xdut.ref)
echo "ref_v = $&ref_v"
let tail_vds_v = v(xdut.cs) - v(xdut.t1)
let tail_vdsat_v = @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin_v = tail_vds_v - tail_vdsat_v
echo "tail_margin_v = $&tail_margin_v"
let pair_vds_v = v(iin) - v(xdut.cs)
let pair_vdsat_v = @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let pair_margin_v = pair_vds_v - pair_vdsat_v
echo "pair_margin_v = $&pair_margin_v"
let tail_ua = 1e6*(@m.xdut.xmsp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmsn.msky130_fd_pr__nfet_01v8[id])
echo "tail_ua = $&tail_ua"
let supply_ua = -1e6*i(vsupply)
echo "supply_ua = $&supply_ua"
noise v(iin,inn) vtia dec 20 1meg 1g
let noise_0ua_na = 1e9*onoise_total/1k
echo "noise_0ua_na = $&noise_0ua_na"

* FULL PHOTOCURRENT
alter vgate dc = $vc_50ua
op
let tail_margin_50ua_v = v(xdut.cs) - v(xdut.t1) - @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
echo "tail_margin_50ua_v = $&tail_margin_50ua_v"
let pair_margin_50ua_v = v(iin) - v(xdut.cs) - @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
echo "pair_margin_50ua_v = $&pair_margin_50ua_v"
noise v(iin,inn) vtia dec 20 1meg 1g
let noise_50ua_na = 1e9*onoise_total/1k
echo "noise_50ua_na = $&noise_50ua_na"
.endc
.end
