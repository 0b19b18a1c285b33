tia dummy: TIA transimpedance with and without the dummy shunt on inn
.include cells/coral_rx.spice
.include cells/pd_bias.spice
.include benches/include/trim.sp
.param iavg = 0

* SUPPLIES
vvdd vdd 0 {vdd}

* BIAS
iref vdd ibias 20u
rref vdd ibias 10meg
xbias ibias ib_tia ib_eq ib_buf ib_snk ib_int vdd 0 bias
xsnkload ib_snk ib_snk 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xintload ib_int ib_int vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=1 nf=2 ad=4.93 as=4.93 pd=35.16 ps=35.16

* DEVICE UNDER TEST
xcore iin inn tp tn ep en re1 re0 ce1 ce0 ib_tia ib_eq vdd 0 coral_core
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

* WITH THE DUMMY SHUNT
ac dec 40 1e5 1e10
let zt = db(v(tp)-v(tn))
meas ac tia_zt_dbohm find zt at=10e6
meas ac tia_zt_100mhz find zt at=100e6
meas ac tia_zt_500mhz find zt at=500e6
meas ac tia_zt_peak max zt from=10e6 to=10e9
let tia_zt_3db = tia_zt_dbohm - 3
meas ac tia_bw_hz when zt=tia_zt_3db fall=last
let tia_bw_mhz = tia_bw_hz/1e6
let tia_peaking_db = tia_zt_peak - tia_zt_dbohm
print tia_zt_dbohm tia_bw_mhz tia_peaking_db

* WITHOUT THE DUMMY SHUNT
* Leaving the dummy's return undecoupled stops signal current in its 2 kOhm and keeps the DC point.
alter cdumret 1e-18
ac dec 40 1e5 1e10
let zt = db(v(tp)-v(tn))
meas ac open_zt_dbohm find zt at=10e6
meas ac open_zt_100mhz find zt at=100e6
meas ac open_zt_500mhz find zt at=500e6
meas ac open_zt_peak max zt from=10e6 to=10e9
let open_zt_3db = open_zt_dbohm - 3
meas ac open_bw_hz when zt=open_zt_3db fall=last
let open_bw_mhz = open_bw_hz/1e6
let open_peaking_db = open_zt_peak - open_zt_dbohm
print open_zt_dbohm open_bw_mhz open_peaking_db
.endc
.end
