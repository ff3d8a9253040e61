# Oscillation after power-up

The first tran bench ran on the first cut of the network (Cx at one Cu, Rn at 3 kohm, nothing in series with C2). After the 10 us ramp of all supplies the filter in low-pass mode settled into a 4.7 MHz limit cycle of about 47 mVpp at x and 35 mVpp at out, which lasted from 13 us to the end of the 300 us run. Started from an operating point the same circuit was quiet, and a 0.3 V input step rang down. The 10 kHz low-pass gain still read -0.03 dB, because a tone at 10 kHz ignores a 4.7 MHz one.

## Cause

The conveyor loop had only 8 dB of gain margin in low-pass mode at about 6 MHz (see the conveyor loop margin note). The large signal of the start-up moved the class-AB stages far enough to raise the loop gain above unity there, and the limit cycle held itself.

## Fix

The network now has 4.5 kohm in series with C2 and Rn at 9 kohm, which gives the loop 21.8 dB of margin at typ. The same bench now gives 0.03 mVpp at out once the 10 kHz tone is removed (run: `signoff sim signoff/cicbiquad.toml tran --corner typ`). The tran bench prints this residual, and the project row tran_quiet holds it below 5 mVpp so that an oscillation can no longer hide behind a good gain figure.

The oscillation also slowed the bench to about 3 s of CPU per simulated microsecond, and a 700 us run hit the 30-minute limit of a run. Without it the 700 us run takes a minute or two.
