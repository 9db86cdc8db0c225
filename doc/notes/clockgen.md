# Clock generator

The clock generator turns CLK into the two non-overlapping phases with their early versions, the integrator reset drives and the comparator strobes. Every output swings from VSS to VDD and drives its load directly.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| CLK | input | 25 MHz, 50% duty |
| DONE | input | high releases the integrator resets |
| CEN | input | high lets QCLK through to CCLK |
| P1, P1B | output | late phase 1, CLK high half |
| P1E, P1EB | output | early phase 1, falls before P1 |
| P2, P2B, P2E, P2EB | output | phase 2, CLK low half, same relations |
| CP1, CP1B | output | P2E or (P1 and not DONE), stage 1 S_CP |
| CP2, CP2B | output | P1E or (P2 and not DONE), stage 2 S_CP |
| QCLK | output | quantizer strobe, high evaluates |
| CCLK | output | QCLK and CEN, replica comparator strobe |

## Operation

CLK passes through a two-inverter buffer (CK). The strobe delay DLS (a long-channel inverter into a 25 fF MIM, then a restoring inverter) gives CKD and its complement CKDB, about 1.4 ns after CK. Two NOR gates form the non-overlap core. S1 rises when CKDB is low and FB2 is low, and S2 rises when CKD is low and FB1 is low. FB1 and FB2 come from S1 and S2 through two delay cells in series (DLE and DLF), so each phase starts only after the other phase, including its late version, has ended by the gap.

For each phase, the early output is S through two inverters and its complement is S through one large inverter. The late output is the OR of S and S delayed by DLE, so it rises with the early phase and falls about 0.4 ns after it. Each phase output is driven by a 4 um / 2 um inverter for 60 fF of switch gates plus wiring.

QCLK is the NOR of CK and S2, buffered twice. It rises as soon as CLK falls, about 1.4 ns before P1E falls, and falls when S2 starts phase 2. CCLK is the NOR of the buffered QCLK complement and CENB, so it has the same edges as QCLK while CEN is high. CP1B and CP2B are AOI21 gates of the phases and DONEB, each followed by an inverter for CP1 and CP2.

The schematic contains 98 MOSFETs, five MIM delay capacitors and 2 to 3 fF of estimated wiring on CK, CKD, CKDB, S1, S2, FB1 and FB2.

## Design check

You run the check from the project root after `make netlists`:

```
python3 benches/checks/clockgen_timing.py --corners tt,slow,fast,fast_low,fast_cold
```

It runs `benches/checks/clockgen_timing.sp` at tt (27 C, 1.2 V), slow (ss, 0 C, 1.14 V, cap_wcs) and fast (ff, 85 C, 1.26 V, cap_bcs), and at two crossings inside the specification's ranges: fast_low (ff, 85 C, 1.14 V) and fast_cold (ff, 0 C, 1.26 V), both with cap_bcs. CLK has 0.2 ns edges behind 100 ohm. Each phase output is loaded with 70 fF, each CP output with 20 fF, and QCLK and CCLK each drive the clock input of one comparator cell. DONE rises after two cycles and CEN falls after four. Times are taken at mid-supply in a cycle with DONE high. A gap is measured both from the last fall of one family to the first rise of the other (min) and from the first fall to the last rise (max), and both must lie in the gap window. Edges are 10 to 90% over every output.

| Figure | tt | slow | fast | fast_low | fast_cold | Architecture budget |
|---|---|---|---|---|---|---|
| P1 width (ns) | 18.89 | 18.51 | 19.04 | 18.92 | 19.23 | at least 17 |
| P2 width (ns) | 18.19 | 17.64 | 18.53 | 18.29 | 18.65 | at least 17 |
| P1E, P2E width (ns) | 18.54, 17.84 | 18.05, 17.19 | 18.75, 18.24 | 18.57, 17.94 | 18.96, 18.39 | |
| Gap P1 to P2, min and max (ns) | 1.42, 1.88 | 1.88, 2.47 | 1.18, 1.56 | 1.36, 1.81 | 1.03, 1.38 | 1 to 2.5 |
| Gap P2 to P1, min and max (ns) | 1.39, 1.85 | 1.84, 2.43 | 1.16, 1.54 | 1.33, 1.78 | 1.01, 1.36 | 1 to 2.5 |
| Early phase lead at the fall (ns) | 0.41 | 0.52 | 0.34 | 0.40 | 0.31 | at least 0.3 |
| QCLK rise before P1E fall (ns) | 1.37 | 1.81 | 1.15 | 1.32 | 1.01 | 1 to 2 |
| QCLK fall after P2 rise (ns) | -0.03 | -0.04 | -0.02 | -0.02 | -0.02 | during the gap |
| Slowest edge (ns) | 0.18 | 0.22 | 0.15 | 0.18 | 0.14 | at most 0.3 |
| Supply power, loads included (uW) | 45.8 | 40.8 | 52.8 | 42.5 | 51.2 | 40 at tt |

CP1 is high in P1 while DONE is low and low in P1 once DONE is high. CP2 behaves the same in P2, and CCLK follows QCLK only while CEN is high. All six levels were checked at every corner. A complement crosses mid-supply within 0.1 ns of its phase.

## Margins and unmet figures

The supply power at tt is 45.8 uW, above the 40 uW that the lysdelta architecture (Budgets) gives the clock generator and switch drivers. About 24 uW of it charges the 0.66 pF of loads in the check.

The timing window is used almost completely. The gap spreads from 1.01 ns (fast_cold, min) to 2.47 ns (slow, max), the QCLK lead is 1.01 ns at fast_cold and the early lead is 0.31 ns there. The delay cells are sized for these two corners, so you should rerun this check after any change to a delay cell or to the loads. Mismatch between the two sides of the core was not simulated.

At the ss_hot_low crossing (ss, 85 C, 1.14 V, cap_wcs) the maximum gap is 2.73 ns and the QCLK lead 2.00 ns, so the gap window is missed there. The note Clock generator gap too long at slow and hot gives the cause, and the note Block benches at the range crossings gives every figure.
