# Reverse-charge measurement

The first fast-bench run at tt (`signoff sim signoff/vbbgen.toml fast`, schematic) printed 2462 fC of reverse charge a pump period, as large as the whole transfer. The bench had taken the positive part of the transfer NMOS's drain current, but BSIM4 reports @m[id] as the channel current in its internal source-drain orientation, positive in either direction (checked in the pump block bench, where id stays positive while E sits below VBB and charge flows out of VBB).

The bench now takes the magnitude of id while the pump node is above VBB, which is the only case in which charge flows back into the well. At tt the CI run gives 0.47 fC a pump period (schematic).
