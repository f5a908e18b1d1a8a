# Comparator energy

The landed comparator took 0.203 pJ a decision at ff_hot, 3.1 uA at 20 MHz, against a budget of 2 uA (about 0.13 pJ with the idle current). The present one takes 0.124 pJ and 11 nA idle, 1.91 uA at 20 MHz, with tdec_ns of 5.9 ns at ss_cold (`signoff sim signoff/vbbgen.toml cmp`, schematic, see cmp-design). Inside the regulating loop of the fast bench at ff_hot it drew 2.12 uA, against 3.09 uA for the landed one, because the loop toggles DEC more often than the block bench does.

## Where the charge goes

A copy of the comparator with each group of devices on its own supply, in a short deck with one decision every 800 ns at ff_hot (schematic), showed where the 152 fC a decision went in the landed design:

| Group | Charge |
|---|---|
| tail switch, during the decision | 120 fC |
| n-well of the core, returned during the decision | -48 fC |
| n-well of the core, during the reset | 45 fC |
| NAND3 (tail gate) | 16 fC |
| output inverters (SETB, RSTB) | 10 fC |
| clock inverter | 6 fC |
| latch | 1 fC |

At ff_hot the tail rose from 0.56 V to 0.94 V within 0.25 ns of CMPCK and ended at 1.16 V, with both P nodes and the winning output following it. The input pair's channel and its coupling to the well took 33 fC a device on that swing, and the P nodes, the tail and the winning output took the rest. In the reset all of it returns to VSS.

At ss_cold the same pair runs in weak inversion. With its gates at 0 V, a pfet_01v8 of L=0.3 um conducts 2.4 uA/um at a source voltage of 1.1 V at ss_cold and 25 uA/um at 1.3 V at ff_hot. The decision at ss_cold is limited by this current, so a tail that is made weaker to save charge at ff_hot slows ss_cold at once, and it does so exponentially if the tail voltage drops.

## What was tried

The figures below come from a short deck with one decision every 800 ns, 1 mV at VMID on each side, CMPCK from a clkbuf_1 and an ideal VREF: energy at ff_hot (mean of both sides) and the later of the two decision times at ss_cold, schematic. It reads within 3 % of the bench. Each line is a change against the design of that moment.

| Change | Energy at ff_hot | tdec at ss_cold | Kept |
|---|---|---|---|
| landed design | 0.203 pJ | 4.62 ns | |
| input pair W=24 um (7.2 um^2) | 0.185 pJ | 4.48 ns | area 8.0 um^2 |
| tail W=2 um | 0.169 pJ | 6.04 ns | no |
| ideal 2, 5, 10 kOhm in series with the tail | 0.174, 0.155, 0.142 pJ | 5.15, 6.14, 7.61 ns | yes, with the changes below |
| pfet_01v8_hvt tail switch | 0.184 pJ | 7.53 ns | no |
| pfet_01v8_lvt tail switch, W=2 um, L=0.35 um | 0.178 pJ | 4.87 ns | no, 214 nA idle at ff_hot |
| tail L=0.3 um | 0.169 pJ | 9.75 ns | no |
| input pair body on the tail, 30 fF of n-well to VSS | 0.231 pJ | 4.66 ns | no |
| pfet_01v8_lvt current limiter (gate on VSS) in series with the tail, W=1 to 3 um, L=1 um | 0.104 to 0.120 pJ | 14.2 to 7.9 ns | no |
| NAND3 at 0.42/0.84 um, clock inverter at 0.42 um, cross PMOS W=2 um, input W=24 um, tail W=2 um | 0.143 pJ | 5.46 ns | in part |
| input pair at 7.2 um^2 with L=0.2, 0.4, 0.5, 0.6, 0.8 um (cross PMOS W=2 um, small logic, no resistor) | 0.204, 0.157, 0.148, 0.142, 0.130 pJ | 3.99, 4.65, 5.13, 5.84, 8.45 ns | L=0.5 |
| latch at 0.42 to 0.7 um | -3 %, idle 23 to 11 nA | +0.05 ns | yes |
| input pair in 6, 8, 12 fingers instead of 4 (W=14.4 um, L=0.5 um, ideal 3 kOhm) | 0.118, 0.119, 0.122 pJ | 5.82, 5.56, 5.33 ns | 12 |
| tail cut by a NOR of the outputs instead of SETB and RSTB | +6 % | +0.27 ns | no |
| cross PMOS W=1.5 um instead of 2 um | -1 % | -0.14 ns | yes |

With the pair at L=0.5 um the tail resistor moves along a line of about 0.018 pJ at ff_hot for each ns at ss_cold. The kit's res_high_po is 10 % lower at ff_hot and 9 % higher at ss_cold than its typical value, which costs about 2 % of energy and 0.05 ns against an ideal resistor of the same typical value. The final 3.9 kOhm and the 8.0 um^2 pair keep tdec_ns under 6 ns at ss_cold and the current under 2 uA with about 4 % to spare.

No change was found that lowers both figures at once. The body tie failed because the n-well then swings with the tail, and the lvt devices either leak or need a gate area that carries the same charge. Turning the tail off on a NOR of the outputs was slower, because the NOR's regular-threshold NMOS trip later than the skewed inverters and load the outputs.

The kick_mean figures grew by up to 3.2 uV at tt and ff_hot (0.003 to 0.006 mV at tt) and fell at ss_cold, mostly through the smaller cross PMOS. A cross PMOS of W=4 um brings tt back to 0.002 mV, but raises ss_cold to 0.009 mV and adds 0.8 ns there, so we kept W=1.5 um. These means are taken over the fifth period after a start from the operating point, while the time constant at VMID is about 6 us (1.6 MOhm and 3.8 pF), so they include the settling of the comparator's inner nodes.
