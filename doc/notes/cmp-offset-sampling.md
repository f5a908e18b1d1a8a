# Forty fixed seeds do not resolve a small offset change

The first run of the mismatch offset for the present comparator, on the same copy of the switching-point search as the landed design and seeds 1 to 40 at tt, gave a sigma of 7.95 mV at VBB against 5.59 mV for the landed design. The input pair had only lost 11 % of its area.

The kit draws one number for every device with a matching constant, in the order in which the devices are listed. The new tail resistor (a res_high_po, which draws its own numbers) is listed before the input pair, so every device after it received other draws than in the landed run. With the resistor moved below the cross pair, every other device kept its draws and the same seeds gave 6.18 mV. Over seeds 1 to 200 the landed design gave 5.65 mV and the present one 7.09 mV. Even 200 seeds leave the landed figure 13 % below the 6.5 mV that its devices' sensitivities and the kit's matching constants give, so the seeds in this range happen to draw a small input-pair difference for the landed design (2.48 mV over seeds 1 to 30, against 2.76 mV from the kit's constant). A sigma from 40 samples has a standard error of about 11 %.

We now judge an offset change from each device's sensitivity times the kit's threshold sigma, with the fit of the sampled switching points as the check that no source is missing (see cmp-design), and quote the fixed-seed figures beside it. A fixed-seed comparison between two designs is only like for like when both list their matched devices in the same order.

The comparator bench itself cannot run with the mismatch switch set. Its operating-point check compares VMID with the 6:7 ratio within 1 mV, and the divider units' mismatch moves VMID by 0.9 mV (sigma), so `signoff sim signoff/vbbgen.toml cmp --corner tt --samples 2` failed one of its two runs with "divider operating point off the 6:7 ratio".
