rc_lowpass, the one case that ngspice writes itself
V1 in 0 dc 0 ac 1 sin(0 0.5 10k)
R1 in out 1k
C1 out 0 1n

.control
set num_threads=1
set filetype=ascii
ac dec 40 1k 100meg
write rc_lowpass.raw v(out)

* append only from the second write, so a rerun starts a fresh file
set appendwrite
tran 1u 550u
write rc_lowpass.raw v(out)
.endc
.end
