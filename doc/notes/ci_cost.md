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

## Where it stands

The clean `.ci/run` of commit 71eb32d ran on a machine with nothing else on it. It also carries the new thd_f0 bench at three corners and four crossings (seven transients of 130 us a mode, with a truncation tolerance of 1), the psrr bench's all-pass sweep to 50 MHz and the mim bench.

| part | wall (s) | CPU (s), 3fa6cfe | CPU (s), 71eb32d |
|---|---|---|---|
| cicbiquad | 1250 | 5394 | 4694 |
| crossings | 1145 | 4939 | 4468 |
| uvc_core | 136 | 146 | 135 |
| outbuf | 2 | | 2 |
| make test | 174 | 71 | 76 |
| whole `.ci/run` | 1270 | 10572 | 9397 |

The run took 21 min 10 s against the 20 minutes we aimed at, and 9397 CPU seconds, 11% less than the signed-off filter's 10572 rather than half. The two configurations run side by side keep the 8 cores busy for about 1180 s, so the wall time follows the CPU time. Half of today's CPU time cannot be reached while every sampled modes run solves five cold operating points and every psrr run two. A later machine with 2 cores would take about 80 minutes, inside CI's limit of 120.

Two ways were left untried. One is a deck that solves the modes not read by a sampled row only in the nominal run, which needs the deck to know that it runs a sample, and nothing that signoff gives a deck says so. The other is an operating point that starts from the previous mode's solution, which ngspice's `ac` does not allow.

## One mode a sampled row

The first of those is now done without the deck knowing. The sampled rows bp_q and ap_flat read the bandpass and allpass benches, which solve only their own mode, and the modes bench is read only by function_corners, so it runs nominal. One sample at ss_3v0_-40, each run folder's deck run alone under ngspice, took 38.0 CPU s in modes, 8.2 s in bandpass and 12.7 s in allpass, so at that corner a sample of both rows costs about 21 s where it cost 38 s. CI runs 140 such samples over the corners and crossings.

The clean `.ci/run` of commit 970992e took 1314 s wall and 9322 CPU s.

| part | wall (s) | CPU (s) |
|---|---|---|
| cicbiquad | 1285 | 4773 |
| crossings | 1127 | 4294 |
| uvc_core | 140 | 145 |
| outbuf | 2 | 2 |
| make test | 176 | 79 |
| whole `.ci/run` | 1314 | 9322 |

That is only 75 CPU s under the run of 71eb32d, where the per-sample figures above predict a saving near 2000 s. The machine may not be the same. The modes deck at typ, nominal, took 26.1 CPU s under `signoff sim` here against 23.8 s in the earlier measurement, and 71eb32d was not run again here, so the two totals do not show the saving on their own. The wall time is still above the 20 minutes we aim at.
