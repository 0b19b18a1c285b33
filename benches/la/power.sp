coral-rx receiver, the post-amplifier's supply power on PRBS7 data
.include benches/include/chain.sp
.include cells/coral_la.spice
.include tests/cases/prbs7.inc
.param iavg=10u ipp=20u

* POST-AMPLIFIER SUPPLY
* The post-amplifier has a supply source of its own on the board's regulator, so that its
* current is read apart from the front end's. Its reference current is drawn from it too.
vsupply_la vdd_la board dc {vdd}
iref_la vdd_la ibias_la 20u
rref_la vdd_la ibias_la 10meg

* NEXT STAGE
cloadlp lop 0 100f
cloadln lon 0 100f

xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx
xla outp outn lop lon ibias_la vdd_la 0 coral_la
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

* AVERAGE SUPPLY CURRENT
meas tran supply_a avg i(vsupply_la) from=2n to=40n
let power_mw = -1000*supply_a*v(vdd_la)[0]
echo "power_mw = $&power_mw"
.endc
.end
