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

The oscillator core and both capacitor banks are drawn (layout/qvco_core.py) and every bench that holds the core simulates its extraction: `make layout` draws build/layout/qvco_core.gds, `signoff extract` extracts it (capacitance only) and the fingers of each transistor are merged back into one device. "Extracted" below means the extracted core with the other blocks as schematic; the coils stay pi models outside the drawn cell. Unless a line says otherwise, each figure comes from the clean-clone sign-off run of .ci/run on the design as committed (build/signoff/gayqo and build/signoff/qvco_core, corners of the specification: tt 1.8 V 27 C, ss 1.71 V 125 C with resistors and capacitors high, ff 1.89 V -40 C with them low). Mismatch rows ran 8 fixed-seed samples.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| osc_fmin (bank 15, code 0) | at most 3.12 GHz | 2.898 | 2.737 | 3.080 | osc, extracted |
| osc_fmax (bank 0, code 255) | at least 3.28 GHz | 3.581 | 3.372 | 3.784 | osc, extracted |
| osc_overlap | at least 25 % | 59.8 | 30.5 | 80.1 | osc, extracted |
| osc_dnl (own row, carries and an odd-even step) | -0.5 to 0.5 LSB | 0.24 | 0.30 | 0.28 | osc, extracted |
| mode_start (worse of banks 15 and 0, code 0) | 80 to 100 deg | 89.54 | 89.56 | 89.49 | mode, extracted |
| core_quad_error (drawn core alone between its coils) | at most 2 deg | 0.318 | 0.277 | 0.346 | core, extracted |
| quad_error | at most 3 deg | 0.311 | 1.154 | 0.367 | quad, extracted |
| quad_error_mismatch (worst of 8 samples at tt) | at most 3 deg | 2.134 (8 samples, 0.192 to 2.134) | | | quad, extracted |
| duty_low (worst of 8 samples) | at least 48 % | 49.74 | 49.49 | 49.74 | duty, swing from the extracted core, converter schematic |
| duty_high (worst of 8 samples) | at most 52 % | 50.26 | 50.44 | 50.26 | duty, swing from the extracted core, converter schematic |
| div_fmax | at least 4.0 GHz | 4.60 | 4.60 | 4.60 | div, schematic |
| loop.locked | 1 | 1 | 1 | 1 | loop, settling run, phase model fitted to the extracted core |
| loop.count_ok, sign_ok | 1 | 1, 1 | 1, 1 | 1, 1 | loop, transistor step run, extracted |
| loop.power_mw | at most 45 mW (tt) | 27.872 | 26.516 | 29.795 | loop, transistor step run, extracted |
| loop.dj_pp_ps | at most 4 ps | 1.219 (model 1.818) | 1.038 (model 0.829) | 1.139 (model 1.171) | loop, transistor DJ run, extracted |
| loop.agreement_pct | at most 20 % | 1.66 | 2.61 | 2.73 | loop, step run against the model, extracted |
| lock_time | at most 20 us | 18.08 | 17.96 | 17.56 | model, fitted to the extracted core |
| peaking | at most 2 dB | 0.26 | 0.33 | 0.27 | model, fitted to the extracted core |
| bandwidth | at most 10 MHz | 0.66 | 0.49 | 1.02 | model, fitted to the extracted core |
| model_invariants, search_runoff | 0, 1 | 0, 1 | 0, 1 | 0, 1 | model |
| logic_cases, logic_failures, logic_reset | at least 6, 0, 0 | 20, 0, 0 | | | logic, RTL in Icarus around the model |

The loop's `locked` comes from the settling run of the two-run form (transistor DAC, detector, buffers, bias and logic around a phase model fitted to the lock band of the extracted core). In the clean-clone run the phase first changes sign at cycle 16, 16 and 11 at tt, ss and ff, the logic shifts from gear 2 into tracking by itself at cycle 100 or 101, and the last 32 cycles hold 1.08, 0.89 and 1.38 ps peak to peak. The DJ run's model figure is the model's peak to peak over the same window. The lock code sits at 187.96 (tt, bank 8), 95.63 (ss, bank 3) and 135.24 (ff, bank 13), with a local gain of 0.339, 0.284 and 0.443 MHz a code. The plot shows the tt settling run of the clean-clone run.

