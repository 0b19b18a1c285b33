coral-rx whole chain, rejection of chip ground moving against the board
.include cells/coral_rx.spice
.include benches/include/trim.sp

* Node 0 is the chip's own vss, so the supply and the trim drivers sit on the chip. The
* photodiode and the dummy photodiode on inn sit on the board, which vbounce moves.

* SUPPLY
vsupply vdd 0 {vdd}

* REFERENCE CURRENT
iref vdd ibias 20u
rref vdd ibias 10meg

* BOARD GROUND
vbounce board 0 dc 0 ac 0

* PHOTODIODE
.param cpd=0.3p
cpd iin board {cpd}
rpd iin pdret 2k
cpdret pdret board 1u
ipd board iin dc {iavg} ac 1

* DUMMY PHOTODIODE
* dummy_error is its relative mismatch to the photodiode in both parts.
.param dummy_error=0
cdum inn board {cpd*(1+dummy_error)}
rdum inn dumret {2k*(1+dummy_error)}
cdumret dumret board 1u

* NEXT STAGE
cloadp outp 0 150f
cloadn outn 0 150f

xdut iin outp outn ibias inn re1 re0 ce1 ce0 vdd 0 coral_rx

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

* BOUNCE
alter @ipd[acmag] = 0
alter @vbounce[acmag] = 1
ac dec 20 1meg 2g
let gain = mag(v(outp) - v(outn))

* INPUT-REFERRED CURRENT
* The output per volt of bounce over the transimpedance, in nA per mV.
let na_per_mv = 1e6*gain/ac1.zt
meas ac ground_na_per_mv max na_per_mv from=1meg to=1g
meas ac at_10meg find na_per_mv at=10meg
meas ac at_100meg find na_per_mv at=100meg
meas ac at_1g find na_per_mv at=1g
echo "ground_na_per_mv = $&ground_na_per_mv"
echo "ground_10meg_na_per_mv = $&at_10meg"
echo "ground_100meg_na_per_mv = $&at_100meg"
echo "ground_1g_na_per_mv = $&at_1g"
.endc
.end
