# READY with RSTN released during the supply ramp

READY must mean that VBB is in its window. With RSTN released while VDD was still ramping, the first controller set READY with VBB near 0 V. In retention VBB then stayed far from its window to the end of the start-up run. We fixed this in the controller, and the comparator is unchanged.

## Failure

The start-up bench ramps VDD from 0 to its corner value in 2 us. Its `rstn_release` parameter sets the release time, and a release before 2 us follows the ramp from there, so RSTN stays within its rail. We released RSTN at 0.5, 1.0 and 1.5 us in both modes at tt, ss_cold and ff_hot with the first controller (READY on the first decision that finds DEC = 0). In 10 of these 18 runs READY rose with VBB between +0.010 and +0.017 V:

- tt, released at 0.5 or 1.0 us: READY at 1.44 us (VDD 0.86 V),
- ss_cold, released at 1.5 us: READY at 1.84 us (VDD 1.01 V),
- ff_hot, released at 0.5 or 1.0 us: READY at 1.01 and 1.09 us (VDD 0.65 and 0.71 V).

In fast mode the pump kept running and VBB reached the window within 3.4 us, so t_ready_us passed and could not see the early READY. In retention the prescaler then decided one period in 16. VBB was still at -0.51 V (tt, ff_hot) and -0.33 V (ss_cold) at 9 us, and the run gave no t_ready_us.

## Cause

DEC powers up at 0, which reads "deep enough", and the first controller took the first decided period's DEC as a decision. At low supply that period has no real decision behind it:

- At tt CLK at the controller toggled fully from about 1.24 us (VDD 0.75 V) and ready_clk from 1.32 us. `run` was set at 1.37 us (VDD 0.83 V), and the nor4b decode of `decide` settled only after CLK had fallen. That period gave no CMPCK pulse (a 0.40 V runt on cmpck_raw at the next rising edge), DEC kept its 0, and READY rose at that edge, 1.42 us.
- At ff_hot CMPCK pulsed from 1.0 us (VDD 0.65 V), but the comparator did not finish a decision below 0.74 V. OUT2 rose part of the way (the pump side), SETB fell only part of the way, and DEC kept its 0.

No run showed a decision that went the wrong way. Every DEC = 0 that the controller read with VMID above VRN was the power-up 0, held by a comparator that had not decided.

## Fix

READY is set by a decision that finds DEC = 0 only after a decision that found DEC = 1 (Controller (vbb_ctrl), READY). DEC can only become 1 through a completed decision. An undecided comparator holds DEC, so it never sets READY, and READY rises as VBB crosses the comparator's level going down. The rule adds one flop and one gate on the READY clock, which stops once READY is set.

The rule needs the comparator never to make a false "deep enough" decision at low supply after a true "pump" decision. We checked this in the start-up runs below and in the comparator's low-supply bench (benches/cmp_hold.spice).

## Results

Schematic, `signoff sim signoff/vbbgen.toml startup --corner tt,ss_cold,ff_hot --at startmode=0,1 --at rstn_release=0.5u,1u,1.5u`. The before runs were made on commit ecfb70b, which has the first controller and a bench with the release parameter. Its RSTN source was VDDIO times a step, the same waveform as the committed PWL source. The after runs add rstn_release=2u and were made on this revision. READY edges are read at 0.55 V, and VBB is given at each edge (vbb_ready_v is the one farthest from -0.70 V).

