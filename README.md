# lesgain

lesgain is a companding 9-bit, 2 MS/s SAR ADC channel for a powerline-modem receiver on SKY130. Each sample of the differential input is amplified by 3.92 and by 1 at once, and both results are held on identical capacitor arrays. One comparator first decides on the unity array whether the sample lies below 3/16 of full scale (46 LSB), and the chosen array is then converted. Small samples, which dominate an OFDM signal, are therefore quantized with almost two more bits. The technique follows Saha, Chaubey and Harjani, "A 100MS/s 9-bit Companding SAR ADC with On-Chip Input Driver in 65nm CMOS for Multi-Carrier Communications", sections II and III.

```
            +-- lesgain_driver_hg (x3.92, clamped) -- lesgain_sampler -- lesgain_cdac --+
 INP/INN ---+                                                                           +-- lesgain_comparator -- lesgain_logic -- CODE, GAIN, WORD, VALID
            +-- lesgain_driver_unity (x1) ---------- lesgain_sampler -- lesgain_cdac --+           ^                 |
 IBIAS ---- lesgain_bias (cascode mirror, VMID, clamp replicas) ---- both drivers                  |                 +-- controls through lesgain_shifter
 VREF ---------------------------------------------------------------- both arrays ----------------+
```

The channel is spice/lesgain.spice. Every analog block is a hand-written transistor-level subcircuit on the kit's devices, and the control logic is SystemVerilog, co-simulated in ngspice through d_cosim on Icarus.

## Results

All figures come from the CI run of commit bab4cb5 (`bash .ci/run` on a clean clone, `signoff run signoff/lesgain.toml` with signoff 1.6c), simulated on the schematic netlists with junction areas and estimated wire loads and no extracted layout. Corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 105 C, res and cap high), ss_cold (1.62 V, -40 C, res and cap high) and ff_cold (1.98 V, -40 C, res and cap low), with DVDD crossed against AVDD. Rows with mismatch ran 20 fixed-seed samples at each corner.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| levels_typical | <= 1.5 LSB | 0.75 LSB | tt | met |
| levels | <= 3 LSB | 1.00 LSB | ff_cold | met |
| power | <= 6 mW | 3.18 mW | tt | met |
| gain_ratio | <= 1.5 % | 1.44 % | ss_hot, 20 samples | met |
| delay_skew | <= 0.5 ns | 0.92 ns | ss_cold sample 7 (13 of 80 samples outside) | open |
| hg_settling | <= 3.1 mV | 57.7 mV | ss_hot, ramp out of overload | open |
| stability_hg | >= 60 deg | 61.7 deg | ss_cold, clamped at full scale | met |
| stability_unity | >= 60 deg | 91.5 deg | ss_hot | met |
| stability_cm | >= 45 deg | 50.1 deg | ss_cold | met |
| startup | <= 5 us | 1.59 us | ss_cold | met |
| psrr (stretch) | >= 40 dB | 54.0 dB | ss_cold sample 14 | met |
| edr_gain, sub_adc_sndr, model_agreement | | | | model not built |
| logic_bench, logic_reset, flow_routing, setup_slack, hold_slack | | | | not built |

Both steps out of full-scale overload settle to within 0.15 mV at every corner (settle bench, `signoff sim` at each corner before the decks moved to a relative tolerance of 1e-4). The miss in hg_settling is the ramp out of overload, which leaves the clamp about 22 ns before the sample (doc/failures.md). The full list of open items, with their figures, is signoff/pending.

### The eight held levels at typical

From the channel bench of the same run at tt. Levels are placed at code centres 3 and 8 LSB either side of the switch point, and x is the pin voltage at the sampling instant. The error is on the 9-bit scale, after each path's mean offset over its own four samples is removed.

| x at the pins (LSB) | WORD | GAIN | ideal WORD | error (LSB) |
|---|---|---|---|---|
| +38.49 | +148 | 1 | +150 | -0.50 |
| -43.49 | -168 | 1 | -171 | +0.75 |
| +49.49 | +192 | 0 | +196 | -0.50 |
| -54.49 | -220 | 0 | -220 | +0.50 |
| +43.49 | +167 | 1 | +170 | -0.75 |
| -38.49 | -149 | 1 | -151 | +0.50 |
| +54.49 | +212 | 0 | +216 | -0.50 |
| -49.49 | -200 | 0 | -200 | +0.50 |

