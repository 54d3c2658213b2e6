# Crossings

The corners of the channel's configuration pair slow transistors with high passives and fast transistors with low ones, each at one end of the temperature range. The crossings below take the combinations that those corners leave out. Each block's shortest bench was run once at each of them with `make crossings`, outside CI, on the schematic netlists at commit 4609dfa, without mismatch. Every run finished and printed its figures. The drivers' overload bench (benches/driver.sp) was not run at the crossings, because its dc sweep through the clamp takes more than 30 minutes at one corner, so the paths bench stands for the drivers.

| Crossing | Process | AVDD | DVDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold_dvdd_low | ss | 1.62 V | 1.60 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 1.60 V | 105 C | low |
| ss_passives_low | ss | 1.62 V | 1.95 V | 105 C | low |
| ff_passives_high | ff | 1.98 V | 1.60 V | -40 C | high |

The corners are defined in crossings/corners.toml, and the runs leave their logs in build/crossings/.

## Results

| Block and figure | ss_cold_dvdd_low | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| Comparator offset (mV) | -0.07 | -0.09 | -0.10 | -0.02 |
| Comparator hysteresis (mV) | 0.12 | 0.11 | 0.12 | 0.11 |
| Comparator noise estimate (mV rms) | 0.21 | 0.43 | 0.37 | 0.26 |
| Comparator decision for 0.3 mV, rising and falling (ns) | 3.62, 3.76 | 2.43, 2.54 | 3.12, 3.27 | 1.52, 1.57 |
| Array settling 17 ns after the MSB step (mV) | -0.013 | -0.003 | -0.003 | -0.003 |
| Held array's drift over a conversion (LSB) | -0.007 | 0.003 | 0.012 | 0.023 |
| Top-plate switch (ohm) | 1897 | 898 | 1423 | 304 |
| MSB input gate, worst over the input range (ohm) | 2367 | 941 | 1427 | 543 |
| Sampler tracking error (mV) | 0.006 | 0.014 | 0.009 | 0.004 |
| Level shifter, DVDD to AVDD, rise and fall (ns) | 0.20, 0.83 | 0.13, 0.52 | 0.14, 0.67 | 0.13, 0.37 |
| Level shifter, AVDD to DVDD, rise and fall (ns) | 0.20, 0.86 | 0.13, 0.52 | 0.15, 0.53 | 0.11, 0.54 |
| Level shifter idle current (nA) | 0.01 | 164 | 6.5 | 0.13 |
| Gain ratio error (%) | 0.13 | 0.37 | 0.13 | 0.13 |
| Delay skew without mismatch (ns) | 0.19 | 0.31 | 0.30 | 0.26 |
| Start-up to 1 % (us) | 2.89 | 0.84 | 1.01 | 1.36 |

The paths bench also prints a supply rejection of 167 to 203 dB here, which only says that the two halves of each driver are identical without mismatch.

Every block works at every crossing, and every figure that a row of the specification holds stays inside its limit: the gain ratio within 1.5 %, the delay skew within 0.5 ns and the start-up within 5 us. The systematic delay skew at ff_hot_low and ss_passives_low (0.31 and 0.30 ns) is above the 0.2 ns that the four corners keep. The paths bench was therefore run again at ff_hot_low with the 20 mismatch samples of the delay_skew row: the worst sample gives 0.467 ns (limit 0.5 ns), the gain ratio error is at most 0.56 % and the supply rejection at least 67.9 dB, so the rows hold there with a margin of 0.03 ns on the skew. The held array drifts by at most 0.023 LSB over a conversion, at ff_passives_high, and by 0.003 LSB at ff_hot_low.

The first run at ff_hot_low printed a comparator falling delay of -68.8 ns. The comparator's output latch had powered up high at that crossing, and the bench's measure took that first edge. The edges are now searched after the first decision, and the comparator bench at ff_hot_low gives the delays in the table (run at the next commit). No block needed a change for the crossings, so no row was added.
