# Low-supply stall and the model's supply floor

Below its start-up supply the core never pumps: DEC stays at its power-up 0, and CMPCK never rises (doc/notes/unregulated-sweep.md). We traced the cause on the controller bench at ss_cold and 0.95 V (`signoff sim signoff/vbbgen.toml ctrl --corner ss_cold --at vdd=0.95 --samples 0`, routed controller), rerun by hand with the controller's inner nets measured every few tens of nanoseconds.

- With CLK low and READY low, ready_clk (READY or CLK, a kit or2_2) sat at 0.95 V, the supply, from the start of the run.
- So the run flop, clocked by ready_clk, never saw a rising edge after the RSTN release, decide stayed 0, and the CMPCK gate stayed off.

The or2_2 is a NOR of two series 0.42 um HVT PMOS followed by an inverter. At ss and 0 C these two PMOS cannot lift the inner node against the leakage of the two parallel NMOS at 0.95 V, so the NOR reads low and the OR high. The decode gate (nor4b_4, four series PMOS) has the same limit. This is the supply floor of the kit's stacked gates, 120 mV under the lowest rated supply, and not a fault of the design, so we left it.

## The model's floor

The comparator model decides only above VDD_MIN. It was set to 0.7 V by hand, while the transistor core starts at 0.9 V (tt) and 1.0 V (ss_cold). VDD_MIN is now fitted at each corner like the other parameters, from a block run (model/decks/floor.spice): the routed controller and the comparator share one supply, VMID sits 30 mV above the replica's level, and a bisection finds the lowest supply at which CMPCK rises and DEC turns to 1 within eight periods of the RSTN release (6.25 mV resolution).

The deck, run by hand with the corner's model header, the comparator from its schematic and the routed controller, read:

| Corner | VDD_MIN fitted (V) | Was (V) | Core starts, unregulated sweep (V) |
|---|---|---|---|
| tt | 0.856 | 0.7 | 0.9 |
| ss_cold | 0.981 | 0.7 | 1.0 |
| ff_hot | 0.725 | 0.7 | 0.75 |

In the CI run of the landing revision, with the drawn comparator extracted, the model bench fitted 0.913 V at tt, 1.025 V at ss_cold and 0.781 V at ff_hot: the drawn comparator decides more slowly near the floor. The bisection asks only for a decision within eight periods, and its 0.5 ns runs were not compared with a 0.1 ns reference.

The core's start-up supply lies a little above the decision floor, because the pump must also outrun the load. The model bench prints the fit of each CI corner as fit_vdd_min_v, and the logic bench uses the tt fit in model/params/tt.svh.
