# Bench failures of the second cut

These benches failed on their own, not the circuit. Each was mended in the deck, and the row it serves is unchanged.

## Conveyor loop break under mismatch

loop_uvc opened the filter's loop-break resistor Xrz by setting its m to 1e-9. Nominal runs were right, but with mismatch 6 of 20 samples gave no value, because r3_cmc then reported a resistor length at or below zero and the operating point failed. The deck now opens Xrz by a length of 1 m (about 130 Mohm). The nominal margin is the same as before, and every sample converges.

## Time step at cold corners

tran stopped with "timestep too small" at 6.8 us on the bias cell's vbn at ff_3v6_-40 with slow passives, and supply did the same at ss_3v0_-40. Both power up the whole filter from a ramp with uic. Both now run with a truncation-error tolerance of 1 instead of ngspice's default 7 and a 0.1 us largest step, which carries the bias start-up at the corners where each runs.

## Start-up with loaded trim lines

When the startup bench got the filter's ten trim cells on its trim lines, the operating point at ss_3v0_-40 fell into the bias cell's zero-current state despite the nodeset, after gmin stepping met a singular matrix in the idle resistor strings. A one-teraohm shunt on every node, as in the whole-filter benches, lets it find the conducting state again (3.74 uA, as before).

## CI run time

With the core extracted, the first clean CI run took 33.5 minutes against the 30 it must stay under. Most of the time went into the sampled modes and psrr runs, each of which also swept the trim codes for rows that are judged nominal. The code sweeps moved to benches of their own (ap_codes, psrr_codes), hp_step stops at 6 us instead of 22 us (its window ends 3 us after the edge), and the three configurations run side by side. The next clean run took 25.4 minutes.

## CI run time with the model, ctrl and the mode change

With the model, the logic, the flow and the mode change added, clean CI runs took 26.3, 30.0 and 28.8 minutes. The sampled modes and psrr runs take over half of the CPU time. The modes and ap_codes sweeps now stop at 10 MHz instead of 100 MHz, because no row reads above 1 MHz; the figures at typ are the same to every printed digit. The model bench runs its whole-filter deck beside its block decks and its testbench as four processes, and the longest project benches are listed first, because signoff starts benches in the order of their rows.

## Level sweep at the slow corner

The first `make swing CORNER=ss_3v0_-40` stopped with "timestep too small" on the bias cell's start-up sense node sy, 5.4 us into the low-pass run at 2 Vpp, where the filter is driven far past its swing. The same run alone with a truncation-error tolerance of 1, as tran and supply have, went through. The level sweep and thd_f0 now take that tolerance too. An earlier run of tran at ss_3v0_-40 with ngspice's sparse solver had stopped on the same node at 6.0 us, and runs through with KLU.
