coral-rx receiver, the post-amplifier's output offset with no light
.include benches/la/include/receiver.sp
.include benches/include/operating_point.sp
.param iavg=0

xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx
xla outp outn lop lon ibias_la vdd 0 coral_la
ipd pdb iin dc {iavg}

.control
set num_threads=1
let offset_mv = 1000*(v(lop) - v(lon))
echo "offset_mv = $&offset_mv"
.endc
.end
