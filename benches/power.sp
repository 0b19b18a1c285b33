coral-rx whole chain, supply power on PRBS7 data
.include benches/include/chain.sp
.include benches/include/next_stage.sp
.include tests/cases/prbs7.inc
.param iavg=10u ipp=20u

xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx
xsource pdb iin prbs7_photocurrent

.control
set num_threads=1

* OPERATING POINT
tran 10p 40n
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

* AVERAGE SUPPLY CURRENT
* The reference current is drawn from vdd too, so vsupply carries all of it.
meas tran supply_a avg i(vsupply) from=2n to=40n
let power_mw = -1000*supply_a*v(vdd)[0]
echo "power_mw = $&power_mw"
.endc
.end
