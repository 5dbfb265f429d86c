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

The oscillator covers 3.12 to 3.28 GHz at every corner. Its lowest top is 3.380 GHz at ss and its highest bottom 3.087 GHz at ff_low_cold. Adjacent banks overlap by at least 29.9 % of a step everywhere. The least are at the slow and cold corners, ss_low_cold (ss, 1.71 V, -40 C, high passives) with 29.9 % and ss_high_cold with 35.4 %, both between banks 0 and 1, where the top bank step grows to about 55 MHz at -40 C against 70.0 and 73.9 MHz of fine range. The next lowest is 42.6 % at ss.

The quadrature error at the duty-trimmed codes is 0.303 to 0.423 degree at every corner. After the quadrature trim it is 0.085 to 1.117 degrees. The trim improves on the duty-trimmed codes at seven corners and worsens them at six, most at ss_low_cold (1.117 against 0.327 degree), where the duty codes move from 1 to 0 at the end of their range and move the rising edges with them (Design notes, section Supply and temperature crossings).

The duty after trim is 49.83 to 50.48 % at every corner. ss_low_cold, with the weakest swing of 0.285 V at its drive, starts from 41.9 % at code 8 and trims at code 1, near the end of the range.

The bias gives 58.2 uA at tt and 43.2 uA at ss_low_cold (bias_tb), and the weakest tank swing there is 0.301 V a node (osc bench).

## Reading the tables

Every figure comes from a simulation of the extracted qvco_core with the other cells as schematics. A limit is given where a row of the specification holds that figure, and a figure outside it is marked (miss). A failed run keeps its column, with the reason in the run row and whatever figures its log printed before it stopped. "none" means that the run printed no such figure.

## Benches

### Oscillator bands

Bench osc, extracted qvco_core (build/extracted/qvco_core_merged.spice from make layout), the other cells schematic. Each column is the run build/crossings/osc.CORNER, made by `signoff sim CONFIG osc --corner CORNER` with signoff/gayqo.toml at tt, ss and ff and benches/crossings.toml at the crossings.

