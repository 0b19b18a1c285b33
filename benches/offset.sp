coral-rx whole chain, output offset with the offset loop settled
.include benches/include/chain.sp
.include benches/include/next_stage.sp
.include benches/include/operating_point.sp

xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx
ipd pdb iin dc {iavg}

.control
set num_threads=1

* OFFSET
let offset_mv = 1000*(v(outp) - v(outn))
echo "offset_mv = $&offset_mv"

* INTEGRATOR RANGE
* vc must stay 0.15 V inside the 0.3 V to 1.4 V range of the integrator's output.
let vc_margin_low_v = v(xdut.vc) - 0.3
let vc_margin_high_v = 1.4 - v(xdut.vc)
echo "vc_margin_low_v = $&vc_margin_low_v"
echo "vc_margin_high_v = $&vc_margin_high_v"
.endc
.end
