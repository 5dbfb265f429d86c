# Supply and temperature crossings

The specification's rows hold at 1.8 V plus or minus 5 % and from -40 to 125 C, and the sign-off corners visit only two of the four crossings of that supply and temperature range with the slow and fast transistors. These runs take the oscillator bench, the quadrature bench and the converter duty bench to every crossing of 1.71 and 1.89 V with -40 and 125 C at tt, ss and ff, each with the resistors and capacitors of its sign-off corner, and set the figures beside the sign-off corners.

You run them with `make crossings-supply`. It runs the three benches at the ten crossing corners and the three sign-off corners, six runs at a time, and writes this file from the runs in build/crossings. A finished run keeps its log there, so a second run only rewrites the tables. The corners are defined in benches/crossings.toml beside the other crossing corners. The tables hold each bench's nominal run, without the mismatch samples of sign-off.

## Corners

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | typical |
| ss | ss | 1.71 V | 125 C | high | high |
| ff | ff | 1.89 V | -40 C | low | low |
| tt_low_cold | tt | 1.71 V | -40 C | typical | typical |
| tt_low_hot | tt | 1.71 V | 125 C | typical | typical |
| tt_high_cold | tt | 1.89 V | -40 C | typical | typical |
| tt_high_hot | tt | 1.89 V | 125 C | typical | typical |
| ss_low_cold | ss | 1.71 V | -40 C | high | high |
| ss_high_cold | ss | 1.89 V | -40 C | high | high |
| ss_high_hot | ss | 1.89 V | 125 C | high | high |
| ff_low_cold | ff | 1.71 V | -40 C | low | low |
| ff_low_hot | ff | 1.71 V | 125 C | low | low |
| ff_high_hot | ff | 1.89 V | 125 C | low | low |

## Findings

Every figure here comes from the runs in the tables below, made on the design as committed with the extracted qvco_core.

The oscillator covers 3.12 to 3.28 GHz at every corner. Its lowest top is 3.381 GHz at ss and its highest bottom 3.085 GHz at ff_low_hot. Adjacent banks overlap by at least 25 % of a step everywhere except at the slow and cold corners. ss_low_cold (ss, 1.71 V, -40 C, high passives) reads 10.6 % and ss_high_cold 19.8 %, both between banks 0 and 1, where the top bank step has grown to about 56 MHz and the low bias current has narrowed the fine range. The next lowest is 34.9 % at ss.

The quadrature error is 0.298 to 0.437 degree wherever the quad bench finishes. It stops at two corners. At ss_low_cold the weakest tank swing is 0.200 V a node, the converters lose edges, and the bench stops on a clock with two rising edges in its read window. At tt_low_cold (tt, 1.71 V, -40 C) every edge is there, but the duty trim at the codes nearest 3.2 GHz ends at code 0 with 49.81 to 49.85 %, short of the 50 % that the bench's trim search must bracket, so it prints no quadrature error.

The duty after trim is 49.76 to 50.12 % at every corner but ss_low_cold, where the trim search stops on a missing edge at its 0.179 V drive. The duty bench at tt_low_cold trims to 49.95 to 49.98 % at its own weakest swing of 0.255 V.

The cause is the bias. The beta multiplier's current goes as 1/(µCox R²), and at ss_low_cold cold transistors and high resistors both lower it, to 30.3 uA against 49.1 uA at tt (bias_tb). Every tail, the fine range and the converters' drive follow it. These cases stay open in signoff/pending (crossing_clocks_ss_low_cold, crossing_quad_tt_low_cold and crossing_overlap_ss_cold), and the attempts at a repair are in the Design notes, section Supply and temperature crossings.

## Reading the tables

Every figure comes from a simulation of the extracted qvco_core with the other cells as schematics. A limit is given where a row of the specification holds that figure, and a figure outside it is marked (miss). A failed run keeps its column, with the reason in the run row and whatever figures its log printed before it stopped. "none" means that the run printed no such figure.

## Benches

### Oscillator bands

Bench osc, extracted qvco_core (build/extracted/qvco_core_merged.spice from make layout), the other cells schematic. Each column is the run build/crossings/osc.CORNER, made by `signoff sim CONFIG osc --corner CORNER` with signoff/gayqo.toml at tt, ss and ff and benches/crossings.toml at the crossings.

