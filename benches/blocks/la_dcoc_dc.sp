post-amplifier offset loop alone, integrator range and offset, steering currents and headroom

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iloop ib 0 20u
rloop ib 0 10meg
isteer ibs 0 20u
rsteer ibs 0 10meg

* LIMITED OUTPUTS
* lop and lon come from the output stage through about its 500 Ohm load, 0.2 V under vdd.
.param vout_cm = {vdd - 0.2}
vcm cm 0 {vout_cm}
vdiff dp cm 0
rsrcp dp lop 500
rsrcn cm lon 500
cloadp lop 0 100f
cloadn lon 0 100f

* FIRST STAGE LOADS
* Thevenin copy of the first stage's output, a 500 Ohm load carrying its half tail of 0.5 mA.
vs1 s1 0 {vdd - 0.25}
xrlp s1 corp 0 sky130_fd_pr__res_high_po w=5.7 l=7.5
xrln s1 corn 0 sky130_fd_pr__res_high_po w=5.7 l=7.5

* vc_int drives vc_ctl as in coral_la
xdut lop lon vc vc corp corn ib vdd 0 la_dcoc

* STEERING COPY
* A second instance with vc_ctl driven from a source maps the steering transfer.
vctl ctl 0 1
rctl ctl vcs 1k
vs1bp s1bp 0 {vdd - 0.25}
vs1bn s1bn 0 {vdd - 0.25}
xrlpb s1bp corpb 0 sky130_fd_pr__res_high_po w=5.7 l=7.5
xrlnb s1bn cornb 0 sky130_fd_pr__res_high_po w=5.7 l=7.5
xsteer lop lon vcx vcs corpb cornb ibs vdd 0 la_dcoc

.control
set num_threads=1

* OPERATING POINT
op
let vref_v = v(xsteer.vref)
echo "vref_v = $&vref_v"
set vref = "$&vref_v"
let por_v = v(xdut.por)
echo "por_v = $&por_v"
let level_fp_v = v(xdut.fp)
echo "level_fp_v = $&level_fp_v"
let level_sp_v = v(xdut.sp)
echo "level_sp_v = $&level_sp_v"
let level_dio_v = v(xdut.dio)
echo "level_dio_v = $&level_dio_v"
let pair_margin_v = v(xdut.dio) - v(xdut.sn) - @m.xdut.xmpn.msky130_fd_pr__nfet_01v8[vdsat]
echo "pair_margin_v = $&pair_margin_v"
let int_tail_margin_v = v(xdut.sn) - @m.xdut.xmtn1.msky130_fd_pr__nfet_01v8[vdsat]
echo "int_tail_margin_v = $&int_tail_margin_v"
let follower_tail_margin_v = v(xdut.fn) - @m.xdut.xmftn.msky130_fd_pr__nfet_01v8[vdsat]
echo "follower_tail_margin_v = $&follower_tail_margin_v"
let int_tail_na = 1e9*@m.xdut.xmtn1.msky130_fd_pr__nfet_01v8[id]
echo "int_tail_na = $&int_tail_na"
let follower_ua = 1e6*@m.xdut.xmftn.msky130_fd_pr__nfet_01v8[id]
echo "follower_ua = $&follower_ua"
let supply_ua = -1e6*(i(vsupply) + i(vs1) + i(vs1bp) + i(vs1bn))/2
echo "supply_ua = $&supply_ua"

* STEERING TRANSFER
dc vctl 0.6 1.8 2m
let ip = -i(vs1bp)
let in = -i(vs1bn)
let idiff_ua = 1e6*(ip - in)
meas dc vctl_plus80_v find v(vcs) when idiff_ua=80
meas dc vctl_minus80_v find v(vcs) when idiff_ua=-80
meas dc vctl_balance_v find v(vcs) when idiff_ua=0
set plus80 = "$&vctl_plus80_v"
set minus80 = "$&vctl_minus80_v"
let ip_ua = 1e6*ip
let in_ua = 1e6*in
meas dc corp_balance_ua find ip_ua at=$vref
meas dc corn_balance_ua find in_ua at=$vref
let steer_gm_ms = 1e3*deriv(ip - in)/deriv(v(vcs))
meas dc steer_gm_balance_ms find steer_gm_ms at=$vref

