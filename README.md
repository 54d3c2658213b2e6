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

All figures come from the CI run of commit 12c2e06 (`bash .ci/run` on a clean clone with an empty HOME, `signoff run` on each configuration with signoff 1.6c), which ended in SIGNOFF OPEN for signoff/lesgain.toml, with hg_settling its only failing row and that row in signoff/pending, and in SIGNOFF PASS for the bias and both drivers. The bias and both drivers are simulated from their extracted layout (merged as described under Layout), and the sampler, arrays, comparator and level shifters from their schematic netlists with junction areas and estimated wire loads. Corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 105 C, res and cap high), ss_cold (1.62 V, -40 C, res and cap high) and ff_cold (1.98 V, -40 C, res and cap low), with DVDD crossed against AVDD. Rows with mismatch ran 20 fixed-seed samples at each corner. The model rows come from the real-number model with the parameters of block runs at the same corner. The level, power and unity_thd rows come from the transistor runs of the channel and distortion decks inside the model bench. doc/datasheet.md gives every row at every corner.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| edr_gain (model) | >= 10 dB | 11.4 dB | tt | met |
| edr_gain_stretch (model) | >= 11 dB | 11.4 dB | tt | met |
| sub_adc_sndr (model) | >= 50 dB | 53.6 dB | ss_cold | met |
| sub_adc_sndr_typical (model, own row) | >= 50 dB | 54.8 dB | tt | met |
| model_agreement | <= 2 LSB | 1 LSB | ff_cold | met |
| levels_typical | <= 1.5 LSB | 0.25 LSB | tt | met |
| levels | <= 3 LSB | 0.31 LSB | ff_cold | met |
| power | <= 6 mW | 3.20 mW | tt | met |
| gain_ratio | <= 1.5 % | 0.43 % | ff_cold sample 3 | met |
| delay_skew | <= 0.5 ns | 0.36 ns | ss_cold sample 6 | met |
| hg_settling | <= 3.1 mV | 23.6 mV | ss_hot | open |
| stability_hg | >= 60 deg | 62.4 deg | ff_cold | met |
| stability_unity | >= 60 deg | 92.1 deg | ff_cold | met |
| stability_cm | >= 45 deg | 45.7 deg | ff_cold | met |
| startup | <= 5 us | 1.49 us | ss_cold | met |
| psrr of the high-gain path (stretch) | >= 40 dB | 70.0 dB | ff_cold sample 12 | met |
| unity_thd (own row) | <= -56 dBc | -58.6 dBc | ss_cold | met |
| logic_bench | 0 failures | 0 of 19,459 checks | | met |
| logic_reset | 0 unknown outputs | 0 | | met |
| flow_routing | 0 violations | 0 | | met |
| setup_slack | >= 0 ns | 4.50 ns | slow | met |
| hold_slack | >= 0 ns | 0.107 ns | fast | met |

The CI run of commit 8493d82, after the arrays' VREF data switches moved into wells on their rails, gives every row above within a few hundredths of these figures except two. The project's own row array_settling (the worst of the bit 7, 6 and 5 steps still to go 17 ns after their edge, at 1.62 V and 1.98 V at every corner, limit 0.5 LSB) reads at most 0.0013 LSB (ss_hot at 1.62 V, schematic array). unity_thd reads -59.2 dBc at ss_cold. doc/datasheet.md gives that run at every corner.

The settle bench runs both drivers, the bias, both samplers and both arrays with their controls from sources in the channel's timing. It aims a 5 V/us ramp out of +full scale and one out of -full scale so that the unity array holds 45.0 to 45.9 LSB, just under the switch point, where the high-gain path converts the sample, and holds each against the same ramp begun in the linear range. The ramps miss hg_settling by far:

| Case | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ramp out of +full scale (mV) | +6.29 | +22.95 | +10.90 | +0.78 |
| ramp out of -full scale (mV) | -6.89 | -23.62 | -11.69 | -1.29 |
| step out of +full scale to -45 LSB (mV) | -0.03 | -0.10 | +0.03 | -0.00 |
| step out of -full scale to +45 LSB (mV) | -0.07 | +0.04 | -0.08 | -0.01 |

The clamp raises the high-gain loop's feedback factor towards 1, so the clamped loop crosses 4 to 7 times above the linear one, and holding its margin at ff_cold keeps the linear crossover at 12.8 MHz at ss_hot (16.6 MHz at tt, 17.0 at ss_cold, 20.5 at ff_cold, loop bench on the extracted drivers outside CI at commit 95c3a35), below the 20 MHz of the plan. Five attempts are recorded in doc/attempts/. The last two, clamp drains on a tap of the feedback string and a first stage at twice the current, lost the clamped or the common-mode margin at ff_cold, so the row and the crossover stay open.

