# Trim codes at the corners

The trim search runs the low-pass response at every code at 27 C and 3.3 V on the corner's process and passives, then holds the chosen code at the corner's supply and temperature. Run: `signoff sim signoff/cicbiquad.toml trim --corner CORNER` for each corner.

| corner | f0 at code 8 | chosen code | f0 held | error held |
|---|---|---|---|---|
| typ | 98.0 kHz | 8 | 98.0 kHz | 1.96% |
| ss_3v0_-40 | 81.1 kHz | 4 | 101.4 kHz | 1.35% |
| ff_3v6_105 | 120.9 kHz | 12 | 100.2 kHz | 0.23% |

The first trim table held code 8 at every corner, so the whole-filter benches ran the slow and fast corners 18 to 21% away from 100 kHz. We now key the table on the rppd sheet resistance that the corner's resistor library sets (286, 260 and 234 ohm), and every whole-filter bench reads its code from there. The trim bench prints the table's code beside the chosen one, and the trim_table row fails if they differ.

The largest step between codes is 7.4 to 7.5%, at the low-resistance end, as the plan expects for binary segments.
