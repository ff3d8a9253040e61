# Trim codes at the corners

The trim search runs the low-pass response at every code at 27 C and 3.3 V on the corner's process and passives, then holds the chosen code at the corner's supply and temperature. It reads f0 as the frequency where the low-pass phase crosses -90 degrees. On this filter that point lies below the band-pass centre and below the natural frequency of the pole pair, so every f0 and error in this note is that reading. Run: `signoff sim signoff/cicbiquad.toml trim --corner CORNER` for each corner.

| corner | low-pass -90 degree point at code 8 | chosen code | the same, held | error held |
|---|---|---|---|---|
| typ | 99.0 kHz | 8 | 99.0 kHz | 0.95% |
| ss_3v0_-40 | 82.0 kHz | 4 | 102.4 kHz | 2.36% |
| ff_3v6_105 | 122.0 kHz | 13 | 97.7 kHz | 2.32% |

These figures are from the trim bench in a clean `.ci/run` of commit 8d10290, after the headroom change of uvc_cdiff, the outbuf change and the gate capacitors on the static rails. The filter's f0 at code 8 rose by about 1% with them, and at the fast passives the search moved from code 12 (102.7 kHz at 27 C, 2.7% off) to code 13 (98.9 kHz, 1.1% off), which failed the trim_table row on that run. The table now holds code 13 there. The first signed-off filter gave 98.0, 81.1 and 120.9 kHz at code 8 and held 98.0, 101.4 and 100.2 kHz at codes 8, 4 and 12.

The first trim table held code 8 at every corner, so the whole-filter benches ran the slow and fast corners 18 to 21% away from 100 kHz. We now key the table on the rppd sheet resistance that the corner's resistor library sets (286, 260 and 234 ohm), and every whole-filter bench reads its code from there. The trim bench prints the table's code beside the chosen one, and the trim_table row fails if they differ.

The largest step between codes is 7.4 to 7.5%, at the low-resistance end, as the plan expects for binary segments.
