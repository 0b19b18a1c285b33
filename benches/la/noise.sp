coral-rx receiver, input-referred noise from 1 MHz to 1 GHz at the post-amplifier's output
.include benches/la/include/receiver.sp
.include benches/include/operating_point.sp

xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx
xla outp outn lop lon ibias_la vdd 0 coral_la
ipd pdb iin dc {iavg} ac 1

.control
set num_threads=1

* MIDBAND TRANSIMPEDANCE
ac lin 1 10meg 10meg
let zt_mid = mag(v(lop) - v(lon))
let zt_dbohm = db(zt_mid)
echo "zt_dbohm = $&zt_dbohm"

* OUTPUT NOISE
noise v(lop,lon) ipd dec 40 1meg 1g 1
setplot noise2
let onoise_uv = 1e6*onoise_total
let irn_na = 1e9*onoise_total/ac1.zt_mid
echo "onoise_uv = $&onoise_uv"
echo "irn_na = $&irn_na"
.endc
.end
