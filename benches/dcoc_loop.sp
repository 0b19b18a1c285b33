coral-rx offset loop gain by Middlebrook double injection
.include benches/include/chain.sp
.include benches/include/next_stage.sp

xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vc_int vc_snk vdd 0 coral_rx_open
ipd pdb iin dc {iavg}

* PROBE
* The loop is closed at DC through vinject. The integrator drives vc_int and the
* sink gates load vc_snk.
vinject vc_snk vc_int dc 0 ac 1
iinject 0 vc_snk dc 0 ac 0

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

* VOLTAGE INJECTION
ac dec 40 100 100meg
let driver_re = real(v(vc_int))
let driver_im = imag(v(vc_int))
let load_re = real(v(vc_snk))
let load_im = imag(v(vc_snk))

* CURRENT INJECTION
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 100 100meg
let return_re = real(i(vinject))
let return_im = imag(i(vinject))

set wr_singlescale
set wr_vecnames
wrdata loop.txt ac1.driver_re ac1.driver_im ac1.load_re ac1.load_im return_re return_im
.endc
.end
