# Gayqo

Gayqo is a 3.2 GHz quadrature clock IP on SKY130 at 1.8 V for the PHY of a wide stacked-memory interface. It delivers 0, 90, 180 and 270 degree clocks to every channel's data and strobe samplers. It is a bang-bang digital PLL with gear shifting, locked to 32 times a 100 MHz reference. Its oscillator is a cross-coupled quadrature LC oscillator without varactors: inside a band, the frequency is set by the coupling coefficient m, the ratio of the coupling-pair tail current to the core-pair tail current. An 8-bit current DAC steers each unit current between the coupling tail and the core tail of its tank at a constant sum, so m runs from 1.12 at code 0 to about 3.4 at code 255. A 4-bit MIM bank in each tank picks the band. The logic starts the bias, searches the bank by counting the divided clock, presets the fine code and closes the loop through four gears, so the PLL calibrates itself from enable.

```
 ref_in ─► clkbuf_4 ─┬──────────────► bbpd ◄── fb (100 MHz)
                     │                 │ early
                     ▼                 ▼
      logic (ref clock): PI filter + sigma-delta, gears            (rtl/)
           │ en       │ bank[3:0]        │ fine[7:0], p          │ trims       │ div_rst_n
           ▼          ▼                  ▼                       ▼             ▼
  bias   coil ═ qvco_core (I tank + bank) ◄─ fine_dac ─► (Q tank + bank) ═ coil
                     │ I                                   │ Q
           cml_div2 ─┤ (dummy cml_div2 on Q)               │
              │      └──► cml2cmos ×2 ─► clk0, clk180      └──► cml2cmos ×2 ─► clk90, clk270
              ▼
       tspc_div2 ×4 ─► fb (100 MHz) ─► bbpd
```

## Results

Every figure below comes from a simulation of the schematic or from the model; no layout is drawn yet. Unless a line says otherwise, each comes from the clean-clone sign-off run of .ci/run on the design as committed (build/signoff/gayqo, corners of the specification: tt 1.8 V 27 C, ss 1.71 V 125 C with resistors and capacitors high, ff 1.89 V -40 C with them low). Mismatch rows ran 8 fixed-seed samples.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| osc_fmin (bank 15, code 0) | at most 3.12 GHz | 2.860 | 2.695 | 3.049 | osc, schematic |
| osc_fmax (bank 0, code 255) | at least 3.28 GHz | 3.633 | 3.392 | 3.905 | osc, schematic |
| osc_overlap | at least 25 % | 70.9 | 41.6 | 114.6 | osc, schematic |
| osc_dnl (own row, carries and an odd-even step) | -0.5 to 0.5 LSB | 0.22 | 0.28 | -0.18 | osc, schematic |
| mode_start (worse of banks 15 and 0, code 0) | 80 to 100 deg | 90.0 | 90.0 | 90.0 | mode, schematic |
| quad_error | at most 3 deg | 0.207 | 1.037 | 0.022 | quad, schematic |
| quad_error_mismatch (worst of 8 samples at tt) | at most 3 deg | 2.65 (8 samples, 0.69 to 2.65) | | | quad, schematic |
| duty_low (worst of 8 samples) | at least 48 % | 49.67 | 49.53 | 49.75 | duty, schematic |
| duty_high (worst of 8 samples) | at most 52 % | 50.32 | 50.66 | 50.26 | duty, schematic |
| div_fmax | at least 4.0 GHz | 4.60 | 4.60 | 4.60 | div, schematic |
| loop.locked | 1 | 1 | 1 | 1 | loop, settling run |
| loop.count_ok, sign_ok | 1 | 1, 1 | 1, 1 | 1, 1 | loop, transistor step run |
| loop.power_mw | at most 45 mW (tt) | 27.997 | 26.494 | 29.860 | loop, transistor step run |
| loop.dj_pp_ps | at most 4 ps | 1.198 (model 0.635) | 0.897 (model 1.530) | 1.419 (model 1.265) | loop, transistor DJ run |
| loop.agreement_pct | at most 20 % | 5.01 | 3.65 | 4.41 | loop, step run against the model |
| lock_time | at most 20 us | 18.10 | 19.31 | 18.61 | model |
| peaking | at most 2 dB | 0.45 | 0.47 | 0.41 | model |
| bandwidth | at most 10 MHz | 0.76 | 0.55 | 1.24 | model |
| model_invariants, search_runoff | 0, 1 | 0, 1 | 0, 1 | 0, 1 | model |
| logic_cases, logic_failures, logic_reset | at least 6, 0, 0 | 20, 0, 0 | | | logic, RTL in Icarus around the model |

