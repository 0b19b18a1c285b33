coral-rx power-up, settling of the output offset and of the offset loop
.include cells/coral_rx.spice
.include benches/include/trim.sp
.param iavg=10u tramp=10u rsource=0.5

* Shows that the chain comes up from a supply ramp to the same state as its DC operating point,
* and how long after the supply reaches 90 % the output offset and vc take to settle.

* SUPPLY
* The op analysis takes the dc value, the transient the ramp.
vsource source 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsource source vdd {rsource}

* REFERENCE CURRENT
iref vdd ibias 20u
rref vdd ibias 10meg

* PHOTODIODE
cpd iin 0 0.3p
rpd iin pdret 2k
cpdret pdret 0 1u
ipd 0 iin dc {iavg}

* DUMMY PHOTODIODE
cdum inn 0 0.3p
rdum inn dumret 2k
cdumret dumret 0 1u

* RETURNS AT THEIR OPERATING LEVEL
* The 1 uF returns only keep DC out of the photodiode models' 2 kOhm. A photodiode passes no
* DC current, so on the board nothing charges through them, and they start at their level.
.param pdret_start=0 dumret_start=0
.ic v(pdret)={pdret_start} v(dumret)={dumret_start}

* NEXT STAGE
cloadp outp 0 150f
cloadn outn 0 150f

xdut iin outp outn ibias inn re1 re0 ce1 ce0 vdd 0 coral_rx

.control
set num_threads=1

* OPERATING POINT
op
let pd_resistor_mv = 1000*(v(iin) - v(pdret))
echo "pd_resistor_mv = $&pd_resistor_mv"
if abs(pd_resistor_mv) > 1
  echo "Error: no DC operating point, the photodiode resistor carries $&pd_resistor_mv mV"
end
let dummy_resistor_mv = 1000*(v(inn) - v(dumret))
echo "dummy_resistor_mv = $&dummy_resistor_mv"
if abs(dummy_resistor_mv) > 1
  echo "Error: no DC operating point, the dummy photodiode's resistor carries $&dummy_resistor_mv mV"
end
let level = 0.9*v(vdd)
let offset = v(outp) - v(outn)
let vc_wave = v(xdut.vc)
let return_pd = v(pdret)
let return_dummy = v(dumret)
set supply_level = "$&level"
set op_offset = "$&offset"
set op_vc = "$&vc_wave"
alterparam pdret_start = $&return_pd
alterparam dumret_start = $&return_dummy
reset

* POWER-UP
* 20000 steps at most over the run.
tran 10n 200u 0 10n
meas tran supply_rise when v(vdd)=$supply_level rise=1
let offset = v(outp) - v(outn)
let vc_wave = v(xdut.vc)
let last = length(time) - 1
let offset_end = offset[last]
let vc_end = vc_wave[last]

* SETTLING
* The last sample outside each band, so a value that leaves the band again counts.
let offset_out = abs(offset) ge 8m
let vc_out = abs(vc_wave - vc_end) ge 10m
let offset_last_out = vecmax(offset_out*time)
let vc_last_out = vecmax(vc_out*time)
let supply_90_us = 1e6*supply_rise
let startup_us = 1e6*(offset_last_out - supply_rise)
let vc_settle_us = 1e6*(vc_last_out - supply_rise)
if startup_us < 0
  let startup_us = 0
end
if vc_settle_us < 0
  let vc_settle_us = 0
end
if abs(offset_end) ge 8m
  echo "Error: the output offset is still outside 8 mV at the end of the run"
end

* FINAL POINT AGAINST THE OPERATING POINT
let final_offset_error_mv = 1000*(offset_end - ($op_offset))
let final_vc_error_mv = 1000*(vc_end - ($op_vc))
let op_vc_v = $op_vc
if abs(final_offset_error_mv) > 0.5
  echo "Error: the output offset ends $&final_offset_error_mv mV away from the operating point"
end
if abs(final_vc_error_mv) > 5
  echo "Error: vc ends $&final_vc_error_mv mV away from the operating point"
end

echo "supply_90_us = $&supply_90_us"
echo "startup_us = $&startup_us"
echo "vc_settle_us = $&vc_settle_us"
echo "op_vc_v = $&op_vc_v"
echo "final_offset_error_mv = $&final_offset_error_mv"
echo "final_vc_error_mv = $&final_vc_error_mv"
.endc
.end
