# Comparator clock from a rippling count at ss_cold

The retention frame used to be the prescaler's count of 0, decoded from all four ripple stages. The RTL took it that the count settles while CLK is high. At ss_cold (ss, 1.1 V, 0 C), with the kit cells carrying their junction areas, a ripple through all four dfrtn_1 stages outlasts the 25 ns high phase. We did not probe the stages; the late pulse below shows it. Two things went wrong while CLK was low:

- The frame's own CMPCK pulse rose 12.4 to 13 ns after CLK fell and was only 14.2 to 14.9 ns wide.
- On the way from 7 to 8 the count passes a transient 0 (0111, 0110, 0100, 0000, 1000). decide rose during that transient, and the comparator clock gate passed runts of 0.02 to 2.8 ns into the comparator. There were four such runts in 19 frames.

The level still held (-0.703 V, 2.23 uA). But the comparator was clocked twice in some frames, and the real decision had less of the low phase than it should.

We found this with the retention bench at ss_cold (`signoff sim signoff/vbbgen.toml retention --corner ss_cold --samples 0`). Its post script counts the CMPCK pulses in each block of 16 CLK periods and takes the shortest pulse. The bench gave cmpck_pulses = 2 and cmpck_min_ns = 0.024. No bench had counted CMPCK pulses before this. Static timing uses the 1.28 V Liberty, the lowest the kit has. The kit's bare SPICE netlists have no junction areas, and with them the ripple ended inside the high phase.

## Fix

The frame is now the count of 1, which only count[0] enters and leaves. count[0] is the first stage, one flop delay after the rising CLK edge. The upper stages ripple only while count[0] is 0, and that input alone holds the decode off.

The decode is two kit cells instantiated in the RTL. An or4b_1 gives frame_n with count[0] on its inverted input. An a21boi_0 gives decide = run & ~(count_run & frame_n), so in fast mode and before READY, when count_run is low, every period still decides. Every input of decide comes from a flop on a rising CLK edge: count[0], run through ready_clk, and count_run from READY and the synchroniser. So decide only changes while CLK is high. Because the prescaler is released at a count of 0, the period that starts retention is not decided. The next one is, and then every sixteenth after it.

After the fix the same run gave cmpck_pulses = 1 and cmpck_min_ns = 21.0 at ss_cold, and held the level at -0.694 V with 2.15 uA. Its 0.1 ns reference read 21.37 ns, and the deck now runs at reltol=1e-4, which reads 21.36 ns (Convergence of the top-level decks, section Retention deck at reltol=1e-4). In the reference CMPCK rises 5.6 ns after the middle of the falling edge of the bench's CLK source, the delay through the bench's clock buffer and the nor2b_2, and falls 2.0 ns after the middle of the rising edge. The logic bench and the controller testbench pass on the RTL and on the mapped gates. The prescaler_15 fault patch was rebased onto the new decode.

The old decode also put the largest stress of the ss_cold start-up in retention on the pump latch gate's inputs. On the transient count of 0, decide carried a runt of about 4 ns, and at the deck's step settings it overshot the 1.1 V supply for one step, to 1.41 V, which the 0.1 ns reference did not show. With the new decode, the same start-up runs (`signoff sim signoff/vbbgen.toml startup --corner ss_cold --samples 0`) read 1.28 to 1.30 V, on the pump's x20 as at the other corners, with unchanged start-up times (3.83 and 4.68 us).
