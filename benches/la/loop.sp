coral-rx receiver, the post-amplifier's offset loop gain by Middlebrook double injection
.include benches/la/include/receiver.sp
.param iavg=0

xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx
xla outp outn lop lon ibias_la vc_int vc_ctl vdd 0 coral_la_open
ipd pdb iin dc {iavg}

* PROBE
* The loop is closed at DC through vinject. The integrator drives vc_int and the steering
* pair's gate loads vc_ctl.
vinject vc_ctl vc_int dc 0 ac 1
iinject 0 vc_ctl dc 0 ac 0

.control
set num_threads=1

* OPERATING POINT
op
let pd_resistor_mv = 1000*(v(iin) - v(pdret))
echo "pd_resistor_mv = $&pd_resistor_mv"
if abs(pd_resistor_mv) > 1
  echo "Error: no DC operating point, the photodiode resistor carries $&pd_resistor_mv mV"
end

* VOLTAGE INJECTION
ac dec 40 100 100meg
let driver_re = real(v(vc_int))
let driver_im = imag(v(vc_int))
let load_re = real(v(vc_ctl))
let load_im = imag(v(vc_ctl))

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
