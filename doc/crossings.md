# Crossings

The corners of the channel's configuration pair slow transistors with high passives and fast transistors with low ones, each at one end of the temperature range. The crossings below take the combinations that those corners leave out. Each block's shortest bench was run once at each of the first four with `make crossings`, outside CI, without mismatch, on the extracted bias and drivers and the schematic netlists of the other blocks, at commit 9180b46. ss_cold_avdd_high was added later and ran at commits 6229152 and b0d8fbd (below). Every run finished and printed its figures. The drivers' overload bench (benches/driver.sp) was not run at the crossings, because its dc sweep through the clamp takes more than 30 minutes at one corner, so the paths bench stands for the drivers.

| Crossing | Process | AVDD | DVDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold_dvdd_low | ss | 1.62 V | 1.60 V | -40 C | high |
| ss_cold_avdd_high | ss | 1.98 V | 1.60 V | -40 C | high |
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
| Array settling 17 ns after the MSB step (mV) | -0.014 | -0.003 | -0.003 | -0.003 |
| Held array's drift over a conversion (LSB) | -0.021 | 0.005 | 0.007 | -0.002 |
| Top-plate switch (ohm) | 1897 | 898 | 1423 | 304 |
| MSB input path with its input resistor, worst over the input range (ohm) | 3502 | 2281 | 2541 | 2477 |
| Sampler tracking error (mV) | 0.007 | 0.028 | 0.011 | 0.006 |
| Level shifter, DVDD to AVDD, rise and fall (ns) | 0.20, 0.83 | 0.13, 0.52 | 0.14, 0.67 | 0.13, 0.37 |
| Level shifter, AVDD to DVDD, rise and fall (ns) | 0.20, 0.86 | 0.13, 0.52 | 0.15, 0.53 | 0.11, 0.54 |
| Level shifter idle current (nA) | 0.01 | 164 | 6.5 | 0.13 |
| Gain ratio error (%) | 0.11 | 0.30 | 0.10 | 0.12 |
| Delay skew without mismatch (ns) | 0.14 | **0.50** | **0.52** | 0.25 |
| Supply rejection at 1 MHz (dB) | 82.4 | 76.5 | 76.5 | 79.6 |
| Start-up to 1 % (us) | 1.52 | 0.79 | 0.96 | 1.26 |

Every block works at every crossing. The gain ratio stays within 1.5 % and the start-up within 5 us. The delay skew does not hold: with the passives low and the junctions hot, the two paths' group delays at 1 MHz differ by 0.50 ns at ff_hot_low and 0.52 ns at ss_passives_low without mismatch, against a limit of 0.5 ns with mismatch. At the four corners of the configuration the worst of 20 mismatch samples is 0.40 ns (ss_hot). The sign of the skew follows the passives corner: the high-gain path leads by 0.50 and 0.52 ns with the passives low and lags by 0.14 and 0.25 ns with them high (group delays of 12.2 to 13.4 ns). Two more runs of the paths bench without mismatch, at ss, 105 C and 1.62 V with the resistor and capacitor corners crossed (from a copy of crossings/corners.toml with those two corners, not committed), separate the two: the high-gain path leads by 0.53 ns with the resistors low and the capacitors high, and by 0.25 ns with the resistors high and the capacitors low, against 0.18 ns with both high (ss_hot). The skew therefore follows the resistor corner and hardly the capacitor corner. One-difference copies of the paths bench then found the cause in the load that each feedback network puts on its output stage, which was heavier on the unity driver, and the unity strings now load it with the high-gain network's resistance (Design failures, Delay skew that followed the resistor corner). The paths bench at commit f85a697 below shows the skew mended.

## Delay skew at commit f85a697

The paths bench ran again at the four crossings after the unity strings' load was raised and the unity compensation caps trimmed, on the extracted bias and drivers (`signoff sim crossings/corners.toml paths --corner C`, without mismatch and with 20 fixed-seed mismatch samples at the two low-passive crossings).

| Crossing | Delay skew without mismatch (ns) | Worst of 20 mismatch samples (ns) | Gain ratio error without mismatch (%) |
|---|---|---|---|
| ss_cold_dvdd_low | 0.098 | not run | 0.12 |
| ff_hot_low | 0.071 | 0.210 | 0.47 |
| ss_passives_low | 0.092 | 0.226 | 0.14 |
| ff_passives_high | 0.073 | not run | 0.14 |

The same bench at the four corners of the configuration, without mismatch, gives -0.10 to +0.04 ns as the high-gain path's delay less the unity path's, so the skew no longer follows the resistor corner. The other blocks were not rerun, because this change touches only the unity driver.

## Slow and cold at high AVDD

ss_cold_avdd_high pairs slow devices at -40 C with AVDD at 1.98 V, where a PMOS switch at VREF in a well on AVDD sees its largest source-body voltage, and with DVDD at its low end. Before commit 6229152 the arrays' bit steps still lacked up to 3.18 LSB 17 ns after their edge at ss, -40 C and 1.98 V (Design failures, VREF switches without drive at ss, -40 C and AVDD 1.98 V). Every crossing bench then ran once at ss_cold_avdd_high without mismatch, on the extracted bias and drivers and the schematic netlists of the other blocks (`signoff sim crossings/corners.toml BENCH --corner ss_cold_avdd_high --samples 0`). The comparator, shifter and startup figures below come from commit 6229152, and the array, sampler and paths figures from commit b0d8fbd, which widened the VREF rail's input gate.

| Block and figure | ss_cold_avdd_high |
|---|---|
| Comparator offset (mV) | 0.00 |
| Comparator hysteresis (mV) | 0.11 |
| Comparator noise estimate (mV rms) | 0.23 |
| Comparator decision for 0.3 mV, rising and falling (ns) | 1.85, 1.94 |
| Array settling 17 ns after the MSB step (mV) | -0.003 |
| Worst of the steps of bits 7, 6 and 5, 17 ns after their edge (LSB) | 0.001 |
| Held array's drift over a conversion (LSB) | 0.001 |
| Top-plate switch (ohm) | 431 |
| MSB input path with its input resistor, worst over the input range (ohm) | 2561 |
| Sampler tracking error (mV) | 0.007 |
| Level shifter, DVDD to AVDD, rise and fall (ns) | 0.16, 0.50 |
| Level shifter, AVDD to DVDD, rise and fall (ns) | 0.17, 0.80 |
| Level shifter idle current (nA) | 0.01 |
| Gain ratio error (%) | 0.11 |
| Delay skew without mismatch (ns) | 0.03 |
| Supply rejection at 1 MHz (dB) | 78.8 |
| Start-up to 1 % (us) | 1.47 |

Every block works there. The array_settling row runs the cdac bench at both ends of AVDD at whatever corner it is given, so commit b0d8fbd also ran it at the four earlier crossings at 1.62 V and 1.98 V. There the worst step lacks at most 0.0010 LSB 17 ns after its edge, and the held array drifts by at most 0.007 LSB.

## Earlier run

The same crossings ran first at commit 4609dfa, on the schematic drivers, the first-cut array input gates and the old clamp taps. There every block worked as well, and the delay skew without mismatch was 0.19, 0.31, 0.30 and 0.26 ns. A mismatch run of the paths bench at ff_hot_low then gave 0.467 ns in the worst of 20 samples. That run also printed a comparator falling delay of -68.8 ns at ff_hot_low, because the comparator's output latch had powered up high and the bench's measure took that first edge. The edges are now searched after the first decision.
