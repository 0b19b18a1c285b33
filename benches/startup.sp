coral-rx power-up, settling of the inputs, the TIA tail, the offset loop and the output offset
.include cells/coral_rx.spice
.include benches/include/trim.sp
.param iavg=10u tramp=10u rsource=0.5

* SUPPLY
* The op analysis takes the dc value, the transient the ramp.
vsource source 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsource source vdd {rsource}

* REFERENCE CURRENT
iref vdd ibias 20u
rref vdd ibias 10meg

* PHOTODIODE
cpd iin pdb 0.3p
rpd iin pdret 2k
cpdret pdret pdb 1u
ipd pdb iin dc {iavg}

* DUMMY PHOTODIODE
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
cloadp outp 0 150f
cloadn outn 0 150f

xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx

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
let op_offset = v(outp) - v(outn)
let op_iin = v(iin)
let op_inn = v(inn)
let op_tail = v(xdut.xopen.xcore.xtia_tail)
let op_vc = v(xdut.vc)
let return_pd = v(pdret) - v(pdb)
let return_dummy = v(dumret) - v(pdb)
set supply_level = "$&level"
set op_offset = "$&op_offset"
set op_iin = "$&op_iin"
set op_inn = "$&op_inn"
set op_tail = "$&op_tail"
set op_vc = "$&op_vc"
alterparam pdret_start = $&return_pd
alterparam dumret_start = $&return_dummy
reset

* POWER-UP
* 20000 steps at most over the run.
tran 10n 200u 0 10n
meas tran supply_rise when v(vdd)=$supply_level rise=1

* BANDS
* Each node's band around its operating point: 20 mV for iin, inn, the TIA tail and vc, and
* 8 mV for the output offset. The last sample outside a band counts, so a node that leaves
* its band again is seen.
let offset_out = abs(v(outp) - v(outn) - ($op_offset)) ge 8m
let iin_out = abs(v(iin) - ($op_iin)) ge 20m
let inn_out = abs(v(inn) - ($op_inn)) ge 20m
let tail_out = abs(v(xdut.xopen.xcore.xtia_tail) - ($op_tail)) ge 20m
let vc_out = abs(v(xdut.vc) - ($op_vc)) ge 20m
let offset_us = 1e6*(vecmax(offset_out*time) - supply_rise)
let iin_us = 1e6*(vecmax(iin_out*time) - supply_rise)
let inn_us = 1e6*(vecmax(inn_out*time) - supply_rise)
let tail_us = 1e6*(vecmax(tail_out*time) - supply_rise)
let vc_us = 1e6*(vecmax(vc_out*time) - supply_rise)
let startup_us = vecmax(offset_us)
if iin_us > startup_us
  let startup_us = iin_us
end
if inn_us > startup_us
  let startup_us = inn_us
end
if tail_us > startup_us
  let startup_us = tail_us
end
if vc_us > startup_us
  let startup_us = vc_us
end
if startup_us < 0
  let startup_us = 0
end

* END OF RUN
let last = length(time) - 1
if offset_out[last] or iin_out[last] or inn_out[last] or tail_out[last] or vc_out[last]
  echo "Error: a node is still outside its band at the end of the run"
end

let supply_90_us = 1e6*supply_rise
let op_vc_v = $op_vc
let op_tail_v = $op_tail
echo "supply_90_us = $&supply_90_us"
echo "startup_us = $&startup_us"
echo "offset_settle_us = $&offset_us"
echo "iin_settle_us = $&iin_us"
echo "inn_settle_us = $&inn_us"
echo "tail_settle_us = $&tail_us"
echo "vc_settle_us = $&vc_us"
echo "op_vc_v = $&op_vc_v"
echo "op_tail_v = $&op_tail_v"
.endc
.end
