# CI cost

Every CI run signs off the whole filter at three corners and four crossings, with 20 mismatch samples on the sampled rows, so its cost is set by how many whole-filter operating points it solves. We measured where the time goes before cutting anything.

## Where the time went

`.ci/run` prints each configuration's wall and CPU seconds, the tests' and its own. It was run on a clean clone of 3fa6cfe, the last signed-off filter, with the new lines added to the script alone. The machine was shared with other simulation work during that run, so the wall time reads long. CPU time is the figure we compare.

| part | wall (s) | CPU (s) |
|---|---|---|
| cicbiquad | 2731 | 5394 |
| crossings | 2568 | 4939 |
| uvc_core | 425 | 146 |
| make test | 425 | 71 |
| whole `.ci/run` | 2762 | 10572 |

The run folders give each bench's share of the simulation time (sum over its runs of the time from the deck's start to its last file). The sampled modes runs took half of it (147 runs, 50%), the sampled psrr runs a fifth (143 runs, 20%), loop_uvc 7% and the trim search 4%. Everything else took under 2% a bench.

A modes run solves five operating points, one after each change of the select pins, and a psrr run two. ngspice starts every `ac` from a cold operating point, whatever was solved before, and the whole filter only converges through dynamic gmin stepping: about 1550 Newton iterations, most of them between a gmin of 1e-6 and 1e-8, where the feedback loops of the conveyor close. One operating point takes about 5 s of CPU and the deck's parsing about 1 s. We tried and dropped:

- `noopac`, which ngspice honours for linear circuits only.
- A larger `gminfactor` (100) or a smaller one (3), a larger `itl1` or `itl2`, spice3 gmin stepping, source stepping and ngspice's transient operating point (`optran`). Each took as many iterations or more, or failed.
- Nodesets on the bias cell, the level shifters, the conveyor or the resistor strings alone. Only a nodeset on every node converges directly, and it would have to be written per corner, code and sample.

## What was cut

- Every whole-filter deck without `.noise` solves with KLU. At typ the figures agree to four digits, and modes, psrr_codes, ap_codes, hp_step, supply, thd and trim take 31, 26, 22, 75, 42, 31 and 16% less CPU.
- The psrr bench dropped its separate operating point, which served only the trim rail's drop. That figure now comes from the startup bench's operating point, which holds the same trim rail with the same ten trim cells. The bench's new all-pass sweep took that operating point's place, so a psrr run still solves two.

No row, sample, corner, crossing or fault was dropped.
