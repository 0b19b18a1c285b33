la fwd: forward path of coral_la (la_bias, la_in, four la_stage, la_out), offset loop stood in by mirrors

* SUPPLIES
vvdd vdd 0 {vdd}
vbench vbench 0 1.8

* BIAS
* The 20 uA reference is taken from vdd, so power_mw counts it.
iref vdd ibias 20u
xbias ibias ib_in ib_s1 ib_s2 ib_s3 ib_s4 ib_out ib_dc vdd 0 la_bias
* Stand-in for la_dcoc's PMOS diode on ib_dc.
xdcload ib_dc ib_dc vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=2.47 as=4.93 pd=18.2 ps=36.4

* SOURCE
* coral_rx's outputs: a source follower of about 300 Ohm a side at a 0.5 V common mode.
* AC: 1 V differential. Transient: a 100 mVpp differential 50 MHz square with 50 ps edges
* (vbig), starting balanced so that ap/an swing symmetrically about their reference and
* ending balanced at 61 ns; then at 70 ns a 0.1 mV differential step (vstep), small enough
* to stay linear through 44 dB, whose overshoot shows whether the neutralized chain is stable
* and well damped in its small-signal state.
vsp srcp0 0 dc 0.5 ac 0.5
vsn srcn0 0 dc 0.5 ac 0.5 180
vbigp srcp1 srcp0 pwl(0.000n 0.0000 1.000n 0.0000 1.050n 0.0250 11.000n 0.0250 11.050n -0.0250 21.000n -0.0250 21.050n 0.0250 31.000n 0.0250 31.050n -0.0250 41.000n -0.0250 41.050n 0.0250 51.000n 0.0250 51.050n -0.0250 61.000n -0.0250 61.050n 0.0000)
vbign srcn1 srcn0 pwl(0.000n -0.0000 1.000n -0.0000 1.050n -0.0250 11.000n -0.0250 11.050n 0.0250 21.000n 0.0250 21.050n -0.0250 31.000n -0.0250 31.050n 0.0250 41.000n 0.0250 41.050n -0.0250 51.000n -0.0250 51.050n 0.0250 61.000n 0.0250 61.050n -0.0000)
vstepp srcp srcp1 pwl(0 0 70n 0 70.02n 0.05m)
vstepn srcn srcn1 pwl(0 0 70n 0 70.02n -0.05m)
rsp srcp inp 300
rsn srcn inn 300

* DEVICE UNDER TEST
xin inp inn ap an ib_in vdd 0 la_in
xs1 ap an s1p s1n ib_s1 vdd 0 la_stage
xs2 s1p s1n s2p s2n ib_s2 vdd 0 la_stage
xs3 s2p s2n s3p s3n ib_s3 vdd 0 la_stage
xs4 s3p s3n s4p s4n ib_s4 vdd 0 la_stage
xout s4p s4n lop lon ib_out vdd 0 la_out
cloadp lop 0 100f
cloadn lon 0 100f

* OFFSET LOOP SINKS
* Two real NMOS mirror sinks of 100 uA stand in for la_dcoc at balance, fed from a bench
* reference of 10 uA on a supply of their own, 1:10 at equal finger width.
isref vbench sref 10u
xmsref sref sref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsinkp s1p sref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.2
xmsinkn s1n sref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.2

.control
set num_threads=1
op

* OPERATING POINT
let power_mw = -1e3*v(vdd)*i(vvdd)
let supply_ma = -1e3*i(vvdd)
let ref_v = v(xin.ref)
let ap_v = v(ap)
let s1_cm_v = (v(s1p)+v(s1n))/2
let s2_cm_v = (v(s2p)+v(s2n))/2
let s4_cm_v = (v(s4p)+v(s4n))/2
let lo_cm_v = (v(lop)+v(lon))/2
let lo_cm_below_vdd_v = v(vdd) - lo_cm_v
let s1_tail_v = v(xs1.tail)
let s2_tail_v = v(xs2.tail)
let out_offset_mv = 1e3*(v(lop)-v(lon))
let s1_tail_ma = 1e3*(@m.xs1.xmtailp.msky130_fd_pr__nfet_01v8[id] + @m.xs1.xmtailn.msky130_fd_pr__nfet_01v8[id])
let out_tail_ma = 1e3*(@m.xout.xmtailp.msky130_fd_pr__nfet_01v8[id] + @m.xout.xmtailn.msky130_fd_pr__nfet_01v8[id])
let sink_ua = 1e6*@m.xmsinkp.msky130_fd_pr__nfet_01v8[id]
print power_mw supply_ma ref_v ap_v s1_cm_v s2_cm_v s4_cm_v lo_cm_v lo_cm_below_vdd_v s1_tail_v s2_tail_v out_offset_mv s1_tail_ma out_tail_ma sink_ua
let s1_gm_id = @m.xs1.xmp.msky130_fd_pr__nfet_01v8[gm]/@m.xs1.xmp.msky130_fd_pr__nfet_01v8[id]
print s1_gm_id

