coral-rx whole chain, transimpedance and low-frequency cutoff
.include benches/include/chain.sp

xdut iin outp outn ibias dret re1 re0 ce1 ce0 vdd 0 coral_rx
ipd 0 iin dc {iavg} ac 1

.control
set num_threads=1

* OPERATING POINT
op
let pd_resistor_mv = 1000*(v(iin) - v(pdret))
echo "pd_resistor_mv = $&pd_resistor_mv"
if abs(pd_resistor_mv) > 1
  echo "Error: no DC operating point, the photodiode resistor carries $&pd_resistor_mv mV"
end
let tia_out_v = v(xdut.xopen.tp)
let tia_in_v = v(iin)
let eq_out_v = v(xdut.xopen.ep)
let buf_out_v = v(outp)
let vc_v = v(xdut.vc)
echo "tia_out_v = $&tia_out_v"
echo "tia_in_v = $&tia_in_v"
echo "eq_out_v = $&eq_out_v"
echo "buf_out_v = $&buf_out_v"
echo "vc_v = $&vc_v"

* HEADROOM
* VDS minus VDSAT of the tails and sinks that sit lowest at the slow corners.
let tia_tail_margin_v = v(xdut.xopen.xcore.xtia.tail) - @m.xdut.xopen.xcore.xtia.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let eq_tail_margin_v = v(xdut.xopen.xcore.xeq.sp) - @m.xdut.xopen.xcore.xeq.xmtailp.msky130_fd_pr__nfet_01v8[vdsat]
let buf_sink_margin_v = v(outp) - @m.xdut.xopen.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
echo "tia_tail_margin_v = $&tia_tail_margin_v"
echo "eq_tail_margin_v = $&eq_tail_margin_v"
echo "buf_sink_margin_v = $&buf_sink_margin_v"

* SWEEP
ac dec 40 1k 10g
let zt_chain = db(v(outp) - v(outn))
let zt_tia = db(v(xdut.xopen.tp) - v(xdut.xopen.tn))

* MIDBAND AND PEAKING
meas ac zt_dbohm find zt_chain at=10meg
meas ac zt_1meg_dbohm find zt_chain at=1meg
meas ac zt_100meg_dbohm find zt_chain at=100meg
meas ac zt_500meg_dbohm find zt_chain at=500meg
meas ac zt_peak max zt_chain from=10meg to=10g
meas ac tia_mid find zt_tia at=10meg
meas ac tia_peak max zt_tia from=10meg to=10g
let peaking_db = zt_peak - zt_dbohm
let tia_peaking_db = tia_peak - tia_mid

* A response that only falls above midband has no peaking, and the sweep's
* interpolation can leave a few microdecibels below zero.
if peaking_db < 0
  let peaking_db = 0
end
if tia_peaking_db < 0
  let tia_peaking_db = 0
end

* CORNER FREQUENCIES
let zt_corner = zt_dbohm - 3
meas ac f_high when zt_chain=$&zt_corner cross=last
meas ac f_low when zt_chain=$&zt_corner cross=1
let bw_mhz = f_high/1e6
let lf_cutoff_khz = f_low/1e3
if f_low > 1e6
  echo "Error: no low-frequency corner below 1 MHz, the sweep starts above the cutoff"
end

echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
echo "lf_cutoff_khz = $&lf_cutoff_khz"
echo "tia_peaking_db = $&tia_peaking_db"
echo "zt_1meg_dbohm = $&zt_1meg_dbohm"
echo "zt_100meg_dbohm = $&zt_100meg_dbohm"
echo "zt_500meg_dbohm = $&zt_500meg_dbohm"
.endc
.end
