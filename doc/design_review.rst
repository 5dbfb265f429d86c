Design review
=============

The plan was reviewed against the specification before design work, and again by a second reading of the plan and the specification. Each fault below was shown with a failing case. The last column names the test or run that covers it, or says plainly that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Adding (Kp_acq - Kp_trk) times the sign to the integral at the gear shift moves it about 31 codes, so the loop slips and relocks forever.
     - High
     - The shift happens on a sign change and leaves the integral unchanged. The back-off and the slip monitor are blanked for 256 cycles after the shift.
     - tests/bb_filter_tb.sv checks that each shift waits for a sign change and keeps the integral. The logic bench checks the integral within 2 codes of the lock code ten cycles after every shift and no loss of lock for 20 us after lock, at the tt, ss and ff models. The model bench prints lock_time_us at every corner.
   * - R2
     - A truncated integral with a one-cycle delay gives a limit cycle of up to 6 beta, over the 4 ps row, with 2.2 to 3.8 dB of peaking.
     - High
     - 10 fractional bits, a first-order sigma-delta into the code, and a separate p cell of about 0.2 LSB in the tracking gear with Ki = 1/1024, raised to 1/256 for the oscillator's flicker (row B3).
     - tests/bb_filter_tb.sv checks the sigma-delta mean at fractions 0, 0.25, 0.5 and 0.75. The model bench sweeps the lock-code fraction (limit_cycle_pp_ps) and prints peaking_db and bandwidth_mhz at every corner, and the loop bench's DJ run prints dj_pp_ps at every corner. The model bench at tt runs the locked loop with the noise budget's sources as seeded noise and prints jitter_rms_ps (row jitter_rms) and limit_cycle_rms_ps.
   * - R3
     - The search residual (up to 35.5 MHz) does not fit a plus or minus 35 MHz fine half-range, so acquisition rails and lock time reaches 21.9 us.
     - High
     - Fine range of 58 to 110 MHz by band and corner on the extracted core (clean-clone sign-off run; at least 1.25 times the larger adjacent step), preset of the fine code from the chosen bank's count, divider restart on a reference edge, Kp_acq = 24, Ki_acq = 1 (1/2 until the extracted core's ss gain of 51.8 codes a count made the residual case at ss lock in 8.02 us, over its 8 us).
     - The logic bench's residual cases of plus and minus one count at each corner and its case with the lock code near code 0. The model bench places 3.2 GHz half a step plus one count from a band centre at every corner. The osc bench prints the fine range per band.
   * - R4
     - Binary MIM steps grow as f cubed and the MIM corners move the tank by about 5 %, so the first plan broke either the overlap or the ss top band.
     - High
     - Units of 10 um or more, steps of 29 to 52 MHz and coverage of 3.08 to 3.37 GHz on the extracted core (clean-clone sign-off run). The bank uses 10 um units only, in series strings for the lower bits.
     - The osc bench at tt, ss and ff prints the step table, fmin_ghz, fmax_ghz and overlap_pct (rows osc_fmin, osc_fmax and osc_overlap), on the extracted core since the layout was drawn. Extraction lowered the bands by about 4.5 % and weakened the series strings of bits 0 and 1, so the fixed units, bit 0 and the unit size were changed (design notes, Drawn core).
   * - R5
     - Starting the transistor loop through the register port takes 0.6 us of 3.2 GHz transient and restarts the oscillator in an arbitrary mode.
     - High
     - Reset values of the codes, gear and enable are module parameters. The tanks and dividers start from the saved state of a lock-band run, and the first reference edge is placed 10 ps ahead of the next fb edge.
     - The loop bench prints the initial phase error, the settling cycles and its CPU time.
   * - R6
     - The first band-search count is taken before the oscillator runs, so the search lands 70 to 280 MHz off without cal_fail.
     - High
     - en powers the bias and every tail, then the sequencer waits twice the measured enable-to-fb time, and an implausible first count is retried once.
     - The model bench measures en to stable fb at every corner (startup_s) and feeds it to the model. The logic bench case "implausible first count twice" flags cal_fail, and the model bench runs a 0.5 us cold start with the right band at 12.
   * - R7
     - The detector's clock-to-output grows near lock and races the logic's capturing edge.
     - Medium
     - early is retimed on the falling reference edge.
     - tests/bb_filter_tb.sv and the logic bench drive a sign that arrives 4 to 4.5 ns late. The flow bench constrains early 0.43 ns after the rising edge, the worst clock-to-output of the model bench's detector runs, and OpenSTA on the routed logic gives 4.69 ns of setup slack and 4.61 ns of hold slack into the retime at the slow corner (rows flow_setup and flow_hold, development run of make flow on the present RTL).
   * - R8
     - A preset three codes off takes 779 cycles and a 263 ps excursion, and a fit at codes 0 and 255 misses the lock code by about a code.
     - Medium
     - The loop bench measures the lock band at five fine codes near lock on its own deck with the loop's time step, and presets the integral with its fraction.
     - The loop bench reads the lock band at five or more codes on settled tanks and prints preset_error_codes, lock_code and agreement_pct at every corner.
   * - R9
     - A beta multiplier on res_xhigh_po moves to 0.6 and 1.8 times its current over corners, so the swing spans 0.27 to 0.8 V.
     - Medium
     - res_generic_nd (n+ diffusion), whose temperature coefficient offsets the mobility's.
     - benches/bias_tb.sp in make crossings at tt, ss, ff and four crossings. The osc bench prints the swing per corner (swing_min_v, swing_max_v), and the duty bench drives the converters at the smallest swing found at its corner. make crossings-supply runs the osc, quad and duty benches at the ten crossings of supply and temperature (rows S1 and S2).
   * - R10
     - Trap integration at 50 points a cycle shifts the tank by 4.2 MHz, and a 100-cycle transistor settling run takes 16 to 37 minutes.
     - Medium
     - One maximum step of 1/200 of a 3.2 GHz cycle in every deck that holds the tanks. The two-run form is used, because the transistor deck runs at about 90 s a reference cycle at tt.
     - Every deck that feeds a fit, a preset or the loop uses a 1.5625 ps step, and the osc bench states the trap shift of its 1/100 coverage sweep. Every bench prints its CPU time.
   * - Mode
     - A parallel-coupled quadrature oscillator can run in either of two modes. Loss in the bank switches favours the lower one, and at low m a tank pair started in the other mode stays there.
     - High
     - Gate resistors on the coupling pairs (res_high_po, l = 0.8 um) lag the coupling current, which adds gain to the wanted mode, and the constant-sum DAC holds m at 1.12 or more.
     - The mode bench starts the tanks in the other mode at fine code 0 at banks 15 and 0, at tt, ss and ff, and row mode_start holds the worse of the two leads to 80 to 100 degrees.
   * - S1
     - After the gear shift an integral error of one LSB goes unseen in the lock window and the tracking gear needs 820 cycles and a 460 ps excursion to remove it.
     - High
     - Two intermediate gears (Kp 6, Ki 1/16 and Kp 2, Ki 1/128) between acquisition and tracking, each shifting on a sign change. Lock is to be asserted only in the tracking gear.
     - The logic bench case "one code off the preset" around the model, with lock declared only in the tracking gear and loss of lock blanked for 256 cycles after each shift.
   * - S2
     - The fine preset uses the last count, which may belong to a bank that was not chosen, leaving 42 MHz of error.
     - High
     - The count of each tried bank is stored and the preset is taken from the chosen bank's own count.
     - The logic bench case "chosen bank counted before the last", and the planted logic fault (a preset from the last count), which the bench catches.
   * - V1
     - Each gear removes integral error with a time constant of Kp/Ki cycles, longer than its 128-cycle dwell, so tracking starts about 0.5 code off against a p cell of 0.18 LSB and the sign stays one way past the blanking.
     - High
     - Gears of Kp 24, 8, 1 and the p cell with Ki of 1, 1/8, 1/32 and 1/1024. A gear shifts on a sign change after three of its time constants, or earlier once two 64-cycle sign windows in a row are balanced. p is driven in gear 2 as well, so tracking starts within 0.1 code.
     - The logic bench locks from residuals of plus and minus one count at the fitted tt, ss and ff models and prints the integral error at the entry to tracking (0.035 to 0.086 code). The model bench prints tracking_entry_error_codes and lock_time_us at every corner.
   * - V2
     - With a compressing law, code 128 leaves 25.5 MHz above it at tt, so a target half a step plus one count above the chosen band rails the preset at code 255 and the relock makes the same choice.
     - High
     - The search holds the fine code at the frequency midpoint of the fine law, a register, and where the preset lands within Kp_acq of either end the counted neighbour is taken.
     - The logic bench cases "half a step plus one count above a band" and "search code near an end". The model bench locks with 3.2 GHz placed half a step plus one count either side of a band centre at every corner.
   * - V3
     - From a 15 ps step the p cell corrects about 2 ps in ten cycles, so a preset 0.3 code off swamps a ten-cycle agreement in the tracking gear.
     - High
     - Count, sign and agreement come from a transistor run in the gear with Kp = 6 from a phase step of about 100 ps, and the model starts from the same codes, integral and phase.
     - The loop bench's step run (whole transistor deck, gear 1 with Kp = 8, 100 ps step, ten cycles) against benches/model.py simulate() from the same codes, integral and phase, printing agreement_pct beside preset_error_codes at every corner.
   * - V4
     - A lock fraction near 0 or 1 gives a sigma-delta pattern of about 50 cycles, so two periods on transistors cost about 150 minutes of CPU.
     - High
     - The model predicts the pattern at the measured lock code, and the transistor DJ run starts with the accumulator and integral preset so that the largest excursion falls inside at most 30 cycles.
     - The loop bench's DJ run (tracking gear, at most 30 cycles, accumulator and integral preset from the model's pattern) prints dj_pp_ps beside model_dj_window_pp_ps and model_dj_pattern_pp_ps at every corner. The phase preset holds the detector's offset as measured with fb from a real divider stage, since with the ramp-driven offset the tt run spent its 24 cycles walking 4 ps to lock.
   * - V5
     - At ff the top bank step is about 65 to 70 MHz, while the first cut's fine range there is about 58 MHz, so the overlap is zero or negative.
     - High
     - The fine DAC supplies every tail current of a tank and steers each unit between the core tail and the coupling tail at a constant sum of about 5.5 mA, so m runs from 1.12 to about 3.4. The lag resistors are 0.8 um long, the coupling pairs 30 um wide, and the DAC outputs sit behind cascodes.
     - The osc bench at tt, ss and ff prints the bank table, the fine range per band (58 to 110 MHz on the extracted core in the clean-clone sign-off run), overlap_pct, fine_gain_ratio and dnl_lsb, and the mode bench starts the tanks in the other mode at code 0 (m = 1.12) at banks 15 and 0.
   * - T1
     - The half-cycle path from the falling-edge retime of early through the gear, Kp, the add and the saturation to fine missed setup at the slow corner by 0.04 to 2.77 ns in a trial of the stock OpenROAD flow.
     - High
     - bb_filter computes both candidate codes, integrals and gear decisions from the previous state during the full cycle, and the retimed sign only selects one of them at the rising edge.
     - The flow bench (rows flow_setup and flow_hold, 5 % derate, OpenSTA on the routed logic) judges every path. On the present RTL, a development run of make flow gives 0.286 ns of setup slack on the half-cycle paths at the slow corner (from the retime through the dwell counter's next value, which synthesis merged into one chain of logic after the select) and 0.215 ns on the worst path of the block, the search code's register to fine[0]. An earlier RTL gave 0.733 ns on the half-cycle paths.
   * - L1
     - A drawn core whose I and Q tanks differ in wiring gives each tank its own capacitance, so the two resonate apart and the quadrature error grows with the difference.
     - High
     - The layout draws one tank and places it twice, the Q tank mirrored about the cell's axis, so every device, bank and bus is the same in both. Only the four crossings to the other tank's lag resistors differ, by 2.5 um of met2.
     - The core bench (signoff/qvco_core.toml, row core_quad_error, at most 2 degrees) reads the quadrature error of the extracted core at tt, ss and ff, and the quad bench of signoff/gayqo.toml reads it at the converter outputs on the extracted core, with 8 mismatch samples at tt.
   * - L2
     - A crossing of the tank nodes to the other tank's coupling gates drawn the wrong way round gives the other quadrature sequence, or a tank that drives its own coupling pair, and the oscillator then runs in the wrong mode or not at all.
     - High
     - The crossings are four straight met2 lines, each from a tank node to the far end of one lag resistor, with the I nodes crossed onto the Q coupling gates as in the schematic.
     - LVS of signoff/qvco_core.toml matches every net. The planted fault tests/faults/layout_crossed_coupling.patch swaps the two I crossings and LVS refuses it. The mode bench starts the extracted tanks in the other mode at banks 0 and 15.
   * - L3
     - A bank switch drawn narrower than its schematic, or a string node loaded by its wiring, lowers the tank's Q and bends the binary steps, which can open a gap between bands.
     - High
     - The switches are drawn finger for finger at the schematic's widths (4 to 24 fingers of 2 um), and bit 0 is a string of three units and bit 1 of two longer units, so the drawn steps stay binary under the strings' node capacitance.
     - LVS compares every switch width within 1 %. The osc bench on the extracted core at tt, ss and ff prints the step table, the fine range per band, overlap_pct, fmin_ghz and fmax_ghz (rows osc_overlap, osc_fmin, osc_fmax).
   * - N1
     - The noise budget put the bias block's flicker, mirrored about 63 times from its 50 uA unit into each tail, at -98 dBc/Hz at 1 MHz (estimate), and the model's noisy run at tt lost lock after 36564 cycles.
     - High
     - The bias block's reference, its wide device and its pfet mirror are three times as wide and as long, for about a ninth of their flicker. An RC filter on the DAC's tail gates, tried first, held the model's lock but broke the transistor loop bench at tt (dj_pp 3.447 ps, no lock in the settling run) and was taken out.
     - The model bench at tt runs the noise budget on the extracted core and the locked jitter run, which must hold lock to print jitter_rms_ps (row jitter_rms), and its cold start gives startup_s for lock_time at every corner.
   * - B1
     - Clearing enable during the band search sent the sequencer to IDLE while the search and its counter ran on, so after the re-enable the sequencer took the old search's result. On the loop model, enable cleared 4 us after reset for 3 us ended in cal_fail at ss and ff.
     - High
     - band_search and its freq_counter abort whenever the sequencer is not in SEARCH, and a search starts only from the start pulse of the present visit of SEARCH, so no stale done or count reaches the loop. The count slots are cleared at each start.
     - The logic bench clears enable for 2 cycles and for 3 us in each of the four trials of a search, and for 2 cycles in an auto-relock search, at the tt, ss and ff models. Each case must lock within 20 us of the re-enable with no cal_fail, and every count slot read back over APB must match the counts that the new search took.
   * - B2
     - The 3.0 GHz mode cannot reach 2.93 GHz at ff (bank 15, code 0 at 3.080 GHz on the extracted core), and the divider chain cannot divide by 30.
     - High
     - A switched mode capacitor in each tank and a divide-by-15 after the CML divider, chosen by a mode register.
     - In part. The logic bench at the tt, ss and ff models writes the mode in lock, to the 3.0 GHz mode and back, and locks from enable in the 3.0 GHz mode with N = 30, with a band table scaled by an estimated mode capacitor. The osc bench in both modes, the div bench dividing by 30 and the mode bench with the mode capacitor are not run in sign-off, because the mode capacitor and the divide-by-30 path are not in the product yet (mode_3g0 in signoff/pending, with the first and second attempts of each in the design notes).
   * - B3
     - A run of 128 cycles of one sign in tracking ended lock and started a 17 us band search. The design's own noise did it (the noisy model at tt lost lock with 3 of 7 seeds, and at ss with every seed), and so did a reference phase step of about 20 ps or more. A code at a rail kept locked high until the integral saturated.
     - High
     - A run of one sign now backs the filter off one gear with the bank and the integral kept. Loss of lock, and the band search, come only from a cycle slip (slip_monitor, fb counted over 256-cycle windows) or from the mean code at a rail, where locked falls at once. The tracking gear's Ki went from 1/1024 to 1/256, because the back-off alone still backed off several times a millisecond under the noise budget, and 1/128 gave 2.1 dB of peaking at ff. The oscillator's flicker was left as it is, since the logic change alone held lock at twice the noise power at every corner.
     - The logic bench at the tt, ss and ff models: reference phase steps of 30, 100 and 300 ps of either sign, oscillator steps of 0.3 code, reference steps of 50 and 1000 ppm and the 3 ns jump, each relocking with no band search, a drift to the rail that drops locked within 2 cycles and relocks on another band, and a cycle slip. The model bench at every corner runs the noise budget of its corner and the locked noisy model with 8 seeds at that budget and at twice its power (rows lock_hold and lock_hold_2x), and jitter_rms is the worst of the 8 seeds at tt. The model bench also steps the reference phase by 100 ps of either sign and the oscillator by 0.3 code in tracking.
   * - B4
     - The quad row is read with every duty trim at code 8, while the duty bench chooses the trims per corner and sample, and the product trims once.
     - Medium
     - The quad bench reads the converters at the duty bench's trim codes, and the duty after a trim at 27 C and 1.8 V is read at both ends of temperature and supply.
     - The quad bench applies the duty bench's trim procedure to its own converters and reads quad_error and quad_error_mismatch (8 samples at tt) at those codes, printing both the untrimmed and the trimmed error. The duty trim now moves the falling edge alone. The duty bench trims at 27 C and 1.8 V and reads the same codes at -40 C, 1.89 V and at 125 C, 1.71 V in the same deck at every corner and sample, and the datasheet gives those hold figures with the trim procedure.
   * - B5
     - The DAC's carry hits lie outside the DJ row's runs. The carry bench recorded +1.38 and +0.89 ps at ff across the major carry, while dj_pp is read only at each corner's own lock code.
     - Medium
     - The core cascodes run at the coupling side's current density near the major carry and the core switches equal the coupling ones, so both cell nodes of every cell sit together. Two inverters inside the DAC on every code line give the kit's buffers an equal light load, so the bits of a carry cross together.
     - The carry bench steps 127 to 128, 128 to 127 and 121 to 129 at each corner's lock bank at tt, ss and ff, and the own row carry_hit holds the worst hit to 0.5 ps. The loop bench runs a second DJ run at every corner with the reference set so that the loop's own equilibrium, the sigma-delta toggling the carry, lies at code 127.5, and row dj_pp judges the worse of the two DJ runs. The bit-6 carries are not stepped.
   * - C1
     - The slip monitor judges back-to-back 256-cycle windows, flags only a count two or more off, and is blanked after every gear change, so a beat of one count a window kept locked high through 119 cycle slips in 30,000 cycles at tt (4000 ppm oscillator step, loop model).
     - High
     - A running count of fb against the reference from the moment of lock, sampled on the falling reference edge and never blanked, so that one slip drops locked within two cycles and sets a sticky status bit. A persistent run shifts the filter to a faster gear.
     - None yet. This belongs to the work on the lock detector, which follows the 3.0 GHz mode.
   * - C2
     - Every slip or rail reruns the whole band search from bank 8, sweeping the clock by up to about 200 MHz for about 17 us, although a slip never means a wrong band.
     - High
     - A slip backs off to the fastest gear with the bank and integral kept. A rail steps one bank toward it, counts that bank alone and presets from it.
     - None yet. This belongs to the work on the lock detector.
   * - C3
     - Four independent single-ended converters set the quadrature under mismatch. At tt sample 7 the converters' delays put the rising edges at 0, -2.13, +1.50 and -1.51 degrees, and quad_error_mismatch read 3.631 degrees.
     - High
     - The converters' own design holds the edges of complementary phases together, with no trim.
     - The quad bench reads quad_error_mismatch over 8 samples at tt on the extracted core at the duty-trimmed codes, and prints each phase's rising and falling edges, pulse centre and width. The 8 samples at ss were a development run. The quadrature trim moves each rising edge alone, and the quad bench reads quad_error_trimmed at every corner and over the 8 samples at tt (stretch rows of 1.5 degrees).
   * - C4
     - The 3.0 GHz mode needs an odd divide-by-15 that runs at up to about 1.8 GHz during the search at ff, faster than a TSPC 2/3 cell.
     - High
     - A CML divide-by-3 followed by a static divide-by-5, retimed into the detector's fb pair, beside the untouched divide-by-32 path.
     - None yet. A CML divide-by-3 and a static divide-by-5 (first attempt), then a TSPC divide-by-3 and divide-by-5 on the CMOS output of the CML divider (second attempt), were run by the div bench in development runs. The second divided by exactly 30 up to 6.0 GHz at ss and at least 6.4 GHz at tt and ff, but it raised the div bench's CPU by 57 to 81 %, so neither is in the product (mode_3g0 in signoff/pending).
   * - C5
     - Lock time at ss is 18.25 us of 20 at the corner's own band placement, so one more count window or the retry of an implausible count goes past 20 us, and the benches' CPU of about 227 minutes is over its budget of about 200.
     - Medium
     - A preset nearer the lock code and faster acquisition gears, so that any band placement and a forced retry fit in 20 us. The runs that carry most CPU are shortened without easing any row.
     - None yet. The lock time over band placements belongs to the work on the lock detector. The CPU stays open in signoff/pending (bench_cpu): the clean-clone run of commit 6e4e70d took 38.0 minutes and about 274 CPU-minutes, and the benches before the quadrature trim took about 430 CPU-minutes in the run of commit 1f347aa on a slower day.
   * - S1
     - At ss, 1.71 V and -40 C the bias falls to 30.3 uA and the converters lose edges.
     - High
     - A beta multiplier on n+ diffusion (58 uA at tt, 43 uA there), self-biased inverters matched to the driver and a duty trim 1.75 times as wide.
     - make crossings-supply: the quad and duty benches finish at all 13 corners; ss_low_cold reads 0.327 degree and 50.26 to 50.48 %.
   * - S2
     - At ss_low_cold banks 0 and 1 overlap by 10.6 %.
     - High
     - The same bias keeps the tank swing, and with it the fine range, at the slow and cold corners.
     - make crossings-supply: the osc bench at all 13 corners, least overlap 29.9 % at ss_low_cold.
