.include cells/coral_rx.spice
.include benches/include/trim.sp

* SUPPLY
* The regulator sits on the board. vboard joins the board's ground to the chip's vss (node 0).
vboard board 0 dc 0 ac 0
vsupply vdd board dc {vdd} ac 0

* REFERENCE CURRENT
iref vdd ibias 20u
rref vdd ibias 10meg

* PHOTODIODE
* Cathode on pdb. The 1 uF only keeps DC out of the model's 2 kOhm.
.param cpd=0.3p
cpd iin pdb {cpd}
rpd iin pdret 2k
cpdret pdret pdb 1u

* DUMMY PHOTODIODE
* dummy_c and dummy_r are its relative errors against the photodiode.
.param dummy_c=0 dummy_r=0
cdum inn pdb {cpd*(1+dummy_c)}
rdum inn dumret {2k*(1+dummy_r)}
cdumret dumret pdb 1u

* CATHODE NET
* Pad, bond and board trace of the photodiode cathodes, to the board's ground.
.param cpdb_board=0.5p
cpdb_board pdb board {cpdb_board}
