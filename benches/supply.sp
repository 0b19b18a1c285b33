coral-rx whole chain, rejection of ripple on the supply
.include benches/include/chain.sp

xdut iin outp outn ibias inn re1 re0 ce1 ce0 vdd 0 coral_rx
ipd 0 iin dc {iavg} ac 1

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

* TRANSIMPEDANCE
ac dec 20 1meg 2g
let zt = mag(v(outp) - v(outn))

* RIPPLE
alter @ipd[acmag] = 0
alter @vsupply[acmag] = 1
ac dec 20 1meg 2g
let gain = mag(v(outp) - v(outn))

* INPUT-REFERRED CURRENT
* The output per volt of ripple over the transimpedance, in nA per mV.
let na_per_mv = 1e6*gain/ac1.zt
meas ac supply_na_per_mv max na_per_mv from=1meg to=1g
meas ac at_10meg find na_per_mv at=10meg
meas ac at_100meg find na_per_mv at=100meg
meas ac at_1g find na_per_mv at=1g
echo "supply_na_per_mv = $&supply_na_per_mv"
echo "supply_10meg_na_per_mv = $&at_10meg"
echo "supply_100meg_na_per_mv = $&at_100meg"
echo "supply_1g_na_per_mv = $&at_1g"
.endc
.end
