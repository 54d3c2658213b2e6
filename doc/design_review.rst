Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete cases
by hand from the specification, the plan and the locked rows. A second reading of the plan raised five
more cases (R2-1 to R2-5), a review of the first landed netlists and runs raised nine (R3-1 to
R3-9), and a review of the drawn drivers, the model and the CI run raised R4-1 to R4-4. A layout
review of the three drawn cells raised R4-5 to R4-11, measured from the GDS and Magic's extraction of
commit 57050c8. A reading of the two paths' offsets raised R4-12, and a run of the arrays with slow
devices at -40 C and AVDD 1.98 V raised R4-13. Each finding that held is listed with its fix and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - DR-1
     - serious
     - A full-scale tone clips the high-gain output, its summing node leaves virtual ground, its input
       current drops, and the pin moves by millivolts through the 50 ohm source. THD near -51 dBc puts
       the sub-ADC at 48 to 50 dB.
     - Output clamp inside the high-gain feedback, so the loop stays closed in overload. Its leakage
       should stay under 0.1 % of the feedback current over the path's range at 105 C. With the clamp
       taps at 10/34 of AVDD it is 0.092 % at 46 LSB at ss_hot (copy of the driver bench, schematic).
     - model bench prints input_kink_mv at +-1.0 full scale from its channel deck; sub_sndr_db at every corner,
       with the pin network and the clamp taken from transistor runs at that corner
   * - DR-2
     - serious
     - The high-gain start state at the sampling instant drives a top plate below AVSS after an overload,
       and the conducting switch discharges the unity array through the comparator mux (4 to 13 LSB).
     - The high-gain array keeps its sampled state, with bottom plates floating, until cycle 5, and takes
       its start state only when it is chosen.
     - channel deck in the model bench, fullscale_error_lsb at +1.0 full scale and then -1.0 full scale
       right after it
   * - DR-3
     - serious
     - With VREF at 0.80 V the converter spans exactly full scale, so a few LSB of untrimmed offset clip a
       full-scale tone (47 to 52 dB).
     - VREF is 0.83 V, about 9 LSB of range a side beyond full scale. The threshold becomes 46 units.
     - every bench runs at VREF 0.83 V; model bench sub_sndr_offset_db, the full-scale tone with the
       comparator's offset at the 3-sigma bound of its budget (10 mV)
   * - DR-4
     - serious
     - Shorting the comparator inputs at every switch-over discards the unity residue on the comparator's
       input capacitance, giving the unity conversion a 1 to 2 % gain error.
     - The comparator inputs are shorted only on the way to the high-gain array.
     - model bench prints word_ratio from its channel deck, and the level row holds each path's gain error
   * - DR-5
     - serious
     - The gain-ratio budget used a superseded resistor mismatch figure and left out the heads.
     - Mismatch budgeted from the combined models. Every unit is two or more strips at least 5.73 um wide.
     - paths bench, gain_ratio row, 20 samples at every corner
   * - DR-6
     - serious
     - The feedback strings' distributed capacitance gives the high-gain path a group-delay lead of
       0.43 ns (0.59 ns at ss_hot) over the unity path.
     - A MIM capacitor near Cf/6 across each feedback string cancels the lead.
     - paths bench, delay_skew row at every corner on the extracted drivers, where the capacitor is sized
       with the strings' wiring (Design failures, Group-delay lead of the extracted high-gain path);
       at the crossings with the passives low at 105 C the lead returns (0.50 and 0.52 ns without
       mismatch, doc/crossings.md), listed as crossing_delay_skew
   * - DR-7
     - serious
     - With a fixed IBIAS, gm falls at 105 C and beta*GBW reaches about 16 MHz at ss_hot, too slow to
       settle in 107 ns.
     - beta*GBW of at least 20 MHz at ss_hot and a slew rate of 65 V/us with cap high.
     - settle bench at ss_hot; loop bench with the array on and off at every corner
   * - DR-8
     - serious
     - A near-Nyquist full-scale tone leaves the high-gain clip only 34 to 55 ns before a sample just
       under the threshold, which a step test does not reach.
     - The settle bench adds a 5 V/us ramp out of overload, aimed at the unity array's held value just
       under the threshold since R4-1, against the same ramp begun in the linear range.
     - settle bench, error_mv is the worst of both steps and both ramps
   * - DR-9
     - serious
     - Counting every run gives about 400 CPU-minutes, past 30 minutes of CI on 8 cores.
     - One paths deck per mismatch sample, a lean channel netlist, and every run's time measured.
     - README table of run times from the CI run
   * - DR-10
     - minor
     - Leakage of the waiting high-gain array is worst at ff, 105 C and 1.62 V, which no CI corner
       reaches.
     - The specification's crossings run once as a recorded make target.
     - make crossings, recorded in the crossings report
   * - DR-11
     - minor
     - An asynchronous MODE change can pair a code with the other path's flag and shift.
     - MODE passes two synchronising flops and is captured once a sample at cycle 3.
     - logic bench: 200 samples with MODE redrawn in every cycle, each code, flag and word checked
       against the captured MODE
   * - R2-1
     - serious
     - The DAC switches run from DVDD, and no corner puts slow devices at -40 C with DVDD at 1.60 V, where an
       NMOS passing VREF has little gate drive.
     - VREF is passed only by LVT PMOS rail switches, whose gate drive is VREF itself whatever DVDD is; the
       NMOS switches pass AVSS only.
     - cdac bench at ss_cold with dvdd = 1.6 (0.15 mV of settling error 17 ns after an edge); the crossing
       ss, -40 C, DVDD 1.60 V ran in make crossings (ss_cold_dvdd_low)
   * - R2-2
     - serious
     - The sub-ADC row can pass without the high-gain path's overload disturbing the shared 50 ohm source,
       because the model is built from block runs and the kink is measured below the clamp level.
     - The model takes the unity path's distortion from a transistor run of both drivers on one 50 ohm
       source with a full-scale tone near Nyquist at each corner. The kink is measured at full scale.
     - model bench prints input_kink_mv at +-1.0 full scale from its channel deck, and takes the unity path's
       third-order term and the pins in overload from the distortion deck at each corner
   * - R2-3
     - serious
     - When the clamp conducts the high-gain feedback factor rises from 0.2 towards 1, and a loop
       compensated for 0.2 loses its phase margin (48 degrees found at tt in the first cut).
     - Compensation set for the clamped feedback factor (nulling resistor, Cc, tail current).
     - loop bench: pm_hg_deg and pm_cm_deg include bias points at 0, +-0.3, +0.5 and +-0.8 V differential,
       array on and off, in the stability rows
   * - R2-4
     - serious
     - A diode or MOS clamp cannot both leak under 0.1 % at 0.29 V a side and hold 0.5 V a side at full
       scale, and a fixed clamp level leaves the output stage no headroom at ss_cold.
     - Clamp gates from replicas in lesgain_bias tied to taps of the VMID string, so the level follows
       process, temperature and VMID. With the taps at 10/34 of AVDD the level at full scale is 0.66 V a
       side at ss_hot, and the leakage at 46 LSB is 0.092 % at ss_hot and 0.024 % at tt (copy of the
       driver bench, schematic). Taps at 11/34 cost the high-gain loop its gain at full scale at ss_cold.
     - driver bench (clamp level, compression at 0.29 V, settling after +-0.8 V); clamp leakage from a
       copy of the driver bench, given in the README
   * - R2-5
     - serious
     - The settling case overloaded with 0.9 of full scale, so a class-A output stage that runs out of
       current at full scale would pass.
     - The overload is +1.0 and -1.0 of full scale, and the output sinks are sized for full-scale current
       with margin at every corner.
     - settle bench, error_mv at +-1.0 full scale; channel deck in the model bench, fullscale_error_lsb
   * - R3-1
     - serious
     - A MOSFET written with m=N gets one unit's mismatch draw, because the kit scales the draw by its
       parameter mult. The tails, loads and mirrors of the drivers and the bias were up to 6.8 times too
       pessimistic, and delay_skew read 0.92 ns at ss_cold.
     - mult=N beside every m=N that stands for one drawn device, in the drivers and the bias.
     - paths bench, delay_skew, gain_ratio and psrr rows with 20 samples at every corner
   * - R3-2
     - serious
     - Without mismatch the skew was 0.36 ns at ss_hot and 0.10 ns at ff_cold. The unity pair ran at 17 %
       higher current density than the high-gain pair, and a 7.7 % unity Cc trim scaled a whole 6 to 10 ns
       delay to cancel an offset near 0.5 ns.
     - The unity pair at the high-gain pair's current density, and a 4 % Cc trim. Found with copies that
       removed one difference at a time (attempt 2 of delay_skew).
     - paths bench, delay_skew row with 20 samples at every corner
   * - R3-3
     - serious
     - The clamp lifts the high-gain feedback factor from 0.20 towards 0.9, so the loop is compensated for
       the clamped case and is slow in the linear one. The ramp out of overload misses hg_settling by 23 to
       58 mV.
     - Open. A clamp against the supplies keeps the feedback factor but opens the loop in overload, and
       the first stage's slow return made the ramp's error 2 to 4 times larger (hg_settling, attempt 2). The
       clamp stays on the summing nodes, with its replica taps moved from 8/34 to 10/34 of AVDD so that it
       lets go earlier. The ramp's error at ss_hot fell from 81.7 to 39.7 mV (settle bench, schematic,
       hg_settling, attempt 3), and is 42.6 mV on the extracted drivers (CI run of commit 386334a).
     - settle bench, hg_settling row (listed as open with its figure)
   * - R3-4
     - serious
     - A DC loop gain of 33 to 44 dB left the unity path 1.2 to 1.7 % low and a unity THD of -57 dBc at
       ss_cold.
     - Telescopic first stages (74 to 77 dB open-loop gain on the high-gain driver, 69 to 72 dB on the
       unity driver). The distortion bench runs both drivers on one 50 ohm source with a coherent tone near
       Nyquist, and the project's unity_thd row holds the unity path at -56 dBc or lower. At ss_cold the
       arrays' input gates added the distortion that remained (-54.3 dBc against -65.9 dBc at the driver's
       output), so both devices of every input gate are twice as wide, and a linear input resistor of about
       1 kohm a side keeps the drivers isolated from the arrays (unity_thd, attempt 1).
     - distortion bench, unity_thd row at every corner; channel bench, level rows
   * - R3-5
     - serious
     - The clamp's soft knee leaks 0.3 % at the switch point, and MODE 2 compresses by about 3 % near 60 LSB.
     - Clamp taps at 10/34 of AVDD. At 46 LSB the clamp carries 0.092 % of the differential feedback
       current at ss_hot, 0.040 % at ss_cold, 0.024 % at tt and 0.003 % at ff_cold, and the high-gain path
       stays within 1 % of its small-signal gain up to 64 LSB at the pins at ss_hot (70, 76 and 86 LSB at
       the other three), against 48 LSB at ss_hot before (copy of the driver bench with sensed clamp
       drains, schematic).
     - DC sweep in a copy of the driver bench; the leakage is no row and is not rerun in CI
   * - R3-6
     - minor
     - A 1 LSB decision followed the integration method at a relative tolerance of 1e-3.
     - The cause is numerical. The latch regenerates with a time constant near 0.1 ns after about 1.2 ns
       of slow integration, and its nodes hold about 1 fC, below the charge tolerance, so a step of 0.3 ns
       can land on the other latch state. A stronger tail decides sooner but raises the noise by a quarter
       and shows hysteresis. At 1e-3 with a charge tolerance of 1e-15 the trapezoidal method still changed
       one word at ss_cold, and Gear kept the words but saved no time. The channel script now prints the
       comparator's input at each conversion's closest decision. At 1e-3 a decision 0.40 LSB from its trip
       point reversed at ss_hot, which is not marginal, so the channel deck stays at 1e-4. The settle deck
       has no comparator now and runs at 1e-3.
     - channel deck at 1e-3 and 1e-4 at tt, ss_cold and ss_hot, with the comparator inputs printed
       (Design failures, A 1 LSB decision reversed in the channel); the model bench runs that deck
   * - R3-7
     - serious
     - Every operating point of a paths sample converged only by source stepping, 100 to 190 CPU-s a
       sample, and .ci/run used 283 CPU-minutes.
     - The sampler's switch controls start at their tracking levels, and the first operating point of a run
       starts every later one, which took a paths sample on the first-cut drivers from 224 to 6 CPU-s. With
       the telescopic drivers every inner node of both drivers starts from that operating point, so at
       ff_cold a paths sample takes about 18 CPU-s instead of 175 and the loop bench 170 instead of 1432.
       The channel and settle decks still take 14 to 17 minutes a corner at a relative tolerance of 1e-4
       (R3-6), so the CI run of commit 386334a took 172.5 CPU-minutes.
     - .ci/run prints its CPU time; the overrun stands in signoff/pending as ci_time
   * - R3-8
     - minor
     - RST_N is released into the cycle counter and the sequencer asynchronously, so a release close to a
       CLK edge can leave their flops on different cycles.
     - Reset is asserted at once and released through two flops on CLK. Every bench that runs the logic
       starts its clock two cycles ahead of the first sample.
     - logic reset test: RST_N asserted and released at 12 phases of CLK, idle and mid-conversion,
       unknown_outputs = 0; channel bench at tt gives the same eight words as before the change
   * - R3-9
     - minor
     - On a fresh clone `make test` stopped at a missing pytest, and `make` ran for minutes without a word
       and printed three figures instead of the eight words.
     - `make` and `make test` install the Python packages themselves. `make` says what it runs and prints
       the eight levels with their words and errors.
     - `make` on a clean clone
   * - R4-1
     - serious
     - The settle bench's ramp out of +full scale reached 45 LSB at the pins at its sampling instant, but
       both paths delay the signal by 12 to 17 ns, so the arrays held more and the channel converted that
       sample on the unity path (GAIN 0, WORD +248 at tt, +280 at ss_hot). error_mv was the high-gain error
       of a sample that the high-gain path never converts.
     - The settle bench runs without comparator and logic and aims each ramp out of overload so that the
       unity array holds 45.0 to 45.9 LSB, from a first short run of the same deck that reads where the
       ramps land (path delay 12.6 ns at tt, 16.9 ns at ss_hot). Its script fails unless a ramp of each
       sign lies in that window, and error_mv is the worst error among the cases held below the 46 LSB
       threshold. The linear reference is the same 5 V/us ramp begun at -64 LSB, where the high-gain path
       is still linear, because the first stage's lag at that slope is no longer proportional to it.
     - settle bench at every corner, hg_settling row
   * - R4-2
     - serious
     - The settle bench ramped only out of +full scale, while the clamp's NMOS and PMOS halves differ
       (80 and 240 um).
     - A second ramp out of -full scale, aimed into the same window.
     - settle bench at every corner, case ramp_minus
   * - R4-3
     - serious
     - With R4-1 the row is still missed at ss_hot, and the high-gain loop's linear crossover there is
       13 MHz against the 20 MHz of the plan.
     - Not met. Against the same-slope reference the ramps miss by 22.6 mV at ss_hot, 11.5 mV at ss_cold,
       6.5 mV at tt and 1.2 mV at ff_cold. Two more attempts are recorded. Clamp drains on a tap of the
       feedback string lowered the clamped crossover but added a pole at the tap (48 degrees at ff_cold);
       with that pole bypassed the ramp gained 1.4 mV at ss_hot. A first stage at twice the current took
       the linear crossover to 23.5 MHz at ss_hot but left 40 degrees on the clamped loop and 5 degrees on
       the common-mode loop at ff_cold. The clamp raises the feedback factor towards 1, so the clamped loop
       crosses 4 to 7 times above the linear one, ff_cold then caps the linear loop near 20 MHz, and the
       pair's gm falls by 1.6 from -40 C to 105 C. The row and driver_gbw stay open in the pending list.
     - settle bench at every corner; loop bench for the crossover and the clamped margins
   * - R4-4
     - serious
     - .ci/run took 371.3 CPU-minutes, over three hours on two cores. The channel deck ran three times a
       corner (channel bench, model bench, and the model bench of the planted array fault), and the
       distortion deck twice.
     - The model bench runs the channel deck and the distortion deck once a corner and prints the eight
       levels, power, full-scale codes, input kink, agreement and unity THD from them; the channel and
       distortion benches keep no row. The settle deck drops the comparator and logic and runs at 1e-3.
       The planted short array weight fails an own row at tt alone (sub_adc_sndr_typical), so its rerun is
       one model bench. The channel deck stays at 1e-4, because at 1e-3 a decision 0.40 LSB from its trip
       point reversed at ss_hot, which the comparator inputs that the channel script now prints show to be
       numerical (Design failures, A 1 LSB decision reversed in the channel). .ci/run samples the CPU time
       of every process and prints it by bench and corner.
     - .ci/run prints its CPU time and the table of CPU seconds; README run-time table
   * - R4-5
     - serious
     - Matched groups that were not common-centroid: odd finger counts placed AAABBB or AABB, for
       example the unity input pair 3.06 um apart, the bias mirror mb0/mb1 1.58 um and the cascodes
       mc0/mc1 2.27 um apart.
     - Every matched group of the bias and the unity driver has a written-out pattern, cross-coupled
       quads about the cell's axis or interleaved rows, and the layout script registers each group and
       fails if any two centroids differ by more than one 5 nm grid step. Odd counts became even with W
       and L kept (unity m1/m2 nf 3 to 4, m16/m17 2 to 4, m14/m15 and m9/m10 as parallel fingers). The
       high-gain driver is still drawn by the old script (open, see R4-9).
     - ``make layout`` prints every group's centroid; all spreads are 0.0000 um except the unity m3/m4
       (23 units each) at 0.0004 um
   * - R4-6
     - moderate
     - No transistor island had dummy fingers.
     - A dummy finger at each end of every island, its gate, drain and source tied to the island's end
       net, and dummy strips at both ends of every resistor row, in the bias and the unity driver. LVS
       drops the shorted dummies, and the merged netlists keep them as off devices with their junctions.
     - ``signoff run`` of signoff/lesgain_bias.toml and signoff/lesgain_driver_unity.toml (DRC, LVS)
   * - R4-7
     - serious
     - Uneven P and N routes: SN to OUTIP 8.5 fF against SP to OUTIN 0.3 fF, a positive feedback onto one
       summing node, and SP to TAIL 10.4 against SN to TAIL 4.1 fF.
     - The unity driver is mirrored about a vertical axis, devices and routes, with AVSS lanes on both
       sides of SP, SN, D1 and D2 and the output trunks kept apart from the summing nodes. SN to OUTIP
       and SP to OUTIN are both 0.00 fF, and the largest P-to-N difference is 0.83 fF (AVSS to OUTIN
       and OUTIP). The high-gain driver keeps the old routes (open).
     - tools/couplings.py in ``make extracted``, printed by CI for each cell
   * - R4-8
     - serious
     - The input and feedback resistors were not common-centroid with each other (centroids 26.9 um
       apart in the unity driver), so the gain followed any gradient between them.
     - The unity driver's four strings sit in one array of three-unit blocks, mirrored about the axis,
       with all four centroids at one point and a dummy strip at both ends of every row.
     - ``make layout`` (rinp/rinn/rfbp/rfbn spread 0.0000 um); the high-gain array is open
   * - R4-9
     - moderate
     - One 971-line script drew all three cells with a general channel router, a common-centroid
       generator and a string planner.
     - layout/devices.py holds the shared device drawings (fet island with end dummies, strip unit,
       mim, tap, ring, via, wire) and the centroid check. The bias and the unity driver each have a
       script of their own with their patterns and routes written out. The high-gain driver is still
       drawn by layout/lesgain_cells.py, cut to that cell. Its redraw in its own script passed DRC, LVS
       and its planted fault but lost the common-mode margin (39.8 degrees at tt, 30.6 at ff_cold), and
       its clamped loop at ss_cold could not be measured, so it was not landed (Design failures, The
       high-gain redraw's common-mode margin).
     - open in signoff/pending as driver_hg_redraw
   * - R4-10
     - serious
     - A res_high_po head drawn with no licon passed DRC and LVS, because Magic takes poly under the RPM
       implant outside the resistor marker as a contact; on silicon that unit is open.
     - layout/head_contacts.py, run by ``make layout`` over the three cells, fails on any head that
       touches no licon. A deliberate bare head (tests/faults/bare_head.patch) is planted in a copy of
       the bias drawing.
     - tests/test_head_contacts.py: the drawn cells pass with 80, 180 and 528 heads read, and the
       planted head is named at (106.000, 16.040) um
   * - R4-11
     - moderate
     - Each guard ring was tied at one point, about half of the high-gain cell was empty, and the layout
       images showed no cell name or scale.
     - Each ring carries a met2 band tied to its met1 by via1 every 2 um, and the supply lands on each
       side at several points: the bias's p ring on all four sides and its n ring every 10 to 12 um from
       an AVDD frame in met4, the unity driver's rings at 24 points on AVSS and 8 on AVDD. The
       bias shrank from 16,962 to 8,037 um2 and the unity driver from 69,481 to 28,524 um2. The images
       carry the cell's name, size and a scale bar. The high-gain cell is unchanged (open).
     - ``make layout-images``; README, Layout
   * - R4-12
     - moderate
     - The comparator's offset differs between the paths, so one DC removal leaves a step at the
       switch point.
     - The datasheet has each path's offset removed in its forced mode.
     - datasheet, Function
   * - R4-13
     - serious
     - At ss, -40 C and AVDD 1.98 V the VREF data switches, with wells on AVDD, lost their drive to
       body effect and codes went missing.
     - Their wells sit on each side's VREF rail.
     - array_settling row, both AVDD ends
