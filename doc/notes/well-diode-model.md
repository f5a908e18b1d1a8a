# Well diodes as capacitors

The first pump-down at tt (`signoff sim signoff/vbbgen.toml pumpdown --corner tt`, schematic) stalled near -0.37 V with the pump transferring about 70 uA each half period. A DC sweep of the array model alone drew tens of uA from VBB that changed sign from point to point. The cause was the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` (p-well to deep n-well): in ngspice it returns reverse currents of that size as numerical noise, while the same device at zero bias reads 1 pA.

We replaced every p-well to deep n-well and deep n-well to substrate diode (pump, ECG and array model) by its junction capacitance, taken from the kit's `sw_pw_dnw_cj` of 0.38 fF/um^2 at zero bias, about 0.23 fF/um^2 at the 1.9 V these junctions see, and `sw_dnw_sub_cj` of 0.077 fF/um^2. Their reverse leakage is in the femtoamp range and does not matter to any figure.
