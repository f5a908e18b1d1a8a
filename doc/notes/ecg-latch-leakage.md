# ECG latch leakage in retention idle

After the auxiliary caps went from 1 to 0.5 pF, the start-up bench in retention mode at ff_hot, on the extracted core, gave no t_ready_us for an RSTN release at 1.5 us and 8.7 us for a release at 0.5 us (`signoff sim signoff/vbbgen.toml startup --corner ff_hot --at startmode=0 --at rstn_release=0.5u,1u,1.5u`). VBB was in its window and READY high from 2.4 us on. The failing condition was the latch: its low node must have been below -0.8 VDD within the last 60 ns.

In retention the pump can rest for several microseconds, and the latch node at -VDD then holds only through its auxiliary cap. The other latch PMOS (thin, standard Vt, 2/0.15 um) is off with its gate at 0 but sees 1.1 V from drain to source and leaked about 10 nA at ff_hot. ND rose from -1.13 V after the last pump period to -1.01 V at 9 us, 19 mV/us, and crossed -1.04 V (0.8 VDD) after about 7 us of idle. The landed design hid this with 1 pF, which halves the rate and starts the node lower.

The latch PMOS are now pfet_01v8_hvt at the same size. In the pump block bench on the schematic (a copy with 2.5 us of idle after the last period), the node rises by 4.3 mV/us at ff_hot in place of 25 mV/us, and the pump current at ss_cold stays at 31.5 uA. A 0.3 um channel gave the same leakage but 31.0 uA and more supply charge at ss_cold. Returning to 1 pF needed the larger Q drivers again, and at ss_cold cost 2 uA of pump current with the present ones. With the hvt latch the same eight start-up runs at ff_hot (both modes, releases at 0.5, 1, 1.5 and 2 us) all set READY between 2.2 and 2.9 us.
