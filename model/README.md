# Loop model

The loop model is the real logic (rtl/, top gayqo_ctrl) closed around a real-number model of the analog part, gayqo_analog_model. It runs in Icarus Verilog 13 and covers what a transistor run cannot afford: the cold start, the band search, lock from enable, the jitter transfer of the tracking gear and the search that runs off the end of the bank range. Every figure it prints is a model figure. The parameters come from block simulations at the same corner, made by the model bench.

## Analog model

gayqo_analog_model holds the oscillator as a phase accumulator and advances it once per fb edge and once per code change, never per oscillator cycle. A 20 µs lock from enable therefore takes about a second of CPU.

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | buffered reference, the detector's clock |
| en | in | 1 | bias enable. The oscillator runs startup_s after it rises and stops when it falls |
| div_rst_n | in | 1 | divider reset, active low. fb is held low in reset |
| bank | in | 4 | band code |
| fine, p | in | 8, 1 | fine code and the proportional cell |
| mode | in | 1 | 3.0 GHz mode when high: the tuned band table and a divide ratio of 30 |
| fb_clk | out | 1 | divided clock, 32 oscillator cycles a period (30 in the 3.0 GHz mode) |
| early | out | 1 | detector sign, high when fb rose before ref_clk plus the offset |

The frequency of a band is the quadratic through the table's frequencies at codes 0, 128 and 255, evaluated at fine + p_codes·p. After the divider's release, fb rises at the first rise of the divide-by-2 output (an even oscillator cycle) and every 32 cycles after it, each edge delayed by divider_delay_s. The detector decides detector_delay_s after each rising edge of ref_clk, from the level of fb at the edge plus detector_offset_s.

In the 3.0 GHz mode every point of the band table is moved by the tank equation. Each point's tank capacitance C = 1/((2π f)² L) follows from its frequency against a fixed inductance L, the mode capacitor adds mode_cap_ratio times the capacitance of bank 8 at code 128 to it, and the point's frequency in the mode is 1/(2π sqrt(L (C + C_mode))). L cancels. The fine law of each band is then the quadratic through the three moved points, the local gain lines do not apply, and fb rises every 30 oscillator cycles. A change of mode moves the frequency at once and the divide ratio from the next fb edge, and the logic restarts the start-up on it.

A testbench can move the oscillator off this law with the harness task offset_frequency, which adds an offset in Hz to the frequency of every model instance at once. The offset holds across resets until the next call.

The module parameter PARAMS names the parameter file. It is untyped because Icarus 13 cannot bind a parameter of the instantiating module to a string-typed one. The file is read at time 0, and the model stops with $fatal when the file is missing, a line is garbled, a name is unknown or a required value is absent.

## Parameter file

Each line holds a name and a value, and a line that starts with # is a comment. The band table has one row a bank.

| Name | Unit | Meaning |
|---|---|---|
| divide | | divide ratio, must be 32 |
| startup_s | s | en to a running oscillator, the cold-start time |
| divider_delay_s | s | tank zero crossing to the fb edge at the detector |
| detector_offset_s | s | fb skew at which early turns, negative when fb must lead |
| detector_delay_s | s | reference edge to the decision, more than the offset |
| p_codes | codes | weight of the p cell |
| osc_jitter_s | s rms | phase kick on every fb period from a seeded generator, the oscillator's white FM, 0 for a noiseless run |
| detector_noise_s | s rms | white noise on the detector's sampling instant, 0 for a noiseless run |
| seed | | seed of every generator |
| mode_cap_ratio | | mode capacitor over the tank capacitance of bank 8 at code 128, from 0 to 1. The model bench writes 0.12, an estimate until the oscillator bench runs in the 3.0 GHz mode |
| band B f0 f128 f255 | Hz | frequencies of bank B at codes 0, 128 and 255 |

The optional line osc_flicker_fm_hz2 (Hz², default 0) adds the oscillator's flicker FM, a one-sided frequency-noise PSD of h/f at the output. It is built from seven seeded white sources, each through a first-order low-pass, one pole a decade from 100 Hz to 10 MHz with a variance of h ln 10 each and a last pole at 45 MHz with half that variance. Every source is stepped exactly over the time since its last step, once a divider toggle (every 16 oscillator cycles), and the sum is added to the frequency. Stepped at 5 ns, the sum follows h/f within 0.5 dB from 1 kHz to 100 MHz. A white FM of L(Δf) = f0² c / Δf² is given as osc_jitter_s = sqrt(c T_fb), with T_fb = 32/f0 (`white_fm_kick_s` in benches/model.py). With every noise input at 0 the model draws no random number, so its figures are those of a noiseless run.

Optional lines replace the fitted law near the lock code with a measured local gain (local_bank, local_code, local_hz, local_gain_hz, local_span_codes), and preset_first_fb_s starts a run with the oscillator running and the first fb rise at that time, ignoring the first rise of en and div_rst_n.

