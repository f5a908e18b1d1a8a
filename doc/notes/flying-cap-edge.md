# Flying-cap edge and discharge stress

With a 12/4 um last stage in the flying-cap drivers, the schematic runs of `signoff sim` at ff_hot read stress_pumpdown 1.89 V and stress_startup 1.91 V at ff_hot, against 1.95 V. The worst device was the discharge PMOS, drain to gate: in the first pump periods VBB is near 0, so the pump node starts from about 0 and a sub-nanosecond P1 edge lifts it to +0.7 V before the discharge PMOS, whose gate is already at -1.2 V, can pull it back.

The edge has to be slow enough for the discharge to follow it. We halved the last stage to 6/4 um. In the same runs at ff_hot stress_pumpdown fell to 1.82 V (1.82 V again in the CI run) and pump-down stayed at 0.63 us. At ss_cold the pump block bench gives 31 uA into VBB at -0.70 V (37 uA before), still above the 20.2 uA load, and the residual at the end of the discharge rose from 34 to 50 mV.
