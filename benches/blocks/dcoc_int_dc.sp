coral-rx offset integrator alone, DC transfer at two input common modes

* SUPPLIES AND BIAS
* The integrator has a supply of its own, so that its current is read without the load's.
vsupply vdd 0 {vdd}
vsupint vddint 0 {vdd}
iint ib 0 20u
rint ib 0 10meg
isnk vdd ibsnk 20u
rsnk vdd ibsnk 10meg

* INPUTS
* The buffer outputs drive the integrator through the followers' output resistance.
vinp dp 0 0.25
vinn dn 0 0.25
rsrcp dp outp 100
rsrcn dn outn 100
cloadp outp 0 150f
cloadn outn 0 150f

xdut outp outn vc ib vddint 0 dcoc_int

* LOAD
vtia tia 0 1.05
rtiap tia iin 1k
rtian tia inn 1k
xsink vc iin inn ibsnk vdd 0 dcoc_sink

.control
set num_threads=1

* LOW COMMON MODE
alter vinn dc = 0.25
dc vinp 0.23 0.27 10u
let vid_mv = 1000*(v(outp) - v(outn))
meas dc vc_low_0p25_v find v(vc) at=0.231
meas dc vc_high_0p25_v find v(vc) at=0.269
meas dc vid_at_0p3_0p25 find vid_mv when v(vc)=0.3
meas dc vid_at_1p4_0p25 find vid_mv when v(vc)=1.4
meas dc input_offset_0p25_mv find vid_mv when v(vc)=1.0
let vid_span_0p25_uv = 1000*(vid_at_1p4_0p25 - vid_at_0p3_0p25)
echo "vid_span_0p25_uv = $&vid_span_0p25_uv"
set center = "$&input_offset_0p25_mv"
let from = 0.25 + 1e-3*$center - 50e-6
let to = 0.25 + 1e-3*$center + 50e-6
set from = "$&from"
set to = "$&to"
dc vinp $from $to 0.1u
let gain = deriv(v(vc))/deriv(v(outp) - v(outn))
meas dc gain_0p25 find gain when v(vc)=1.0
let gain_0p25_db = 20*log10(abs(gain_0p25))
echo "gain_0p25_db = $&gain_0p25_db"

* HIGH COMMON MODE
alter vinn dc = 0.55
dc vinp 0.53 0.57 10u
let vid_mv = 1000*(v(outp) - v(outn))
meas dc vc_low_0p55_v find v(vc) at=0.531
meas dc vc_high_0p55_v find v(vc) at=0.569
meas dc vid_at_0p3_0p55 find vid_mv when v(vc)=0.3
meas dc vid_at_1p4_0p55 find vid_mv when v(vc)=1.4
meas dc input_offset_0p55_mv find vid_mv when v(vc)=1.0
let vid_span_0p55_uv = 1000*(vid_at_1p4_0p55 - vid_at_0p3_0p55)
echo "vid_span_0p55_uv = $&vid_span_0p55_uv"
set center = "$&input_offset_0p55_mv"
let from = 0.55 + 1e-3*$center - 50e-6
let to = 0.55 + 1e-3*$center + 50e-6
set from = "$&from"
set to = "$&to"
dc vinp $from $to 0.1u
let gain = deriv(v(vc))/deriv(v(outp) - v(outn))
meas dc gain_0p55 find gain when v(vc)=1.0
let gain_0p55_db = 20*log10(abs(gain_0p55))
echo "gain_0p55_db = $&gain_0p55_db"

* SUPPLY CURRENT
op
let supply_ua = -1e6*i(vsupint)
echo "supply_ua = $&supply_ua"
.endc
.end
