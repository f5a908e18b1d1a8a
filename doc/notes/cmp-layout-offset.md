# Systematic offset from the comparator's wiring

The first drawn comparator switched at 13.8 mV at VMID at tt (`signoff sim signoff/vbb_core.toml cmp_offset --corner tt --samples 0`), against 0.04 mV on the schematic. The tracks of each channel were in no particular order. p1 lay beside the tail track in both pair channels and p2 did not, so p1 carried 11.4 fF to the tail and p2 7.2 fF. The tail swings by several hundred millivolts while p1 and p2 integrate, and the difference moved the switching point.

Mirroring the track order of the two sides, centring the second pair row and placing the spines at equal distances brought the offset to 2.7 mV. Taking p1 and p2 in opposite order in the two pair channels, so that each drain runs beside the tail equally far, brought it to -0.5 mV.

With the core row, out1 and out2 first lay on two track heights in the channel under the core. That gave -4.3 mV, and with the two tracks exchanged +7.1 mV. The track nearer the core has shorter gate stubs, and a few tenths of a femtofarad on one output node move the switching point by several millivolts. out1 and out2 now share one track height in each channel, each on its own side of the axis. They must cross once, and out2 does so on metal 4 just above the channel. With the columns and rail ties mirrored as well, the nominal offset is -0.7 mV at tt, -0.6 mV at ss_cold and -1.0 mV at ff_hot, and out1 and out2 carry 7.9 and 8.1 fF.

Any change to the core or its channels must be checked for this offset on the extracted cell at all three corners before the mismatch row is run.
