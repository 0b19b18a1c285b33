.subckt pd_bias pdb vdd vss

* FILTER
* The TIA inputs follow vdd through RL and RF and fall behind it above a few hundred MHz,
* where their own capacitance to vss takes over. pdb follows vdd through the same kind of
* low pass, about 0.35 ns, so that the photodiode and its dummy see little ripple across
* them and a capacitance mismatch between the two turns little of it into input current.
* A large capacitor (20 pF) holds pdb still instead and gives three times the ripple across
* the photodiodes.
xrf vdd pdb vss sky130_fd_pr__res_high_po w=5.73 l=4.4 $ 250 Ohm, 25 mV drop at 100 uA of photocurrent
xcf pdb vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.4 pF

* WIRE LOADS
cwire_pdb pdb vss 5f
.ends pd_bias
