coral-rx whole chain, eye of 1.25 Gb/s PRBS7
.include benches/include/chain.sp
.include benches/include/next_stage.sp
.include tests/cases/prbs7.inc

xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx
xsource pdb iin prbs7_photocurrent

.control
set num_threads=1

* The source starts at its average current, so the operating point is the settled
* offset loop and three pattern periods need no start-up time.
tran 4p 310n 0 4p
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
wrdata eye.txt v(outp)-v(outn)
.endc
.end
