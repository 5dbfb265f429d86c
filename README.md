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
              │      └──► cml2cmos ─► clk0, clk180         └──► cml2cmos ─► clk90, clk270
              ▼
       tspc_div2 ×4 ─► fb (100 MHz) ─► bbpd
```

## Results

The oscillator core and both capacitor banks are drawn (layout/qvco_core.py) and every bench that holds the core simulates its extraction: `make layout` draws build/layout/qvco_core.gds, `signoff extract` extracts it (capacitance only) and the fingers of each transistor are merged back into one device. "Extracted" below means the extracted core with the other blocks as schematic; the coils stay pi models outside the drawn cell. The rows table below comes from the clean-clone sign-off run of .ci/run on commit a4211a5, and the sections after it, unless a line names another run, from that on commit d2c357d, before the bias of n+ diffusion (build/signoff/gayqo and build/signoff/qvco_core, corners of the specification: tt 1.8 V 27 C, ss 1.71 V 125 C with resistors and capacitors high, ff 1.89 V -40 C with them low). Both configurations signed off with SIGNOFF PASS, and all four planted faults were caught. Mismatch rows ran 8 fixed-seed samples. The datasheet (doc/datasheet.md) was rebuilt from the run of commit a4211a5.

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| osc_fmin (bank 15, code 0) | at most 3.12 GHz | 2.902 | 2.743 | 3.083 | osc, extracted |
| osc_fmax (bank 0, code 255) | at least 3.28 GHz | 3.601 | 3.380 | 3.808 | osc, extracted |
| osc_overlap | at least 25 % | 80.0 | 42.6 | 104.0 | osc, extracted |
| osc_dnl (own row, carries and an odd-even step) | -0.5 to 0.5 LSB | 0.23 | 0.24 | -0.20 | osc, extracted |
| mode_start (worse of banks 15 and 0, code 0) | 80 to 100 deg | 89.55 | 89.57 | 89.50 | mode, extracted |
| core_quad_error (drawn core alone between its coils) | at most 2 deg | 0.310 | 0.280 | 0.327 | core, extracted (signoff/qvco_core.toml) |
| quad_error (at the duty-trimmed codes) | at most 3 deg | 0.303 | 0.423 | 0.334 | quad, extracted |
| quad_error_mismatch (8 samples at tt, each at its own duty-trimmed codes) | at most 3 deg | 2.385 worst (samples 2.385, 1.129, 1.641, 1.448, 0.606, 1.695, 1.064, 0.771) | | | quad, extracted |
| quad_error_trimmed, quad_error_trimmed_mismatch (own stretch rows, after the quadrature trim) | at most 1.5 deg | 0.355; samples 0.280, 0.527, 0.258, 0.164, 0.136, 0.320, 0.155, 0.271 | 0.085 | 0.273 | quad, extracted |
| duty_low, duty_high (worst of 8 samples a corner) | 48 to 52 % | 49.834 to 50.220 | 49.532 to 50.398 | 49.911 to 50.136 | duty, swing from the extracted core, converter schematic |
| duty after a trim at 27 C and 1.8 V, read at -40 C, 1.89 V and at 125 C, 1.71 V (no row, 8 samples a corner) | | cold 49.559 to 49.972, hot 49.686 to 50.432 | cold 49.551 to 50.183, hot 49.891 to 50.731 | cold 49.911 to 50.242, hot 49.584 to 50.369 | duty, as above |
| div_fmax | at least 4.0 GHz | 4.60 | 4.60 | 4.60 | div, schematic |
| loop.locked | 1 | 1 | 1 | 1 | loop, settling run, phase model fitted to the extracted core |
| loop.count_ok, sign_ok | 1 | 1, 1 | 1, 1 | 1, 1 | loop, transistor step run, extracted |
| loop.power_mw | at most 45 mW (tt) | 38.320 | 35.192 | 41.194 | loop, transistor step run, extracted |
| loop.dj_pp_ps (worse of the DJ runs at the natural lock code and at the major carry) | at most 4 ps | 1.266 (natural 1.092, carry 1.266) | 1.521 (natural 1.104, carry 1.521) | 2.771 (natural 2.771, carry 1.572) | loop, transistor DJ runs, extracted |
| carry_hit (own row, worst of the steps 127 to 128, 128 to 127 and 121 to 129 at the corner's lock bank) | at most 0.5 ps | 0.446 | 0.324 | 0.432 | carry, extracted |
| loop.agreement_pct | at most 20 % | 1.55 | 0.21 | 2.91 | loop, step run against the model, extracted |
| lock_time | at most 20 us | 17.43 | 17.73 | 17.51 | model, fitted to the extracted core |
| peaking (largest of the readings at 0.1, 0.3, 1, 2, 5, 10, 20 and 33 MHz; the transfer between 0.3 and 1 MHz was not read, so the peak can be higher) | at most 2 dB | 0.17 | 0.21 | 0.28 | model, fitted to the extracted core |
| bandwidth | at most 10 MHz | 1.06 | 0.61 | 1.25 | model, fitted to the extracted core |
| jitter_rms (10 kHz to 50 MHz, worst of 8 seeds, stretch 1.0 ps) | at most 1.5 ps (tt) | 0.431 | 0.374 | 0.526 | model with each corner's own noise budget, extracted core; an estimate from simulated sensitivities and device noise |
| lock_hold, lock_hold_2x (own rows, seeds of 8 that held lock at the budget and at twice its noise power) | at least 8, 8 | 8, 8 | 8, 8 | 8, 8 | model, locked noisy run, extracted core |
| model_invariants, search_runoff | 0, 1 | 0, 1 | 0, 1 | 0, 1 | model |
| logic_cases, logic_failures, logic_reset | at least 6, 0, 0 | 114, 0, 0 | | | logic, RTL in Icarus around the model |
| flow_route, flow_antenna | 0, 0 | 0, 0 | | | flow, routed logic (OpenROAD, sky130hd) |
| flow_setup, flow_hold (5 % derate) | at least 0 ns | setup 0.3669, hold 0.1020 (worst of the slow and fast corners) | | | flow, OpenSTA on the routed logic |
| dac_span (own row, least coupling-tail span of the two tanks) | at least 1.0 mA | 1.551 | 1.512 | 1.549 | dac, fine DAC and bias schematic at DC |
| dac_dnl (own row, worst static step of the four outputs) | -0.5 to 0.5 LSB | -0.024 | 0.055 | -0.063 | dac, fine DAC and bias schematic at DC |

The loop's `locked` comes from the settling run of the two-run form (transistor DAC, detector, buffers, bias and logic around a phase model fitted to the lock band of the extracted core). In the clean-clone run of commit d2c357d the phase first changes sign at cycle 21, 24 and 15 at tt, ss and ff, the logic shifts from gear 2 into tracking by itself (cycle 99 at tt), and the last 32 of the 176 cycles hold 1.147, 0.920 and 1.552 ps peak to peak. The DJ run at the natural lock code lasts 16, 15 and 12 cycles at tt, ss and ff, and the one at the major carry 11, 12 and 21, each placed by the model's pattern at the tracking Ki of 1/256. The carry run's reference is 99.464, 100.450 and 99.945 MHz, set from the tank's mean frequency with the code toggling 127/128 on every reference period (a mean hit of -0.170, -0.220 and -0.047 ps a toggle), and the run drifts by -0.052, -0.042 and +0.015 ps a cycle. The lock code sits at 176.27 (tt, bank 8), 73.41 (ss, bank 3) and 131.26 (ff, bank 13), with a local gain of 0.354, 0.261 and 0.461 MHz a code; the node shunt and gmin that every deck now carries moved these codes down by 5 to 22 codes against the run of commit 092c3dc. These lock codes and cycle counts predate the bias of n+ diffusion; in the run of commit a4211a5 the lock code sits at 165.37 (tt, bank 8), 76.51 (ss, bank 3) and 119.87 (ff, bank 13), with a local gain of 0.374, 0.269 and 0.469 MHz a code. The plot shows the tt settling run of the run of commit a4211a5.

![Lock transient at tt](doc/lock_transient_tt.png)

| Oscillator at 3.2 GHz (osc bench, extracted, clean-clone run of commit a4211a5) | tt | ss | ff |
|---|---|---|---|
| Bank and fine code | 8, 163.2 | 3, 74.7 | 13, 118.7 |
| m | 2.23 | 1.55 | 1.84 |
| Fine range, least to most over the bands | 89.1 to 91.7 MHz | 60.1 to 68.8 MHz | 98.5 to 120.7 MHz |
| Bank steps | 30.3 to 50.5 MHz | 28.8 to 47.0 MHz | 31.2 to 53.2 MHz |
| Fine-gain ratio | 1.10 | 1.05 | 1.15 |
| Swing a node | 0.43 to 0.73 V | 0.34 to 0.74 V | 0.45 to 0.76 V |

Extraction lowered every band by about 4.5 % against the schematic with its wire-load estimates, and it shrank the fine range more than the frequency alone explains (Design notes, section Drawn core), so the fine range at ss sets the overlap among the sign-off corners (42.6 % in the run of commit a4211a5, against the 25 % of the row); over the crossings of supply and temperature the least is 29.9 % at ss transistors and passives with 1.71 V and -40 C (Supply and temperature crossings). Both benches put 3.2 GHz in the same bank, and the loop bench's lock code sits 1 to 2 codes above the osc bench's (2.2 at tt, 1.8 at ss and 1.2 at ff in the run of commit a4211a5), because the loop bench reads its lock band at 1/100 of a cycle, where the trapezoidal rule runs the tanks about 0.8 MHz slower than at the 1/200 of the osc bench's fine law.

![Tuning curves at tt](doc/tuning_curves_tt.png)

`make osc TEMP=125` on commit b7142bd, whose benches are those of the clean-clone run (development run, tt process and 1.8 V at 125 C, extracted core) reads fmin 2.900 GHz, fmax 3.570 GHz, an overlap of 74.9 % at its least and an osc DNL of 0.19 LSB, quad_error 0.317 degree at the duty-trimmed codes (0.311 untrimmed), and a free-running oscillator with a white FM c of 4.2e-19 s and a flicker FM h of 3.5e6 Hz² (coupling pairs -116.0 dBc/Hz and the fine DAC -116.3 dBc/Hz at 1 MHz, estimates from the ISF and .noise). The three benches took 1208, 180 and 700 s of CPU and 10.3 minutes of wall time side by side.

### The drawn core

![Layout of qvco_core](doc/layout_qvco_core.png)

qvco_core is 243.0 x 124.8 um, 30332 um² (`signoff run signoff/qvco_core.toml`, LVS figure of the clean-clone run), and its extraction adds 1301.3 fF of wiring capacitance in all (pex figure of the same run). The I and Q tanks are one drawn tank placed twice, the Q tank mirrored about the cell's vertical axis; each bank sits beside its tank with each bit's switch at the differential centre of its units, and the coil terminals are pins at the cell's edge. DRC has zero errors in both decks, LVS matches, and the planted layout fault (the two I crossings to the Q coupling gates swapped, tests/faults/layout_crossed_coupling.patch) is refused by LVS. The mode bench on the extracted core also ran at the four crossing corners (make crossings, doc/crossings.md), with I leading Q by 89.49 to 89.74 degrees everywhere.

| CPU a corner (clean-clone run of commit 6e4e70d, 8 cores at a load of about 20) | tt | ss | ff |
|---|---|---|---|
| osc | 382 s | 385 s | 413 s |
| mode | 110 s | 103 s | 108 s |
| quad, nominal (8 samples at tt: 101 to 132 s each, 912 s in all) | 118 s | 131 s | 144 s |
| duty, one sample (8 samples a corner) | 41 to 48 s, 365 s in all | 49 to 59 s, 431 s in all | 52 to 81 s, 518 s in all |
| div | 125 s | 125 s | 172 s |
| dac | 3 s | 3 s | 31 s |
| carry | 262 s | 251 s | 178 s |
| model (of it the noise budget) | 852 s (338 s) | 884 s (332 s) | 985 s (334 s) |
| loop (of it the DJ run, the carry DJ run) | 2339 s (523 s, 415 s) | 2243 s (476 s, 385 s) | 2404 s (388 s, 547 s) |
| flow (no corners) | 818 s | | |
| core (signoff/qvco_core.toml) | 39 s | 81 s | 80 s |
| logic | 26 s, one corner | | |
| planted faults (dac and div benches at every corner, logic) | 395 s in all | | |

The whole clean-clone .ci/run of commit 6e4e70d took 38.0 minutes of wall time (2279 s) on this machine's 8 cores, within the budget of 75, and it passed (SIGNOFF PASS on both configurations, every planted fault caught). The benches' CPU adds up to about 274 minutes, against a budget of about 200, which stays open in signoff/pending (bench_cpu). The clean-clone run of commit a4211a5 took 48.2 minutes of wall time (2893 s), passed in the same way, and its benches printed about 335 CPU-minutes (the loop bench 152, the model bench 61). The benches take very different CPU from day to day on this machine: the run of commit 1f347aa, before the quadrature trim, took 58.6 minutes and about 430 CPU-minutes (the loop bench 3682, 3349 and 3808 s), and the run of commit 88497c5, whose benches are those of commit 6e4e70d, took every bench about 1.9 times the CPU of that run and failed after 110 minutes, which is why each bench's time-out in signoff/gayqo.toml is about three times its loaded wall time on a fast day (Design notes, section Sign-off runs). signoff starts the bench runs in the order of the rows on 8 workers, so the loop and model benches, whose chains set the end, start behind the osc, quad, duty and div runs, and in the run of commit 6e4e70d the loop benches then ran 21 to 25 minutes at a load of about 20. CPU read at that load is well above an idle machine's: the loop bench took 1839 s at tt and the model bench 639 s on a machine loaded about 2 to 5 times (development runs of commit 6c02a2f, whose benches are those of commit 6e4e70d). The clean-clone run of commit ebe93ad, whose benches and circuits are those of commit 6e4e70d, passed in 48.9 minutes (2935 s) with about 331 CPU-minutes, while development runs at the lowest priority shared the machine.

### Noise and integrated jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so the integrated jitter is an estimate from simulated sensitivities and device noise. At every corner the model bench runs the noise budget (benches/noise.py) on the extracted core at that corner's known codes, which are the loop bench's lock codes (bank 8, code 176 at tt, bank 3, code 73 at ss and bank 13, code 131 at ff). The impulse sensitivity of every tank and tail node comes from 32 small charge kicks in one transient against an unkicked run, and the noise of the core pairs, coupling pairs, tail cascodes and tank loss from .noise of each device at 16 bias points of a settled cycle. The DAC's and the bias block's current noise comes from .noise at the lock code, taken to frequency through gains measured by injecting current into the tails. The detector, the divider and the reference enter as jitter on the detector's decision, the reference with an assumed floor of -150 dBc/Hz. The model then runs the locked loop with these sources as seeded noise for 65,536 reference cycles after 1,024 of settling, with seeds 1 to 8, at the budget and again at twice its noise power, and integrates the phase of fb from 10 kHz to 50 MHz.

| Source, free-running at 3.2 GHz (model bench at tt, run of commit 092c3dc) | L at 100 kHz | L at 1 MHz | Share through a first-order loop at 0.94 MHz |
|---|---|---|---|
| bias block | -76.2 dBc/Hz | -101.4 dBc/Hz | 78 % (0.90 ps) |
| fine DAC | -81.9 dBc/Hz | -109.6 dBc/Hz | 17 % (0.42 ps) |
| coupling pairs | -95.4 dBc/Hz | -115.8 dBc/Hz | 2.1 % |
| tail cascodes | -97.3 dBc/Hz | -117.3 dBc/Hz | 1.4 % |
| tank loss | -106.0 dBc/Hz | -126.0 dBc/Hz | 0.2 % |
| core pairs | -108.5 dBc/Hz | -128.8 dBc/Hz | 0.1 % |
| detector, divider, reference | 0.05, 0.16 and 0.50 ps on the decision | | 0.8 % in all |

The shares in the table come from `make budget` on that run (benches/budget.py); on the model run of commit d2c357d at tt it gives the bias block 81.2 % (0.811 ps), the fine DAC 13.3 % (0.328 ps), the coupling pairs 2.7 % and the tails 1.4 %, with 0.900 ps in all through a first-order loop at 1.02 MHz, which takes each source through a first-order loop at the model's tracking bandwidth. They overstate the flicker, because the tracking gear's integral path suppresses it further.

| Noise budget (model bench, extracted core, run of commit 092c3dc) | tt | ss | ff |
|---|---|---|---|
| White FM c | 5.74e-19 s | 3.82e-19 s | 5.12e-19 s |
| Flicker FM h | 5.96e7 Hz² | 3.69e6 Hz² | 4.66e7 Hz² |
| Timing noise at the detector's decision | 0.530 ps | 0.550 ps | 0.528 ps |
| Bias block at 100 kHz and 1 MHz | -76.2, -101.4 dBc/Hz | -94.2, -115.1 dBc/Hz | -76.6, -102.3 dBc/Hz |
| Fine DAC at 100 kHz and 1 MHz | -81.9, -109.6 dBc/Hz | -87.7, -114.1 dBc/Hz | -86.6, -114.2 dBc/Hz |

The bias block's flicker, mirrored about 63 times into every tail, dominates at tt and ff, even after its devices were made three times larger for about a ninth of their flicker (Design notes, section Noise). At ss the core and coupling tails' gains nearly cancel for a common change of the tails at that corner's m of 1.62, so the bias block falls behind the DAC, and the ss flicker is about 16 times lower than at tt. With the whole loop the model reads jitter_rms = 0.582 ps at tt in the clean-clone run of commit d2c357d, the worst of 8 seeds (0.567 to 0.582 ps), against 1.5 ps and the stretch goal of 1.0 ps, of which the noiseless limit cycle alone gives 0.281 ps. At twice the noise power the worst seed reads 0.892 ps. `make budget` redraws the plot from the latest model run at tt.

![Phase noise at tt by source](doc/phase_noise_tt.png)

### Staying locked

A bang-bang loop under flicker noise sees long runs of one sign with its phase only a few picoseconds off, so a run of one sign is not a loss of lock. A run of 128 cycles (the back-off run) shifts the filter one gear faster with the bank and the integral kept, locked falls with it, and lock is declared again after the hand-over back to the tracking gear. Loss of lock, and the band search that auto relock runs, come only from a cycle slip (fb counted against the reference over 256-cycle windows, more than one count off) or from the mean code at a rail, where locked falls at once. The tracking gear's integral gain is 1/256 code a cycle, which follows the flicker's wander (Design notes, section Logic).

| Locked noisy model, 8 seeds (model bench, extracted core, clean-clone run of commit d2c357d) | tt | ss | ff |
|---|---|---|---|
| Seeds that held lock at the budget | 8 of 8 | 8 of 8 | 8 of 8 |
| Seeds that held lock at twice the noise power | 8 of 8 | 8 of 8 | 8 of 8 |
| Integrated jitter at the budget, least to worst seed | 0.567 to 0.582 ps | 0.377 to 0.388 ps | 0.532 to 0.543 ps |
| Integrated jitter at twice the noise power | 0.844 to 0.892 ps | 0.497 to 0.513 ps | 0.720 to 0.741 ps |
| Noiseless limit cycle alone | 0.281 ps | 0.249 ps | 0.370 ps |

A seed holds lock when the loop locks from enable and, from the first lock on through 1,024 cycles of settling and the 65,536 recorded cycles, locked never falls, no loss is flagged and the sequencer never leaves RUN. In the run of commit 092c3dc no seed backed off at any corner or noise power; the run of commit d2c357d prints no back-off count. Even at twice the noise power the worst seed stays within the 1.5 ps of the specification's row.

Every event that can reach a running loop has a case at the tt, ss and ff models in the logic bench (bench logic of the same sign-off run, the RTL in Icarus around the model with the committed parameters of tests/cases/), so every figure below is a model figure. Recovery runs from the event, or from the point that the second column names, to locked asserted again, the last column is the clock's largest deviation from 32 times the reference over the three corners until then, and the fine code span is the widest range of the fine code at any corner over the same time. cal_fail stayed low in every case. The Loop logic guide (doc/logic.md) describes each event.

| Event | Recovery from | tt | ss | ff | Bank | Fine code span | Clock |
|---|---|---|---|---|---|---|---|
| reference phase step +30 ps | event | 4.72 µs (1 back-off) | 4.75 µs (1 back-off) | 4.54 µs (1 back-off) | kept | 3 codes | -0.66 to +0.71 MHz |
| reference phase step -30 ps | event | 4.68 µs (1 back-off) | 4.71 µs (1 back-off) | 4.23 µs (1 back-off) | kept | 4 codes | -0.74 to +0.71 MHz |
| reference phase step +100 ps | event | 3.25 µs (1 back-off) | 4.28 µs (1 back-off) | 3.81 µs (1 back-off) | kept | 5 codes | -1.10 to +0.71 MHz |
| reference phase step -100 ps | event | 3.80 µs (1 back-off) | 3.97 µs (1 back-off) | 3.47 µs (1 back-off) | kept | 5 codes | -0.66 to +1.15 MHz |
| reference phase step +300 ps | event | 6.11 µs (1 back-off) | 7.93 µs (2 back-offs) | 4.40 µs (1 back-off) | kept | 18 codes | -2.03 to +2.31 MHz |
| reference phase step -300 ps | event | 5.52 µs (1 back-off) | 7.90 µs (2 back-offs) | 5.38 µs (1 back-off) | kept | 19 codes | -2.51 to +2.07 MHz |
| oscillator step +0.3 code | event | held | held | held | kept | 2 codes | -0.29 to +0.41 MHz |
| oscillator step -0.3 code | event | held | 3.26 µs (1 back-off) | held | kept | 3 codes | -0.34 to +0.43 MHz |
| reference step +50 ppm | event | 3.43 µs (1 back-off) | 3.63 µs (1 back-off) | 3.30 µs (1 back-off) | kept | 4 codes | -0.82 to +0.99 MHz |
| reference step -50 ppm | event | 3.05 µs (1 back-off) | 3.62 µs (1 back-off) | 3.31 µs (1 back-off) | kept | 4 codes | -0.74 to +0.71 MHz |
| reference step +1000 ppm | event | 11.19 µs (3 back-offs) | 12.39 µs (3 back-offs) | 9.29 µs (2 back-offs) | kept | 79 codes | -11.64 to +9.33 MHz |
| reference step -1000 ppm | event | 11.60 µs (3 back-offs) | 12.36 µs (3 back-offs) | 9.29 µs (2 back-offs) | kept | 78 codes | -8.85 to +11.20 MHz |
| register writes in lock | event | held | held | held | kept | 1 codes | -0.23 to +0.35 MHz |
| manual mode entered and left | exit | 5.32 µs | 5.65 µs | 5.24 µs | kept | 92 codes | -10.55 to +22.87 MHz |
| reference phase jump of 3 ns | event | 9.93 µs (2 back-offs) | 11.40 µs (3 back-offs) | 8.87 µs (2 back-offs) | kept | 75 codes | -9.27 to +10.51 MHz |
| 3 fb pulses dropped (cycle slip) | event | 18.16 µs (search) | 18.82 µs (search) | 18.46 µs (search) | new search | 97 codes | -199.20 to +181.62 MHz |
| enable cleared for 2 cycles in lock | re-enable | 17.15 µs (search) | 17.74 µs (search) | 17.42 µs (search) | new search | 115 codes | -199.20 to +181.62 MHz |
| reset in lock | release | 17.21 µs (search) | 17.89 µs (search) | 17.43 µs (search) | new search | 118 codes | -201.31 to +181.62 MHz |
| drift to the bottom rail | rail | 16.82 µs (search) | 17.67 µs (search) | 16.71 µs (search) | new search | 252 codes | -167.56 to +235.93 MHz |
| enable cleared for 2 cycles in an auto-relock search | re-enable | 17.67 µs (search) | 17.99 µs (search) | 16.94 µs (search) | new search | 118 codes | -233.10 to +124.47 MHz |
| enable cleared for 2 cycles in trial 1 | re-enable | 17.44 µs (search) | 17.84 µs (search) | 17.62 µs (search) | new search | 122 codes | -201.31 to +181.62 MHz |
| enable cleared for 3 us in trial 1 | re-enable | 17.11 µs (search) | 18.19 µs (search) | 17.28 µs (search) | new search | 122 codes | -201.31 to +181.62 MHz |
| enable cleared for 2 cycles in trial 2 | re-enable | 17.62 µs (search) | 17.85 µs (search) | 17.53 µs (search) | new search | 120 codes | -201.31 to +181.62 MHz |
| enable cleared for 3 us in trial 2 | re-enable | 17.28 µs (search) | 17.83 µs (search) | 17.53 µs (search) | new search | 120 codes | -201.31 to +181.62 MHz |
| enable cleared for 2 cycles in trial 3 | re-enable | 17.01 µs (search) | 17.89 µs (search) | 17.24 µs (search) | new search | 123 codes | -201.31 to +181.62 MHz |
| enable cleared for 3 us in trial 3 | re-enable | 17.35 µs (search) | 17.59 µs (search) | 17.24 µs (search) | new search | 123 codes | -201.31 to +181.62 MHz |
| enable cleared for 2 cycles in trial 4 | re-enable | 17.25 µs (search) | 17.75 µs (search) | 17.07 µs (search) | new search | 118 codes | -201.31 to +181.62 MHz |
| enable cleared for 3 us in trial 4 | re-enable | 17.25 µs (search) | 18.07 µs (search) | 17.08 µs (search) | new search | 118 codes | -201.31 to +181.62 MHz |

### Logic, power and area

gayqo_ctrl goes through the kit's stock OpenROAD flow on sky130hd (`make flow`, started in the background by `make test` and read by the flow bench) with no route or antenna violation. OpenSTA on the routed design with its parasitics gives 0.2545 ns of setup slack at the slow corner, on the path from the search code's register through its select to the port fine[0], which must settle within half a cycle, and 0.1111 ns of hold slack at the fast corner, with the 5 % derate (clean-clone run of commit d2c357d; the path names come from the run of commit 092c3dc). The clean-clone run of commit 6e4e70d read 0.3669 ns of setup slack and 0.1020 ns of hold slack, and its flow took 818 s of CPU. Every cell is padded by one site and global routing keeps 80 % of met1 for pin access, so detailed routing starts from about 1,300 violations instead of about 3,000 and the flow takes 1736 s of CPU. The sequencer now registers the selects of the code lines from its next state; before that, the decode of its state on the way to fine[7] missed by 0.018 ns (Design notes, section Logic). The input early is constrained from the detector's clock-to-output of 0.43 ns, so the retime of early on the falling edge is timed. The flow's extraction has one set of rules, so the slow corner is not at maximum RC. The logic has about 49,100 um² of cells (688 flops) on a die of 109,237 um² (development run of the flow), and the flow estimates 8.72 mW at tt with its default switching activity (6.93 and 10.10 mW at the slow and fast corners). With the analog blocks' 32.53 mW in lock at tt (loop bench), the whole IP draws about 41.3 mW, against the 45 mW limit on the analog blocks and a plan of 2.0 mW for the logic.

### Open items

Every open item is in signoff/pending, which `make test` prints at its end:

- The benches' CPU adds up to about 335 minutes against about 200 (the clean-clone run of commit a4211a5 took 48.2 minutes of wall time, within its 75).
- At the slow-cold crossing corner the detector turns up to 3.6 ps late, which its testbench reads as a miss.
- The lock detector's work (every slip seen, recovery without a full search, lock time over band placements) is not built.
- The 3.0 GHz mode is built only in the logic and the model. The mode register restarts the start-up on a change and the loop model divides by 30, but the mode line of pll_analog drives nothing yet. The second attempts at the mode capacitor and at a divide-by-30 path worked in development runs, but the capacitor was not run through the quad, loop and carry benches and the divider raised the div bench's CPU by 57 to 81 %, so neither is in the product (Design notes, section Quadrature trim and the 3.0 GHz mode). Keep the mode bit clear.
- In a development run at ff the off switch of the second mode capacitor, whose nodes are held at vdd as the bank switches' are, saw about 2.65 V on its drain with its gate at 0 V, above the 1.8 V rating; the bank's own switches have not been read or judged against the kit's reliability rules.
- The model bench's noise budget kicks the tanks at fixed times, and on the second mode-capacitor design at ss one kick's end met a step that ngspice could not take ("Timestep too small"). The committed design has not met it.

The two stretch rows (quadrature error of 1.5 degrees, jitter of 1.0 ps) gate nothing, and both are met. The loop benches and the model change the codes within about 55 ps of the reference edge, while the routed logic takes up to 3.84 ns at the slow corner, so the loop's extra delay is not in dj_pp or jitter_rms (Design notes, section Logic).

## Getting started

You need the tools of a SKY130 analog flow on the machine: ngspice 45 with XSPICE and its Icarus code model (ivlng), Icarus Verilog 13, Yosys with read_slang, Python 3 with numpy, pytest and matplotlib (bash .ci/run installs the three), the SKY130A PDK under $PDK_ROOT, and `signoff`, the sign-off command that judges the project. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The two commands you run are the main job and the tests:

```
make loop CORNER=tt     # the whole loop on transistors, started near lock with a phase error
bash .ci/run            # installs what the tests use, then make test
```

`make test` starts `make flow` in the background, runs the unit tests, the filter testbench and the logic bench, a synthesis check and the d_cosim smoke deck, then `signoff run` on each configuration in signoff/ (its flow bench waits for the flow), and prints signoff/pending.

| Target | What it does |
|---|---|
| make loop CORNER=tt | bank, lock band, settling run, step run and DJ run at one corner (signoff sim of bench loop) |
| make plot CORNER=tt | the settling run of the last make loop run as doc/lock_transient_tt.png (needs matplotlib) |
| make osc TEMP=27 | the osc, quad and noise benches at tt and TEMP side by side, each into build/signoff/BENCH.tTEMP, then one table of their figures with each figure's run and source: coverage, bank table, fine range, swing, m, gain ratio and DNL (osc), the quadrature error at the codes nearest 3.2 GHz and at the duty-trimmed codes (quad), and the phase noise by source at 100 kHz, 1 MHz and 10 MHz with c and h at the codes nearest 3.2 GHz found at TEMP (noise, an estimate); SPICE_SLOTS caps the ngspice runs at once (default: the machine's cores) |
| make mode CORNER=tt | the tanks started in the other quadrature mode at banks 15 and 0 |
| make dac CORNER=tt | the fine DAC alone at DC over all 256 codes: each output's span, worst DNL and INL |
| make carry CORNER=ff | fine code steps across the DAC's major carry at the corner's lock bank from a settled tank, with the frequency dip and phase hit of each step (own row carry_hit) |
| make model CORNER=tt | block runs at the corner, the fit, and the SystemVerilog model around the real logic |
| make model-params | copies the fitted parameters of the latest model runs into tests/cases/ |
| make layout | draws qvco_core with both banks (build/layout/qvco_core.gds), extracts it with `signoff extract` and merges each transistor's fingers into one device for the benches |
| make layout-plot | the layout as doc/layout_qvco_core.png |
| make flow | gayqo_ctrl through the stock OpenROAD flow on sky130hd, then OpenSTA on the routed design at the slow and fast corners (build/flow) |
| make budget | the phase noise by source and each source's share of the integrated jitter, from the latest model run at tt, as doc/phase_noise_tt.png (BUDGET_RUN and BUDGET_PLOT name another run folder and plot; make test runs it on its own sign-off run with the plot in build/) |
| make datasheet | doc/datasheet.md from the latest sign-off runs in build/signoff/ and the plots in doc/ |
| make crossings | the five block testbenches, the div bench and the mode bench at tt, ss, ff and the four crossing corners, written into the Crossing corners document |
| make crossings-supply | the osc, quad and duty benches at tt, ss, ff and the ten crossings of 1.71 and 1.89 V with -40 and 125 C, written into the Supply and temperature crossings document |
| make unit | measurement tests (pytest) |
| make logic | the filter testbench and the self-checking logic bench in Icarus |
| make synth | the logic through Yosys |
| make cosim | the d_cosim round trip with the logic in Icarus |
| make test | everything above, then sign-off and the open list |

The benches quad, duty, div and noise have no target of their own: run them with `signoff sim signoff/gayqo.toml quad --corner tt` (add `--samples 8` for the mismatch run).

## How the benches work

benches/blocks.py is the one entry that signoff calls: `python3 benches/blocks.py NAME` runs main() of benches/NAME.py. It runs every bench but the loop, mode, dac and logic benches at a niceness of 5, so that in a sign-off run the loop bench's chain of transistor runs and the flow, which `make test` starts in the background at the default priority, the two longest chains, get the CPU first; each run is one thread in its own folder, so no figure depends on it. Every deck that feeds a fit or a preset uses a maximum step of 1.5625 ps (1/200 of a 3.2 GHz cycle), except that the loop bench runs all its whole-deck runs (tune, lock band, step and DJ runs) at 1/100 of a cycle, so that the lock band and the runs that it places share one trapezoidal shift, the quad and mode benches run every deck at 1/100 of a cycle, and the osc bench reads its fine law at 1/100 of a cycle moved to 1/200 by the trap shift. Every ngspice run uses one thread.

- osc runs the oscillator deck (both tanks, coils, DAC, bias, both CML dividers and the four converters with sampler loads) for every band at fine codes 0 and 255 at 1/100 of a cycle, and states the trap shift of that step (about 1 MHz). It runs four bands to an ngspice process, one after another, because loading the deck costs about 8 s a process. It reads the DNL at the major carries on settled tanks at 1/100 of a cycle and moves each code to its 1/200 value by the trap shift; a DNL step moved by at most 0.02 LSB against a run at 1/200 at tt and ss.
- mode settles the tanks at fine code 0, mirrors the Q tank's state so that Q leads I, runs 37 ns, judges the lead from 35 to 37 ns, and prints the worse lead of banks 15 and 0.
- quad starts the whole analog deck from each corner's codes, moves the fine code where a 6 ns probe lands more than 2 MHz from 3.2 GHz, and runs each start in one ngspice process (benches/session.py), which stops the transient at each step and moves the fine and trim code lines with `alter`, because a deck started from a saved state starts the transistors' body nodes at 0 V. It reads the two converter outputs of each tank from 18 ns after the kick, and runs on by 4 ns, at most three times, while a pair phase still moves by more than 0.02 degree. It then trims the duty of its own converters by the duty bench's procedure (a sample's mismatch is drawn deck by deck, so the duty bench's converters are another die): it reads each clock's duty at code 8, steps 4 codes toward 50 % for each clock's slope, goes to the predicted code and fills in untried neighbours until the choice is made, each step settling 0.5 ns and reading 1 ns, and reads the quadrature over 2 ns at those codes. It prints the codes, the duties, the rising and falling edge, pulse centre and width of each clock, quad_error_untrimmed_deg and quad_error_deg (rows quad_error and quad_error_mismatch). Then it sets the quadrature trims: it predicts codes from the rising edges and the corner's code curve of the converter testbench, reads a 1 ns probe after 0.5 ns, scales each phase's step by its measured gain, moves each code at most 2 from the probe (keeping the codes nearest 8 while the predicted error stays under 0.25 degree), moves the duty trims by the duty change that the move predicts, and reads the quadrature over 2 ns (quad_error_trimmed_deg, stretch rows quad_error_trimmed and quad_error_trimmed_mismatch). A corner without starting codes falls back to the search of benches/tune.py.
- duty reads the smallest tank swing at its corner, then drives the two converters alone through the tank's source impedance at that swing and searches each clock's 4-bit trim (rows duty_low and duty_high). It then trims again at 27 C and 1.8 V with the corner's process and passives, and reads those codes at -40 C, 1.89 V and at 125 C, 1.71 V in the same deck, so the same mismatch draw, printing duty_hold_cold_min_pct, duty_hold_cold_max_pct, duty_hold_hot_min_pct and duty_hold_hot_max_pct with the bias voltage and supply current of each condition.
- carry starts the whole deck from a kick at the corner's lock bank (8 at tt, 3 at ss, 13 at ff) at code 127 and, in the same transient, steps the code from 127 to 128 at 15 ns, 128 to 127 at 21 ns and 121 to 129 at 32 ns through the code-line buffers, so no step starts from a restarted state, and prints each step's cycle-by-cycle frequency, largest deviation and phase hit, and the worst magnitude as carry_hit_ps (own row carry_hit, at most 0.5 ps).
- core runs the drawn qvco_core alone between its two coils, its tails from the real DAC and bias, for the row core_quad_error of signoff/qvco_core.toml (`signoff sim signoff/qvco_core.toml core --corner tt`). It starts from fixed codes per corner, and where the tanks land more than 10 MHz from 3.2 GHz it corrects at most twice: first the bank, from 1/f² being linear in the bank, with the code that puts 3.2 GHz nearest the middle of the range, then the code alone. It reads the quadrature error between the differential tank voltages as quad reads it between the converter outputs, on the ports only, so the same bench runs on the extracted core.
- div drives the whole divider chain through a source impedance at a fixed list of frequencies, dealt out to six decks run side by side, and reports the highest that still divides by exactly 32.
- noise finds the codes nearest 3.2 GHz at its corner and temperature from a run at the corner's known codes, then runs the noise budget there (the ISF from charge kicks, .noise of every device at sampled bias points, the DAC and bias through measured tail gains, the detector, divider and reference) and prints the phase noise of each source at 100 kHz, 1 MHz and 10 MHz with the fitted white FM c and flicker FM h. These are estimates from simulated sensitivities and device noise. `make osc` runs it.
- dac runs the fine DAC and the bias block alone at DC, each tail output held at a fixed voltage near its mean in the loop bench's lock band (0.8 V on the coupling side, 1.0 V on the core side), sweeps the fine code from 0 to 255 in one DC sweep, and prints the least coupling-tail span of the two tanks (span_low_ma, own row dac_span) and the worst static step error of the four outputs (dnl_lsb, own row dac_dnl). Below 0 C the sweep goes straight to gmin stepping, since plain Newton fails at every code at -40 C. It takes a few seconds a corner at tt and ss and about 47 s at ff, and it is the bench that catches the planted DAC fault.
- model fits the band table and fine law (banks 0, 8 and 15), the cold-start time, the divider delay and the detector offset at its corner, and runs model/ around the real logic: lock from enable with the band search, the run-off case, the jitter transfer of the tracking gear, and reference phase steps of 100 ps and an oscillator step of 0.3 code in tracking. At every corner it then runs the noise budget of the corner at its own lock point (benches/noise.py) and the locked loop with those sources as seeded noise for 65,536 reference cycles, after 1024 cycles of settling from the first lock, with seeds 1 to 8 at the budget and again at twice its noise power, four Icarus runs at a time, and its block runs and the noise budget's runs go four at a time with the longest chains first. It prints hold_seeds and hold_2x_seeds (seeds that held lock), jitter_rms_ps and jitter_2x_rms_ps (the worst seed, only when all 8 held), and limit_cycle_rms_ps. Where the loop model cannot lock from enable, it runs neither and prints no jitter figure.
- flow waits for a flow run that holds build/flow.lock (the one that `make test` starts), runs `make flow` itself where build/flow is then missing or older than rtl/ and flow/, then reads the route and antenna violations from the flow's logs and the setup and hold slack of each corner from OpenSTA on the routed design.
- logic runs tests/gayqo_logic_tb.sv around the model with the committed fitted parameters of each corner: lock from enable and from residuals, the search's end cases, and at every corner each event that can reach a running loop (enable, reset, manual mode, register writes, reference phase and frequency steps, oscillator steps, a drift to a rail, a cycle slip, and enable cleared in each trial of a search).
- loop starts from one run at its corner's known codes (the quad bench's starting codes) and takes the code from the known fine gain, or searches with tune.py where that run lands more than 30 codes from 3.2 GHz; it then reads the lock band at five or more codes, one run a code that settles 8 ns from tune's state and reads its last 3 ns, and runs side by side the settling run (started as soon as the codes around the lock code are read, with the transistor DAC, detector, buffers, bias and logic around a phase model fitted to the lock band, 176 reference cycles at a 20 ps step, for `locked`), the step run (the whole transistor deck in gear 1 from a 100 ps phase step over ten reference cycles, for count_ok, sign_ok, power_mw and agreement_pct against the model started from the same state) and the DJ run (the whole deck in the tracking gear with the sigma-delta accumulator and integral preset from the model's pattern, for dj_pp_ps). Beside these it runs a second DJ run at the fine DAC's major carry: it reads the lock band at codes 127 and 128 of the same bank, runs the tank with the fine code toggling between 127 and 128 on every reference period through the code-line buffers, and sets the reference to that toggling mean divided by 32, so that the loop's own equilibrium, with the sigma-delta toggling the carry, lies at code 127.5. That run is placed by the model's pattern like the other (at most 30 cycles), and dj_pp_ps is the worse of the two (dj_natural_pp_ps, dj_carry_pp_ps). The four runs go side by side.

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
