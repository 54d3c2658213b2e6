# hg_settling, attempt 5

The high-gain loop's linear crossover is 12.8 MHz at ss_hot, against the 20 MHz of beta*GBW in the plan, because the loop is compensated for its clamped case. This attempt raised the first stage's gm with the power headroom and left the clamp, Cc and the second stage alone. From try B on, the first stage of both drivers was scaled by two at the same current density: tail units from 44 to 88 (21 to 42 in the unity driver), input pair, cascodes and load units twice as wide, so every bias voltage of the stage stays where it was and the two paths keep one closed-loop bandwidth. Try A doubled only the currents. The CMFB was then changed in several ways to keep its gain and its headroom.

## Runs

Every figure is on the extracted drivers (`make extracted`), with the sampler, arrays and shifters on their schematics. The settle figures come from the settle bench with a few more nodes saved (output pins, clamp gates, VMID), which gives the same error_mv on the netlists of commit f88c578 (11.15 mV at ss_hot). The loop figures come from the loop bench at three of its six input points (0, +0.5 and +0.8 V), so pm_cm is the worse of the high-gain and unity common-mode loops at those points only. Crossovers are read from the same responses, array on.

| Try | Change against commit f88c578 | Output common mode at ss_hot, above VMID | error_mv at ss_hot |
|---|---|---|---|
| base | none | 28 mV | 11.15 mV |
| A | tail and load units twice, CMFB tail and both CMFB diodes twice (m11, m12, m13 at 16 units), pair and cascodes unchanged | 150 mV | 12.89 mV |
| B | A, with the pair, the NMOS cascodes and the PMOS cascodes twice as wide | 141 mV | 10.51 mV |
| C | B, with the CMFB tail and the CMR diode back at 8 units and a fixed 5 uA sink (4 tail units) on the CMFB node | both outputs at 0.11 V | 64.50 mV |
| D | B, with the CMFB degeneration halved (l = 20 um) | 47 mV | 3.13 mV |
| E1 | D, with the degeneration at l = 30 um and the nulling resistors at l = 6 um | not run | not run |
| E2 | D, with the degeneration at l = 30 um and the nulling resistors at l = 9 um | not run | not run |
| F | B, with the CMFB pair four times as wide (16 um in 4 fingers) at the old degeneration | 85 mV | 5.15 mV |
| G | D, with the high-gain output stage twice as wide at twice the current (640 uA a side) | 50 mV | 4.00 mV |
| G2 | G, with the nulling resistors at l = 2 um | not run | not run |

Loop bench at ff_cold, three points:

| Try | Linear crossover | pm_hg, and where | Clamped crossover at +0.8 V, array off | pm_cm |
|---|---|---|---|---|
| base | 20.5 MHz | 62.1 deg at -0.8 V, array on (six points) | 166.0 MHz | 46.1 deg |
| A | 34.4 MHz | 58.4 deg at +0.8 V, array off | 285.4 MHz | 30.9 deg |
| B | 37.9 MHz | 41.5 deg at +0.8 V, array off | 308.8 MHz | 16.7 deg |
| C | none, loop gain below 1 at 10 Hz with no input | | | |
| D | 37.9 MHz | 40.2 deg at +0.8 V, array off; with the array on the phase at the crossing is not readable | 294.9 MHz | 4.9 deg |
| E1 | 38.9 MHz | 25.4 deg at +0.8 V, array off | 393.8 MHz | 10.9 deg |
| E2 | | 5.6 deg at +0.8 V, array off | 465.4 MHz | 13.1 deg |
| F | 37.9 MHz | 40.4 deg at +0.8 V, array off | 311.0 MHz | 11.8 deg |
| G | 38.4 MHz | 25.8 deg at +0.8 V, array off | 414.9 MHz | -8.2 deg |
| G2 | 37.6 MHz | 38.1 deg at +0.8 V, array off | 298.9 MHz | -10.4 deg |

Try D at every corner:

| Corner | error_mv (base) | Linear crossover (base) | pm_hg | pm_cm | Unity loop crossover |
|---|---|---|---|---|---|
| tt | 0.51 mV (0.99) | 30.4 MHz (17) | 46.4 deg | 18.0 deg | 36.7 MHz |
| ss_hot | 3.13 mV (11.15) | 23.5 MHz (12.8) | 53.2 deg | 37.2 deg | 28.1 MHz |
| ss_cold | 1.61 mV (3.20) | 31.1 MHz (17) | not readable at +0.5 and +0.8 V, array on | 32.9 deg | 40.8 MHz |
| ff_cold | 1.02 mV (3.90) | 37.9 MHz (20.5) | 40.2 deg | 4.9 deg | 45.8 MHz |

The base crossovers at tt and ss_cold are those of the README. In D both steps out of overload settle within 0.09 mV at ss_hot.

## Analysis

The ramp's error at ss_hot is set by the linear loop's speed once the output common mode is right. In A and B the CMFB pair ran at twice its current through the same degeneration, so its tail device (m11) lost its drain voltage at 1.62 V and 105 C, and the output common mode rose until the sensed level gave it back, about 0.14 V above VMID. The upper output then sat that much nearer its PMOS clamp, and the ramp's error stayed near 11 mV although the linear crossover had risen by 70 %. With the degeneration halved (D), the drop across it is what it was before, the common mode is back within 47 mV of VMID, and the error falls to 3.13 mV at ss_hot and to 0.5 to 1.6 mV at the other corners. A wider CMFB pair at the old degeneration (F) gives back part of the drop, and the error at ss_hot follows the common-mode offset (141 mV and 10.5 mV in B, 85 mV and 5.2 mV in F, 47 mV and 3.1 mV in D). At ff_cold, where the recovery overshot, the error falls from 3.90 to 1.02 mV. A linear crossover of about 24 MHz at ss_hot therefore reaches the row, and about 25 MHz would meet it with some margin.

Every other loop that the first stage feeds rises with it, though. The clamped loop's crossover is 4 to 7 times the linear one, because the clamp raises the feedback factor towards 1 (4 at ss_hot, 7 at ff_cold, where the clamp devices are strongest). With the linear loop at 38 MHz at ff_cold, the clamped loop crosses at 295 MHz with 40 degrees left. A longer nulling resistor moves the clamped crossover up further and loses more phase (E1, E2), as the comment on rz in lesgain_driver_hg already says. Twice the output stage's current does not give the phase back either (G, G2). It lifts the clamped crossover with the nulling zero as drawn, and with a shorter nulling resistor it gives 38 degrees at 299 MHz, no better than D. At 300 MHz the clamped loop's phase goes in the poles of the summing nodes, the cascode sources and the clamp devices, which doc/failures.md found spread over several nodes. The common-mode loop loses in two ways. Halving the degeneration doubles the CMFB's gain (crossover 9.4 to 14.8 MHz at ss_hot with no input), and with both clamps conducting the common-mode path through the input pair (doc/failures.md, High-gain loop margin lost on the extracted drivers) scales with the pair's gm, so the clamped common-mode margin falls below 20 degrees at ff_cold even in B, where the CMFB's gain was unchanged. A fixed sink on the CMFB node (C) keeps the CMFB gain without the extra drop, but it keeps the loads on when the clamps hold the summing nodes down, so the dead operating point of doc/failures.md returns.

A faster linear loop therefore needs the clamped loop's crossover held near today's 150 to 170 MHz at ff_cold, which means a clamped feedback factor well below 1, for example the clamp drains on a tap of the feedback string. A larger output stage is not a substitute. The CMFB must then keep its gain at twice the load current without the extra drop across its degeneration, which a wider CMFB pair does only in part (F), and the clamped common-mode path through the pair needs its own margin. The unity driver kept pace in D (its crossover 20 % above the high-gain one), so its Cc would be trimmed again for the delay skew.

None of the tries keeps the stability rows, so the netlists stay as they were.

The settle figures above were read against the bench's earlier reference, twice the lag of a 2.5 V/us ramp. The bench now holds each ramp against the same 5 V/us ramp begun in the linear range, which reads the base drivers at 6.53 mV at tt, 22.58 mV at ss_hot, 11.48 mV at ss_cold and 1.22 mV at ff_cold. Try D was not run again against it, and a first stage at twice the current puts half the share of its tail into Cc, so its figure there is not known.