| Corner | Mode | Release (us) | t_ready_us before | READY edges before (time, VBB) | t_ready_us after | READY edges after (time, VBB) |
|---|---|---|---|---|---|---|
| tt | fast | 0.5 | 2.45 | 1.44 us, +0.010 V | 2.57 | 2.57 us, -0.697 V |
| tt | fast | 1 | 2.45 | 1.44 us, +0.010 V | 2.57 | 2.57 us, -0.697 V |
| tt | fast | 1.5 | 2.62 | 2.62 us, -0.710 V | 2.62 | 2.62 us, -0.710 V |
| tt | fast | 2 | not run | | 2.97 | 2.97 us, -0.705 V |
| tt | retention | 0.5 | none (VBB -0.506 V at 9 us) | 1.44 us, +0.015 V | 2.42 | 2.42 us, -0.713 V |
| tt | retention | 1 | none (VBB -0.506 V at 9 us) | 1.44 us, +0.015 V | 2.42 | 2.42 us, -0.713 V |
| tt | retention | 1.5 | 2.42 | 2.42 us, -0.705 V | 2.42 | 2.42 us, -0.705 V |
| tt | retention | 2 | not run | | 2.82 | 2.82 us, -0.723 V |
| ss_cold | fast | 0.5 | 3.63 | 3.63 us, -0.689 V | 3.63 | 3.63 us, -0.689 V |
| ss_cold | fast | 1 | 3.63 | 3.63 us, -0.689 V | 3.63 | 3.63 us, -0.689 V |
| ss_cold | fast | 1.5 | 3.41 | 1.84 us, +0.010 V | 3.63 | 3.63 us, -0.689 V |
| ss_cold | fast | 2 | not run | | 3.78 | 3.78 us, -0.692 V |
| ss_cold | retention | 0.5 | 3.18 | 3.18 us, -0.712 V | 3.18 | 3.18 us, -0.712 V |
| ss_cold | retention | 1 | 3.18 | 3.18 us, -0.712 V | 3.18 | 3.18 us, -0.712 V |
| ss_cold | retention | 1.5 | none (VBB -0.327 V at 9 us) | 1.84 us, +0.017 V | 3.18 | 3.18 us, -0.712 V |
| ss_cold | retention | 2 | not run | | 3.28 | 3.28 us, -0.699 V |
| ff_hot | fast | 0.5 | 2.17 | 1.01 us, +0.010 V | 2.32 | 2.32 us, -0.716 V |
| ff_hot | fast | 1 | 2.17 | 1.09 us, +0.010 V | 2.32 | 2.32 us, -0.716 V |
| ff_hot | fast | 1.5 | 2.47 | 2.47 us, -0.713 V | 2.47 | 2.47 us, -0.713 V |
| ff_hot | fast | 2 | not run | | 2.87 | 2.87 us, -0.702 V |
| ff_hot | retention | 0.5 | none (VBB -0.508 V at 9 us) | 1.01 us, +0.013 V | 2.17 | 2.17 us, -0.733 V |
| ff_hot | retention | 1 | none (VBB -0.510 V at 9 us) | 1.09 us, +0.013 V | 2.17 | 2.17 us, -0.733 V |
| ff_hot | retention | 1.5 | 2.32 | 2.32 us, -0.721 V | 2.32 | 2.32 us, -0.721 V |
| ff_hot | retention | 2 | not run | | 2.77 | 2.77 us, -0.734 V |

With the fix every READY edge lies between -0.734 and -0.689 V, and t_ready_us is at most 3.63 us with a mid-ramp release. Releases at 0.5 and 1.0 us give the same figures, because in both the controller starts deciding at the same supply. Across the 42 runs before and after the fix, 3619 decisions followed the first DEC = 1, and none read DEC = 0 with VMID more than 5 mV above VRN. The first DEC = 1 came at VDD 0.75 V (ff_hot), 0.90 V (tt) and 1.02 V (ss_cold).

At the 2 us release t_ready_us matches the CI run of the first controller (README, Results) at every corner and mode. vmax_thin_v is the largest value over the run and moves by a few tens of mV with the simulator's time steps. At ss_cold in fast mode it read 1.374 V with the bench's earlier RSTN source and this controller, and 1.415 V with the committed source, against 1.40 V in the CI run of the first controller. t_ready_us and vbb_ready_v were the same in both runs (3.7771 us, -0.69245 V).

## Comparator at low supply

`signoff sim signoff/vbbgen.toml cmp_hold --corner tt,ss_cold,ff_hot --at vdd=0.6,0.7,0.8,0.9,1.0 --at vbbset=0,-0.4,-0.65`, schematic. The bench holds VDD fixed, clocks the comparator 20 times at 20 MHz through a clkbuf_1 and holds VBB behind 100 Ohm and 50 pF. dec_hold is the lowest DEC/VDD over the 20 decisions with the latch started at 1, as after a true "pump" decision. dec_set is the highest DEC/VDD with the latch started at 0, and shows whether the comparator decides at all. VBB at -0.65 V puts VMID 23 mV above VRN.

| Corner | VDD (V) | dec_hold, lowest over VBB | dec_set, VBB 0 V | dec_set, VBB -0.40 V | dec_set, VBB -0.65 V |
|---|---|---|---|---|---|
| tt | 0.6 | 0.999 | 1.00 | 1.00 | 1.00 |
| tt | 0.7 | 1.000 | 0.00 | 0.00 | 0.00 |
| tt | 0.8 | 0.994 | 1.01 | 1.01 | 0.64 |
| tt | 0.9 | 0.990 | 1.01 | 1.01 | 1.01 |
| tt | 1.0 | 0.985 | 1.01 | 1.01 | 1.01 |
| ss_cold | 0.6 | 1.000 | 0.00 | 0.00 | 0.00 |
| ss_cold | 0.7 | 0.997 | 0.99 | 0.98 | 0.60 |
| ss_cold | 0.8 | 0.995 | 1.00 | 1.00 | 1.00 |
| ss_cold | 0.9 | 0.992 | 0.62 | 0.22 | 0.00 |
| ss_cold | 1.0 | 0.987 | 1.01 | 1.01 | 1.01 |
| ff_hot | 0.6 | 1.000 | 0.00 | 0.00 | 0.00 |
| ff_hot | 0.7 | 0.995 | 1.01 | 1.01 | 1.01 |
| ff_hot | 0.8 | 0.991 | 1.01 | 1.01 | 1.01 |
| ff_hot | 0.9 | 0.987 | 1.01 | 1.01 | 1.01 |
| ff_hot | 1.0 | 0.984 | 1.01 | 1.01 | 1.01 |