| Figure | Limit | tt | ss | ff | tt_low_cold | tt_low_hot | tt_high_cold | tt_high_hot | ss_low_cold | ss_high_cold | ss_high_hot | ff_low_cold | ff_low_hot | ff_high_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| run | | ok | ok | ok | ok | ok | ok | ok | ok | ok | ok | ok | ok | ok |
| CPU (s) | | 555 | 558 | 620 | 576 | 555 | 578 | 571 | 566 | 591 | 581 | 620 | 582 | 613 |
| fmin_ghz | at most 3.12 GHz (osc_fmin) | 2.899 | 2.741 | 3.08 | 2.897 | 2.903 | 2.895 | 2.898 | 2.731 | 2.732 | 2.737 | 3.083 | 3.085 | 3.078 |
| fmax_ghz | at least 3.28 GHz (osc_fmax) | 3.6 | 3.381 | 3.812 | 3.611 | 3.567 | 3.617 | 3.572 | 3.409 | 3.418 | 3.384 | 3.799 | 3.756 | 3.764 |
| overlap_pct | at least 25 % (osc_overlap) | 63.6 | 34.9 | 97.6 | 42.9 | 69 | 49.5 | 78.5 | 10.6 (miss) | 19.8 (miss) | 38.5 | 86.5 | 67.3 | 85.6 |
| fine_min_mhz |  | 83.9 | 57.9 | 96.3 | 77.2 | 80.2 | 82.2 | 86 | 60.1 | 65.8 | 62.5 | 89.1 | 78.4 | 87.5 |
| fine_max_mhz |  | 85.8 | 66.3 | 116.2 | 83.4 | 83.3 | 87.1 | 88.2 | 70 | 75.6 | 69.6 | 109.5 | 91.8 | 102.9 |
| step_max_mhz |  | 51.4 | 47.7 | 54.5 | 54.8 | 48.7 | 55.5 | 49 | 56 | 56.3 | 48.6 | 53.6 | 51.1 | 51.8 |
| swing_min_v |  | 0.355 | 0.301 | 0.381 | 0.268 | 0.44 | 0.28 | 0.47 | 0.2 | 0.236 | 0.322 | 0.369 | 0.608 | 0.668 |
| swing_max_v |  | 0.633 | 0.672 | 0.651 | 0.481 | 0.813 | 0.491 | 0.842 | 0.385 | 0.437 | 0.688 | 0.644 | 1.025 | 1.105 |
| trap_shift_mhz |  | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 |
| lock_bank |  | 8 | 3 | 13 | 8 | 8 | 8 | 7 | 4 | 4 | 3 | 13 | 13 | 13 |
| lock_code |  | 174.1 | 72 | 130.1 | 173.8 | 195 | 171.3 | 66.3 | 214.8 | 192.7 | 75.3 | 129.4 | 150.1 | 150.9 |
| m_3g2 |  | 2.34 | 1.53 | 1.93 | 2.34 | 2.57 | 2.31 | 1.48 | 2.82 | 2.55 | 1.54 | 1.93 | 2.1 | 2.1 |
| fine_gain_ratio |  | 1.11 | 1.05 | 1.17 | 1.13 | 1.1 | 1.13 | 1.1 | 1.08 | 1.08 | 1.06 | 1.16 | 1.14 | 1.13 |
| dnl_lsb | -0.5 to 0.5 LSB (osc_dnl) | 0.2 | 0.23 | -0.23 | 0.25 | 0.2 | 0.2 | 0.19 | 0.27 | 0.25 | 0.22 | -0.26 | 0.26 | 0.18 |
| osc_cpu_s |  | 550.6 | 554.2 | 615.5 | 571.9 | 551.2 | 573.5 | 567.6 | 562.4 | 587.4 | 577.2 | 616.7 | 578.7 | 609.2 |

### Quadrature at 3.2 GHz

Bench quad, extracted qvco_core (build/extracted/qvco_core_merged.spice from make layout), the other cells schematic. Each column is the run build/crossings/quad.CORNER, made by `signoff sim CONFIG quad --corner CORNER` with signoff/gayqo.toml at tt, ss and ff and benches/crossings.toml at the crossings.

