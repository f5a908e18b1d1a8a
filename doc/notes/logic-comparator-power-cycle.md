# The model's comparator through a power cycle

The logic bench switches the supply off and ramps it again 16 times, with RSTN released at random points of each ramp. The first comparator model set DEC = 0 only at time 0, and below VDD_MIN (0.7 V) it kept its last decision, also at VDD = 0. The transistor latch loses its state with the supply off and powers up deciding "deep enough" (DEC = 0).

Fix in the model: below V_RETAIN (0.3 V, set by hand, not fitted) the model's latch clears to DEC = 0. Between V_RETAIN and VDD_MIN it decides nothing and holds its last decision, as a starved latch does.

The bench covers both starts:

- The well is bled to 0 V through a 1 kOhm load during the 1 us off time, so every ramp starts from a discharged well as in the transistor start-up bench. The model's well keeps its charge with the supply off, as a capacitor does.
- Every second cycle waits for a decision that finds DEC = 1 and then only dips the supply to 0.5 V (a brown-out, above V_RETAIN) before the ramp, so that a held DEC = 1 meets the ramp. The bench requires at least 6 such ramps, and 7 of the 16 were.
- READY must stay low until a decision finds DEC = 0 after one that found DEC = 1, and VBB must be inside -0.75 to -0.65 V at every rising edge of READY.

From 0 V the comparator decides from 0.7 V on, 1.17 us into the ramp, and the well needs longer than the rest of the ramp to reach its window, so there the bench also fails a READY that rises before the ramp ends. After a brown-out the comparator decides from the start of the ramp, and the model reached the window and set READY at 1.125 V, during the ramp, with VBB inside it. That check therefore applies to ramps from 0 V only.

`python3 tools/logic_bench.py` on the model with the V_RETAIN fix printed failures = 0 and unknown_outputs = 0.