![Lock transient at tt](doc/lock_transient_tt.png)

| Oscillator at 3.2 GHz (osc bench, extracted, clean-clone run) | tt | ss | ff |
|---|---|---|---|
| Bank and fine code | 8, 186.5 | 3, 93.2 | 13, 133.8 |
| m | 2.43 | 1.62 | 1.93 |
| Fine range, least to most over the bands | 78.2 to 85.2 MHz | 58.4 to 64.7 MHz | 88.5 to 109.7 MHz |
| Bank steps | 30.4 to 50.0 MHz | 28.8 to 47.2 MHz | 31.1 to 52.3 MHz |
| Fine-gain ratio | 1.04 | 1.04 | 1.06 |
| Swing a node | 0.36 to 0.67 V | 0.29 to 0.68 V | 0.39 to 0.68 V |

Extraction lowered every band by about 4.5 % against the schematic with its wire-load estimates, and it shrank the fine range more than the frequency alone explains (Design notes, section Drawn core), so the fine range at ss now sets the overlap (30.5 % at bank 0 to 1, against the 25 % of the row). Both benches put 3.2 GHz in the same bank, and the loop bench's lock code sits 1.4 to 2.4 codes above the osc bench's, because the loop bench reads its lock band at 1/100 of a cycle, where the trapezoidal rule runs the tanks about 0.8 MHz slower than at the 1/200 of the osc bench's fine law.

![Tuning curves at tt](doc/tuning_curves_tt.png)

### The drawn core

![Layout of qvco_core](doc/layout_qvco_core.png)

qvco_core is 243.0 x 124.8 um, 30332 um² (`signoff run signoff/qvco_core.toml`, LVS figure of the clean-clone run), and its extraction adds 1301.3 fF of wiring capacitance in all (pex figure of the same run). The I and Q tanks are one drawn tank placed twice, the Q tank mirrored about the cell's vertical axis; each bank sits beside its tank with each bit's switch at the differential centre of its units, and the coil terminals are pins at the cell's edge. DRC has zero errors in both decks, LVS matches, and the planted layout fault (the two I crossings to the Q coupling gates swapped, tests/faults/layout_crossed_coupling.patch) is refused by LVS. The mode bench on the extracted core also ran at the four crossing corners (make crossings, doc/crossings.md), with I leading Q by 89.49 to 89.74 degrees everywhere.

| CPU a corner (clean-clone run, 8 cores) | tt | ss | ff | Budget |
|---|---|---|---|---|
| osc | 791 s | 813 s | 792 s | 20 min |
| mode | 393 s | 391 s | 363 s | 6 min |
| quad, nominal (8 samples at tt: 306 to 379 s each) | 355 s | 307 s | 310 s | 5 min, and 15 for the 8 samples |
| duty, one sample (8 samples a corner) | 47 to 69 s | 51 to 73 s | 58 to 73 s | 3 min a sample |
| div | 184 s | 180 s | 214 s | 5 min |
| model | 475 s | 434 s | 659 s | 15 min |
| loop | 2253 s (24 min of wall time) | 2632 s (29 min) | 2130 s (20 min) | 60 min |
| core (signoff/qvco_core.toml) | 58 s | 117 s | 111 s | |
| logic | 7 s, one corner | | | |

The whole clean-clone .ci/run took 46.5 minutes of wall time on 8 cores, against a budget of 75. The loop bench is within its 60 minutes of CPU a corner since its whole-deck runs step at 1/100 of a cycle and its settling run at 20 ps for 224 cycles. The mode bench, the quad bench and its mismatch samples are over their budgets, which is open in signoff/pending.