* BLOCK CURRENTS
* Each block's draw from vdd: a stage's tails (its 20 uA diode is fed by la_bias), la_in's
* replica branch, la_bias's PMOS diode and branches, and the stand-in offset sinks.
let s2_tail_ma = 1e3*(@m.xs2.xmtailp.msky130_fd_pr__nfet_01v8[id] + @m.xs2.xmtailn.msky130_fd_pr__nfet_01v8[id])
let s3_tail_ma = 1e3*(@m.xs3.xmtailp.msky130_fd_pr__nfet_01v8[id] + @m.xs3.xmtailn.msky130_fd_pr__nfet_01v8[id])
let s4_tail_ma = 1e3*(@m.xs4.xmtailp.msky130_fd_pr__nfet_01v8[id] + @m.xs4.xmtailn.msky130_fd_pr__nfet_01v8[id])
let in_ref_ua = 1e6*@m.xin.xmsnk.msky130_fd_pr__nfet_01v8[id]
let bias_ua = 1e6*abs(@m.xbias.xmpref.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xmpin.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xmps1.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xmps2.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xmps3.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xmps4.msky130_fd_pr__pfet_01v8[id] + @m.xbias.xmpout.msky130_fd_pr__pfet_01v8[id])
let dc_standin_ua = 1e6*(@m.xmsinkp.msky130_fd_pr__nfet_01v8[id] + @m.xmsinkn.msky130_fd_pr__nfet_01v8[id] + abs(@m.xdcload.msky130_fd_pr__pfet_01v8[id]))
print s2_tail_ma s3_tail_ma s4_tail_ma in_ref_ua bias_ua dc_standin_ua

* MARGINS, VDS - VDSAT at the balanced operating point
let s1_tail_margin_v = @m.xs1.xmtailp.msky130_fd_pr__nfet_01v8[vds] - @m.xs1.xmtailp.msky130_fd_pr__nfet_01v8[vdsat]
let s2_tail_margin_v = @m.xs2.xmtailp.msky130_fd_pr__nfet_01v8[vds] - @m.xs2.xmtailp.msky130_fd_pr__nfet_01v8[vdsat]
let s3_tail_margin_v = @m.xs3.xmtailp.msky130_fd_pr__nfet_01v8[vds] - @m.xs3.xmtailp.msky130_fd_pr__nfet_01v8[vdsat]
let s4_tail_margin_v = @m.xs4.xmtailp.msky130_fd_pr__nfet_01v8[vds] - @m.xs4.xmtailp.msky130_fd_pr__nfet_01v8[vdsat]
let out_tail_margin_v = @m.xout.xmtailp.msky130_fd_pr__nfet_01v8[vds] - @m.xout.xmtailp.msky130_fd_pr__nfet_01v8[vdsat]
let s1_pair_margin_v = @m.xs1.xmp.msky130_fd_pr__nfet_01v8[vds] - @m.xs1.xmp.msky130_fd_pr__nfet_01v8[vdsat]
let s2_pair_margin_v = @m.xs2.xmp.msky130_fd_pr__nfet_01v8[vds] - @m.xs2.xmp.msky130_fd_pr__nfet_01v8[vdsat]
let s3_pair_margin_v = @m.xs3.xmp.msky130_fd_pr__nfet_01v8[vds] - @m.xs3.xmp.msky130_fd_pr__nfet_01v8[vdsat]
let s4_pair_margin_v = @m.xs4.xmp.msky130_fd_pr__nfet_01v8[vds] - @m.xs4.xmp.msky130_fd_pr__nfet_01v8[vdsat]
let out_pair_margin_v = @m.xout.xmp.msky130_fd_pr__nfet_01v8[vds] - @m.xout.xmp.msky130_fd_pr__nfet_01v8[vdsat]
let sink_margin_v = @m.xmsinkp.msky130_fd_pr__nfet_01v8[vds] - @m.xmsinkp.msky130_fd_pr__nfet_01v8[vdsat]
print s1_tail_margin_v s2_tail_margin_v s3_tail_margin_v s4_tail_margin_v out_tail_margin_v
print s1_pair_margin_v s2_pair_margin_v s3_pair_margin_v s4_pair_margin_v out_pair_margin_v sink_margin_v

