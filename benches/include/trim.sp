* Written by make trim (python3 -m coralrx.trim write) from the trim search at tt, ss_hot, ff_cold, ss_cold

* CODE PER PROCESS
* Slow 1110, typical 1110, fast 1001 (re1 re0 ce1 ce0).
* Each process keeps the code with the least input-referred noise (1 MHz to 1 GHz) at its worst
* corner and photocurrent, among the codes with at least 1.1 GHz of bandwidth, peaking under 1 dB
* and at least 62.5 dBOhm at every corner of the process at 0 and 50 uA.
* The code follows the process only, so it is held across supply and temperature.
.param re1_code = 1
.param re0_code = {process_skew > 0 ? 0 : 1}
.param ce1_code = {process_skew > 0 ? 0 : 1}
.param ce0_code = {process_skew > 0 ? 1 : 0}

* TRIM PIN DRIVERS
vtrim_re1 re1_drive 0 {re1_code*vdd}
vtrim_re0 re0_drive 0 {re0_code*vdd}
vtrim_ce1 ce1_drive 0 {ce1_code*vdd}
vtrim_ce0 ce0_drive 0 {ce0_code*vdd}
rtrim_re1 re1_drive re1 1k
rtrim_re0 re0_drive re0 1k
rtrim_ce1 ce1_drive ce1 1k
rtrim_ce0 ce0_drive ce0 1k
