# All-pass flatness

The ap_flat row asks for at most 1.0 dB between the highest and lowest all-pass magnitude from 1 kHz to 500 kHz. The schematic misses it. Before the C2 series resistor went in, the modes bench at typ gave 1.86 dB, and its 20 mismatch samples gave 1.75 to 1.93 dB. With the resistor (see the conveyor loop margin note) the nominal run at typ gives 2.07 dB (run: `signoff sim signoff/cicbiquad.toml modes --corner typ --samples 0`).

## Cause

The response dips near f0 where the pole Q is raised against the zero Q. The largest part comes from switch capacitance at the internal nodes of the rtrim cells, together with the parasitics at x and y-. With ideal resistors in place of the rtrim cells and an ideal conveyor the same network gives 0.25 dB, so the algebra of the network is not the cause.

## Attempts

Each attempt was run with the modes bench at typ.

| attempt | change | ripple |
|---|---|---|
| 1 | ideal conveyor, ideal resistors | 0.25 dB |
| 2 | rppd resistors without trim switches, real conveyor | 0.62 dB |
| 3 | full rtrim cells, ideal conveyor | 1.58 dB |
| 4 | full rtrim cells, real conveyor | 2.21 dB |
| 5 | switched ends of each rtrim cell turned toward driven nodes or toward x and y- | 1.41 dB |
| 6 | trim switches halved in width | 1.82 to 1.86 dB |
| 7 | 1.5 kohm in series with C2, for the loop's gain margin | 2.07 dB |

## Next steps

- Move the switches to the ends of the segments that face vss-referred low-impedance nodes only, and count their capacitance into Cx and Cn exactly.
- Replace the binary segments of R2, Rb and Rc with one cell each of twice the unit length, so fewer switched nodes sit inside the network.
- Recheck on the extracted core, because Cw and the x parasitics change there.

The row stays on the pending list with its best figure until one of these closes it.