The model bench gives these figures without a row:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sub_sndr_offset_db, comparator offset at 10 mV (dB) | 54.7 | 53.9 | 53.6 | 54.3 |
| 100 carriers, automatic (dB) | 49.0 | 48.4 | 48.4 | 48.5 |
| 100 carriers, unity path only (dB) | 46.0 | 45.0 | 45.3 | 45.2 |
| input noise of the high-gain path (mV rms) | 0.116 | 0.133 | 0.089 | 0.101 |
| input noise of the unity path (mV rms) | 0.391 | 0.458 | 0.298 | 0.337 |
| full-scale code error, +1.0 then -1.0 (LSB, transistors) | 2 | 7 | 4 | 1 |
| input kink at full scale (mV a side, transistors) | 0.007 | 0.053 | 0.027 | 0.003 |

The noise figures are estimates from .noise of each driver at its array on the extracted drivers, kT/C of the array and the comparator's estimate from its integration phase, referred to the pins, because ngspice has no periodic noise analysis. The 100 carriers gain only 3 dB, because their rms (62 LSB) lies above the switch point and about half of their samples take the unity path. The full-scale code error comes from the -1.0 sample, which the channel deck converts right after +1.0. That 1.6 V differential step slews the unity driver for about 65 ns, so it lands short at the slow corners, which is listed as open (doc/failures.md). The +1.0 sample converts within 1 LSB (exactly except at ff_cold). The logic routes as 399 sky130_fd_sc_hd cells (flow bench of the same run), and draws 0.23 mW at the fast corner with OpenSTA's default activity.

At 46 LSB the clamp carries 0.092 % of the high-gain driver's differential feedback current at ss_hot (0.040 % at ss_cold, 0.024 % at tt, 0.003 % at ff_cold). In MODE 2, where every sample takes the high-gain path, that path stays within 1 % of its small-signal gain up to 64 LSB at the pins at ss_hot, 70 LSB at ss_cold, 76 LSB at tt and 86 LSB at ff_cold. These figures come from a copy of the driver bench with the clamp drains sensed, on the schematic drivers with the present clamp taps.

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges (doc/crossings.md), and every block works there. The delay skew, which reached 0.52 ns without mismatch at ss, 105 C, 1.62 V with the passives low, no longer follows the resistor corner since the unity strings load their output stage with the high-gain network's resistance: the paths bench gives at most 0.10 ns there without mismatch, and 0.23 ns in the worst of 20 samples. The full list of open items, with their figures, is signoff/pending.

### The eight held levels at typical

From the channel deck of the model bench in the same run, at tt. Levels are placed at code centres 3 and 8 LSB either side of the switch point, and x is the pin voltage at the sampling instant. The error is on the 9-bit scale, after each path's mean offset over its own four samples is removed.

| x at the pins (LSB) | WORD | GAIN | ideal WORD | error (LSB) |
|---|---|---|---|---|
| +38.48 | +150 | 1 | +150 | +0.06 |
| -43.48 | -171 | 1 | -171 | +0.06 |
| +49.47 | +196 | 0 | +196 | 0.00 |
| -54.47 | -220 | 0 | -220 | 0.00 |
| +43.48 | +169 | 1 | +170 | -0.19 |
| -38.48 | -151 | 1 | -151 | +0.06 |
| +54.47 | +216 | 0 | +216 | 0.00 |
| -49.47 | -200 | 0 | -200 | 0.00 |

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
| lesgain_driver_hg | Two-stage Miller op amp with a telescopic NMOS LVT first stage, resistive CMFB, 12 and 47 unit res_high_po strings (two 5.73 x 4.4 um strips a unit), MIM lead cancellation, replica-biased output clamp | 28 |
| lesgain_driver_unity | The same op amp at the high-gain pair's current density, 12 and 12 unit strings of one 5.73 x 5.7 um strip a unit, which load the output stage with the high-gain network's resistance | 28 |
| lesgain_bias | Cascode mirror from IBIAS, VMID divider with MIM decoupling, clamp replicas on taps of the VMID string | 12 |
| lesgain_sampler | LVT top-plate switches and the non-overlap drivers of the bottom-plate gates | 19 |
| lesgain_cdac | 256 units of cap_mim_m3_1 a side in split halves, a transmission gate and DAC switch pair per plate with the VREF switches of a side in one n-well on its rail, an input resistor and shared rail switches a side (generated by tools/cdac_netlist.py) | 146 |
| lesgain_comparator | PMOS-input StrongARM, NAND latch, input multiplexer with the short on the way to the high-gain array only | 54 |
| lesgain_shifter | Cross-coupled level shifter, six in the channel | 8 |

