coral-rx receiver, transimpedance at the post-amplifier's output and the post-amplifier's own gain
.include benches/la/include/receiver.sp
.include benches/include/operating_point.sp

xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx
xla outp outn lop lon ibias_la vdd 0 coral_la
ipd pdb iin dc {iavg} ac 1

.control
set num_threads=1

* SWEEP
ac dec 40 1k 10g
let zt_rx = db(v(lop) - v(lon))
let gain_la = db((v(lop) - v(lon))/(v(outp) - v(outn)))
set wr_singlescale
set wr_vecnames
wrdata zt_rx.txt zt_rx gain_la

* RECEIVER
meas ac rx_mid find zt_rx at=10meg
meas ac rx_peak max zt_rx from=10meg to=10g
let rx_edge = rx_mid - 3
meas ac rx_high when zt_rx=$&rx_edge cross=last
meas ac rx_low when zt_rx=$&rx_edge cross=1
let zt_dbohm = rx_mid
let bw_mhz = rx_high/1e6
let lf_cutoff_khz = rx_low/1e3
let peaking_db = rx_peak - rx_mid
if peaking_db < 0
  let peaking_db = 0
end
if rx_low > 1e6
  echo "Error: no low-frequency corner below 1 MHz, the sweep starts above the cutoff"
end

* POST-AMPLIFIER
meas ac la_mid find gain_la at=10meg
let la_edge = la_mid - 3
meas ac la_high when gain_la=$&la_edge cross=last
let gain_db = la_mid
let la_bw_mhz = la_high/1e6

echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
echo "lf_cutoff_khz = $&lf_cutoff_khz"
echo "gain_db = $&gain_db"
echo "la_bw_mhz = $&la_bw_mhz"
.endc
.end
