# The model's comparator through a power cycle

The logic bench switches the supply off and ramps it again 16 times, with RSTN released at random points of each ramp. The comparator model sets DEC = 0 only at time 0, and below VDD_MIN (0.7 V) it keeps its last decision, also at VDD = 0. The transistor latch powers up deciding "deep enough" (DEC = 0) after every power cycle. The well model keeps its charge with the supply off as well.

We left the model unchanged and worked around both in the bench:

- The well is bled to 0 V through a 1 kOhm load during the 1 us off time, so every ramp starts from a discharged well as in the transistor start-up bench.
- Only the first ramp starts from DEC = 0. The later ones start from the last decision before the power cycle. Every second cycle switches the supply off just after a decision that found DEC = 1, and 9 of the 16 ramps started from a held DEC = 1. READY must stay low until a decision finds DEC = 0 after one that found DEC = 1, and it did in all 16 cycles, on the RTL and on the gates.

A held DEC = 1 makes the controller pump from the second period after the release, even below 0.7 V, which the real latch does not do. The start-up times of the later cycles (at most 3.2 us from the start of the ramp) are therefore not a measure of the transistor start-up, and the bench only bounds them by the 6 us of the specification.

A power-up DEC = 0 on every rise of VDD through VDD_MIN would make the model follow the latch.
