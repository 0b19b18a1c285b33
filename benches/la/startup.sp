coral-rx receiver power-up with no light, settling of the post-amplifier's output
.include cells/coral_rx.spice
.include cells/coral_la.spice
.include benches/include/trim.sp
.param iavg=0 tramp=10u rsource=0.5

* SUPPLY
* The op analysis takes the dc value, the transient the ramp.
vsource source 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsource source vdd {rsource}

* REFERENCE CURRENTS
iref vdd ibias 20u
rref vdd ibias 10meg
iref_la vdd ibias_la 20u
rref_la vdd ibias_la 10meg

* PHOTODIODE AND ITS TWIN
cpd iin pdb 0.3p
rpd iin pdret 2k
cpdret pdret pdb 1u
ipd pdb iin dc {iavg}
cdum inn pdb 0.3p
rdum inn dumret 2k
cdumret dumret pdb 1u

* CATHODE NET
* Starts discharged, as every capacitor on the board does.
cpdb_board pdb 0 0.5p

* RETURNS AT THEIR OPERATING LEVEL
* The 1 uF returns only keep DC out of the photodiode models' 2 kOhm and have no part on the
* board, so each starts with its operating voltage across it. pdb starts at 0 V.
.param pdret_start=0 dumret_start=0
.ic v(pdret)={pdret_start} v(dumret)={dumret_start}

* NEXT STAGE
cloadlp lop 0 100f
cloadln lon 0 100f

xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx
xla outp outn lop lon ibias_la vdd 0 coral_la

.control
set num_threads=1

* OPERATING POINT
op
let pd_resistor_mv = 1000*(v(iin) - v(pdret))
echo "pd_resistor_mv = $&pd_resistor_mv"
if abs(pd_resistor_mv) > 1
  echo "Error: no DC operating point, the photodiode resistor carries $&pd_resistor_mv mV"
end
let level = 0.9*v(vdd)
let op_output = 1000*(v(lop) - v(lon))
set op_output_mv = "$&op_output"
let return_pd = v(pdret) - v(pdb)
let return_dummy = v(dumret) - v(pdb)
set supply_level = "$&level"
alterparam pdret_start = $&return_pd
alterparam dumret_start = $&return_dummy
reset

* POWER-UP
tran 10n 100u 0 10n
meas tran supply_rise when v(vdd)=$supply_level rise=1

* BAND
* The last sample with the differential output 40 mV or more from zero counts, so an output
* that leaves the band again is seen.
let output = v(lop) - v(lon)
let outside = abs(output) ge 40m
let startup_us = 1e6*(vecmax(outside*time) - supply_rise)
if startup_us < 0
  let startup_us = 0
end
* An output that never settles reads as the end of the run, past the 50 us limit.
let last = length(time) - 1
let settled = 1 - outside[last]
echo "settled = $&settled"
let end_output_mv = 1000*output[last]
let supply_90_us = 1e6*supply_rise
echo "supply_90_us = $&supply_90_us"
echo "startup_us = $&startup_us"
echo "op_output_mv = $op_output_mv"
echo "end_output_mv = $&end_output_mv"
.endc
.end