The loop's `locked` comes from the settling run of the two-run form (transistor DAC, detector, buffers, bias and logic around a phase model fitted to the lock band). In the clean-clone run the phase first changes sign at cycle 12, 16 and 10 at tt, ss and ff, the logic shifts from gear 2 into tracking by itself, and the last 32 cycles hold 1.26, 0.98 and 1.49 ps peak to peak. The DJ run's model figure is the model's peak to peak over the same window. At ss the step run's code crosses the DAC's top-bit carry (127 to 128) and still agrees with the model within 3.65 %. The lock code sits at 88.78 (tt, bank 7), 119.95 (ss, bank 3) and 89.64 (ff, bank 12), with a local gain of 0.389, 0.316 and 0.504 MHz a code. The plot shows the tt settling run of the clean-clone run.

![Lock transient at tt](doc/lock_transient_tt.png)

| Oscillator at 3.2 GHz (osc bench, schematic, clean-clone run) | tt | ss | ff |
|---|---|---|---|
| Bank and fine code | 7, 89.3 | 3, 120.5 | 13, 163.9 |
| m | 1.60 | 1.81 | 2.20 |
| Fine range, least to most over the bands | 95.2 to 100.3 MHz | 62.1 to 76.0 MHz | 122.2 to 137.0 MHz |
| Bank steps | 32.9 to 57.9 MHz | 30.6 to 52.7 MHz | 35.4 to 62.8 MHz |
| Fine-gain ratio | 1.12 | 1.05 | 1.18 |
| Swing a node | 0.32 to 0.62 V | 0.26 to 0.65 V | 0.35 to 0.63 V |

The osc bench picks the band at 1/100 of a cycle, so its bank and code at 3.2 GHz differ a little from the loop bench's, which reads the lock band at 1/200 of a cycle (ff: bank 13 against 12, both in range).

![Tuning curves at tt](doc/tuning_curves_tt.png)

| CPU a corner (clean-clone run, 8 cores) | tt | ss | ff |
|---|---|---|---|
| osc | 1406 s | 1411 s | 1440 s |
| mode | 584 s | 579 s | 599 s |
| quad, nominal (8 samples at tt: 543 to 629 s each) | 627 s | 615 s | 635 s |
| duty, one sample (24 samples) | 62 to 90 s | | |
| div | 257 s | 251 s | 295 s |
| model | 683 s | 650 s | 975 s |
| loop | 7254 s (67 min of wall time) | 7480 s (65 min) | 7349 s (67 min) |
| logic | 9 s, one corner | | |

The whole clean-clone .ci/run took 96.8 minutes of wall time on 8 cores, against a budget of 75. The loop bench is over its budget of 60 minutes of CPU a corner: its step and DJ runs hold the whole transistor deck (about 130 s of CPU a reference cycle), and its settling run now takes about 2200 s, up from about 750 s, since the DAC's switch drivers switch on every reference cycle.

The whole specification table and every open item are in signoff/pending, which `make test` prints at its end. Among them: the flow of the logic and its rows, the noise budget and jitter_rms, the datasheet, the layout and its row, the divider chain at the slow-cold crossing corner, and the later steps (quadrature trim and a 3.0 GHz mode). The two stretch rows (quadrature error of 1.5 degrees, jitter of 1.0 ps) gate nothing.

## Getting started

You need the tools of a SKY130 analog flow on the machine: ngspice 45 with XSPICE and its Icarus code model (ivlng), Icarus Verilog 13, Yosys with read_slang, Python 3 with numpy and pytest, the SKY130A PDK under $PDK_ROOT, and `signoff`, the sign-off command that judges the project. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The two commands you run are the main job and the tests:

```
make loop CORNER=tt     # the whole loop on transistors, started near lock with a phase error
bash .ci/run            # installs what the tests use, then make test
```

`make test` runs the unit tests, the filter testbench and the logic bench, a synthesis check and the d_cosim smoke deck, then `signoff run` on each configuration in signoff/, and prints signoff/pending.

