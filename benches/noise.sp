coral-rx whole chain, input-referred noise from 1 MHz to 1 GHz
.include benches/include/chain.sp
.include benches/include/next_stage.sp
.include benches/include/operating_point.sp

xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx
ipd pdb iin dc {iavg} ac 1

.control
set num_threads=1

* MIDBAND TRANSIMPEDANCE
ac lin 1 10meg 10meg
let zt_mid = mag(v(outp) - v(outn))
let zt_dbohm = db(zt_mid)
echo "zt_dbohm = $&zt_dbohm"

* OUTPUT NOISE
* The summary argument makes ngspice keep every device's integrated noise, which
* coralrx.noise_split groups by block.
noise v(outp,outn) ipd dec 40 1meg 1g 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum inoise_spectrum
setplot noise2
let onoise_uv = 1e6*onoise_total
let irn_na = 1e9*onoise_total/ac1.zt_mid
echo "onoise_uv = $&onoise_uv"
echo "irn_na = $&irn_na"

* CONTRIBUTIONS
let zt_mid = ac1.zt_mid
set filetype=ascii
write noise_contributions.raw
.endc
.end