| Figure | Limit | tt | ss | ff | tt_low_cold | tt_low_hot | tt_high_cold | tt_high_hot | ss_low_cold | ss_high_cold | ss_high_hot | ff_low_cold | ff_low_hot | ff_high_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| run | | ok | ok | ok | ok | ok | ok | ok | ok | ok | ok | ok | ok | ok |
| CPU (s) | | 438 | 426 | 487 | 438 | 427 | 442 | 502 | 479 | 503 | 498 | 509 | 454 | 392 |
| fmin_ghz | at most 3.12 GHz (osc_fmin) | 2.902 | 2.743 | 3.083 | 2.905 | 2.903 | 2.902 | 2.898 | 2.742 | 2.739 | 2.739 | 3.087 | 3.081 | 3.075 |
| fmax_ghz | at least 3.28 GHz (osc_fmax) | 3.601 | 3.38 | 3.808 | 3.619 | 3.567 | 3.625 | 3.572 | 3.426 | 3.429 | 3.383 | 3.796 | 3.759 | 3.766 |
| overlap_pct | at least 25 % (osc_overlap) | 80 | 42.6 | 104 | 67.8 | 69.4 | 76.1 | 79 | 29.9 | 35.4 | 47.2 | 89.8 | 78.4 | 94.5 |
| fine_min_mhz |  | 89.1 | 60.1 | 98.5 | 86.9 | 80.2 | 92 | 86.2 | 70 | 73.9 | 65.3 | 90.6 | 84.5 | 92.9 |
| fine_max_mhz |  | 91.7 | 68.8 | 120.7 | 90.2 | 83.4 | 95.5 | 88.4 | 76 | 80 | 72.6 | 112.5 | 94.8 | 103.7 |
| step_max_mhz |  | 50.5 | 47 | 53.2 | 52.3 | 48.7 | 53.2 | 49 | 54.6 | 55 | 47.9 | 52.4 | 51 | 51.5 |
| swing_min_v |  | 0.426 | 0.341 | 0.454 | 0.363 | 0.443 | 0.378 | 0.475 | 0.301 | 0.315 | 0.365 | 0.44 | 0.548 | 0.587 |
| swing_max_v |  | 0.732 | 0.735 | 0.755 | 0.622 | 0.819 | 0.636 | 0.849 | 0.549 | 0.563 | 0.755 | 0.743 | 0.938 | 0.991 |
| trap_shift_mhz |  | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 | 1.053 |
| lock_bank |  | 8 | 3 | 13 | 8 | 8 | 8 | 7 | 4 | 4 | 3 | 13 | 13 | 13 |
| lock_code |  | 163.2 | 74.7 | 118.7 | 144 | 194.6 | 144.6 | 66.4 | 162.5 | 161 | 80.5 | 117.5 | 156.2 | 157.2 |
| m_3g2 |  | 2.23 | 1.55 | 1.84 | 2.06 | 2.56 | 2.06 | 1.48 | 2.23 | 2.21 | 1.57 | 1.84 | 2.15 | 2.16 |
| fine_gain_ratio |  | 1.1 | 1.05 | 1.15 | 1.11 | 1.1 | 1.11 | 1.1 | 1.07 | 1.07 | 1.06 | 1.14 | 1.15 | 1.13 |
| dnl_lsb | -0.5 to 0.5 LSB (osc_dnl) | 0.23 | 0.24 | -0.2 | 0.25 | 0.2 | 0.19 | 0.18 | 0.28 | 0.26 | 0.23 | 0.27 | 0.23 | 0.18 |
| osc_cpu_s |  | 434.6 | 423 | 484.1 | 434.9 | 423.4 | 439.1 | 498.8 | 475.9 | 500.2 | 495.1 | 505.9 | 451.4 | 388.9 |

### Quadrature at 3.2 GHz

Bench quad, extracted qvco_core (build/extracted/qvco_core_merged.spice from make layout), the other cells schematic. Each column is the run build/crossings/quad.CORNER, made by `signoff sim CONFIG quad --corner CORNER` with signoff/gayqo.toml at tt, ss and ff and benches/crossings.toml at the crossings.

