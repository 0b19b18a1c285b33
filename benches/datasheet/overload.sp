coral-rx overload recovery, 300 uA of average photocurrent for 50 us
.include benches/include/chain.sp
.include benches/include/next_stage.sp
.param iavg=10u ioverload=300u

* Shows how far vc runs while the average photocurrent is well beyond the offset loop's range, and
* how long the output offset takes to return inside 8 mV once the light falls back to 10 uA.

xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx

* PHOTOCURRENT
* Up at 5 us and back at 55 us with 1 ns edges. The measures below use the same times.
ipd pdb iin dc {iavg} pwl(0 {iavg} 5u {iavg} 5.001u {ioverload} 55u {ioverload} 55.001u {iavg})

.control
set num_threads=1

* The transient starts from the operating point at 10 uA, so the loop is settled before the step.
* 25000 steps at most over the run.
tran 10n 255u 0 10n
let pd_resistor_mv = 1000*(v(iin)[0] - v(pdret)[0])
echo "pd_resistor_mv = $&pd_resistor_mv"
if abs(pd_resistor_mv) > 1
  echo "Error: no DC operating point, the photodiode resistor carries $&pd_resistor_mv mV"
end
let dummy_resistor_mv = 1000*(v(inn)[0] - v(dumret)[0])
echo "dummy_resistor_mv = $&dummy_resistor_mv"
if abs(dummy_resistor_mv) > 1
  echo "Error: no DC operating point, the dummy photodiode's resistor carries $&dummy_resistor_mv mV"
end
let offset = v(outp) - v(outn)
let vc_wave = v(xdut.vc)
let last = length(time) - 1

* DURING THE OVERLOAD
meas tran vc_floor min vc_wave from=5u to=55u
meas tran vc_ceiling max vc_wave from=5u to=55u
meas tran offset_held find offset at=54u
let vc_overload_min_v = vc_floor
let vc_overload_max_v = vc_ceiling
let overload_offset_mv = 1000*offset_held

* RECOVERY
* The last sample outside 8 mV after the step back, so a value that leaves the band again counts.
let after = time ge 55u
let offset_out = (abs(offset) ge 8m)*after
let offset_last_out = vecmax(offset_out*time)
let recovery_us = 1e6*(offset_last_out - 55u)
if recovery_us < 0
  let recovery_us = 0
end
if abs(offset[last]) ge 8m
  echo "Error: the output offset is still outside 8 mV at the end of the run"
end
let start_vc_v = vc_wave[0]
let end_vc_error_mv = 1000*(vc_wave[last] - vc_wave[0])

echo "vc_overload_min_v = $&vc_overload_min_v"
echo "vc_overload_max_v = $&vc_overload_max_v"
echo "overload_offset_mv = $&overload_offset_mv"
echo "recovery_us = $&recovery_us"
echo "start_vc_v = $&start_vc_v"
echo "end_vc_error_mv = $&end_vc_error_mv"
.endc
.end
