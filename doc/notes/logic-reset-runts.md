# Reset runts on PCK and CMPCK

RSTN clears PCK, CMPCK and READY asynchronously. On the RTL a reset can only end a pulse early. The first run of the logic bench on the mapped gates (the kit's functional models with a 1 ns unit delay) counted four failures, all at resets within a cell delay of a CLK edge:

- RSTN fell 0.35 ns before a falling CLK edge. `decide` was still high, so CMPCK rose with the edge and fell 0.65 ns later, when the cleared `run` reached the decode.
- RSTN fell 0.25 ns before the rising edge of a pumped period. PCK pulsed for 0.75 ns before the reset of the pump latch reached the AND gate.
- A 0.3 ns RSTN pulse cleared READY 1 ns after it fell, when RSTN was already high again.
- A release landed exactly on the bench's check 3 ns after a falling edge, and the fast-mode check read the old release time.

## Cause

The first three are the controller's own delay from RSTN to its outputs, which silicon has too, only longer. The last one was the bench. A reset aimed at a PCK or CMPCK pulse waited for the pulse, and with the gates the pulse comes a whole number of nanoseconds after the edge, so the reset left the 0.05 ns grid that keeps stimulus off the edges and the check instants.

## Fix

The controller is unchanged. In the bench:

- a PCK or CMPCK pulse counts as cut by the reset, not as a runt, when RSTN falls during it or at most 3 ns before it starts,
- READY may fall up to 3 ns after RSTN falls,
- a reset aimed at a pulse waits 0.05 ns plus whole tenths of a nanosecond after it.

The RTL run read 0 failures before and after, and the gate run then read 0 failures as well. A pulse that starts more than 3 ns after RSTN falls is still judged.

## Open

At the assertion of RSTN the comparator and the clock driver can thus see one runt. A cut comparator decision cannot set READY (the READY rule needs a full decision after the release, see the note "READY with RSTN released during the supply ramp", section Comparator at low supply). A PCK runt can start part of a pump half-period while in reset. No transistor bench asserts RSTN at a CLK edge yet.
