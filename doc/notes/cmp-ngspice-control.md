# ngspice control-language traps in the comparator bench

The search and the kick loops in benches/cmp.spice ran into four traps of the ngspice control language:

- A vector made by `let` belongs to the current plot, and every `tran` opens a new one, so loop state kept in vectors disappears. The bench keeps it in variables (`set lo = $&mid`) and uses `$lo` in expressions.
- In a `let` line, `<` and `>` are taken as redirections. Comparisons are written `lt` and `gt`.
- `e` is a predefined constant, so `let e = ...` fails.
- `meas` prints `name = value`, which the sign-off command reads as a figure. Each `meas` line ends in `> /dev/null`, and the figures are printed by `print` or `echo` only.
