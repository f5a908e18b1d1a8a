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
     - The kit's npn_05v5, scaled to the transfer source, beside the pump at each pump node
       (circuits/vbb_wells.spice since the layout), so every bench carries it.
     - pumpdown_time: 0.68 us at tt, 1.11 us at ss_cold.
   * - The array's write transistors see about 2.0 V from drain to body at ff_hot.
     - minor
     - The stress rows count the IP's devices; the array's figure is printed beside them.
     - vmax_array_v: 2.04 V in pumpdown at ff_hot (the array's concern, not a row).
   * - n-wells on VSS drawn inside the deep n-well short VDD to VSS.
     - minor
     - The layout places them outside at the kit's spacing.
     - lvs in ``signoff run signoff/vbb_core.toml``: both drawn cells match.
   * - VMID's own capacitance skews the divider's high-frequency ratio; a 0.35 um unit has
       0.95 % mismatch.
     - minor
     - Lower MIM of 6/7 of the upper plus VMID's capacitance (1.79 pF); units 0.69 um wide.
     - Comparator block bench: a -20 mV VBB step settles at VMID within 0.1 mV in 30 ns.
       level_fast_mismatch.
   * - The kit's MIM has no bottom-plate capacitance, so schematic efficiency reads high.
     - minor
     - 0.7 % of each MIM as a wire-load capacitor on its bottom plate, until the layout.
     - efficiency on the extracted pump, whose flying caps carry 31 fF of bottom plate each.
   * - A retention bench that starts at the level passes even if the pump never runs in
       retention or the comparator trips at the wrong level: VBB drifts only 2.8 mV/us.
     - serious
     - The retention bench starts at -0.60 V and settles 6 us before its 16 us window. Two
       rows of our own require at least one pump period in the retention window of the
       retention and function benches.
     - retention_pump_periods (1 to 3 over the corners) and function_retention_pumps
       (1 to 3).

Review of the first circuit
---------------------------

The first whole circuit met every row on the schematic. Its review read the netlists and
benches, plotted the pump block's waveforms and ran extra cases. The fixes below were run on
this revision. Row figures are from the CI run of ``.ci/run`` (both configurations), with the
pump and ECG extracted from their layout and the other blocks from their schematics; other
runs are named in the row and in the notes of doc/notes/.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Efficiency has no room for extraction: 36.3 % at ff_hot on the schematic, the pump block
       spending 1.22 units of supply charge per unit into VBB and the comparator 3.1 uA.
     - serious
     - Flying caps 3 pF, standard-Vt discharge PMOS with a quarter of the gate charge, 0.5 pF
       auxiliary caps with smaller drivers, leaner pre-drivers; a comparator with a tail
       resistor and a longer input pair (0.124 pJ a decision at ff_hot). Per-block split and
       budgets in doc/notes/efficiency-budget.md.
     - efficiency: 39.6 % at ff_hot extracted (41.1 % on the schematic, ``signoff sim
       --schematic``), 39.3 % with fs devices at 70 C and 1.3 V. Pump block supply ratio at
       ff_hot 1.123 schematic, 1.172 extracted (budget 1.12). Comparator 1.91 uA in its bench,
       about 2.0 uA in the loop (budget 2 uA).
   * - The efficiency window holds 35 to 37 pump periods by the phase of the limit cycle.
     - serious
     - The fast bench's window runs from the first burst of pump periods after 3 us to the
       burst start between 7 and 8 us that finds VBB closest to its level at the first, and
       prints the change of VBB across it.
     - fast bench in CI: vbb_change_mv -0.07, 0.36 and 0.39 at tt, ss_cold and ff_hot.
   * - RSTN released in the middle of the VDD ramp: the first decided period reads the
       comparator's power-up DEC = 0, READY rises with VBB near 0 V, and in retention VBB is
       still at -0.33 to -0.51 V after 9 us. In fast mode the settling time cannot see it.
     - serious
     - READY only from a DEC = 0 decision that follows a DEC = 1 decision, so READY rises as
       VBB crosses the level going down. Own rows for the mid-ramp release and for VBB at every
       rising edge of READY.
     - startup_time_midramp: at most 4.38 us (ss_cold, fast mode); startup_ready_level and
       startup_ready_level_midramp: -0.720 to -0.688 V, both modes, every corner. Releases at
       0.5, 1, 1.5 and 2 us once outside CI (doc/notes/ready-midramp.md). The controller's
       Icarus bench with a comparator that holds DEC.
   * - The drawn cells would hold the npn and well junctions, which LVS cannot compare and
       Magic does not extract.
     - serious
     - vbb_pump and vbb_ecg hold devices only; the pump nodes E and F are ports, and
       circuits/vbb_wells.spice places the npn and the junctions beside the cells in the top
       level and in the pump block bench, sized from the drawn wells.
     - lvs in ``signoff run signoff/vbb_core.toml``: both cells match. Every top-level row runs
       on the extracted cells with vbb_wells beside them.
   * - The fast bench probed the transfer NMOS by device name, which extraction renumbers.
     - serious
     - Reverse charge moved to a schematic-only bench (benches/pumprev.spice, ``--schematic``);
       a dead-time figure from port nets in the fast and pump block benches; mida and midb
       labelled on metal in the ECG for the stress save list.
     - fast bench dead_time_ns 0.51, 1.36 and 0.21 ns (tt, ss_cold, ff_hot, extracted).
       pumprev: 0.59, 0.25 and 1.93 fC a period (schematic). The stress rows read the extracted
       ECG.
   * - In a skipped period F's transfer NMOS stays on and its lvt discharge PMOS leaks about
       0.28 uA into VBB at ff_hot.
     - minor
     - The standard-Vt discharge PMOS leaks far less. The pump block bench prints the idle
       current into VBB at -0.70 V.
     - pumpblk idle_na in ``signoff run signoff/vbb_core.toml``: 0.028, 0.006 and 4.7 nA (tt,
       ss_cold, ff_hot, extracted).
   * - CI time: the retention runs are 40 % of about 177 CPU-minutes, and ``tran 0.5n`` caps
       the step where nothing moves.
     - minor
     - A maximum step of 1 to 5 ns was tried and dropped: it let the comparator decide wrongly
       with 13 mV at its input, and VBB settled at -0.74 to -0.76 V in retention at ss_cold
       (doc/notes/transient-step.md). Every bench keeps the 0.5 ns step.
     - CI wall time in the closing figures of this revision (28 minutes on 8 cores).
   * - With 3 pF flying caps the fast-mode ripple rose to 67 mV at ff_hot and 72 mV with ff
       devices and high R and C, on the extracted core.
     - minor
     - The reservoir is stacked (cap_mim_m3_2 over cap_mim_m3_1), 40 pF in the area of 20 pF.
     - ripple_fast: 38, 22 and 55 mV.
   * - The 0.5 pF auxiliary caps let the ECG latch node drift above -0.8 VDD within 7 us of
       retention idle at ff_hot; start-up in retention then gave no figure for some RSTN
       releases.
     - serious
     - High-Vt latch PMOS (doc/notes/ecg-latch-leakage.md).
     - startup_time and startup_time_midramp in retention at ff_hot: 2.77 and 2.22 us.
   * - Magic counts metal over metal inside every MIM as wiring (133 fF across each flying cap),
       so the extracted pump current reads about 3 % high.
     - minor
     - None in the design; a hand run of the tt deck without these capacitors gives 52.2 uA in
       place of 53.9 uA and a supply ratio of 1.189 in place of 1.183 (doc/notes/core-layout.md).
     - core_pump_current keeps 22 % of room at ss_cold.
   * - The corners pair slow devices with low supply and cold only.
     - minor
     - Each block bench was run at ss with 1.3 V, ff with 1.1 V, and the passives' corners
       crossed (doc/notes/crossings.md). No block failed, so no row was added.
     - Lowest pump current 26.4 uA (ss devices, low R and C); comparator dec_errors 0
       everywhere.
   * - Without a VSS substrate tap a missing deep n-well can pass LVS, and a thin-transfer
       fault whose build leaves the stress save list stale ends in an error, not a catch.
     - serious
     - Each drawn cell has a p+ ring on VSS. The thin-transfer patch changes the schematic and
       the layout script, and its build remakes the layout and the save list.
     - faults in both configurations: layout_dnw caught by lvs (VBB shorted to the substrate),
       thin_transfer caught by stress_pumpdown (2.09 V at tt, 2.29 V at ff_hot).

Review of the drawn core
------------------------

The review of the revision with the pump and ECG drawn read the netlists, layout scripts,
benches, notes and datasheet, and ran cases on the extracted core that no bench holds. Its
findings are below, with the fix taken in the revision that drew the comparator, divider and
clock driver. Runs are named in each row and in the notes.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The stress rows were integration error: stress_startup read 1.87 V at tt on the
       comparator's xmg5 (its stack node ng1 1.84 V above VSS), where a 0.1 ns step reads
       1.45 V on the pump's discharge PMOS.
     - serious
     - Every top-level deck compared with a 0.1 ns reference run of itself at tt. Pump-down,
       start-up, retention and the whole sequence run at reltol=3e-4 with a 5 ns maximum step
       (pump-down and start-up at 1e-4 until CI ran over its budget, then compared again at tt
       and ff_hot), the fast and unregulated decks as before. The stress posts print the device, terminal pair and time
       of each maximum, and ``make check`` prints them after the sign-off.
     - doc/notes/convergence.md, State D: start-up at tt 1.4587 V against 1.4582 V in the
       reference, pump-down at tt 1.6201 against 1.6197 V (x20 in each), all five cells
       extracted.
   * - CI took 226 CPU-minutes, and three more extracted cells were coming.
     - serious
     - KLU in every top-level deck; the retention deck 17 us with its 16 us window from 1 us,
       the well started 31 mV above the switching point so that its first retention pump
       falls near mid-window; the fast deck 5 us; start-up 7 us; a 5 ns maximum step with
       reltol=3e-4 where the default reltol does not converge; the controller routed without
       a clock tree; the model's transistor pump-down 2.5 us.
     - The CI run of revision c4e4654: 176.0 CPU-minutes, 28.6 minutes on 8 cores (README,
       section Results). Two runs before it: 197.2 CPU-minutes with a failed row, and 212.0
       CPU-minutes with pump-down and start-up at reltol=1e-4.
   * - Fast-mode load of 30 uA rated from the model alone; no retention-mode load rating; READY
       high while an overload lifts VBB out of its window.
     - serious
     - Ratings only from transistor runs at ss_cold, where the pump is weakest. The datasheet
       says that READY marks the end of the first pump-down after reset and is not a level
       monitor.
     - Rating runs named in the datasheet (section Operating conditions).
   * - The core does not start at 0.95 V at ss_cold, cause untraced; the model decided from a
       hand-set 0.7 V.
     - serious for the model
     - Traced: the kit's or2_2 that makes ready_clk cannot pull its inner NOR node up through
       two series HVT PMOS at ss and 0 C, so the run flop never clocks (doc/notes/low-supply-stall.md).
       It lies 120 mV below the rated supply, so it stays. The model's VDD_MIN is fitted at each
       corner from a block run (model/decks/floor.spice).
     - fit_vdd_min_v of the model bench at each corner; the logic bench on the tt fit.
   * - The benches simulated the controller before its clock tree; the routed netlist's tree
       drew 1.34 uA more in retention.
     - minor
     - The benches simulate the routed netlist (``make routed``), and the flow builds no clock
       tree for the 16 sinks of the block (doc/notes/flow-clock-tree.md).
     - Controller bench at tt: 1.257 uA (Yosys), 2.594 uA (routed with tree), 1.428 uA (routed,
       no tree). retention_current in the CI run.
   * - The prescaler fault's count differed between the README and the datasheet, and the
       retention current was given without its corners.
     - minor
     - Every figure in both documents from the one CI run of the landing revision, currents as
       ranges over the corners with their view.
     - README and datasheet.

Found by the project's own runs after the review
------------------------------------------------

These failures came from CI runs of the project itself, not from the review. Each row names
its runs; the notes hold the figures.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With all five cells extracted, a pump-down at ff_hot ended 1.5 pump steps past the
       switching point: the whole sequence set READY with VBB at -0.756 V (level error 999 mV)
       and the model bench's transistor pump-down ended below the window, so the agreement row
       had no figure.
     - serious
     - The switching point moved from -0.700 to -0.686 V, so that the loop's mean sits on
       -0.70 V: the divider redrawn as 7 units above VMID and 8 below, the comparator's VRN
       replica redrawn to match, VREF unchanged (three attempts in
       doc/notes/ff-hot-overshoot.md; doc/notes/div-units-7-8.md,
       doc/notes/cmp-replica-7-8.md).
     - function and model_pumpdown_agreement at every corner in the CI run named in the
       datasheet.
   * - With the switching point moved, the wake-up ends up to 41 mV below it and the well
       drifts back in retention at about 1.8 mV/us, so the whole sequence's retention phase at
       tt and the retention deck's window at every corner held no retention pump.
     - minor
     - The whole sequence's retention phase runs to 30 us, at settings compared with 0.1 ns
       references at tt and ff_hot; the retention deck starts the well 31 mV above the new
       switching point, so that its first pump falls mid-window
       (doc/notes/function-retention-phase.md, doc/notes/convergence.md).
     - function_retention_pumps and retention_pump_periods in the CI run named in the
       datasheet.

Review of the controller's switching current
--------------------------------------------

A later review simulated the controller's sky130_fd_sc_hd cells from the kit's layouts,
extracted, where every bench had used the kit's SPICE netlists, which carry no junction areas
and no inner wiring.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the controller's cells extracted, the controller draws 2.75 uA in retention at tt
       (1.43 uA from the bare netlists), so the retention supply current reads 3.15 uA at tt
       (limit 3), also over the worst 16 us window of a start from 0 V, and the efficiency at
       ff_hot reads 34.1 % (limit 35).
     - serious
     - Every kit cell of the benches and of the model's block runs is simulated from the
       kit's layout, extracted. The MODE synchroniser is clocked only while MODE changes,
       through a set-reset clock request; CMPCK comes from one nor2b_2; DEC meets three
       gates and no inverter; the clock gates are kit cells in the RTL. The comparator's logic
       rows were redrawn for 17 % less decision energy
       (doc/notes/ctrl-switching.md, doc/notes/cmp-layout-energy.md).
     - retention_current, function_retention_current (the worst 16 us window of the whole
       sequence's retention phase from a start at 0 V), efficiency at every corner and
       model_retention_current in the CI run named in the datasheet; tests/test_kit_cells.py;
       the stopped-clock checks of ``make rtl-test``.
   * - At ss_cold the ripple count settles after CLK falls, so CMPCK is 14 ns wide and
       runts pass at a transient count of 0.
     - minor
     - Decide on the count of 1, which count[0] alone enters
       (doc/notes/ctrl-cmpck-ripple.md).
     - retention_cmpck_pulses, retention_cmpck_width.
