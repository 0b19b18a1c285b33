coral-rx whole chain, transimpedance and low-frequency cutoff
.include benches/include/chain.sp
.include benches/include/next_stage.sp
.include benches/include/operating_point.sp

xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx
ipd pdb iin dc {iavg} ac 1

.control
set num_threads=1

* SWEEP
ac dec 40 1k 10g
let zt_chain = db(v(outp) - v(outn))
let zt_tia = db(v(xdut.xopen.tp) - v(xdut.xopen.tn))
set wr_singlescale
set wr_vecnames
wrdata zt.txt zt_chain zt_tia

* MIDBAND AND PEAKING
meas ac mid_10meg find zt_chain at=10meg
meas ac at_1meg find zt_chain at=1meg
meas ac at_100meg find zt_chain at=100meg
meas ac at_500meg find zt_chain at=500meg
meas ac zt_peak max zt_chain from=10meg to=10g
meas ac tia_mid find zt_tia at=10meg
meas ac tia_peak max zt_tia from=10meg to=10g
let zt_dbohm = mid_10meg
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
echo "zt_1meg_dbohm = $&at_1meg"
echo "zt_100meg_dbohm = $&at_100meg"
echo "zt_500meg_dbohm = $&at_500meg"
.endc
.end
