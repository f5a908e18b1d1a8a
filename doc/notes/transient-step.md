# Transient step and comparator decisions

The top-level benches run `tran 0.5n T` with no maximum step, so ngspice never steps more than 0.5 ns, also where nothing moves. We tried a maximum step of 5 ns (`tran 0.5n T 0 5n`) to save CPU time. It cut the retention bench at tt from 310 to 183 CPU-s and left the tt figures close to the old ones, but the comparator then made wrong decisions.

In the retention bench at ss_cold, on the extracted core, VBB settled at -0.739 V and in another run at -0.763 V, against -0.711 V with the 0.5 ns step. The waveforms showed the comparator deciding "pump" with VMID 13.5 mV below VRN, while the decision 800 ns earlier at -14.2 mV had gone the right way. Its internal P nodes are not reset between decisions, and with large steps the integration error on these slowly settling nodes is comparable to the input. With the 0.5 ns step, and also with the 5 ns step at reltol=1e-4 (352 CPU-s, slower than the 0.5 ns step), VBB settled at -0.711 V. A 1 ns maximum step still gave -0.738 V.

Runs: a copy of the retention deck of `signoff run signoff/vbbgen.toml` at ss_cold, run by hand with ngspice, tran settings changed only.

Every bench keeps the 0.5 ns step. The CPU time of CI is watched instead (see the closing figures in README).

The decks have since been compared with 0.1 ns reference runs, and the pump-down, start-up and retention decks now run at a tighter reltol with a 5 ns maximum step (doc/notes/convergence.md).
