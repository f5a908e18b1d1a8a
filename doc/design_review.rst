Design review
=============

Before any design work the plan went through a design review, in which concrete cases were
worked through it at the worst corner. The table keeps each finding with its severity, the
fix taken (or the reason for none) and the test or run that covers it. Figures come from the
schematic. Row figures are from the CI run of ``signoff run signoff/vbbgen.toml``; block-bench
figures are from ``signoff sim signoff/vbbgen.toml pumpblk`` and ``cmp`` at the corner named.
Row names are those of ``signoff/vbbgen.toml``.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A thick discharge PMOS has 1.02 V of drive against a 1.07 V threshold at ss_cold, so
       the pump node stops at 0.2 V and the pump capacity falls below the 20 uA load.
     - serious
     - Thin lvt discharge PMOS, n-well on VSS, turned on as its flying cap starts up.
     - Pump block bench at ss_cold: residual 50 mV, 31 uA into VBB at -0.70 V.
       level_fast at ss_cold: -0.697 V. stress_pumpdown and stress_startup at ff_hot:
       1.82 V and 1.66 V (limit 1.95 V).
   * - A thick ECG pull-up with VDD of drive needs 20 to 50 ns to raise NA at ss_cold.
     - serious
     - Thin switch in series with a thick cascode gated by the other latch node, so the
       cascode has 2VDD of drive. The switch is standard Vt, not lvt (see
       doc/notes/ecg-switch-leakage.md).
     - Pump block bench at ss_cold: NA and NB rise from 10 % to 90 % of VDD in 1.26 ns.
   * - Dead-time events spaced by a gate delay at ff_hot let the flying cap lift E's node
       with the transfer NMOS still on, 0.1 to 0.3 pC a period back into VBB.
     - serious
     - The flying caps wait for a replica of the NA or NB pull-down (same thick NMOS, same
       drive) held in a set-reset latch, and each transfer window opens only once its flying
       cap is sensed low. The spacing tracks the ECG node at every corner.
     - reverse_charge_fc in the fast bench: 0.23 fC (ss_cold), 0.47 fC (tt), 1.36 fC
       (ff_hot) a pump period.
   * - The comparator kick is one-sided, 12 to 24 mV at VMID, always toward pumping, which
       puts the retention level near -0.77 V.
     - serious
     - VRN is a replica of VMID's impedance from VSS, so the kick is common mode; the
       divider capacitance is 2 pF, and VREF is decoupled so the replica matches.
     - Comparator block bench: differential kick 0.95 mV (tt), 1.33 mV (ff_hot) in both
       modes, mean residual under 0.01 mV. level_retention: -0.717 V at tt, and -0.730 V
       in the worst of 10 mismatch samples.
   * - The start-up bench held a retention-mode circuit to a fast-mode load.
     - serious
     - The start-up row runs at startmode 1 (fast, 35 kOhm) and startmode 0 (retention,
       140 MOhm); its figure is the time after which VBB stays in the window with READY
       high and the latch resolved.
     - startup_time and stress_startup at both startmodes, every corner.
   * - Logic on the 20 MHz clock was under-budgeted for retention and efficiency.
     - serious
     - Ripple prescaler with only its first stage on CLK; prescaler and READY logic stopped
       in fast mode.
     - retention_current: 1.75 uA at tt. Controller block bench: 1.26 uA of it.
       efficiency: 36.3 % at ff_hot, the tightest row.
   * - CI time over the aim with 256 array devices and the transistor-level controller.
     - serious
     - Two-device array model; the retention bench settles 6 us, not 2 us, for the case
       at the end of this table. The top-level benches cost 15 to 18 CPU-s per simulated us
       at tt.
     - The whole CI run took 18.5 to 20 minutes on 8 cores (two runs of .ci/run).
   * - Pumping every period before READY drives VBB to about -1.08 V at ff_hot.
     - minor
     - Every period is decided (not pumped) until READY.
     - function and startup at startmode 0: VBB lies between -0.73 and -0.75 V when READY
       rises, inside the window.
   * - The return to fast mode under a load step waits for the prescaler.
     - minor
     - MODE to fast clears the prescaler and takes effect within 3 CLK periods.
     - function: droop 26 mV at tt, 20 mV at ss_cold, 16 mV at ff_hot.
   * - The parasitic npn at each transfer source draws clamping charge from VDD near VBB = 0.
     - minor
     - The kit's npn_05v5, scaled to the 0.9 um^2 source, is placed in vbb_pump itself, so
       every bench carries it.
     - pumpdown_time: 0.68 us at tt, 1.11 us at ss_cold.
   * - The array's write transistors see about 2.0 V from drain to body at ff_hot.
     - minor
     - The stress rows count the IP's devices; the array's figure is printed beside them.
     - vmax_array_v: 2.04 V in pumpdown at ff_hot (the array's concern, not a row).
   * - n-wells on VSS drawn inside the deep n-well short VDD to VSS.
     - minor
     - The layout places them outside at the kit's spacing.
     - Not built yet: the layout and its LVS are pending.
   * - VMID's own capacitance skews the divider's high-frequency ratio; a 0.35 um unit has
       0.95 % mismatch.
     - minor
     - Lower MIM of 6/7 of the upper plus VMID's capacitance (1.79 pF); units 0.69 um wide.
     - Comparator block bench: a -20 mV VBB step settles at VMID within 0.1 mV in 30 ns.
       level_fast_mismatch.
   * - The kit's MIM has no bottom-plate capacitance, so schematic efficiency reads high.
     - minor
     - 0.7 % of each MIM as a wire-load capacitor on its bottom plate.
     - efficiency; after layout, the extracted netlist.
   * - A retention bench that starts at the level passes even if the pump never runs in
       retention or the comparator trips at the wrong level: VBB drifts only 2.8 mV/us.
     - serious
     - The retention bench starts at -0.60 V and settles 6 us before its 16 us window. Two
       rows of our own require at least one pump period in the retention window of the
       retention and function benches.
     - retention_pump_periods (1 to 3 over the corners) and function_retention_pumps
       (1 to 3).
   * - RSTN released in the middle of the VDD ramp: the first decided period reads the
       comparator's power-up DEC = 0, READY rises with VBB near 0 V, and in retention VBB is
       still at -0.33 to -0.51 V after 9 us. In fast mode the settling time cannot see it.
     - serious
     - READY only from a DEC = 0 decision that follows a DEC = 1 decision, so READY rises as
       VBB crosses the level going down. Own rows for the mid-ramp release and for VBB at every
       rising edge of READY.
     - startup_time_midramp (at most 3.63 us), startup_ready_level and
       startup_ready_level_midramp (-0.734 to -0.689 V), in both modes at every corner, from
       ``signoff sim`` of the start-up bench before CI. The controller's Icarus bench with a
       comparator that holds DEC.
