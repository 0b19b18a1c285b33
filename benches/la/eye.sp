coral-rx receiver, eye of 1.25 Gb/s PRBS7 at the post-amplifier's output
.include benches/la/include/receiver.sp
.include tests/cases/prbs7.inc

xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx
xla outp outn lop lon ibias_la vdd 0 coral_la
xsource pdb iin prbs7_photocurrent

.control
set num_threads=1

* The source starts at its average current, so both offset loops are settled at the operating
* point. The first pattern period flushes the pattern's memory and the second is measured.
tran 4p 208n 0 8p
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

* WAVEFORM
set wr_singlescale
set wr_vecnames
wrdata eye.txt v(lop)-v(lon)
.endc
.end
