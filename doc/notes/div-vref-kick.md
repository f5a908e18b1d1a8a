# Comparator kick through VREF's source impedance

The first divider had no capacitance on VREF. With VREF fed through 1 kOhm, the switching point moved by -3.9 mV at VBB and the difference kick between VMID and VRN was 2.5 mV, against -0.3 mV and 0.8 mV with an ideal VREF.

The comparator's common-mode kick (about 5 mV at VMID) returns partly through the upper MIM into VREF. On a nanosecond scale VREF then moves with its own source impedance, while the replica behind VRN returns straight to VSS, so the kick is no longer common mode.

We added a 6 pF MIM from VREF to VSS inside vbb_div. At tt with 1 kOhm the switching point is then -0.64 mV and the difference kick 0.95 mV.

| VREF decoupling | Switching point at VBB (1 kOhm source) |
|---|---|
| none | -3.9 mV |
| 4 pF | -0.8 mV |
| 6 pF | -0.7 mV |
| 10 pF | -0.4 mV |

A top-level bench with a much higher VREF impedance also shifts the level by the 0.2 uA divider current through that impedance.
