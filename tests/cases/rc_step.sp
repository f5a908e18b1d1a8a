rc steps for the window measurements
* A rising step into 1 kOhm and 1 nF (tau 1 us) and a falling step into
* 1 kOhm and 0.5 nF (tau 0.5 us), both at 1 us with a 1 ns edge.

* RISING EDGE
vrise in_rise 0 PWL(0 0 1u 0 1.001u 1)
rrise in_rise rise 1k
crise rise 0 1n

* FALLING EDGE
vfall in_fall 0 PWL(0 1 1u 1 1.001u 0)
rfall in_fall fall 1k
cfall fall 0 0.5n

.control
set num_threads=1
tran 5n 12u 0 5n
write __RAW__ v(rise) v(fall)
set filetype=ascii
write __ASCII__ v(rise) v(fall)
.endc
.end