tests/cases/model_tt.params, model_ss.params and model_ff.params are generated by the model bench. You refresh them with `make model-params` after `make model CORNER=tt`, `ss` and `ff`. The first line of each file names the run that made it.

## Model bench

`make model CORNER=tt` runs bench model through signoff sim. It measures the blocks at the corner with their own ngspice runs, fits the parameters, writes model.params into its run folder (build/signoff/gayqo.model.CORNER/spec/model/CORNER/) and runs model/gayqo_model_tb.sv.

| Run | Deck | What it gives |
|---|---|---|
| Oscillator, 7 runs | pll_analog with the static code-line buffers replaced by wires, sampler loads on the converters, banks 0 and 15 at codes 0, 128 and 255 and bank 8 at code 128, 1.5625 ps step, 4.8 ns of settling and a 1.2 ns window | band table: at each code 1/f² is fitted as a line in the bank code, because each step of the binary bank adds the same capacitance. Bank 8 gives the residual of that line |
| DAC | DC runs of the DAC and the bias with the tails held at their mean voltage at bank 8, code 128 | p_codes against the mean step of codes 128 to 136 |
| Cold start | the same loop without converters: en rises on the idle loop (0.25 ns step). Where the tanks do not start by themselves in that run, a seeded thermal-noise source of the tank loss starts them from the settled state (31 ps step) | startup_s, en to a stable fb (three periods within 1%), or the bias settling to 1% plus the time to a stable fb in the second run |
| Divider | cml_div2 and four tspc_div2 on a sine through 50 ohm at 3.2, 2.9 and 2.6 GHz, fb loaded by the detector | divider_delay_s. The CML part is known only modulo one input period at one frequency, so three frequencies pin it down |
| Detector | bbpd with the reference through the kit's clock buffer and fb through 200 ohm, a coarse and a fine skew sweep | detector_offset_s and the clock-to-output time |
| Jitter, every corner | model/gayqo_jitter_tb.sv in Icarus, 17 times: locked from enable at 3.2 GHz, 1024 cycles of settling in the tracking gear, then the fb phase of 65536 reference cycles, with seeds 1 to 8 at the corner's noise budget, with the same seeds at twice its noise power, and once without noise | hold_seeds, hold_2x_seeds, jitter_rms_ps, jitter_2x_rms_ps, limit_cycle_rms_ps and jitter_psd.csv |

After the cases that give the figures, the model testbench locks once more at 3.2 GHz and hits the loop in tracking with reference phase steps of +100 and −100 ps and an oscillator step of +0.3 code at the local gain. Each hit must relock within 8 µs with the sequencer kept in RUN on its bank and no loss, and prints a line starting with model: with its recovery time. A failed check counts in assert_failures. The model testbench alone in Icarus, run by hand on the committed parameters of tests/cases/ (not the model bench with a fresh fit), relocked after 3.75 to 4.69 µs at tt, 3.78 to 4.47 µs at ss and 3.61 to 4.24 µs at ff, each time with no loss.

At most two ngspice runs go at once. The bench prints each block figure as it arrives, the fitted parameters, the model's progress and these figures:

| Figure | Meaning |
|---|---|
| lock_time_us | worst lock time from enable over three targets: 3.2 GHz, and the centre of the 3.2 GHz bank plus and minus half a bank step and one count |
| tracking_entry_error_codes | integral minus the lock code at the entry to the tracking gear, the largest of the three |
| peaking_db | largest gain of fb phase over reference phase in the tracking gear |
| bandwidth_mhz | modulation frequency where that gain falls to -3 dB |
| limit_cycle_pp_ps | largest peak to peak of the fb phase over the four lock-code fractions, printed only when all four held lock |
| runoff_flagged | 1 when targets 2% above bank 0 and 2% below bank 15 both end in cal_fail |
| assert_failures | invariant checks that failed |
| hold_seeds | seeds of 8 whose run at the corner's noise budget held lock from the first lock on |
| hold_2x_seeds | the same at twice the noise power |
| jitter_rms_ps | integrated jitter of the fb phase from 10 kHz to 50 MHz with the noise of the budget, limit cycle included, the worst of the 8 seeds, printed only when all 8 held lock. An estimate from simulated device noise fed to the model |
| jitter_2x_rms_ps | the same at twice the noise power |
| limit_cycle_rms_ps | the same integral over the run without noise, the limit cycle alone |
| model_cpu_s | CPU seconds of the whole bench, ngspice and Icarus included |

## Jitter run