| Figure | Limit | tt | ss | ff | tt_low_cold | tt_low_hot | tt_high_cold | tt_high_hot | ss_low_cold | ss_high_cold | ss_high_hot | ff_low_cold | ff_low_hot | ff_high_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| run | | ok | ok | ok | failed: the command of bench quad exited with 1: blocks: corner tt_low_cold: quadrature error at the codes nearest 3.2 GHz | ok | ok | ok | failed: the command of bench quad exited with 1: blocks: corner ss_low_cold: quadrature error at the codes nearest 3.2 GHz | ok | ok | ok | ok | ok |
| CPU (s) | | 1528 | 1585 | 147 | 186 | 364 | 377 | 346 | 197 | 295 | 325 | 377 | 302 | 305 |
| frequency_ghz |  | 3.2 | 3.2 | 3.2 | none | 3.2 | 3.2 | 3.2 | none | 3.2 | 3.2 | 3.2 | 3.2 | 3.2 |
| m |  | 2.351 | 1.533 | 1.935 | none | 2.579 | 2.336 | 2.643 | none | 2.588 | 1.537 | 1.933 | 2.099 | 2.118 |
| bank |  | 8 | 3 | 13 | none | 8 | 8 | 8 | none | 4 | 3 | 13 | 13 | 13 |
| fine |  | 176 | 73 | 131 | none | 198 | 174 | 201 | none | 196 | 76 | 130 | 153 | 154 |
| phase_clk0_clk90_deg |  | 89.7 | 89.63 | 89.69 | none | 89.74 | 89.68 | 89.74 | none | 89.67 | 89.65 | 89.67 | 89.72 | 89.71 |
| phase_clk90_clk180_deg |  | 90.33 | 90.42 | 90.34 | none | 90.33 | 90.37 | 90.3 | none | 90.4 | 90.4 | 90.36 | 90.44 | 90.39 |
| phase_clk180_clk270_deg |  | 89.7 | 89.6 | 89.7 | none | 89.7 | 89.7 | 89.71 | none | 89.7 | 89.61 | 89.69 | 89.6 | 89.63 |
| phase_clk270_clk0_deg |  | 90.27 | 90.35 | 90.27 | none | 90.23 | 90.24 | 90.25 | none | 90.23 | 90.35 | 90.28 | 90.24 | 90.27 |
| tank_lead_deg |  | 89.73 | 89.66 | 89.72 | none | 89.75 | 89.73 | 89.75 | none | 89.73 | 89.66 | 89.72 | 89.74 | 89.74 |
| trim0 |  | 6 | 7 | 5 | none | 8 | 2 | 8 | none | 1 | 7 | 4 | 5 | 6 |
| duty0_pct |  | 49.97 | 49.95 | 49.96 | none | 49.88 | 50.05 | 49.83 | none | 50.17 | 49.92 | 49.94 | 50.1 | 49.98 |
| trim1 |  | 6 | 7 | 5 | none | 8 | 2 | 8 | none | 1 | 6 | 4 | 5 | 6 |
| duty1_pct |  | 49.97 | 49.94 | 49.97 | none | 49.87 | 50.05 | 49.82 | none | 50.16 | 50.07 | 49.95 | 50.09 | 49.96 |
| trim2 |  | 6 | 7 | 5 | none | 8 | 2 | 8 | none | 1 | 6 | 4 | 5 | 6 |
| duty2_pct |  | 49.96 | 49.94 | 49.95 | none | 49.87 | 50.04 | 49.82 | none | 50.17 | 50.07 | 49.93 | 50.09 | 49.96 |
| trim3 |  | 6 | 7 | 5 | none | 8 | 2 | 8 | none | 1 | 6 | 4 | 5 | 6 |
| duty3_pct |  | 49.96 | 49.94 | 49.95 | none | 49.88 | 50.04 | 49.83 | none | 50.17 | 50.07 | 49.93 | 50.11 | 49.98 |
| rise0_deg |  | 0 | 0 | 0 | none | 0 | 0 | 0 | none | 0 | 0 | 0 | 0 | 0 |
| fall0_deg |  | -0.115 | -0.177 | -0.135 | none | -0.432 | 0.187 | -0.619 | none | 0.626 | -0.281 | -0.205 | 0.378 | -0.09 |
| centre0_deg |  | -0.057 | -0.089 | -0.068 | none | -0.216 | 0.094 | -0.309 | none | 0.313 | -0.141 | -0.103 | 0.189 | -0.045 |
| width0_deg |  | 179.9 | 179.8 | 179.9 | none | 179.6 | 180.2 | 179.4 | none | 180.6 | 179.7 | 179.8 | 180.4 | 179.9 |
| rise0_shift_deg |  | 0.067 | -0.011 | 0.077 | none | 0.023 | -0.121 | -0.012 | none | -0.681 | 0.012 | 0.092 | -0.018 | -0.012 |
| rise1_deg |  | -0.298 | -0.371 | -0.313 | none | -0.258 | -0.322 | -0.258 | none | -0.335 | -0.355 | -0.332 | -0.277 | -0.29 |
| fall1_deg |  | -0.424 | -0.585 | -0.434 | none | -0.732 | -0.132 | -0.921 | none | 0.254 | -0.116 | -0.528 | 0.061 | -0.428 |
| centre1_deg |  | -0.361 | -0.478 | -0.373 | none | -0.495 | -0.227 | -0.59 | none | -0.04 | -0.236 | -0.43 | -0.108 | -0.359 |
| width1_deg |  | 179.9 | 179.8 | 179.9 | none | 179.5 | 180.2 | 179.3 | none | 180.6 | 180.2 | 179.8 | 180.3 | 179.9 |
| rise1_shift_deg |  | 0.059 | -0.008 | 0.08 | none | 0.025 | -0.119 | 0.014 | none | -0.688 | 0.029 | 0.095 | -0.021 | -0.018 |
| rise2_deg |  | 0.028 | 0.052 | 0.027 | none | 0.07 | 0.052 | 0.04 | none | 0.06 | 0.042 | 0.031 | 0.16 | 0.103 |
| fall2_deg |  | -0.128 | -0.179 | -0.141 | none | -0.404 | 0.212 | -0.6 | none | 0.685 | 0.309 | -0.227 | 0.47 | -0.025 |
| centre2_deg |  | -0.05 | -0.063 | -0.057 | none | -0.167 | 0.132 | -0.28 | none | 0.372 | 0.176 | -0.098 | 0.315 | 0.039 |
| width2_deg |  | 179.8 | 179.8 | 179.8 | none | 179.5 | 180.2 | 179.4 | none | 180.6 | 180.3 | 179.7 | 180.3 | 179.9 |
| rise2_shift_deg |  | 0.071 | -0.001 | 0.077 | none | 0.034 | -0.12 | -0.003 | none | -0.684 | 0.031 | 0.09 | -0.012 | -0.012 |
| rise3_deg |  | -0.269 | -0.35 | -0.273 | none | -0.229 | -0.244 | -0.247 | none | -0.235 | -0.348 | -0.277 | -0.238 | -0.266 |
| fall3_deg |  | -0.414 | -0.552 | -0.441 | none | -0.665 | -0.098 | -0.861 | none | 0.367 | -0.091 | -0.539 | 0.157 | -0.323 |
| centre3_deg |  | -0.341 | -0.451 | -0.357 | none | -0.447 | -0.171 | -0.554 | none | 0.066 | -0.22 | -0.408 | -0.04 | -0.295 |
| width3_deg |  | 179.9 | 179.8 | 179.8 | none | 179.6 | 180.1 | 179.4 | none | 180.6 | 180.3 | 179.7 | 180.4 | 179.9 |
| rise3_shift_deg |  | 0.058 | -0.005 | 0.079 | none | 0.025 | -0.121 | 0.013 | none | -0.697 | 0.029 | 0.094 | -0.023 | -0.016 |
| qtrim0 |  | 8 | 8 | 8 | none | 8 | 8 | 7 | none | 8 | 7 | 8 | 9 | 8 |
| qtrim0_gain |  | 1 | 1 | 1 | none | 1 | 1 | 1 | none | 1 | 1.108 | 1.421 | 1 | 1 |
| trim0_qtrimmed |  | 6 | 7 | 5 | none | 7 | 2 | 8 | none | 2 | 8 | 4 | 5 | 6 |
| duty0_qtrimmed_pct |  | 49.97 | 49.95 | 49.96 | none | 50.38 | 50.05 | 50 | none | 49.8 | 49.65 | 49.94 | 49.91 | 49.98 |
| rise0_trimmed_deg |  | 0 | 0 | 0 | none | 0 | 0 | 0 | none | 0 | 0 | 0 | 0 | 0 |
| qtrim1 |  | 9 | 9 | 9 | none | 9 | 9 | 8 | none | 9 | 8 | 9 | 9 | 9 |
| qtrim1_gain |  | 1.041 | 1.058 | 1.048 | none | 1 | 0.935 | 1 | none | 1.136 | 1 | 1 | 1.313 | 1.243 |
| trim1_qtrimmed |  | 5 | 6 | 4 | none | 7 | 2 | 7 | none | 1 | 6 | 3 | 5 | 5 |
| duty1_qtrimmed_pct |  | 50.01 | 49.82 | 49.99 | none | 50.14 | 49.91 | 50.25 | none | 49.94 | 50.06 | 50.01 | 49.91 | 50.04 |
| rise1_trimmed_deg |  | 0.15 | 0.189 | 0.097 | none | 0.241 | 0.063 | 0.281 | none | -0.008 | 0.267 | 0.143 | -0.31 | 0.247 |
| qtrim2 |  | 8 | 8 | 8 | none | 8 | 8 | 7 | none | 8 | 7 | 8 | 8 | 8 |
| qtrim2_gain |  | 1 | 1 | 1 | none | 1.092 | 1 | 1.029 | none | 1 | 1.093 | 1.472 | 1 | 1 |
| trim2_qtrimmed |  | 6 | 7 | 5 | none | 8 | 2 | 8 | none | 2 | 7 | 4 | 5 | 6 |
| duty2_qtrimmed_pct |  | 49.96 | 49.93 | 49.95 | none | 49.85 | 50.05 | 49.98 | none | 49.8 | 50.14 | 49.93 | 50.09 | 49.97 |
| rise2_trimmed_deg |  | 0.029 | 0.05 | 0.025 | none | 0.046 | 0.049 | 0.054 | none | 0.056 | 0.082 | 0.025 | -0.455 | 0.104 |
| qtrim3 |  | 9 | 9 | 9 | none | 9 | 9 | 8 | none | 9 | 8 | 9 | 9 | 9 |
| qtrim3_gain |  | 1.046 | 1.052 | 1.05 | none | 1 | 0.935 | 1 | none | 1.159 | 1 | 1 | 1.307 | 1.236 |
| trim3_qtrimmed |  | 5 | 6 | 4 | none | 7 | 2 | 7 | none | 1 | 6 | 3 | 5 | 5 |
| duty3_qtrimmed_pct |  | 50 | 49.83 | 49.98 | none | 50.16 | 49.9 | 50.27 | none | 49.94 | 50.07 | 49.99 | 49.92 | 50.06 |
| rise3_trimmed_deg |  | 0.184 | 0.205 | 0.137 | none | 0.262 | 0.139 | 0.289 | none | 0.098 | 0.273 | 0.194 | -0.271 | 0.271 |
| phase_clk0_clk90_trimmed_deg |  | 90.15 | 90.19 | 90.1 | none | 90.24 | 90.06 | 90.28 | none | 89.99 | 90.27 | 90.14 | 89.69 | 90.25 |
| phase_clk90_clk180_trimmed_deg |  | 89.88 | 89.86 | 89.93 | none | 89.81 | 89.99 | 89.77 | none | 90.07 | 89.82 | 89.88 | 89.86 | 89.86 |
| phase_clk180_clk270_trimmed_deg |  | 90.15 | 90.15 | 90.11 | none | 90.22 | 90.09 | 90.23 | none | 90.04 | 90.19 | 90.17 | 90.18 | 90.17 |
| phase_clk270_clk0_trimmed_deg |  | 89.82 | 89.8 | 89.86 | none | 89.74 | 89.86 | 89.71 | none | 89.9 | 89.73 | 89.81 | 90.27 | 89.73 |
| quad_error_untrimmed_deg |  | 0.314 | 0.419 | 0.342 | none | 0.318 | 0.375 | 0.316 | none | 0.392 | 0.395 | 0.366 | 0.428 | 0.388 |
| quad_error_deg | at most 3 deg (quad_error_mismatch) | 0.325 | 0.424 | 0.34 | none | 0.328 | 0.374 | 0.298 | none | 0.396 | 0.398 | 0.363 | 0.437 | 0.393 |
| quad_error_trimmed_deg |  | 0.183 | 0.205 | 0.137 | none | 0.262 | 0.139 | 0.288 | none | 0.098 | 0.273 | 0.194 | 0.311 | 0.271 |
| quad_cpu_s |  | 165 | 172.1 | 143.6 | none | 360.6 | 371.7 | 342.1 | none | 288.1 | 318.7 | 370.3 | 295.8 | 299.2 |

