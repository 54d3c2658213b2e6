# unity_thd, attempt 1

Each array's plates track the driver through one transmission gate a plate (an NMOS LVT at L = 0.25 um and a PMOS LVT at L = 0.35 um, 6 and 8 um for a 64-unit half), and the top plates are held at VMID by NMOS LVT switches in the sampler. At ss, -40 C and 1.62 V the unity path read -54.3 dBc at its MSB plates against -65.9 dBc at the unity driver's output.

The switch that sets it was found on copies of the distortion bench's deck at ss_cold, each widening one group of switches with a multiplier (commit f0a8a96, schematic netlists, full-scale tone only).

| Copy | At the unity plates | At the unity driver's output |
|---|---|---|
| As drawn | -54.3 dBc | -65.9 dBc |
| Top-plate switches four times as wide | -54.3 dBc | -65.9 dBc |
| Input NMOS twice as wide | -58.6 dBc | -65.9 dBc |
| Input PMOS twice as wide | -59.0 dBc | -65.9 dBc |
| Both input devices 1.5 times as wide | -58.8 dBc | -65.9 dBc |
| Both input devices twice as wide | -62.4 dBc | -65.9 dBc |
| Both input devices four times as wide | -73.1 dBc | -65.8 dBc |

The top-plate switches sit at VMID and carry only the signal current, so their resistance hardly moves. The input gates set the distortion, and both of their devices take part. The NMOS is weak at the top of the swing and the PMOS at the bottom, and near mid-supply neither has much overdrive at ss, -40 C. The distortion falls a little faster than the gates' resistance, and the driver's own distortion does not change with the gate width.

## Change

Both devices of every input gate are twice as wide (12 and 16 um for a 64-unit half, scaled with the half as before), and the NMOS is now folded like the PMOS. The drivers of TGON and TGONB in lesgain_sampler grew by about the ratio of their load (to 5/10 um and 10/20 um), which keeps the gate edges. Both arrays use the one subcircuit, so they stay identical.

The lower gate resistance also took away part of the isolation between each driver and its 2 pF array. The clamped high-gain loop with the arrays on fell from 64.0 to 61.4 degrees at tt and to 58.9 degrees at ff_cold (loop bench, schematic, the 64.0 degrees from a copy of the deck with the former arrays). The distortion comes only from the part of the resistance that moves with the signal, so a linear resistor gives the isolation back without it. One res_high_po of 5.73 by 1 um (129 ohm at tt) now sits between each array input and its gates. A 100 ohm ideal resistor in a copy of the loop deck at tt gave 65.4 degrees.

## Result

Runs: `signoff sim signoff/lesgain.toml BENCH --corner CORNER --schematic`, schematic netlists. The former arrays' figures are from the CI run of commit a60e2cc, the doubled gates alone are commit b23e7b7, and the gates with the input resistors are commit 2173997.

| Bench | Figure | Corner | Former arrays | Doubled gates | With the resistors |
|---|---|---|---|---|---|
| distortion | unity_thd_dbc | tt | -62.1 | -62.2 | -62.5 |
| distortion | unity_thd_dbc | ss_hot | -67.2 | -63.4 | -63.8 |
| distortion | unity_thd_dbc | ss_cold | -54.3 | -61.8 | -61.7 |
| distortion | unity_thd_dbc | ff_cold | -62.3 | -62.8 | -63.1 |
| distortion | hg_thd_dbc | ss_cold | -55.1 | -60.5 | -60.5 |
| loop | pm_hg_deg | tt | 64.0 | 61.4 | 66.4 |
| loop | pm_hg_deg | ss_hot | | | 71.9 |
| loop | pm_hg_deg | ss_cold | 60.8 | 60.8 | 60.8 |
| loop | pm_hg_deg, arrays on | ss_cold | | 63.9 | 65.6 |
| loop | pm_hg_deg, arrays on | ff_cold | | 58.9 | 65.3 |
| loop | pm_unity_deg | tt | | 91.5 | 91.5 |
| loop | pm_unity_deg | ss_hot | | | 91.1 |
| loop | pm_unity_deg | ss_cold | | 94.7 | 94.8 |
| loop | pm_unity_deg | ff_cold | | | 91.8 |
| loop | pm_cm_deg | tt | | 60.2 | 60.2 |
| loop | pm_cm_deg | ss_hot | | | 63.8 |
| loop | pm_cm_deg | ss_cold | | 63.1 | 63.1 |
| loop | pm_cm_deg | ff_cold | 56.3 | | 56.3 |
| channel | level_error_lsb | tt | 0.25 | 0.25 | 0.25 |
| channel | level_error_lsb | ss_hot | | | 0.75 |
| channel | level_error_lsb | ss_cold | | 0.25 | 0.25 |
| channel | level_error_lsb | ff_cold | 1.00 | | 1.00 |
| channel | power_mw | tt | 3.21 | 3.22 | 3.22 |

The 64.0 degrees of the former arrays at tt come from a copy of the loop deck with the former arrays and sampler, not from the CI run. The high-gain figure at ss_cold is set by the unloaded copy at full scale, which holds no array. At ss_hot the unity path lost 3.4 dB with the wider gates and still meets its row by 7.8 dB. The cause was not looked for.

At ff_cold the loop bench's post script gave no figure with the resistors. Both tight-tolerance operating points of every input point fail source stepping there and come from ngspice's transient operating point, and at +0.8 V the probe step of the unloaded copy, which holds no array, gave a loop gain of the wrong sign. The same copy gives 74.9 degrees at -0.8 V in that run and 74.7 degrees at +0.8 V with the doubled gates alone, so the ff_cold margins listed are read from the same run's tables, leaving out that one point.

The block benches still run (sampler and cdac benches at tt and ss_cold). The gate turn-off delays grew by 0.03 to 0.11 ns (tgonb_delay_ns 1.24 ns at tt and 1.77 ns at ss_cold), and the array's worst settling error 17 ns after an edge is 0.18 mV at ss_cold.
