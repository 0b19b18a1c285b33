coral-rx whole chain, rejection of supply ripple and of chip ground moving against the board
.include benches/include/chain.sp
.include benches/include/next_stage.sp
.include benches/include/operating_point.sp

xdut iin outp outn ibias inn pdb re1 re0 ce1 ce0 vdd 0 coral_rx
ipd pdb iin dc {iavg} ac 1

.control
set num_threads=1

* TRANSIMPEDANCE
ac dec 20 100k 2g
let zt = mag(v(outp) - v(outn))

* RIPPLE ON VDD
* The output per volt of ripple over the transimpedance is the input-referred current in nA/mV.
alter @ipd[acmag] = 0
alter @vsupply[acmag] = 1
ac dec 20 100k 2g
let na_per_mv = 1e6*mag(v(outp) - v(outn))/ac1.zt
meas ac supply_na_per_mv max na_per_mv from=100k to=1g
meas ac supply_1meg_na_per_mv find na_per_mv at=1meg
meas ac supply_100meg_na_per_mv find na_per_mv at=100meg
meas ac supply_1g_na_per_mv find na_per_mv at=1g

* GROUND BOUNCE
* vboard moves the board, with the regulator and the reference current, against the chip's vss.
alter @vsupply[acmag] = 0
alter @vboard[acmag] = 1
ac dec 20 100k 2g
let na_per_mv = 1e6*mag(v(outp) - v(outn))/ac1.zt
meas ac ground_na_per_mv max na_per_mv from=100k to=1g
meas ac ground_1meg_na_per_mv find na_per_mv at=1meg
meas ac ground_100meg_na_per_mv find na_per_mv at=100meg
meas ac ground_1g_na_per_mv find na_per_mv at=1g
.endc
.end
