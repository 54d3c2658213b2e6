# hg_settling, attempt 4

The aim was a faster high-gain loop out of the clamp at ss_hot, where its linear crossover is 13 MHz against the plan's 20 MHz, by first-stage gm, compensation, a sharper knee or a clamp that raises the feedback factor less. Every variant below was drawn, extracted with the LVS match of `make extracted`, and simulated on the merged extraction. None closes the row without breaking a stability row, so the netlists and the layout stay as they were.

## Measurement

The settle bench's ramp out of overload reaches 45 LSB at the pins at the sampling instant, so the unity array holds about 59 LSB at tt and 64 LSB at ss_hot, and that sample is converted on the unity path. A local copy of the settle bench moves the ramp earlier, so that the unity array's held differential (driver outputs at the sampling instant) lies within 45.0 to 45.9 LSB, and adds the same ramp out of -full scale. The copy runs at a relative tolerance of 1e-3, because the comparator's words are not read. Its errors are read as in the settle bench: the output at the sampling instant against the held 45 LSB level plus twice the lag of the 2.5 V/us ramp through zero.

| Corner | Ramp moved earlier by | Held on the unity array | Ramp out of +full scale | Ramp out of -full scale | Step to -45 LSB | Step to +45 LSB |
|---|---|---|---|---|---|---|
| tt | 8.7 ns | -45.44, +45.41 LSB | -0.29 mV | +0.19 mV | -0.032 mV | -0.043 mV |
| ss_hot | 11.8 ns | -45.57, +45.50 LSB | +9.19 mV | -10.22 mV | +0.021 mV | -0.086 mV |
| ss_cold | 8.3 ns | -45.58, +45.53 LSB | +1.34 mV | -2.08 mV | +0.001 mV | -0.042 mV |
| ff_cold | 6.45 ns | -45.49, +45.46 LSB | -3.96 mV | +3.49 mV | +0.007 mV | -0.011 mV |

Run: the copy at each corner, extracted drivers, commit 95c3a35. The full-scale codes after high-gain overload stay within 1 LSB at every corner.

A copy of the driver bench applies the same ramps to the bias, both drivers and both arrays, with the arrays tracking throughout, and holds the output against the small-signal response at the 45 LSB level (gain and group delay from an ac run there). It places the sampling instant where the unity output crosses 45.45 LSB. On the same drivers it gives +4.43 and -5.17 mV at ss_hot and -3.57 and +2.91 mV at tt.

### Reference of the ramp

At 5 V/us the high-gain output moves at 9.8 V/us a side, and Cc then takes about 30 % of the first stage's half tail current. The weak-inversion pair needs more than its small-signal input for that current, so the lag of a ramp grows with the cube of its slope. In the copy of the driver bench, a linear ramp from rest lags its small-signal response by the amounts below 54 ns after its start (the time of the bench's reference ramp at its sampling instant).

| Corner | 5 V/us ramp | Twice the 2.5 V/us ramp | Difference |
|---|---|---|---|
| tt | 8.56 mV | 2.02 mV | 6.5 mV |
| ss_hot | 12.66 mV | 2.97 mV | 9.7 mV |
| ss_cold | 10.66 mV | 2.35 mV | 8.3 mV |
| ff_cold | 6.07 mV | 1.40 mV | 4.7 mV |

The reference of the settle bench therefore has too little lag, and a driver that left the clamp at once would read -4.7 mV (ff_cold) to -9.7 mV (ss_hot) for the ramp out of +full scale. A reference ramp at the ramp's own slope avoids this. Against such a reference the residue of the present drivers is about +19 and -20 mV at ss_hot, +6 and -6 mV at tt, +10 and -10 mV at ss_cold and +1 and -1 mV at ff_cold, so the row is about six times away at ss_hot.

## Loop speed of the present drivers

Run: loop bench on the extracted drivers, commit 95c3a35. The linear crossover is that at 0 V, the clamped one at -0.8 V, both with the arrays on.