| Figure | Limit | tt | ss | ff | tt_low_cold | tt_low_hot | tt_high_cold | tt_high_hot | ss_low_cold | ss_high_cold | ss_high_hot | ff_low_cold | ff_low_hot | ff_high_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| run | | ok | ok | ok | ok | ok | ok | ok | ok | ok | ok | ok | ok | ok |
| CPU (s) | | 118 | 125 | 129 | 259 | 314 | 324 | 302 | 289 | 260 | 292 | 335 | 270 | 242 |
| frequency_ghz |  | 3.2 | 3.199 | 3.2 | 3.2 | 3.2 | 3.2 | 3.2 | 3.2 | 3.2 | 3.2 | 3.2 | 3.2 | 3.2 |
| m |  | 2.241 | 1.537 | 1.848 | 2.073 | 2.577 | 2.067 | 2.642 | 2.242 | 2.23 | 1.568 | 1.844 | 2.147 | 2.17 |
| bank |  | 8 | 3 | 13 | 8 | 8 | 8 | 8 | 4 | 4 | 3 | 13 | 13 | 13 |
| fine |  | 165 | 73 | 120 | 146 | 198 | 146 | 201 | 164 | 163 | 81 | 118 | 159 | 160 |
| phase_clk0_clk90_deg |  | 89.71 | 89.63 | 89.68 | 89.67 | 89.74 | 89.68 | 89.73 | 89.67 | 89.68 | 89.64 | 89.67 | 89.71 | 89.71 |
| phase_clk90_clk180_deg |  | 90.3 | 90.42 | 90.33 | 90.35 | 90.34 | 90.34 | 90.31 | 90.27 | 90.36 | 90.39 | 90.34 | 90.4 | 90.35 |
| phase_clk180_clk270_deg |  | 89.71 | 89.59 | 89.69 | 89.7 | 89.69 | 89.71 | 89.7 | 89.7 | 89.7 | 89.61 | 89.69 | 89.64 | 89.67 |
| phase_clk270_clk0_deg |  | 90.28 | 90.36 | 90.3 | 90.27 | 90.23 | 90.27 | 90.25 | 90.3 | 90.26 | 90.35 | 90.3 | 90.25 | 90.27 |
| tank_lead_deg |  | 89.73 | 89.66 | 89.72 | 89.72 | 89.75 | 89.73 | 89.75 | 89.72 | 89.72 | 89.66 | 89.72 | 89.74 | 89.74 |
| trim0 |  | 4 | 3 | 4 | 1 | 4 | 3 | 4 | 1 | 1 | 3 | 3 | 3 | 4 |
| duty0_pct |  | 49.91 | 50.16 | 49.9 | 50.07 | 49.84 | 50.02 | 49.86 | 49.52 | 50.16 | 50.13 | 50.14 | 50.16 | 49.75 |
| trim1 |  | 4 | 3 | 4 | 1 | 4 | 3 | 4 | 1 | 1 | 3 | 3 | 3 | 4 |
| duty1_pct |  | 49.9 | 50.15 | 49.9 | 50.07 | 49.83 | 50.03 | 49.85 | 49.46 | 50.15 | 50.12 | 50.14 | 50.15 | 49.74 |
| trim2 |  | 4 | 3 | 4 | 1 | 4 | 3 | 4 | 1 | 1 | 3 | 3 | 3 | 4 |
| duty2_pct |  | 49.9 | 50.15 | 49.89 | 50.06 | 49.83 | 50.01 | 49.85 | 49.52 | 50.15 | 50.12 | 50.12 | 50.14 | 49.74 |
| trim3 |  | 4 | 3 | 4 | 1 | 4 | 3 | 4 | 1 | 1 | 3 | 3 | 3 | 4 |
| duty3_pct |  | 49.9 | 50.16 | 49.89 | 50.05 | 49.84 | 50 | 49.86 | 49.52 | 50.14 | 50.13 | 50.12 | 50.16 | 49.75 |
| rise0_deg |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| fall0_deg |  | -0.321 | 0.564 | -0.371 | 0.261 | -0.566 | 0.072 | -0.5 | -1.774 | 0.577 | 0.476 | 0.502 | 0.556 | -0.903 |
| centre0_deg |  | -0.16 | 0.282 | -0.185 | 0.13 | -0.283 | 0.036 | -0.25 | -0.887 | 0.289 | 0.238 | 0.251 | 0.278 | -0.451 |
| width0_deg |  | 179.7 | 180.6 | 179.6 | 180.3 | 179.4 | 180.1 | 179.5 | 178.2 | 180.6 | 180.5 | 180.5 | 180.6 | 179.1 |
| rise0_shift_deg |  | 0.304 | -0.39 | 0.332 | -0.162 | 0.114 | 0.286 | 0.193 | -3.367 | -0.251 | 0.071 | 0.452 | -0 | 0.096 |
| rise1_deg |  | -0.292 | -0.372 | -0.323 | -0.33 | -0.259 | -0.324 | -0.266 | -0.257 | -0.324 | -0.355 | -0.326 | -0.288 | -0.286 |
| fall1_deg |  | -0.641 | 0.163 | -0.676 | -0.087 | -0.864 | -0.229 | -0.8 | -2.233 | 0.235 | 0.087 | 0.168 | 0.242 | -1.234 |
| centre1_deg |  | -0.467 | -0.104 | -0.499 | -0.209 | -0.562 | -0.277 | -0.533 | -1.245 | -0.044 | -0.134 | -0.079 | -0.023 | -0.76 |
| width1_deg |  | 179.7 | 180.5 | 179.6 | 180.2 | 179.4 | 180.1 | 179.5 | 178 | 180.6 | 180.4 | 180.5 | 180.5 | 179.1 |
| rise1_shift_deg |  | 0.307 | -0.404 | 0.332 | -0.161 | 0.121 | 0.28 | 0.196 | -3.239 | -0.251 | 0.082 | 0.459 | -0.006 | 0.093 |
| rise2_deg |  | 0.011 | 0.052 | 0.011 | 0.02 | 0.076 | 0.015 | 0.043 | -0.009 | 0.036 | 0.035 | 0.01 | 0.114 | 0.067 |
| fall2_deg |  | -0.341 | 0.577 | -0.388 | 0.226 | -0.539 | 0.047 | -0.482 | -1.715 | 0.571 | 0.471 | 0.46 | 0.611 | -0.872 |
| centre2_deg |  | -0.165 | 0.314 | -0.188 | 0.123 | -0.231 | 0.031 | -0.219 | -0.862 | 0.304 | 0.253 | 0.235 | 0.363 | -0.403 |
| width2_deg |  | 179.6 | 180.5 | 179.6 | 180.2 | 179.4 | 180 | 179.5 | 178.3 | 180.5 | 180.4 | 180.4 | 180.5 | 179.1 |
| rise2_shift_deg |  | 0.306 | -0.386 | 0.334 | -0.164 | 0.125 | 0.283 | 0.204 | -3.415 | -0.252 | 0.084 | 0.454 | -0.001 | 0.096 |
| rise3_deg |  | -0.283 | -0.358 | -0.3 | -0.271 | -0.232 | -0.271 | -0.254 | -0.308 | -0.26 | -0.353 | -0.297 | -0.249 | -0.268 |
| fall3_deg |  | -0.629 | 0.199 | -0.687 | -0.078 | -0.801 | -0.26 | -0.744 | -2.006 | 0.257 | 0.115 | 0.149 | 0.315 | -1.157 |
| centre3_deg |  | -0.456 | -0.08 | -0.493 | -0.175 | -0.516 | -0.265 | -0.499 | -1.157 | -0.002 | -0.119 | -0.074 | 0.033 | -0.713 |
| width3_deg |  | 179.7 | 180.6 | 179.6 | 180.2 | 179.4 | 180 | 179.5 | 178.3 | 180.5 | 180.5 | 180.4 | 180.6 | 179.1 |
| rise3_shift_deg |  | 0.307 | -0.404 | 0.334 | -0.165 | 0.117 | 0.295 | 0.195 | -3.428 | -0.259 | 0.084 | 0.459 | -0.007 | 0.092 |
| qtrim0 |  | 9 | 4 | 8 | 9 | 9 | 8 | 9 | 8 | 8 | 8 | 8 | 9 | 9 |
| qtrim0_gain |  | 1 | 1.138 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| trim0_qtrimmed |  | 3 | 6 | 4 | 1 | 3 | 3 | 3 | 0 | 1 | 3 | 3 | 3 | 3 |
| duty0_qtrimmed_pct |  | 50.16 | 49.95 | 49.9 | 49.78 | 50.18 | 50.02 | 50.2 | 50.96 | 50.18 | 50.13 | 50.14 | 49.92 | 50.12 |
| rise0_trimmed_deg |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| qtrim1 |  | 9 | 5 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 | 9 |
| qtrim1_gain |  | 1.123 | 1.135 | 1.096 | 1.44 | 1.298 | 1.023 | 1.174 | 1 | 1.113 | 1.184 | 1.082 | 1.417 | 1.266 |
| trim1_qtrimmed |  | 3 | 5 | 3 | 0 | 3 | 2 | 3 | 0 | 1 | 3 | 3 | 3 | 3 |
| duty1_qtrimmed_pct |  | 50.14 | 50.08 | 50.06 | 50.26 | 50.18 | 50.14 | 50.19 | 50.24 | 49.92 | 49.89 | 49.96 | 49.91 | 50.12 |
| rise1_trimmed_deg |  | -0.355 | 0.081 | 0.255 | -0.54 | -0.266 | 0.204 | -0.274 | 1.061 | 0.27 | 0.23 | 0.212 | -0.287 | -0.286 |
| qtrim2 |  | 8 | 4 | 8 | 9 | 9 | 8 | 9 | 8 | 8 | 8 | 8 | 9 | 9 |
| qtrim2_gain |  | 1 | 1.146 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| trim2_qtrimmed |  | 4 | 6 | 4 | 1 | 3 | 3 | 3 | 0 | 1 | 3 | 3 | 3 | 3 |
| duty2_qtrimmed_pct |  | 49.88 | 49.93 | 49.89 | 49.76 | 50.17 | 50.01 | 50.19 | 50.99 | 50.16 | 50.12 | 50.13 | 49.9 | 50.12 |
| rise2_trimmed_deg |  | -0.69 | 0.059 | 0.011 | 0.02 | 0.071 | 0.018 | 0.039 | -0.05 | 0.041 | 0.033 | 0.007 | 0.116 | 0.059 |
| qtrim3 |  | 9 | 5 | 9 | 9 | 9 | 9 | 9 | 8 | 8 | 9 | 9 | 9 | 9 |
| qtrim3_gain |  | 1.117 | 1.134 | 1.09 | 1.435 | 1.29 | 0.996 | 1.167 | 2.97 | 1.116 | 1.16 | 1.072 | 1.421 | 1.26 |
| trim3_qtrimmed |  | 3 | 5 | 3 | 0 | 3 | 2 | 3 | 0 | 1 | 3 | 3 | 3 | 3 |
| duty3_qtrimmed_pct |  | 50.15 | 50.09 | 50.05 | 50.25 | 50.19 | 50.12 | 50.2 | 51 | 50.17 | 49.9 | 49.95 | 49.92 | 50.13 |
| rise3_trimmed_deg |  | -0.352 | 0.086 | 0.274 | -0.476 | -0.243 | 0.239 | -0.264 | -0.374 | -0.309 | 0.227 | 0.239 | -0.249 | -0.274 |
| phase_clk0_clk90_trimmed_deg |  | 89.64 | 90.08 | 90.25 | 89.46 | 89.73 | 90.2 | 89.73 | 91.09 | 90.27 | 90.23 | 90.21 | 89.71 | 89.71 |
| phase_clk90_clk180_trimmed_deg |  | 89.67 | 89.98 | 89.76 | 90.56 | 90.34 | 89.81 | 90.31 | 88.88 | 89.77 | 89.8 | 89.8 | 90.4 | 90.35 |
| phase_clk180_clk270_trimmed_deg |  | 90.34 | 90.03 | 90.26 | 89.5 | 89.69 | 90.22 | 89.7 | 89.68 | 89.65 | 90.19 | 90.23 | 89.63 | 89.67 |
| phase_clk270_clk0_trimmed_deg |  | 90.35 | 89.92 | 89.73 | 90.47 | 90.24 | 89.76 | 90.26 | 90.3 | 90.31 | 89.77 | 89.76 | 90.25 | 90.27 |
| quad_error_untrimmed_deg |  | 0.303 | 0.405 | 0.331 | 0.354 | 0.332 | 0.336 | 0.301 | 0.423 | 0.363 | 0.389 | 0.341 | 0.397 | 0.349 |
| quad_error_deg | at most 3 deg (quad_error_mismatch) | 0.303 | 0.423 | 0.334 | 0.351 | 0.336 | 0.338 | 0.308 | 0.327 | 0.361 | 0.39 | 0.337 | 0.401 | 0.353 |
| quad_error_trimmed_deg |  | 0.355 | 0.085 | 0.273 | 0.561 | 0.337 | 0.238 | 0.314 | 1.117 | 0.351 | 0.23 | 0.239 | 0.404 | 0.346 |
| quad_cpu_s |  | 115.6 | 122.4 | 126.3 | 255.4 | 310.8 | 321.2 | 298.3 | 285.4 | 256.6 | 288.3 | 331 | 266.3 | 238.7 |