The channel holds 500 MOSFET instances of its own (several drivers' devices carry m=), and four kit buffers on CLK, RST_N and MODE. The logic (rtl/lesgain_logic.sv) synthesises to 266 sky130_fd_sc_hd cells with no latch (yosys synth, dfflibmap and abc on the typical library).

## Layout

The three analog cells are drawn with klayout.db. lesgain_bias and lesgain_driver_unity each have a script of their own (layout/lesgain_bias.py and layout/lesgain_driver_unity.py) in which the matched patterns and the routes are written out, on the device drawings of layout/devices.py: a fet island with a dummy finger at each end, a res_high_po unit with licon rows in both heads, a MIM cap, taps, guard rings, vias and wires. Each script registers its matched groups and fails unless every group's centroids coincide within one 5 nm grid step, and `make layout` prints each centroid. The unity driver is mirrored about a vertical axis in its devices and its routes. Each matched pair is a cross-coupled quad, the four strings share one array of three-unit blocks with a dummy strip at both ends of every row, and SP, SN, D1 and D2 run between AVSS lanes. Each cell sits in a p-tap ring on AVSS inside an n-well ring on AVDD, and each ring carries a met2 band tied to it every 2 um and to its supply at several points on every side. lesgain_driver_hg is still drawn by layout/lesgain_cells.py, the older script with a channel router, so the layout review's findings stand open for that cell (signoff/pending, driver_hg_redraw).

`make layout` also runs layout/head_contacts.py over the three cells, which fails on any res_high_po head that touches no licon. Magic takes such a head as connected, so DRC and LVS pass a unit that is open on silicon. tests/test_head_contacts.py plants a bare head in a copy of the bias drawing and checks that it is caught. build/gds/ is never committed, and `make layout-images` draws doc/layout_*.png from it.

| Cell | Area | Wiring capacitance | Largest P-to-N coupling difference |
|---|---|---|---|
| lesgain_bias | 8,037 um2 | 739 fF | no mirrored halves |
| lesgain_driver_unity | 28,524 um2 | 1,869 fF | 0.83 fF (AVSS to OUTIN and OUTIP) |
| lesgain_driver_hg | 124,787 um2 | 3,429 fF | 9.52 fF (AVSS to ZN and ZP) |

`make extracted` runs tools/couplings.py on each extraction. It compares every coupling of a net of one half with the mirrored coupling of the other half, for example SN to OUTIP against SP to OUTIN, which are both 0.00 fF in the unity driver and 8.49 and 0.28 fF in the high-gain driver. Areas, wiring capacitances and couplings come from the CI run named under Results.

Each drawn cell has a configuration of its own (signoff/lesgain_bias.toml and the two driver files) that runs DRC in KLayout and Magic, LVS in netgen, a capacitance-only extraction and one short bench on the extracted cell: VMID as a share of AVDD for the bias (50.10 % at tt), and the closed-loop DC gain of each driver (3.914 and 0.9996 at tt). These figures come from the same CI run, in which all three configurations end in SIGNOFF PASS. The high-gain configuration catches a feedback string drawn and netlisted with 48 units, and the unity configuration a series link of its rfbp string drawn past a unit. The bias configuration plants no fault.

The channel's benches simulate these cells from Magic's extraction, in which every finger and strip is a device of its own (417 transistors in the high-gain driver). `make extracted` takes that netlist from `signoff extract` and merges each set of parallel fingers or strips into one device with m and mult, because the kit scales the mismatch draw by mult. The merged netlists (build/merged/, never committed) hold the schematic's transistors and all of the wiring capacitance, and signoff/lesgain.toml names them as each cell's extracted netlist, which signoff matches against the schematic. They also keep the end dummies whose drain, gate and source sit on a signal net (7 in the bias, 20 in the unity driver), as off devices with their junctions. LVS drops them, because all their channel terminals are on one net.

![lesgain_driver_hg](doc/layout_lesgain_driver_hg.png)

## Model

model/ holds a real-number SystemVerilog model of the channel's analog side, one module a block, around rtl/lesgain_logic.sv unchanged, so that the model and the logic together convert like the channel. lesgain/model.py is the model bench. At the corner that signoff gives it, it simulates the blocks through the corner's header and netlist, takes every parameter from those runs, and converts with the model in Icarus.

| Module | Equation | Parameters, and the run that gives them |
|---|---|---|
| lesgain_pins_model | Each pin is a divider of 50 ohm against input_ohm a side. Beyond the knee the high-gain input current falls by clamp_siemens times the pin voltage past it | input_ohm from the dc sweep, clamp_siemens from the pins against the source in the full-scale distortion run, knee = hg_clamp / hg_gain |
| lesgain_driver_model | out = offset + gain v + cubic v^3, clamped to +-hg_clamp on the high-gain path, then a pole at the bandwidth and a second pole that adds what the group delay at 1 MHz asks beyond it | gain and offset from a dc sweep of both drivers over the high-gain path's range, hg_cubic from the same sweep, unity_cubic from the unity path's third harmonic against the pins' in the distortion run, hg_clamp from its peak there, bandwidth and delay from an ac run at each array |
| lesgain_array_model | Sampled at the fall of TRACK with the path's noise, top = (-held sampled + vref sum weight_k (y_k - x_k)) / total, floating until enabled | weights, sampled and total from an ac run of every MIM strip of the netlist and its 60 fF top-plate load; noise = .noise of the path at its array (10 kHz to 2 GHz) and kT/C of total |
| lesgain_comparator_model | Decides on the rise of CLKC, on the array that SEL names, with an offset and seeded noise, and holds its decision | offset, noise estimate and delay from the comparator bench |

The bench then prints, at every corner:

- sub_sndr_db: the unity path alone, a full-scale tone near Nyquist (bin 2003 of 4096, 978 kHz), and sub_sndr_offset_db, the same with the comparator's offset at its 3-sigma budget of 10 mV;
- sndr_small_auto_db, sndr_small_unity_db and sndr_gain_db: a -20 dBFS tone on the same bin, in automatic mode and on the unity path alone, and their difference;
- carriers_sndr_auto_db and carriers_sndr_unity_db: 100 equal-power QPSK carriers on odd bins spaced by 20, with their rms 12 dB below full scale, noise and distortion read from the empty bins;
- agreement_lsb: the worst difference, on the 9-bit scale, between the model's words and the words of the channel deck on transistors at the eight held levels;
- input_noise_hg_mv and input_noise_unity_mv: the input-referred noise of each path, an estimate from .noise of the driver at its array, kT/C of the array and the comparator's estimate, because ngspice has no periodic noise analysis.

The channel deck (benches/channel.sp) runs once a corner inside the model bench, alongside its block runs. It converts the eight held levels and then +1.0 and -1.0 of full scale, and the bench prints from it, on transistors:

- level_error_lsb, word_ratio and power_mw: the eight levels against the ideal channel, the ratio of the two paths' word slopes, and the power from every supply, VREF and IBIAS over the eight levels;
- fullscale_error_lsb: the worse code error of the two full-scale samples, where the high-gain path is in overload and the unity path converts, and input_kink_mv, the pins' deviation at full scale from the divider of the small levels;
- for each conversion, the comparator's input at its closest decision, in LSB of the array that it decided on.

The distortion deck, which it also runs for the model's large-signal terms, gives unity_thd_dbc and hg_thd_dbc. The channel and distortion benches of signoff/lesgain.toml hold no row, so they run only by hand (`make` runs the channel bench).

Spectra are coherent with 4096 samples, and the carriers' phases and every noise source have fixed seeds. The stimulus changes on a 5 ns grid and the drivers hold each step, which delays both paths alike by 2.5 ns and is smoothed by their poles.

## Logic

The logic is checked in Icarus and taken through the kit's stock OpenROAD flow.

- benches/logic/lesgain_logic_tb.sv converts 608 samples with the model at its ideal values, where every code is exact: directed levels at zero, either side of the 46 LSB threshold, at full scale and beyond, and seeded random levels near them, in every MODE and with MODE changed in every cycle of 200 samples. It checks each code, flag, word and VALID against the sampled input and the captured MODE, and prints failures.
- benches/logic/lesgain_reset_tb.sv asserts and releases RST_N at 12 phases of CLK, idle and in mid-conversion, and counts unknown outputs after release.
- flow/run.sh runs the stock flow (flow/config.mk, flow/constraint.sdc) with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, a 5 % derate, and prints route_violations and the worse setup and hold slack of the two corners, each timed in its own OpenSTA session on the routed database.

## Building and testing

The machine needs ngspice 45 with its Icarus d_cosim library, Icarus Verilog, Magic, netgen, KLayout with its Python module (named by PYTHON_EXE), yosys, OpenROAD with the OpenROAD flow scripts (FLOW_HOME), Python 3.11 and `signoff`, the project's sign-off tool. `signoff` judges every row of signoff/lesgain.toml at every corner and prints a verdict on its last line. Only a last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and SIGNOFF FAIL means that something failed that does not.

| Command | What it does |
|---|---|
| `make` | Installs the Python packages, builds the logic, the layout and its merged extraction, runs the channel bench at typical (about 12 minutes on one core) and prints the eight levels with their words and errors |
| `make test` | Installs the Python packages, runs the Python tests, then `signoff run` on each configuration in signoff/ |
| `make pending` | Prints the open items |
| `make netlists` | Writes spice/lesgain_cdac.spice again from tools/cdac_netlist.py |
| `make layout` | Draws the three cells into build/gds/ |
| `make extracted` | Extracts the three cells and writes their merged netlists into build/merged/ |
| `make layout-images` | Draws doc/layout_*.png from the GDS |
| `make crossings` | Runs each block's shortest bench at the specification's crossings, outside CI, into build/crossings/log.txt |
| `make model` | Compiles the model with its stimulus runner into build/model/ |
| `make logic-bench` | Runs the logic testbench and the reset test in Icarus |
| `make flow` | Takes the logic through the stock OpenROAD flow and prints its routing, slack, power and cell count |
| `make sweep RUN=...` | Converts a tone from -60 dBFS to full scale in both modes with the model parameters of a model bench run, into doc/sweep.csv |
| `make plots RUN=... SETTLE=...` | Draws doc/plots/*.png from a model bench run, doc/sweep.csv and a settle bench run |
| `make datasheet-table VALUES=...` | Writes the per-corner table of doc/datasheet.md from the values.csv of a whole signoff run |

The Python packages are in requirements.txt. `.ci/run` checks the tools, installs the packages, prints signoff/pending and runs `make test`. It samples the CPU time of every process it starts once a second (tools/cpu_use.py), and at the end prints the CPU seconds of each bench at each corner, those of the other steps and its total CPU time.

### Run times

The CI run above took 18 minutes 36 seconds on 8 cores and 88.1 CPU-minutes (5,286 CPU-s), against an aim of 30 minutes and a limit of 120 CPU-minutes, while other simulations shared the machine. A second CI run, of commit 6c4ab8b with the machine to itself, gave the same value for every row in 13 minutes 39 seconds and 63.4 CPU-minutes. `.ci/run` sampled the CPU time of each process once a second and printed it by run folder:

| Run | tt | ss_hot | ss_cold | ff_cold | All corners |
|---|---|---|---|---|---|
| model bench, with the channel and distortion decks | 610 | 601 | 640 | 667 | 2,517 |
| settle | 154 | 144 | 151 | 162 | 612 |
| paths, 20 samples a corner | 238 | 139 | 412 | 153 | 943 |
| loop | 60 | 65 | 59 | 56 | 240 |
| startup | 20 | 22 | 24 | 23 | 89 |
| flow | | | | | 162 |
| planted faults of signoff/lesgain.toml (the model bench at tt, and the logic bench) | | | | | 451 |
| the three drawn cells: DRC, LVS, extraction, one bench, and a planted fault in each driver | | | | | 81 |
| signoff's own processes, pytest, builds and shells | | | | | 39 |
| processes shorter than a second, and the sampler's own | | | | | 154 |
| Total | | | | | 5,286 |

Figures are CPU-s. The channel deck runs once a corner, at a relative tolerance of 1e-4 that its comparator decisions need (doc/failures.md), and is the longest run inside the model bench. The settle deck has no comparator and runs at 1e-3. The planted short array weight fails a row held at tt alone, so it reruns one model bench.

## Documents

- doc/datasheet.md: the channel's reference datasheet, with its per-corner table and curves.
- doc/design_review.rst: the findings of the design review, the second reading of the plan and the review of the first netlists, with the fix and the covering run for each.
- doc/attempts/: each recorded attempt at a row that is still open or was closed late.
- doc/failures.md: each design failure met, with its symptom, cause and fix.
- signoff/pending: every row, part and fault of the specification not met or not built yet.