| Corner | Linear crossover | Its margin | Clamped crossover | Its margin | Worst high-gain margin |
|---|---|---|---|---|---|
| tt | 16.6 MHz | 81.8 deg | 98.9 MHz | 62.6 deg | 62.6 deg |
| ss_hot | 12.8 MHz | 82.1 deg | 50.9 MHz | 68.6 deg | 68.5 deg |
| ss_cold | 17.0 MHz | 83.5 deg | 136.7 MHz | 66.4 deg | 65.2 deg (array off) |
| ff_cold | 20.5 MHz | 81.9 deg | 149.2 MHz | 62.1 deg | 62.1 deg |

## Variants

Margins are the worst high-gain differential margin of the loop bench at the corner named, unless a point is named. Settle figures are from the copy of the settle bench, ramp out of +full scale and out of -full scale.

| Variant | Change | Loop bench | Settle copy |
|---|---|---|---|
| A | clamp drains on the 12th feedback unit from each summing node | linear 12.7 MHz at ss_hot, 48.3 deg at ff_cold, 59.2 deg at ss_hot | ss_hot +3.96, -5.00 mV, tt -2.48, +2.27 mV |
| E1 | Cc 15 um square in both drivers | linear 20.3 MHz at ss_hot, 44.1 deg at ff_cold (-0.8 V with the array on unreadable), 53.5 deg at ss_hot, common mode 21.9 deg at ff_cold | not run |
| E1b | E1 with nulling resistors of 7 um (10 um in the unity driver) | linear 20.6 MHz at ss_hot, 46.1 deg at ff_cold (-0.8 V with the array on unreadable), 61.9 deg at ss_hot, common mode 23.6 deg at ff_cold | not run |
| E3 | A with Cc 15 um | 28.0 deg at ff_cold, 41.4 deg at ss_hot | not run |
| E4 | output stage 1.5 times (m5, m6 180 um, m7, m8 240 um, 480 uA), 0.58 mW more | linear 13.0 MHz at ss_hot, 62.0 deg at ff_cold, 71.9 at ss_hot, 64.3 at tt, 61.2 at ss_cold, common mode 35.6 deg at ff_cold, 44.3 at tt | not run |
| E9 | E4 with CMFB degeneration of 60 um | not run as drawn, with nulling resistors of 3 and 5.5 um, 60.3 and 56.9 deg at ff_cold | ss_hot +11.94, -13.01 mV, tt +0.61, -0.90 mV |
| E5 | E4 with Cc 15 um and nulling resistors of 7 um | linear 21.0 MHz at ss_hot, 37.5 deg at ff_cold (-0.8 V with the array on unreadable), 60.5 deg at ss_hot, common mode 19.6 deg at ff_cold | not run |
| E6, E8 | E4 with the clamp taps at 11/34 (E8 with the degeneration of E9) | at ss_hot the loop gain at 10 Hz falls below 1 at +-0.8 V, and at ss_cold the phase at the crossing lies above its low-frequency value | E6: ss_hot +2.40, -3.42 mV, tt -2.58, +2.41 mV |
| E7 | a 20 um MIM between D1 and D2, Cc 15 um, nulling resistors of 7 um | linear 14.6 MHz at ss_hot, 44.0 deg at ff_cold, 54.5 deg at ss_hot | not run |
| H1, H2 | Cc returned to the cascode sources X1 and X2 through 1 and 3 um resistors | 27.3 and 26.6 deg at ff_cold, common mode -86 and -85 deg | not run |
| T2 | A with a 12 um MIM from each tap to its summing node | 52.6 deg at ff_cold, 61.4 deg at ss_hot | not run |
| T4 | T2 with nulling resistors of 6 um | 59.4 deg at ff_cold, 59.0 at tt, 59.5 at ss_cold | ss_hot +5.79, -6.80 mV, tt -1.78, +1.62 mV |
| T5 | A with 16 um MIMs to the summing nodes and nulling resistors of 6 um | 63.2 deg at ff_cold, 62.5 at tt | ss_hot +6.25, -7.25 mV, tt -1.72, +1.50 mV |
| T5L | T5 with lead capacitors of 8.5 um square, for the skew | skew 0.013 to 0.258 ns without mismatch (below) | ss_hot +7.85, -8.84 mV, tt -0.96, +0.74 mV |
| T7 | T5 with Cc 18 um (18.4 um unity) and degeneration of 50 um | linear 24.3 MHz at ff_cold, 19.6 MHz at tt, 57.7 deg at ff_cold, 58.0 at tt | not run |
| S1, S2 | output-stage sinks at 240 uA, S2 with Cc 16 um, nulling resistors of 5 um and degeneration of 55 um | S1 is not negative feedback at 10 Hz at +-0.8 V at ss_hot, S2 gives 51.2 deg at ff_cold, 57.1 at ss_hot | not run |

