core ac: bias, coral_core and outbuf with the photodiode model
.include cells/coral_rx.spice
.include cells/pd_bias.spice
.include benches/include/trim.sp
.param iavg = 0

* SUPPLIES
vvdd vdd 0 {vdd}
vvdd_core vdd_core 0 {vdd}

* BIAS
iref vdd ibias 20u
rref vdd ibias 10meg
xbias ibias ib_tia ib_eq ib_buf ib_snk ib_int vdd 0 bias
xsnkload ib_snk ib_snk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xintload ib_int ib_int vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=4.93 as=4.93 pd=35.16 ps=35.16

* DEVICE UNDER TEST
xcore iin inn tp tn ep en re1 re0 ce1 ce0 ib_tia ib_eq vdd_core 0 coral_core
xbuf ep en outp outn ib_buf vdd 0 outbuf
cloadp outp 0 150f
cloadn outn 0 150f

* PHOTODIODE
xpdb pdb vdd 0 pd_bias
cpdb_board pdb 0 0.5p
iph pdb iin dc {iavg} ac 1
cpd iin pdb 0.3p
rpd iin pdret 2k
cpdret pdret pdb 1u
cdum inn pdb 0.3p
rdum inn dumret 2k
cdumret dumret pdb 1u

* OFFSET SINK FIXTURE
* Mirrors stand in for the offset loop sinks at their settled currents.
isinkp vdd sinkp {8.5u + iavg}
isinkn vdd sinkn 8.5u
xsinkpref sinkp sinkp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp iin sinkp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinknref sinkn sinkn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn inn sinkn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op

* DC CHECK
let pd_shunt_mv = 1e3*(v(iin)-v(pdret))
print pd_shunt_mv
if abs(pd_shunt_mv) > 1
  echo "Error: no true DC operating point, the photodiode shunt carries current"
end

* OPERATING POINT
let tia_tail_margin_v = v(xcore.xtia.tail) - @m.xcore.xtia.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let eq_tail_margin_v = v(xcore.xeq.sp) - @m.xcore.xeq.xmtailp.msky130_fd_pr__nfet_01v8[vdsat]
let buf_sink_margin_v = v(outp) - @m.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
let trim_code = 1000*(v(re1) gt 0.9) + 100*(v(re0) gt 0.9) + 10*(v(ce1) gt 0.9) + (v(ce0) gt 0.9)
let core_ma = -1e3*i(vvdd_core)
let v_iin = v(iin)
let v_inn = v(inn)
let v_tp = v(tp)
let v_tn = v(tn)
let v_ep = v(ep)
let v_en = v(en)
let v_outp = v(outp)
let v_outn = v(outn)
let out_offset_mv = 1e3*(v(outp)-v(outn))
print trim_code tia_tail_margin_v eq_tail_margin_v buf_sink_margin_v core_ma v_iin v_inn v_tp v_tn v_ep v_en v_outp v_outn out_offset_mv

* TRANSIMPEDANCE
ac dec 40 1e5 1e10
let zt = db(v(outp)-v(outn))
let zt_tia = db(v(tp)-v(tn))
meas ac zt_dbohm find zt at=10e6
meas ac zt_1mhz find zt at=1e6
meas ac zt_100mhz find zt at=100e6
meas ac zt_500mhz find zt at=500e6
meas ac zt_peak max zt from=10e6 to=10e9
meas ac zt_tia_mid find zt_tia at=10e6
meas ac zt_tia_peak max zt_tia from=10e6 to=10e9
let zt_3db = zt_dbohm - 3
meas ac bw_hz when zt=zt_3db fall=last
let bw_mhz = bw_hz/1e6
let peaking_db = zt_peak - zt_dbohm
let tia_peaking_db = zt_tia_peak - zt_tia_mid
print zt_dbohm bw_mhz peaking_db tia_peaking_db zt_1mhz zt_100mhz zt_500mhz zt_tia_mid

* NOISE
let zt_mid_ohm = 10^(zt_dbohm/20)
set zt_mid_ohm = "$&zt_mid_ohm"
noise v(outp,outn) iph dec 40 1e6 1e9
setplot noise2
let irn_na = 1e9*onoise_total/$zt_mid_ohm
print onoise_total irn_na
.endc
.end
