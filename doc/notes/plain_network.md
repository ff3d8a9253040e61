# Plain network

The conveyor was simulated once with the plain network of the reference paper, to confirm why the filter carries Cx, Cn, Rn, Cv, Rb and Rc. The plain filter is the filter level with those nine instances removed (Xrba, Xrbb, Xrca, Xrcb, Xrn, Xcx, Xcn, Xcva, Xcvb). That leaves R1 (Ru) from V3 to w, C1 (2 Cu) from z- to w, C2 (2 Cu) from V2 to y+ and R2 (2 Ru) from V1 to x, with y- unloaded and the same wire loads, gates, bias and output buffer. It was run at typ with the 1 kohm source and the 10 pF load, and is not kept as a deck.

## What was run

- The loop_uvc probe, broken at z- into C1, in all five modes.
- A low-pass AC sweep from 1 kHz to 100 MHz.
- A 12 us low-pass transient (gear, 2 ns maximum step) with a 50 mV input step at 2 us.

## Results

| figure | plain network | compensated network, before the C2 series resistor |
|---|---|---|
| highest loop gain above 1 MHz | +28.8 dB at 3.0 MHz | -0.5 dB at 2.0 MHz |
| loop gain where the phase reaches -180 degrees | +18.7 dB at 9.3 MHz (LP, BP) | -8.0 dB at 6.1 MHz (LP, BP) |
| gain margin, HP, notch and AP | -16.9 to -17.1 dB at 9.8 MHz | 14.3 to 14.6 dB at 6.9 MHz |
| low-pass transient | oscillates | settles |

The plain loop has no gain margin in any mode. Its return ratio above the x-node pole is about C2/Cx, and with Cx made of wiring and device capacitance only (a few hundred fF against 10 pF) that is near 30 dB. The transient starts oscillating from the operating point without waiting for the input step, and settles into a limit cycle at 6.4 MHz with 0.68 Vpp at w, 0.32 Vpp at out and about 1 Vpp at x. The waveform is slew-limited, which is why the limit cycle sits below the small-signal -180 degree frequency.

Note that the low-pass AC sweep alone does not show the fault. Around the unstable operating point it still gives a clean low-pass with f0 at 70 kHz, the value that the plain element values predict (1/(2 pi sqrt(R1 C1 R2 C2))). Stability must be judged from the loop probe or a transient.

## Why the compensated network is used

A drawn Cx of one Cu brings the high-frequency return ratio down to (C2 - Cn)/Cx, which is unity by design, and Cn, Rb and Rc cancel the terms that Cx adds to the response. With that network the loop has a finite gain margin in every mode, although it was below the 10 dB row in LP and BP until a 1.5 kohm resistor went in series with C2 (see the conveyor loop margin note).
