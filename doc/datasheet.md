# lesgain datasheet

lesgain is a companding 9-bit successive-approximation ADC channel for a powerline-modem receiver on SKY130. It converts a differential input at 2 MS/s from a 28 MHz clock. Each sample is amplified by 3.92 and by 1 at once, and both results are held on identical capacitor arrays. Before a sample is converted, the unity array is compared against 3/16 of full scale (46 LSB, -14.5 dBFS for a sine). Samples below that point are converted on the high-gain array and the others on the unity array, so the small samples that dominate a multi-carrier signal are quantized with almost two more bits while the full-scale range is kept.

## Function

The channel delivers, for every sample, the 9-bit two's complement code of the chosen array on CODE8..CODE0, the choice on GAIN (1 for the high-gain path) and an 11-bit compressed word on WORD10..WORD0. For a high-gain sample the word is the code sign-extended by two bits, and for a unity sample it is the code shifted left by two. The word therefore counts in quarters of an LSB on both paths, apart from the ratio of 3.92 to 4.

The input estimate in LSB of the 9-bit scale is (WORD + 0.5) / 3.92 for a high-gain sample and WORD / 4 + 0.5 for a unity sample. The codes truncate, so the half code puts the estimate in the middle of each code. One LSB of the 9-bit scale is 2 VREF / 512, which is 3.24 mV differential with VREF at 0.83 V, and a full-scale input of 0.80 V peak is 246.9 LSB. VREF lies above full scale, so the unity path keeps about 9 LSB of range on either side for offsets.

| MODE1, MODE0 | Operation |
|---|---|
| 0 0, 1 1 | Automatic: the high-gain path below the switch point, the unity path above it |
| 0 1 | Unity path only |
| 1 0 | High-gain path only, codes clip beyond about 65 LSB at the input |

MODE passes two synchronizing flip-flops and is captured once a sample at the sampling instant, so a change takes effect on a whole sample.

Path offsets are not trimmed. The one comparator serves both arrays, so its offset counts in full at the input on the unity path and divided by 3.92 on the high-gain path, and each driver adds an offset of its own. The two paths therefore carry different offsets, and a single DC removal in the modem leaves a step at the switch point, where the estimate can fall as the input rises. From the comparator alone the step is about 0.75 times its offset, 2.3 LSB (7.5 mV) at the 10 mV of its 3-sigma budget. Each path's offset must be removed separately, for example as the mean estimate in MODE 0 1 and in MODE 1 0 with a small zero-mean signal at the input. The mean of the samples that GAIN marks does not serve, because GAIN selects samples by size and the offset moves the switch point.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | Differential input, 1.6 V peak-to-peak full scale, common mode 0.90 V, from 50 ohm a pin |
| VREF | input | Reference of both arrays, 0.83 V |
| IBIAS | input | Bias current, 20 uA into the pin |
| CLK | input | 28 MHz clock, 14 cycles a sample |
| RST_N | input | Asynchronous reset, active low |
| MODE1, MODE0 | input | Path selection, see the table under Function |
| CODE8..CODE0 | output | Code of the chosen path, two's complement |
| GAIN | output | 1 when the high-gain path was chosen |
| WORD10..WORD0 | output | Compressed word, two's complement |
| VALID | output | High for one cycle when CODE, GAIN and WORD hold a new result |
| AVDD, AVSS | supply | Analog supply |
| DVDD, DVSS | supply | Digital supply of the logic and of the array switches |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD | 1.62 | 1.80 | 1.98 | V |
| DVDD | 1.60 | 1.80 | 1.95 | V |
| Temperature | -40 | 27 | 105 | C |
| CLK frequency | | 28 | | MHz |
| Sample rate | | 2 | | MS/s |
| VREF | | 0.83 | | V |
| IBIAS | | 20 | | uA |
| Input full scale, differential | | 1.6 | | V peak-to-peak |
| Source resistance, each pin | | 50 | | ohm |
| Input common mode | | 0.90 | | V |

The specification is verified at four corners. tt is typical devices at 1.80 V and 27 C. ss_hot and ss_cold are slow devices at an AVDD of 1.62 V, 105 C and -40 C respectively, with resistors and capacitors high and DVDD at 1.95 V. ff_cold is fast devices at 1.98 V and -40 C, with resistors and capacitors low and DVDD at 1.60 V. DVDD is crossed against AVDD, so the level shifters meet the widest difference between the two supplies in both directions.

## Timing

A sample takes 14 CLK cycles (500 ns). Cycles are counted from the rising CLK edge at which VALID rises, and the comparator decides in the low half of each cycle from 3 to 13.

| Cycle | Operation |
|---|---|
| 0 to 2 | Both drivers track the input on their arrays (107 ns). VALID is high in cycle 0 with the result of the previous sample. |
| End of 2 | TRACK falls on the rising CLK edge, which is the sampling instant. MODE is captured. |
| 3 | Sign of the sample, decided on the unity array |
| 4 | Threshold test: the unity array is moved 46 units towards zero, and the comparator decides whether the sample lies below the switch point. The chosen array is connected at the end of the cycle. |
| 5 to 13 | Nine decisions on the chosen array, most significant bit first |
| End of 13 | CODE, GAIN and WORD are registered, VALID rises and the next sample starts to track |