### Converter duty after trim

Bench duty, extracted qvco_core (build/extracted/qvco_core_merged.spice from make layout), the other cells schematic. Each column is the run build/crossings/duty.CORNER, made by `signoff sim CONFIG duty --corner CORNER` with signoff/gayqo.toml at tt, ss and ff and benches/crossings.toml at the crossings.

| Figure | Limit | tt | ss | ff | tt_low_cold | tt_low_hot | tt_high_cold | tt_high_hot | ss_low_cold | ss_high_cold | ss_high_hot | ff_low_cold | ff_low_hot | ff_high_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| run | | ok | ok | ok | ok | ok | ok | ok | ok | ok | ok | ok | ok | ok |
| CPU (s) | | 60 | 67 | 82 | 66 | 75 | 84 | 74 | 61 | 70 | 62 | 78 | 71 | 57 |
| swing_v |  | 0.4088 | 0.2901 | 0.4631 | 0.3523 | 0.4153 | 0.3683 | 0.4446 | 0.285 | 0.3001 | 0.3151 | 0.4476 | 0.537 | 0.5793 |
| trim0 |  | 4 | 3 | 4 | 2 | 4 | 4 | 4 | 1 | 2 | 3 | 5 | 4 | 4 |
| duty0_untrimmed_pct |  | 49.02 | 46.87 | 48.94 | 47.82 | 48.64 | 48.87 | 48.62 | 41.85 | 47.87 | 47.82 | 48.88 | 48.77 | 48.82 |
| duty0_pct |  | 50.09 | 49.83 | 50.07 | 49.92 | 50.04 | 49.91 | 49.92 | 50.27 | 50.01 | 50.03 | 49.91 | 50.01 | 49.99 |
| trim1 |  | 4 | 3 | 4 | 2 | 4 | 4 | 4 | 1 | 2 | 3 | 5 | 4 | 4 |
| duty1_untrimmed_pct |  | 49.02 | 46.87 | 48.94 | 47.82 | 48.64 | 48.87 | 48.62 | 41.85 | 47.87 | 47.82 | 48.88 | 48.77 | 48.82 |
| duty1_pct |  | 50.09 | 49.83 | 50.07 | 49.92 | 50.04 | 49.91 | 49.92 | 50.27 | 50.01 | 50.03 | 49.91 | 50.01 | 49.99 |
| trim2 |  | 5 | 3 | 5 | 2 | 4 | 4 | 4 | 1 | 2 | 3 | 5 | 4 | 4 |
| duty2_untrimmed_pct |  | 49.12 | 46.86 | 49.01 | 47.84 | 48.74 | 48.94 | 48.73 | 41.79 | 47.89 | 47.9 | 48.92 | 48.83 | 48.89 |
| duty2_pct |  | 49.95 | 49.84 | 49.96 | 49.95 | 50.14 | 49.98 | 50.03 | 50.26 | 50.04 | 50.11 | 49.96 | 50.07 | 50.05 |
| trim3 |  | 5 | 3 | 5 | 2 | 4 | 4 | 4 | 1 | 2 | 3 | 5 | 4 | 4 |
| duty3_untrimmed_pct |  | 49.12 | 46.9 | 49.01 | 47.87 | 48.74 | 48.94 | 48.73 | 41.8 | 47.92 | 47.92 | 48.92 | 48.83 | 48.89 |
| duty3_pct |  | 49.95 | 49.88 | 49.96 | 49.98 | 50.14 | 49.98 | 50.03 | 50.48 | 50.07 | 50.13 | 49.96 | 50.07 | 50.05 |
| duty_min_pct | at least 48 % (duty_low) | 49.95 | 49.83 | 49.96 | 49.92 | 50.04 | 49.91 | 49.92 | 50.26 | 50.01 | 50.03 | 49.91 | 50.01 | 49.99 |
| duty_max_pct | at most 52 % (duty_high) | 50.09 | 49.88 | 50.07 | 49.98 | 50.14 | 49.98 | 50.03 | 50.48 | 50.07 | 50.13 | 49.96 | 50.07 | 50.05 |
| hold_trim0 |  | 4 | 2 | 4 | 4 | 4 | 4 | 4 | 2 | 2 | 3 | 4 | 4 | 4 |
| hold_trim1 |  | 4 | 2 | 4 | 4 | 4 | 4 | 4 | 2 | 2 | 3 | 4 | 4 | 4 |
| hold_trim2 |  | 5 | 2 | 4 | 4 | 5 | 5 | 5 | 2 | 3 | 3 | 4 | 4 | 4 |
| hold_trim3 |  | 5 | 2 | 4 | 4 | 5 | 5 | 5 | 2 | 3 | 3 | 4 | 4 | 4 |
| duty_hold_cold_min_pct |  | 49.72 | 49.98 | 50.07 | 49.92 | 49.72 | 49.75 | 49.72 | 49.96 | 49.63 | 49.65 | 50.09 | 50.02 | 50.01 |
| duty_hold_cold_max_pct |  | 49.87 | 50.03 | 50.14 | 49.99 | 49.87 | 49.91 | 49.86 | 50.01 | 50.03 | 49.72 | 50.16 | 50.1 | 50.09 |
| duty_hold_hot_min_pct |  | 49.8 | 50.54 | 49.9 | 49.81 | 49.82 | 49.62 | 49.9 | 50.5 | 49.94 | 50.07 | 49.86 | 50.01 | 50.03 |
| duty_hold_hot_max_pct |  | 50.04 | 50.6 | 49.94 | 49.88 | 50.05 | 49.9 | 50.11 | 50.55 | 50.65 | 50.16 | 49.9 | 50.07 | 50.1 |
| hold_trim_nbias_v |  | 0.8915 | 0.8894 | 0.8988 | 0.8915 | 0.8915 | 0.8915 | 0.8915 | 0.8894 | 0.8894 | 0.8893 | 0.8988 | 0.8988 | 0.8988 |
| hold_trim_current_ma |  | 6.795 | 6.043 | 7.657 | 6.809 | 6.793 | 6.807 | 6.785 | 6.034 | 6.063 | 6.087 | 7.672 | 7.597 | 7.572 |
| hold_cold_nbias_v |  | 0.8762 | 0.8792 | 0.8767 | 0.8762 | 0.8762 | 0.8762 | 0.8763 | 0.8791 | 0.8792 | 0.8792 | 0.8767 | 0.8767 | 0.8767 |
| hold_cold_current_ma |  | 6.542 | 5.917 | 7.279 | 6.553 | 6.54 | 6.55 | 6.536 | 5.911 | 5.931 | 5.947 | 7.288 | 7.243 | 7.229 |
| hold_hot_nbias_v |  | 0.912 | 0.9029 | 0.929 | 0.9121 | 0.912 | 0.9121 | 0.9119 | 0.9029 | 0.9028 | 0.9028 | 0.929 | 0.9288 | 0.9287 |
| hold_hot_current_ma |  | 7.256 | 6.325 | 8.318 | 7.296 | 7.25 | 7.287 | 7.229 | 6.318 | 6.344 | 6.367 | 8.342 | 8.205 | 8.146 |
| duty_cpu_s |  | 56.9 | 63.6 | 79.7 | 63.1 | 72.6 | 81.9 | 71.5 | 58.1 | 66.6 | 59 | 75.2 | 68.6 | 54 |