A DEC of 1 held in all 45 cases (dec_hold at least 0.984), so the comparator made no false "deep enough" decision after a true "pump" decision, down to 0.6 V.

The comparator does not always decide at low supply. It did not move DEC at tt 0.7 V, at ss_cold 0.6 V and at ff_hot 0.6 V. At ss_cold 0.9 V, and with VBB at -0.65 V at tt 0.8 V and ss_cold 0.7 V, the decision came so late that the reset cut it. DEC then rose to 0.2 to 0.64 VDD and fell back without flipping the latch. We reran those decks with their waveforms written (same start-up file as `signoff sim`). In each one DEC was still 0 when CMPCK fell and in the 5 ns before. The controller samples DEC at the rising CLK edge, which comes ahead of the falling CMPCK edge, so it reads such a decision as the held 0 and cannot take it for a "pump" decision.

The READY rule therefore needs these two properties of the comparator, and the comparator meets both at every corner down to 0.6 V:

- DEC = 1 holds through any decision that does not find VMID below VRN,
- a decision that the reset cuts short shows on DEC only after CMPCK has fallen.

## Final design

The runs above were made before the pump, the ECG and the comparator were reworked for efficiency and before the pump and ECG were drawn. We repeated them on the final revision, with the drawn cells extracted and the high-Vt ECG latch (`signoff sim signoff/vbbgen.toml startup --corner tt,ss_cold,ff_hot --at startmode=0,1 --at rstn_release=0.5u,1u,1.5u,2u --samples 0`). Every run set READY with VBB in its window, within 4.48 us of the start of the ramp. A first pass with the standard-Vt latch failed at ff_hot in retention (see ecg-latch-leakage).

| Corner | Mode | Release (us) | t_ready_us | vbb_ready_v | vmax_thin_v |
|---|---|---|---|---|---|
| tt | retention | 0.5 | 2.57 | -0.714 | 1.61 |
| tt | fast | 0.5 | 2.72 | -0.703 | 1.86 |
| tt | retention | 1 | 2.57 | -0.714 | 1.61 |
| tt | fast | 1 | 2.72 | -0.703 | 1.86 |
| tt | retention | 1.5 | 2.57 | -0.709 | 1.59 |
| tt | fast | 1.5 | 2.72 | -0.699 | 1.86 |
| tt | retention | 2 | 2.92 | -0.714 | 1.71 |
| tt | fast | 2 | 3.07 | -0.704 | 1.87 |
| ss_cold | retention | 0.5 | 3.63 | -0.701 | 1.27 |
| ss_cold | fast | 0.5 | 4.38 | -0.691 | 1.34 |
| ss_cold | retention | 1 | 3.63 | -0.701 | 1.27 |
| ss_cold | fast | 1 | 4.38 | -0.691 | 1.34 |
| ss_cold | retention | 1.5 | 3.63 | -0.701 | 1.27 |
| ss_cold | fast | 1.5 | 4.38 | -0.691 | 1.34 |
| ss_cold | retention | 2 | 3.73 | -0.693 | 1.30 |
| ss_cold | fast | 2 | 4.48 | -0.688 | 1.33 |
| ff_hot | retention | 0.5 | 2.22 | -0.711 | 1.53 |
| ff_hot | fast | 0.5 | 2.37 | -0.720 | 1.61 |
| ff_hot | retention | 1 | 2.22 | -0.711 | 1.53 |
| ff_hot | fast | 1 | 2.37 | -0.720 | 1.61 |
| ff_hot | retention | 1.5 | 2.37 | -0.723 | 1.54 |
| ff_hot | fast | 1.5 | 2.47 | -0.708 | 1.64 |
| ff_hot | retention | 2 | 2.77 | -0.711 | 1.64 |
| ff_hot | fast | 2 | 2.87 | -0.701 | 1.64 |

The comparator's low-supply bench was also repeated with the reworked comparator (`signoff sim signoff/vbbgen.toml cmp_hold --corner tt,ss_cold,ff_hot --at vdd=0.6,0.7,0.8,0.9,1.0 --at vbbset=0,-0.4,-0.65 --samples 0`, schematic). DEC = 1 held in all 45 cases (dec_hold at least 0.987). It first decides at 0.9 V at tt, 0.8 V at ss_cold and ff_hot, and at ss_cold 0.9 V with VBB at -0.65 V a late decision is cut by the reset (dec_set 0.78), as before.