| Target | What it does |
|---|---|
| make loop CORNER=tt | bank, lock band, settling run, step run and DJ run at one corner (signoff sim of bench loop) |
| make plot CORNER=tt | the settling run of the last make loop run as doc/lock_transient_tt.png (needs matplotlib) |
| make osc TEMP=27 | all 16 bands at fine codes 0 and 255, the step table, fine range, swing, m at 3.2 GHz, gain ratio and DNL |
| make mode CORNER=tt | the tanks started in the other quadrature mode at banks 15 and 0 |
| make carry CORNER=ss | fine code steps across the DAC's major carries at bank 3 from a settled tank, with the frequency dip and phase hit of each |
| make model CORNER=tt | block runs at the corner, the fit, and the SystemVerilog model around the real logic |
| make model-params | copies the fitted parameters of the latest model runs into tests/cases/ |
| make layout | draws qvco_core with both banks (build/layout/qvco_core.gds), extracts it with `signoff extract` and merges each transistor's fingers into one device for the benches |
| make layout-plot | the layout as doc/layout_qvco_core.png |
| make crossings | the five block testbenches, the div bench and the mode bench at tt, ss, ff and the four crossing corners, written into the Crossing corners document |
| make unit | measurement tests (pytest) |
| make logic | the filter testbench and the self-checking logic bench in Icarus |
| make synth | the logic through Yosys |
| make cosim | the d_cosim round trip with the logic in Icarus |
| make test | everything above, then sign-off and the open list |

The benches quad, duty and div have no target of their own: run them with `signoff sim signoff/gayqo.toml quad --corner tt` (add `--samples 8` for the mismatch run).

## How the benches work

benches/blocks.py is the one entry that signoff calls: `python3 benches/blocks.py NAME` runs main() of benches/NAME.py. Every deck that feeds a fit or a preset uses a maximum step of 1.5625 ps (1/200 of a 3.2 GHz cycle), except that the loop bench runs all its whole-deck runs (tune, lock band, step and DJ runs) at 1/100 of a cycle, so that the lock band and the runs that it places share one trapezoidal shift, and quad's search for the code runs at 1/100 before its measured run at 1/200. Every ngspice run uses one thread.

- osc runs the oscillator deck (both tanks, coils, DAC, bias, both CML dividers and the four converters with sampler loads) for every band at fine codes 0 and 255 at 1/100 of a cycle, and states the trap shift of that step (about 1 MHz). It reads the DNL at the major carries on settled tanks at 1/200 of a cycle.
- mode settles the tanks at fine code 0, mirrors the Q tank's state so that Q leads I, runs 40 ns, and prints the worse lead of banks 15 and 0.
- quad finds the bank and code nearest 3.2 GHz with benches/tune.py (a few short runs, the bank from 1/f² being linear in the bank code), settles the whole analog deck there and reads the four converter outputs.
- duty reads the smallest tank swing at its corner, then drives each converter alone through the tank's source impedance at that swing and searches its 4-bit trim.
- carry settles the whole deck at bank 3, code 121, then steps the code from 127 to 128, 128 to 127 and 121 to 129 through the code-line buffers and prints each step's cycle-by-cycle frequency, largest deviation and phase hit. No row reads it.
- core runs the drawn qvco_core alone between its two coils, its tails from the real DAC and bias, for the row core_quad_error of signoff/qvco_core.toml (`signoff sim signoff/qvco_core.toml core --corner tt`). It starts from fixed codes per corner, and where the tanks land more than 10 MHz from 3.2 GHz it corrects at most twice: first the bank, from 1/f² being linear in the bank, with the code that puts 3.2 GHz nearest the middle of the range, then the code alone. It reads the quadrature error between the differential tank voltages as quad reads it between the converter outputs, on the ports only, so the same bench runs on the extracted core.
- div drives the whole divider chain through a source impedance at a fixed list of frequencies and reports the highest that still divides by exactly 32.
- model fits the band table and fine law (banks 0, 8 and 15), the cold-start time, the divider delay and the detector offset at its corner, and runs model/ around the real logic: lock from enable with the band search, the run-off case and the jitter transfer of the tracking gear.
- logic runs tests/gayqo_logic_tb.sv around the model with the committed fitted parameters of each corner.
- loop finds the bank and code with tune.py, reads the lock band at five or more codes, then runs side by side the settling run (transistor DAC, detector, buffers, bias and logic around a phase model fitted to the lock band, for `locked`), the step run (the whole transistor deck in gear 1 from a 100 ps phase step over ten reference cycles, for count_ok, sign_ok, power_mw and agreement_pct against the model started from the same state) and the DJ run (the whole deck in the tracking gear with the sigma-delta accumulator and integral preset from the model's pattern, for dj_pp_ps).

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a block, and pll_analog.sp that wires them |
| layout/ | the klayout.db script that draws qvco_core, the finger merge of its extraction and the layout plot |
| rtl/ | the logic in SystemVerilog, one module a file |
| model/ | the real-number SystemVerilog model of the analog part and its testbenches |
| benches/ | the bench modules, their measurements, the d_cosim wrapper and the block testbenches |
| tests/ | unit tests, the logic testbenches, test cases and planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | block contract, logic guide, design review, design notes and plots |