The result of a sample appears 11 cycles (393 ns) after its sampling instant and stays until the next VALID. RST_N resets the logic at once, and its release is synchronized to CLK, so the logic leaves reset on the second rising CLK edge after RST_N rises and starts a sample with tracking.

## Characteristics

Every row of the specification at each corner is given below. The source column says how each figure was simulated. Model rows come from the real-number model, whose parameters are taken at the same corner from block runs on transistors, with the bias and both drivers extracted. The channel, settle, paths, loop, distortion and startup benches simulate the bias and both drivers from their extracted layout and every other block from its schematic netlist. Logic rows come from the logic's own testbench in Icarus and from the digital flow.

<!-- per-corner table: made by tools/datasheet_table.py, not edited by hand -->
From the values of a whole signoff run at commit 8493d82. Each figure is the worst at its corner, over every mismatch sample where the row has samples. The specification does not hold a row at a corner marked n/a.

| Row | Description | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|
| edr_gain | SNDR of a -20 dBFS tone near Nyquist above the unity-path sub-ADC's (model) | >= 10 dB | 11.4 | 11.5 | 11.7 | 11.7 | model | met |
| edr_gain_stretch | Effective dynamic range gain, stretch (model) | >= 11 dB | 11.4 | 11.5 | 11.7 | 11.7 | model | met (stretch) |
| sub_adc_sndr | Sub-ADC SNDR, full-scale tone near Nyquist (model) | >= 50 dB | 54.8 | 53.9 | 53.7 | 54.1 | model | met |
| model_agreement | Model against transistors on each of the eight held levels | <= 2 LSB | 0 | 0 | 0 | 1 | model | met |
| hg_settling | High-gain path error at the end of tracking after a full-scale overload, on samples that the high-gain path converts (extracted drivers) | <= 3.1 mV | 6.98 | 23.6 | 11.7 | 1.44 | extracted drivers, other blocks schematic | not met |
| delay_skew (20 samples) | Group-delay difference of the two paths at 1 MHz (extracted drivers, mismatch) | <= 0.5 ns | 0.109 | 0.216 | 0.319 | 0.141 | extracted drivers, other blocks schematic | met |
| gain_ratio (20 samples) | Gain ratio error against 3.92, untrimmed (transistors, mismatch) | <= 1.5 % | 0.416 | 0.419 | 0.419 | 0.434 | extracted drivers, other blocks schematic | met |
| psrr (20 samples) | Driver PSRR for 1 MHz supply ripple, stretch (extracted drivers, mismatch) | >= 40 dB | 70 | 71.6 | 72.2 | 70 | extracted drivers, other blocks schematic | met (stretch) |
| stability_hg | Phase margin of the high-gain differential loop, array on and off | >= 60 deg | 63.1 | 68.9 | 65.2 | 62.5 | extracted drivers, other blocks schematic | met |
| stability_unity | Phase margin of the unity differential loop, array on and off | >= 60 deg | 92.2 | 92.1 | 95.8 | 92 | extracted drivers, other blocks schematic | met |
| stability_cm | Phase margin of both common-mode loops, the worse of the two | >= 45 deg | 50.9 | 57.2 | 56.8 | 45.7 | extracted drivers, other blocks schematic | met |
| startup | Bias and both output common modes within 1% after AVDD rises | <= 5 us | 1.13 | 1.27 | 1.49 | 0.923 | extracted drivers, other blocks schematic | met |
| levels_typical | Eight held levels against the ideal channel, typical (transistors) | <= 1.5 LSB | 0.25 | n/a | n/a | n/a | extracted drivers, other blocks schematic | met |
| levels | Eight held levels against the ideal channel, every corner (transistors) | <= 3 LSB | 0.25 | 0 | 0 | 0.312 | extracted drivers, other blocks schematic | met |
| power | Power drawn by the transistor-level channel from every supply, VREF and IBIAS at typical (transistors) | <= 6 mW | 3.2 | n/a | n/a | n/a | extracted drivers, other blocks schematic | met |
| logic_bench | Failures of the self-checking logic bench | <= 0 | 0 | n/a | n/a | n/a | logic | met |
| logic_reset | Unknown outputs after reset | <= 0 | 0 | n/a | n/a | n/a | logic | met |
| flow_routing | Routing violations of the logic after the stock flow | <= 0 | 0 | n/a | n/a | n/a | logic | met |
| setup_slack | Setup slack at the slow and fast corners with a 5% derate | >= 0 ns | 4.5 | n/a | n/a | n/a | logic | met |
| hold_slack | Hold slack at the slow and fast corners with a 5% derate | >= 0 ns | 0.107 | n/a | n/a | n/a | logic | met |
| unity_thd | THD of the unity path at its array, full-scale tone near Nyquist, both drivers on one 50 ohm source | <= -56 dBc | -71.7 | -70.3 | -59.2 | -69.3 | extracted drivers, other blocks schematic | met |
| sub_adc_sndr_typical | Sub-ADC SNDR, full-scale tone near Nyquist, typical (model) | >= 50 dB | 54.8 | n/a | n/a | n/a | model | met |
| array_settling | Worst of the steps of bits 7, 6 and 5 still to go 17 ns after their edge, ahead of the comparator's decision about 18 ns after it (schematic array) | <= 0.5 LSB | 0.000894 | 0.00128 | 0.000956 | 0.000814 | schematic | met |
<!-- end of the per-corner table -->

