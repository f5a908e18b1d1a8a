# Decision time at ss_cold

The first comparator used a pfet_01v8 input pair of W=4 um, L=2 um. With 1 mV of overdrive it took 7 ns at tt, and at ss_cold DEC did not change within 50 ns. At 0 V common mode the pair sees at most VDD of gate drive, and a long pfet_01v8 is close to threshold there (about 4 uA for W=16 um, L=0.5 um at 1.05 V, ss_cold).

The threshold falls steeply with length, so we kept W*L at 9 um^2 and made L=0.3 um. The rest of the time went into three steps:

- the cross-coupled pair uses pfet_01v8_lvt and nfet_01v8_lvt, which conduct with the 1.1 V stack,
- the tail is W=4 um, so the tail node reaches 1.0 V about 0.7 ns after the tail turns on at ss_cold,
- the P1 and P2 reset switches were removed (see cmp-latch-offset), which also removes a dip of -0.13 V that the input pair's channel charge put on those nodes when the tail turned on.

tdec_ns is now 4.6 ns at ss_cold with CMPCK from a clkbuf_1.
