# RSTN source of the start-up bench

The start-up bench first chose its RSTN source with `.if (rstn_release < 2u)`, so that the default release kept the original source line of the start-up rows. With `.if` in the deck, ngspice no longer knew the kit's own model parameters ("Undefined parameter [rrdl]"), and all 24 runs of the sweep stopped with a fatal error.

The source is now one PWL whose points are expressions of `rstn_release`. A release before 2 us follows the VDD ramp from the release on, and the default gives the original waveform with one extra point at 2.002 us. This extra time point moved vmax_thin_v at ss_cold in fast mode from 1.374 to 1.415 V and left t_ready_us and vbb_ready_v unchanged (see the note READY with RSTN released during the supply ramp).