The unity words run about 1 % low, which is the unity driver's finite loop gain (signoff/pending, dc_loop_gain).

## Ports

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | Differential input, +-0.80 V full scale, common mode 0.90 V, from 50 ohm a pin |
| VREF | input | 0.83 V reference (the DAC spans +-0.83 V, one LSB is 3.24 mV) |
| IBIAS | input | 20 uA into the pin |
| CLK | input | 28 MHz, 14 cycles a sample |
| RST_N | input | Asynchronous reset, active low |
| MODE1, MODE0 | input | 0 and 3 automatic, 1 unity path only, 2 high-gain path only |
| CODE8..CODE0 | output | Two's complement code of the chosen path |
| GAIN | output | 1 when the high-gain path was chosen |
| WORD10..WORD0 | output | Compressed word, two's complement: the high-gain code sign-extended, or the unity code shifted left by two |
| VALID | output | High for one cycle per sample |
| AVDD, AVSS | supply | 1.62 to 1.98 V |
| DVDD, DVSS | supply | 1.60 to 1.95 V |

## Blocks

| Cell | Contents | MOSFETs |
|---|---|---|
| lesgain_driver_hg | Two-stage Miller op amp, NMOS LVT input pair, resistive CMFB, 12 and 47 unit res_high_po strings (two 5.73 x 4.4 um strips a unit), MIM lead cancellation, replica-biased output clamp | 20 |
| lesgain_driver_unity | The same op amp scaled to share the closed-loop bandwidth, 12 and 12 unit strings | 20 |
| lesgain_bias | Cascode mirror from IBIAS, VMID divider with MIM decoupling, clamp replicas on taps of the VMID string | 12 |
| lesgain_sampler | LVT top-plate switches and the non-overlap drivers of the bottom-plate gates | 19 |
| lesgain_cdac | 256 units of cap_mim_m3_1 a side in split halves, a transmission gate and DAC switch pair per plate, shared rail switches (generated by tools/cdac_netlist.py) | 146 |
| lesgain_comparator | PMOS-input StrongARM, NAND latch, input multiplexer with the short on the way to the high-gain array only | 54 |
| lesgain_shifter | Cross-coupled level shifter, six in the channel | 8 |

The channel holds 484 MOSFET instances of its own (several drivers' devices carry m=), and four kit buffers on CLK, RST_N and MODE. The logic (rtl/lesgain_logic.sv) synthesises to 255 sky130_fd_sc_hd cells with no latch.

## Building and testing

The machine needs ngspice 45 with its Icarus d_cosim library, Icarus Verilog, Python 3.11 and `signoff`, the project's sign-off tool. `signoff` judges every row of signoff/lesgain.toml at every corner and prints a verdict on its last line. Only a last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and SIGNOFF FAIL means that something failed that does not.

| Command | What it does |
|---|---|
| `make` | Builds the logic and runs the channel bench at typical, printing the eight words |
| `make test` | Runs the Python tests, then `signoff run` on each configuration in signoff/ |
| `make pending` | Prints the open items |
| `make netlists` | Writes spice/lesgain_cdac.spice again from tools/cdac_netlist.py |

The Python packages are in requirements.txt. `.ci/run` installs them, prints signoff/pending and runs `make test`.

### Run times

Wall time of each run in the CI run above (8 cores shared by all runs):

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| channel | 661 s | 630 s | 671 s | 710 s |
| settle | 814 s | 779 s | 843 s | 891 s |
| loop | 297 s | 162 s | 615 s | 354 s |
| startup | 64 s | 75 s | 69 s | 67 s |
| paths, 20 samples in all | 2058 s | 682 s | 3832 s | 2832 s |

The whole of .ci/run took 40 minutes 45 seconds (283 CPU-minutes), against an aim of 30 minutes. The paths bench takes most of it, because every DC point of its mismatch samples converges only by source stepping, and the channel and settle decks run at a relative tolerance of 1e-4.

## Documents

- doc/design_review.rst: the findings of the design review and the second reading of the plan, with the fix and the covering run for each.
- doc/failures.md: each design failure met, with its symptom, cause and fix.
- signoff/pending: every row, part and fault of the specification not met or not built yet.