### Converter duty after trim

Bench duty, extracted qvco_core (build/extracted/qvco_core_merged.spice from make layout), the other cells schematic. Each column is the run build/crossings/duty.CORNER, made by `signoff sim CONFIG duty --corner CORNER` with signoff/gayqo.toml at tt, ss and ff and benches/crossings.toml at the crossings.

| Figure | Limit | tt | ss | ff | tt_low_cold | tt_low_hot | tt_high_cold | tt_high_hot | ss_low_cold | ss_high_cold | ss_high_hot | ff_low_cold | ff_low_hot | ff_high_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| run | | ok | ok | ok | ok | ok | ok | ok | failed: the command of bench duty exited with 1: blocks: ngspice failed on trim.sp (exit 0): Error: measure  r1_0  when(WHEN) : out of interval | ok | ok | ok | ok | ok |
| CPU (s) | | 62 | 73 | 95 | 86 | 76 | 78 | 71 | 53 | 77 | 70 | 82 | 73 | 68 |
| swing_v |  | 0.3368 | 0.2509 | 0.3838 | 0.2548 | 0.411 | 0.268 | 0.4399 | none | 0.2178 | 0.2727 | 0.3706 | 0.609 | 0.6712 |
| trim0 |  | 7 | 4 | 7 | 0 | 8 | 4 | 8 | none | 2 | 5 | 6 | 8 | 8 |
| duty0_untrimmed_pct |  | 49.63 | 48.25 | 49.53 | 47.18 | 50.06 | 49.12 | 49.88 | none | 47.62 | 49.1 | 49.4 | 49.98 | 49.85 |
| duty0_pct |  | 50.01 | 49.77 | 49.94 | 49.96 | 50.06 | 50 | 49.88 | none | 49.78 | 50.12 | 50.01 | 49.98 | 49.85 |
| trim1 |  | 7 | 4 | 7 | 0 | 8 | 4 | 8 | none | 2 | 5 | 6 | 8 | 8 |
| duty1_untrimmed_pct |  | 49.63 | 48.25 | 49.53 | 47.18 | 50.06 | 49.12 | 49.88 | none | 47.62 | 49.1 | 49.4 | 49.98 | 49.85 |
| duty1_pct |  | 50.01 | 49.77 | 49.94 | 49.96 | 50.06 | 50 | 49.88 | none | 49.78 | 50.12 | 50.01 | 49.98 | 49.85 |
| trim2 |  | 7 | 4 | 7 | 0 | 9 | 4 | 8 | none | 2 | 6 | 6 | 8 | 8 |
| duty2_untrimmed_pct |  | 49.7 | 48.24 | 49.58 | 47.17 | 50.17 | 49.14 | 49.99 | none | 47.61 | 49.16 | 49.42 | 50.05 | 49.92 |
| duty2_pct |  | 50.08 | 49.76 | 49.99 | 49.95 | 50.01 | 50.01 | 49.99 | none | 49.76 | 49.89 | 50.04 | 50.05 | 49.92 |
| trim3 |  | 7 | 4 | 7 | 0 | 9 | 4 | 8 | none | 2 | 6 | 6 | 8 | 8 |
| duty3_untrimmed_pct |  | 49.7 | 48.27 | 49.58 | 47.2 | 50.17 | 49.15 | 50 | none | 47.64 | 49.17 | 49.42 | 50.05 | 49.92 |
| duty3_pct |  | 50.08 | 49.79 | 49.99 | 49.98 | 50.01 | 50.02 | 50 | none | 49.79 | 49.9 | 50.04 | 50.05 | 49.92 |
| duty_min_pct | at least 48 % (duty_low) | 50.01 | 49.76 | 49.94 | 49.95 | 50.01 | 50 | 49.88 | none | 49.76 | 49.89 | 50.01 | 49.98 | 49.85 |
| duty_max_pct | at most 52 % (duty_high) | 50.08 | 49.79 | 49.99 | 49.98 | 50.06 | 50.02 | 50 | none | 49.79 | 50.12 | 50.04 | 50.05 | 49.92 |
| hold_trim0 |  | 7 | 3 | 7 | 6 | 7 | 6 | 7 | none | 2 | 3 | 7 | 7 | 7 |
| hold_trim1 |  | 7 | 3 | 7 | 6 | 7 | 6 | 7 | none | 2 | 3 | 7 | 7 | 7 |
| hold_trim2 |  | 7 | 3 | 7 | 6 | 7 | 6 | 7 | none | 2 | 3 | 7 | 8 | 7 |
| hold_trim3 |  | 7 | 3 | 7 | 6 | 7 | 6 | 7 | none | 2 | 3 | 7 | 8 | 7 |
| duty_hold_cold_min_pct |  | 49.3 | 49.82 | 49.94 | 49.62 | 49.16 | 49.61 | 49.13 | none | 49.76 | 49.89 | 49.95 | 49.46 | 49.8 |
| duty_hold_cold_max_pct |  | 49.33 | 49.84 | 49.99 | 49.64 | 49.2 | 49.64 | 49.17 | none | 49.79 | 49.91 | 50 | 49.81 | 49.88 |
| duty_hold_hot_min_pct |  | 50.3 | 50.45 | 50.1 | 49.84 | 50.57 | 49.99 | 50.62 | none | 50.38 | 50.71 | 50.04 | 50.05 | 50.43 |
| duty_hold_hot_max_pct |  | 50.36 | 50.48 | 50.12 | 49.86 | 50.67 | 50.01 | 50.74 | none | 50.41 | 50.76 | 50.05 | 50.46 | 50.51 |
| hold_trim_nbias_v |  | 0.8654 | 0.8533 | 0.892 | 0.8653 | 0.8654 | 0.8653 | 0.8654 | none | 0.8533 | 0.8534 | 0.892 | 0.8919 | 0.8919 |
| hold_trim_current_ma |  | 6.062 | 5.204 | 7.166 | 6.079 | 6.037 | 6.079 | 6.03 | none | 5.104 | 5.244 | 7.184 | 6.983 | 6.962 |
| hold_cold_nbias_v |  | 0.8433 | 0.8499 | 0.8551 | 0.8432 | 0.8435 | 0.8432 | 0.8436 | none | 0.8499 | 0.85 | 0.8551 | 0.8554 | 0.8554 |
| hold_cold_current_ma |  | 5.656 | 5.055 | 6.529 | 5.671 | 5.645 | 5.669 | 5.641 | none | 4.963 | 5.089 | 6.54 | 6.435 | 6.425 |
| hold_hot_nbias_v |  | 0.9101 | 0.8826 | 0.963 | 0.9103 | 0.91 | 0.9103 | 0.9099 | none | 0.8826 | 0.8826 | 0.963 | 0.9622 | 0.962 |
| hold_hot_current_ma |  | 6.884 | 5.779 | 8.335 | 6.927 | 6.823 | 6.924 | 6.8 | none | 5.706 | 5.808 | 8.357 | 7.926 | 7.83 |
| duty_cpu_s |  | 59.3 | 70.3 | 91.5 | 83.4 | 73.4 | 75.7 | 68.1 | none | 73.9 | 67 | 78.7 | 70.2 | 65.6 |