* SMALL SIGNAL
ac dec 40 1e4 1e11
let g = db((v(lop)-v(lon))/(v(inp)-v(inn)))
meas ac gain_db find g at=10e6
meas ac gain_peak max g from=10e6 to=1e11
meas ac gain_100k find g at=100e3
let g3 = gain_db - 3
meas ac bw_hz when g=g3 fall=last
meas ac hp_hz when g=g3 rise=1
let bw_mhz = bw_hz/1e6
let lf_corner_khz = hp_hz/1e3
let peaking_db = gain_peak - gain_db
let yin = ((v(srcp)-v(inp))/300)/v(inp)
let cin = imag(yin)/(2*pi*frequency)
meas ac cin_f find cin at=1e9
let input_cap_ff = 1e15*cin_f
let gs1 = db((v(s1p)-v(s1n))/(v(ap)-v(an)))
let gs2 = db((v(s2p)-v(s2n))/(v(s1p)-v(s1n)))
let gout = db((v(lop)-v(lon))/(v(s4p)-v(s4n)))
meas ac s1_gain_db find gs1 at=10e6
meas ac s2_gain_db find gs2 at=10e6
meas ac out_gain_db find gout at=10e6
print gain_db bw_mhz peaking_db input_cap_ff lf_corner_khz s1_gain_db s2_gain_db out_gain_db

* LARGE SIGNAL
save v(lop) v(lon) v(s1p) v(s1n) v(s2p) v(s2n) v(s4p) v(s4n) v(ap) v(an)
save @m.xs2.xmp.msky130_fd_pr__nfet_01v8[vds] @m.xs2.xmp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xs4.xmp.msky130_fd_pr__nfet_01v8[vds] @m.xs4.xmp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xout.xmp.msky130_fd_pr__nfet_01v8[vds] @m.xout.xmp.msky130_fd_pr__nfet_01v8[vdsat]
tran 2p 85n
let vo = v(lop)-v(lon)
meas tran hi_v avg vo from=49n to=50.9n
meas tran lo_v avg vo from=59n to=60.9n
meas tran vo_max max vo from=41n to=61n
meas tran vo_min min vo from=41n to=61n
let swing_mv = 1e3*(hi_v - lo_v)
let overshoot_pct = 100*((vo_max - vo_min)/(hi_v - lo_v) - 1)
let m2 = @m.xs2.xmp.msky130_fd_pr__nfet_01v8[vds] - @m.xs2.xmp.msky130_fd_pr__nfet_01v8[vdsat]
let m4 = @m.xs4.xmp.msky130_fd_pr__nfet_01v8[vds] - @m.xs4.xmp.msky130_fd_pr__nfet_01v8[vdsat]
let mo = @m.xout.xmp.msky130_fd_pr__nfet_01v8[vds] - @m.xout.xmp.msky130_fd_pr__nfet_01v8[vdsat]
meas tran s2_pair_limited_margin_v min m2 from=41n to=61n
meas tran s4_pair_limited_margin_v min m4 from=41n to=61n
meas tran out_pair_limited_margin_v min mo from=41n to=61n
meas tran step_base avg vo from=68n to=70n
meas tran step_end avg vo from=83n to=85n
meas tran step_max max vo from=70n to=85n
meas tran step_min min vo from=70n to=85n
let step_mv = 1e3*(step_end - step_base)
let step_overshoot_pct = 100*(step_max - step_end)/(step_end - step_base)
let step_undershoot_pct = 100*(step_base - step_min)/(step_end - step_base)
print step_mv step_overshoot_pct step_undershoot_pct
print swing_mv overshoot_pct s2_pair_limited_margin_v s4_pair_limited_margin_v out_pair_limited_margin_v
.endc
.end
