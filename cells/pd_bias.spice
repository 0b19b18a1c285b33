.subckt pd_bias pdb vdd vss

* FILTER
* The pole sits near 350 MHz, where the TIA inputs' common mode starts to fall behind vdd, so
* pdb ripples with the inputs and little ripple is left across the photodiode and its dummy.
* A large capacitor would hold pdb still and leave two to three times as much.
xrf vdd pdb vss sky130_fd_pr__res_high_po w=5.73 l=4.4 $ 320 Ohm with its heads, 32 mV drop at 100 uA of photocurrent
xcf pdb vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.4 pF, 0.45 ns with the resistor

* WIRE LOADS
cwire_pdb pdb vss 5f
.ends pd_bias