The whole specification table and every open item are in signoff/pending, which `make test` prints at its end. Among them: the flow of the logic and its rows, the noise budget and jitter_rms, the datasheet, the divider chain and the detector testbench at the slow-cold crossing corner, and the later steps (quadrature trim and a 3.0 GHz mode). The two stretch rows (quadrature error of 1.5 degrees, jitter of 1.0 ps) gate nothing.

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
| make flow | gayqo_ctrl through the stock OpenROAD flow on sky130hd, then OpenSTA on the routed design at the slow and fast corners (build/flow) |
| make budget | the phase noise by source and each source's share of the integrated jitter, from the latest model run at tt, as doc/phase_noise_tt.png (needs matplotlib) |
| make datasheet | doc/datasheet.md from the latest sign-off runs in build/signoff/ and the plots in doc/ |
| make crossings | the five block testbenches, the div bench and the mode bench at tt, ss, ff and the four crossing corners, written into the Crossing corners document |
| make unit | measurement tests (pytest) |
| make logic | the filter testbench and the self-checking logic bench in Icarus |
| make synth | the logic through Yosys |
| make cosim | the d_cosim round trip with the logic in Icarus |
| make test | everything above, then sign-off and the open list |

The benches quad, duty and div have no target of their own: run them with `signoff sim signoff/gayqo.toml quad --corner tt` (add `--samples 8` for the mismatch run).

## How the benches work

benches/blocks.py is the one entry that signoff calls: `python3 benches/blocks.py NAME` runs main() of benches/NAME.py. Every deck that feeds a fit or a preset uses a maximum step of 1.5625 ps (1/200 of a 3.2 GHz cycle), except that the loop bench runs all its whole-deck runs (tune, lock band, step and DJ runs) at 1/100 of a cycle, so that the lock band and the runs that it places share one trapezoidal shift, and the quad and mode benches run every deck at 1/100 of a cycle. Every ngspice run uses one thread.

- osc runs the oscillator deck (both tanks, coils, DAC, bias, both CML dividers and the four converters with sampler loads) for every band at fine codes 0 and 255 at 1/100 of a cycle, and states the trap shift of that step (about 1 MHz). It reads the DNL at the major carries on settled tanks at 1/200 of a cycle.
- mode settles the tanks at fine code 0, mirrors the Q tank's state so that Q leads I, runs 37 ns, judges the lead from 35 to 37 ns, and prints the worse lead of banks 15 and 0.
- quad starts the whole analog deck from each corner's codes, moves the fine code where a 6 ns probe lands more than 2 MHz from 3.2 GHz, and reads the four converter outputs from 38 ns after the kick, once the converters' coupling bias has settled. A corner without starting codes falls back to the search of benches/tune.py.
- duty reads the smallest tank swing at its corner, then drives each converter alone through the tank's source impedance at that swing and searches its 4-bit trim.
- carry settles the whole deck at bank 3, code 121, then steps the code from 127 to 128, 128 to 127 and 121 to 129 through the code-line buffers and prints each step's cycle-by-cycle frequency, largest deviation and phase hit. No row reads it.
- core runs the drawn qvco_core alone between its two coils, its tails from the real DAC and bias, for the row core_quad_error of signoff/qvco_core.toml (`signoff sim signoff/qvco_core.toml core --corner tt`). It starts from fixed codes per corner, and where the tanks land more than 10 MHz from 3.2 GHz it corrects at most twice: first the bank, from 1/f² being linear in the bank, with the code that puts 3.2 GHz nearest the middle of the range, then the code alone. It reads the quadrature error between the differential tank voltages as quad reads it between the converter outputs, on the ports only, so the same bench runs on the extracted core.
- div drives the whole divider chain through a source impedance at a fixed list of frequencies and reports the highest that still divides by exactly 32.
- model fits the band table and fine law (banks 0, 8 and 15), the cold-start time, the divider delay and the detector offset at its corner, and runs model/ around the real logic: lock from enable with the band search, the run-off case and the jitter transfer of the tracking gear. At tt it also runs the noise budget (benches/noise.py) and the locked loop with those sources as seeded noise for 65,536 reference cycles, for jitter_rms_ps.
- flow runs `make flow` when build/flow is missing or older than rtl/ and flow/, then reads the route and antenna violations from the flow's logs and the setup and hold slack of each corner from OpenSTA on the routed design.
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
