core alone: coral_core with the photodiode model, fed by the bias block and loaded by the output buffer
.include cells/bias.spice
.include cells/outbuf.spice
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
* Device probes inside the drawn core do not survive extraction, so only port voltages are printed.
let core_ma = -1e3*i(vvdd_core)
let v_iin = v(iin)
let v_inn = v(inn)
let v_tp = v(tp)
let v_tn = v(tn)
let v_ep = v(ep)
let v_en = v(en)
let tia_offset_mv = 1e3*(v(tp)-v(tn))
print core_ma v_iin v_inn v_tp v_tn v_ep v_en tia_offset_mv

* TRANSIMPEDANCE
ac dec 40 1e5 1e10
let zt = db(v(outp)-v(outn))
let zt_tia = db(v(tp)-v(tn))
* Measures carry names of their own, because meas prints its result as a figure too
meas ac zt_mid find zt at=10e6
meas ac zt_top max zt from=10e6 to=10e9
meas ac zt_tia_mid find zt_tia at=10e6
meas ac zt_tia_top max zt_tia from=10e6 to=10e9
let zt_3db = zt_mid - 3
meas ac bw_edge when zt=zt_3db fall=last
let zt_tia_3db = zt_tia_mid - 3
meas ac tia_bw_edge when zt_tia=zt_tia_3db fall=last
let zt_dbohm = zt_mid
let zt_tia_dbohm = zt_tia_mid
let bw_mhz = bw_edge/1e6
let tia_bw_mhz = tia_bw_edge/1e6
let peaking_db = zt_top - zt_mid
let tia_peaking_db = zt_tia_top - zt_tia_mid
print zt_dbohm bw_mhz peaking_db zt_tia_dbohm tia_bw_mhz tia_peaking_db
.endc
.end