At every corner the model bench asks benches/noise.py for the noise budget of the corner at its own lock point (`noise.budget(corner)`), which gives the oscillator's white FM c (s), its flicker FM h (Hz²) and the rms timing noise at the detector's decision (s, detector, divider and reference together). The bench writes these into a copy of model.params for each seed, once at the budget and once at twice its noise power (c and h doubled, the detector's noise times √2), and a noiseless copy, each in its own folder under the run folder's jitter/, and runs gayqo_jitter_tb on each, two at a time. Where the loop model did not lock at 3.2 GHz from enable, the bench says so and runs neither the noise budget nor the jitter runs, so that lock_time fails on its own and no jitter figure is printed.

A run holds lock when the loop locks from enable and, from the first lock on through the settling and the record, locked never falls, the logic never flags a loss and the sequencer never leaves RUN. The testbench prints these counts and always runs its whole length, and the bench judges them. A run that loses lock gives no figure, so jitter_rms_ps and jitter_2x_rms_ps are printed only when all 8 seeds of their noise power held lock, and the spectrum is that of the worst seed.

The fb phase samples the oscillator's phase every 10 ns, so the record covers 10 kHz to 50 MHz. `integrated_jitter` in benches/measure.py takes a one-sided PSD as a Welch average of Hann-windowed segments of 16384 cycles with 50 % overlap, each with its own linear trend removed, and integrates it over the band. The noisy run's spectrum is written as L(Δf) at the 3.2 GHz output into jitter_psd.csv (columns offset_hz and l_dbc_hz) in the run folder. The loop locks at its natural lock code for 3.2 GHz, so the limit cycle is the one of that code's fraction.

One noisy and one noiseless run took 30 s of CPU together in a hand run on an idle machine, and a noisy run took 33 to 36 s on a loaded one (development runs of the model bench). You can run the 17 runs by hand on any parameter file and a budget written as JSON:

```
python3 benches/model.py tests/cases/model_tt.params tests/cases/noise_standin.json build/jitter
```

tests/cases/noise_standin.json holds stand-in values of a typical LC oscillator for tests and hand runs (L(1 MHz) = -112 dBc/Hz of white FM, a flicker corner at 300 kHz and 0.5 ps at the detector). They are not a budget of this design.

## Harness

model/gayqo_harness.sv wires gayqo_ctrl to the analog model once for every testbench of the loop: the model bench's gayqo_model_tb and gayqo_step_tb, and the logic bench's gayqo_logic_tb. A testbench drives ref_clk and rst_n and reaches everything else by hierarchical name (dut.locked, dut.ctrl.state, dut.analog.frequency()). The harness also holds the register bus with its apb_write and apb_read tasks, and two hooks between the model and the logic: fb_stuck stops fb, and early_delay_ns delays the sign.

| Parameter | Default | Function |
|---|---|---|
| PARAMS | tests/cases/model_tt.params | parameter file of the model |
| CORNERS | 1 | 1, or 3 for a model of tt (PARAMS), ss and ff, the latter two reading the files in tests/cases/. Only the model that corner selects sees en and drives the logic |
| STARTED | 0 | builds gayqo_ctrl with en and the divider released and START_RUNNING set |
| BANK_RESET, INTEGRAL_RESET, SIGMA_RESET, GEAR_RESET, P_RESET, SHIFT_AFTER_CYCLES | product defaults | passed to gayqo_ctrl |

## Testbench

gayqo_model_tb runs gayqo_ctrl at its product defaults. Each case restarts the logic from reset and measures from the rise of en. The lock-time breakdown follows the sequencer's state (WAIT, SEARCH, PRESET and RESTART, RUN) and the filter's gear.

| Case | Stimulus | Passes when |
|---|---|---|
| Lock | 100 MHz reference | locked within 20 µs |
| Jitter transfer | after lock and settling, a sinusoidal reference phase of 3.125 ps peak (0.01 UI of the output) at periods of 1000, 333, 100, 50, 20, 10, 5 and 3 reference cycles | lock holds. A straight line is taken out of the output phase before the correlation, so a slow drift does not count as gain |
| Lock-code fraction | the reference ramped at 1/4096 code a cycle, so that the lock code sits at fractions 0, 0.25, 0.5 and 0.75 of the code below the 3.2 GHz lock code, then 2048 cycles of settling and a 1024-cycle window | lock holds on every cycle of the ramp, the settling and the window. The limit cycle's peak to peak is printed. A case that loses lock fails an assertion and ends the sweep |
| Search residual | target at the 3.2 GHz bank's centre plus and minus half a step and one count | locked |
| Slow start | startup_s of 0.5 µs, target at the centre of bank 12 | locked at bank 12 |
| Run-off | target 2% above bank 0, then 2% below bank 15 | cal_fail and no lock |

These invariants are checked on every reference cycle once the reset is released:

- No output of the logic or the model is unknown.
- locked is high only in the tracking gear, and p only in a gear with the p cell (gear 2 and tracking).
- The bank stays where the search left it from the divider restart until the sequencer leaves RUN.
- In RUN, fine stays within Kp + 2 codes of the integral, and moves by at most twice the larger Kp of the two cycles plus 2.

## Started runs for the loop bench

benches/model.py has `simulate()`, which builds the harness with STARTED = 1 at given bank, gear, integral and sigma resets around the model (model/gayqo_step_tb.sv), places the first fb rise at a given phase error and returns the phase error, early, fine, p, gear and integral of every reference cycle. The loop bench uses it for the model side of the phase-step agreement and for the predicted limit-cycle pattern, and can pass the local gain that it measured near the lock code.
