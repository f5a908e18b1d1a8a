# Offset of the cross-coupled pair

With a pfet_01v8_lvt cross-coupled pair of W=1 um, L=0.35 um (18 mV threshold sigma each), 16 mismatch samples at tt gave an offset sigma of 4.9 mV at VMID, against 2.9 mV from the input pair alone. A 10 mV shift on one cross-coupled PMOS moved the switching point by only 1/11 of that at the input.

We widened the pair to W=4 um and removed the reset switches from P1 and P2. During reset each cross-coupled PMOS then has its gate and drain on the grounded outputs, so it is diode-connected and P1 and P2 settle at that device's own threshold. The pair's mismatch is stored on P1 and P2 and mostly cancels in the next decision: the same 10 mV shift now moves the switching point by 1/18 of it at the input. The decision is also 0.2 ns faster and P1 and P2 no longer swing to 0 V.

Forty samples at tt now give 2.7 mV at VMID, the divider's unit mismatch included.