* INTEGRATOR OFFSET
dc vdiff -30m 30m 0.1m
let vid_mv = 1000*(v(lop) - v(lon))
meas dc vc_int_min_v find v(vc) at=-29.9m
meas dc vc_int_max_v find v(vc) at=29.9m
meas dc input_offset_mv find vid_mv when v(vc)=$vref
set offset = "$&input_offset_mv"

* OUTPUT RANGE
* vc_int keeps the integrator's gain while both second-stage devices stay saturated. Their
* VDSAT is read with the input at the offset, where vc_int sits near vref.
let vdiff_offset = 1e-3*$offset
alter vdiff dc = $&vdiff_offset
op
let vc_top_v = v(vdd) - @m.xdut.xmcs.msky130_fd_pr__pfet_01v8[vdsat]
echo "vc_top_v = $&vc_top_v"
let vc_bottom_v = @m.xdut.xmsk.msky130_fd_pr__nfet_01v8[vdsat]
echo "vc_bottom_v = $&vc_bottom_v"
let stage2_ua = 1e6*@m.xdut.xmsk.msky130_fd_pr__nfet_01v8[id]
echo "stage2_ua = $&stage2_ua"
let vc_high_margin_v = vc_top_v - $plus80
echo "vc_high_margin_v = $&vc_high_margin_v"
let vc_low_margin_v = $minus80 - vc_bottom_v
echo "vc_low_margin_v = $&vc_low_margin_v"

* STEERING MARGINS
* VDS - VDSAT of the steering pair and its tails at both ends of the range.
alter vctl dc = $plus80
op
let margin_plus80_pair_p_v = v(corpb) - v(xsteer.ssp) - @m.xsteer.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let margin_plus80_pair_n_v = v(cornb) - v(xsteer.ssn) - @m.xsteer.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
let margin_plus80_tail_p_v = v(xsteer.ssp) - @m.xsteer.xmstp.msky130_fd_pr__nfet_01v8[vdsat]
let margin_plus80_tail_n_v = v(xsteer.ssn) - @m.xsteer.xmstn.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_plus80_pair_p_v = $&margin_plus80_pair_p_v"
echo "margin_plus80_pair_n_v = $&margin_plus80_pair_n_v"
echo "margin_plus80_tail_p_v = $&margin_plus80_tail_p_v"
echo "margin_plus80_tail_n_v = $&margin_plus80_tail_n_v"
let corp_plus80_ua = -1e6*i(vs1bp)
let corn_plus80_ua = -1e6*i(vs1bn)
echo "corp_plus80_ua = $&corp_plus80_ua"
echo "corn_plus80_ua = $&corn_plus80_ua"
alter vctl dc = $minus80
op
let margin_minus80_pair_p_v = v(corpb) - v(xsteer.ssp) - @m.xsteer.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let margin_minus80_pair_n_v = v(cornb) - v(xsteer.ssn) - @m.xsteer.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
let margin_minus80_tail_p_v = v(xsteer.ssp) - @m.xsteer.xmstp.msky130_fd_pr__nfet_01v8[vdsat]
let margin_minus80_tail_n_v = v(xsteer.ssn) - @m.xsteer.xmstn.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin_minus80_pair_p_v = $&margin_minus80_pair_p_v"
echo "margin_minus80_pair_n_v = $&margin_minus80_pair_n_v"
echo "margin_minus80_tail_p_v = $&margin_minus80_tail_p_v"
echo "margin_minus80_tail_n_v = $&margin_minus80_tail_n_v"
let corp_minus80_ua = -1e6*i(vs1bp)
let corn_minus80_ua = -1e6*i(vs1bn)
echo "corp_minus80_ua = $&corp_minus80_ua"
echo "corn_minus80_ua = $&corn_minus80_ua"
.endc
.end
