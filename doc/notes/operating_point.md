# Operating point after a mode change

The modes bench changes the select pins with `alter` and runs a new AC analysis for each mode. The first runs stalled in gmin stepping after the select gates moved, because the insel gates and level shifters leave nodes that only the gate leakage holds.

We add `.options rshunt=1e12` to the whole-filter benches. A one-teraohm shunt on every node gives each floating node a DC path without loading any signal node (it is 10^5 times Ru), and every operating point then converges.