The psrr figures compare the high-gain path's signal gain with the gain from AVDD to the high-gain array. The unity path's rejection is not measured.

## Typical curves

The curves are drawn by `make plots` from recorded runs, and the footer of each names the bench, the corner, the commit and whether the curve comes from the real-number model or from transistors. The four model curves were drawn before footers named the commit, and their footers still give the run folder of that CI run. The model curves come from the CI run of commit 7ee05de (`bash .ci/run` on a clean clone), from its model bench at tt, whose eight held levels agree with the transistors within 0 LSB there. The recovery curve comes from the settle bench at tt of the CI run of commit 12c2e06, and the per-corner table above from the CI run of commit 693b2fb.

### Sub-ADC spectrum at full scale

![Sub-ADC spectrum](plots/sub_adc_spectrum.png)

A full-scale tone near Nyquist (0.978 MHz), converted with the unity path only and analysed over 4096 samples without a window. The SNDR is 54.7 dB (real-number model at tt).

### Companding at -20 dBFS

![Spectra at -20 dBFS](plots/companding_spectra.png)

The same tone at -20 dBFS, converted in automatic mode and with the unity path only. Every sample of this tone lies below the switch point, so in automatic mode the whole record takes the high-gain path and the noise floor drops by nearly the path gain. The SNDR is 46.6 dB against 35.2 dB, a gain of 11.4 dB (real-number model at tt).

### 100 carriers

![Multi-carrier spectrum](plots/carriers_spectrum.png)

100 QPSK carriers of equal power from 10 kHz to 0.98 MHz, whose rms lies 12 dB below the peak of a full-scale sine. The noise and distortion is the mean power of the empty bins between the carriers, taken over the whole band. The SNDR is 49.0 dB in automatic mode and 46.0 dB with the unity path only (real-number model at tt). The gain is smaller than for a small tone because the rms of this signal (62 LSB at the pins) lies above the switch point, so only 54 % of its samples take the high-gain path.

### SNDR against input level

![SNDR against input level](plots/sndr_level.png)

The tone near Nyquist from -60 dBFS to 0 dBFS in 3 dB steps, and at -20 dBFS, in both modes. `make sweep` writes the figures to doc/sweep.csv together with the share of samples that take the high-gain path. Below the switch point, automatic mode is 11.4 dB above the unity path at -20 dBFS, and it reaches an SNDR of 30 dB at a level 11.5 dB lower (real-number model at tt with the parameters of the same CI run). Above the switch point the peaks of the tone take the unity path, and the two curves meet at full scale.

### Recovery from overload

![Recovery from overload](plots/overload_recovery.png)

The high-gain array's differential in the settle bench. After full scale of either sign, a 5 V/us ramp comes out of overload, aimed so that the unity array holds 45.45 LSB at the sampling instant, just under the switch point. Later samples hold full scale and step to 45 LSB of the opposite sign as tracking starts. Each ramp's error is taken against the same ramp begun in the linear range, and each step's against the same level settled. Both steps settle within 0.07 mV, and the ramps leave errors of +6.29 and -6.89 mV, against a limit of 3.1 mV (transistors at tt with the bias and both drivers from their extracted layout, settle bench of the CI run of commit 12c2e06). The figure is 23.6 mV at ss_hot.

## Layout

The bias and both drivers are drawn cells. The other blocks are transistor-level schematics on the kit's devices. In the bias and the unity driver every matched group has a common-centroid pattern whose centroids coincide within 5 nm, every transistor island has a dummy finger at each end, and every resistor row a dummy strip at each end. The unity driver's P and N halves are mirror images, and its input and feedback strings share one array with a single centroid. The high-gain driver keeps its earlier drawing, with interleaved diffusions and strings in rows, until its redraw lands. Every cell is surrounded by a p-tap ring on AVSS and an n-well ring on AVDD, each tied to its supply along every side.

| Cell | Area | Wiring capacitance |
|---|---|---|
| lesgain_bias | 8,037 um2 | 739 fF |
| lesgain_driver_unity | 28,524 um2 | 1,869 fF |
| lesgain_driver_hg | 124,787 um2 | 3,429 fF |

Areas and wiring capacitances come from the drawing and Magic's extraction in the CI run of commit 12c2e06.

![lesgain_bias](layout_lesgain_bias.png)

![lesgain_driver_unity](layout_lesgain_driver_unity.png)

![lesgain_driver_hg](layout_lesgain_driver_hg.png)