The tap node carries the clamps' drains and 152 fF of wiring, which leads the high-gain path by 0.53 ns at ss_hot. T5 leaves the high-gain path 0.32 ns ahead at tt and 0.46 ns at ss_hot without mismatch (paths bench). Lead capacitors of 8.5 um square instead of 7.3 um (T5L) bring the skew back to 0.013, 0.057, 0.258 and 0.027 ns at tt, ss_hot, ss_cold and ff_cold, against 0.067, 0.179, 0.137 and 0.021 ns for the present drivers. The ramp's error at ss_hot is then only 1.4 mV smaller than now, and the copy of the driver bench gives +3.99 and -4.82 mV at ss_hot and -4.06 and +3.33 mV at tt, within 0.5 mV of the present drivers. The rest of the gain of A and T5 came from the uncancelled lead and from a full-scale output further out (0.70 against 0.67 V a side at ss_hot in A, from a slow ramp through the clamp), which takes from the output swing at ss_cold (loop gain at -0.8 V of 49.5 dB in T4 against 57.4 dB).

## Analysis

With the clamp conducting, the output stage's current passes through the clamp into the summing node. The clamped loop gain is then near gm1·gm2·Z over the capacitance of the first stage's output, with Z the summing node's 1.5 kohm, and does not follow the feedback factor of the strings. It crosses 4 (ss_hot) to 7.3 (ff_cold) times higher than the linear loop, and a larger output stage raises it further (149 to 192 MHz at ff_cold in E4). Its phase above 150 MHz is set by poles that no variant moved: at ff_cold and -0.8 V the variants have -112 to -121 degrees at 155 MHz and -130 to -141 degrees at 310 MHz. A 60 degree margin at ff_cold therefore holds the clamped crossover near 150 to 190 MHz, and the linear crossover at ff_cold near 20 to 24 MHz.

The weak-inversion input pairs run from the fixed IBIAS, so gm1 falls by 1.6 from -40 C to 105 C, and the linear crossover at ss_hot is that of ff_cold divided by 1.6, 13 to 15 MHz. A tail current rising with temperature would remove most of that spread, but a current set by res_high_po falls by 14 % at ss_hot with the resistor corner (325 plus 45 ohm per square), which takes back most of the gain.

Moving the clamp drains to a tap lowers the clamped crossover (149 to 93 MHz at ff_cold), because the clamp current then reaches the summing node through 12 units. The tap node adds a pole near 370 MHz (1.4 kohm and about 300 fF), and bypassing it for margin gives the clamped loop back. The clamp level cannot move out either. At 1.62 V the output at full scale sits about 0.15 V from each rail, and taps at 11/34 lose the loop at full scale at ss_hot and ss_cold even with an output stage 1.5 times larger.

The row needs about six times less residue at ss_hot, a linear crossover near 25 MHz there with the same release. That is a change of the drivers' architecture, for example a constant-gm bias for both first stages with the resistor corner compensated, a clamp whose current does not reach the summing node through the full second-stage transconductance, or an output stage with more swing at 1.62 V. Independently of the drivers, the settle bench's reference ramp must run at the ramp's own slope.

The netlists and the layout stay as they were.

## Runs

About 9,600 CPU-s in all, on one thread each and two at a time: 43 loop runs (60 to 100 CPU-s a corner), 18 runs of the settle copy (180 to 330 CPU-s a corner at a relative tolerance of 1e-3), 14 runs of the copy of the driver bench (60 to 110 CPU-s) and 14 paths runs without mismatch (about 18 CPU-s each).
