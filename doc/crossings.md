# Crossing corners

The sign-off corners pair slow transistors with a hot die, the low supply and high resistors and capacitors, and fast transistors with a cold die, the high supply and low passives. The crossing corners are the pairings that the sign-off corners never visit. Each block's shortest bench is run once at each of them and once at each sign-off corner, and the tables below set the figures side by side. The oscillator core and the fine DAC are covered by the mode bench. The div bench, which holds the divider chain's row, runs as well, because the divider's own testbench moves at ss_cold.

You run them with `make crossings`. It runs the five block testbenches and the div bench two at a time and then the mode bench alone, and writes this file from the runs in build/crossings. A finished run keeps its log there, so a second `make crossings` only rewrites the tables. The crossing corners are defined in benches/crossings.toml, which holds no row and gates nothing. It is of kind models, so the kit's standard cells in the testbenches are the kit's own SPICE, as in sign-off.

## Corners

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | typical |
| ss | ss | 1.71 V | 125 C | high | high |
| ff | ff | 1.89 V | -40 C | low | low |
| ss_cold | ss | 1.71 V | -40 C | typical | typical |
| ff_hot_low | ff | 1.71 V | 125 C | typical | typical |
| ss_passive_low | ss | 1.8 V | 27 C | low | low |
| ff_passive_high | ff | 1.8 V | 27 C | high | high |

## Findings

Every figure here comes from the runs in the tables below unless it names another run. The mode bench ran on the extracted qvco_core (the layout of layout/qvco_core.py, extracted by `make layout`), and every other bench on the schematic. The mode runs were kept from before the change to the divider's converter, which does not touch the tank load. Every other run was made on the design as committed.

The mode bench returned the extracted tanks to I leading Q by 89.49 to 89.74 degrees at every corner, crossings included, from starts between 261 and 278 degrees, so the drawn core keeps its quadrature sequence across the crossings. An earlier set of these runs on the schematic core, before the layout, read 90.0 degrees everywhere.

The divider chain divides by 32 up to 4.6 GHz, the top of the div bench's list, at every corner, against at least 4.0 GHz for div_fmax. At ss_cold it used to stop above 2.8 GHz, because the converter's self-biased inverter had too little gain there to give the first TSPC stage a full clock (Design notes, section Divider). Three inverters now follow that inverter. The divider testbench reads 51.37 to 54.02 % duty at every corner, where ss_cold read 40.42 % before, and the divider draws 623.6 uA at tt, against 564.9 uA before.

The detector testbench now takes the fb edge where d crosses db, which is the pair that the detector compares, and each corner's align puts that crossing on the reference edge. Every decision is right at six of the seven corners. At ss_cold the detector turns between 3.1 and 3.6 ps after the crossing (hand runs, Design notes, section Detector), later than the testbench's 2 ps skew, so that run fails and stays a listed miss. The loop takes that offset as a static phase. The clock-to-early delay reaches 420.6 ps at ss_cold and 416.7 ps at ss_passive_low, against 441.0 ps at ss.

The bias current spans 37.7 to 69.0 uA at the crossings against 48.8 to 51.7 uA at the sign-off corners, because mobility and resistance no longer cancel (Design notes, section Bias). Every tail follows it. The bias block was enlarged against its flicker noise after the other runs of these tables, so only the bias testbench's column reflects it, and the other block runs and the mode runs hold the earlier bias (49.6 to 50.5 uA at the sign-off corners, 38.0 to 69.9 uA at the crossings). The osc, quad and duty benches ran at the crossings of supply and temperature, which the Supply and temperature crossings document tables.

The other blocks work at these crossings. The TSPC chain divides by 16 at every corner, with its q to qb skew up to 9.84 ps at ss_cold (7.41 ps at ss). The converter's testbench, which drives 0.5 V a node through 50 ohm, reads a duty at code 8 between 48.56 and 49.92 % and a delay of up to 217.4 ps at ss_cold (208.5 ps at ss). At the tank's own swing the converters do not work at every crossing. At ss transistors and passives with 1.71 V and -40 C they lose edges (Supply and temperature crossings).

## Reading the tables

Every figure comes from a simulation of the schematic, except the mode bench's, which holds the extracted qvco_core. A limit is given where a row of the specification holds that figure, and a figure outside it is marked (miss). Where a figure has no limit, compare it with the tt column. A figure that a bench printed more than once shows each value in print order. A failed run keeps its column, with the reason in the run row and whatever figures its log printed before it stopped. "none" means that the run printed no such figure.

## Blocks

### tspc_div2

Bench tspc_div2_tb, schematic. Each column is the run build/crossings/tspc_div2_tb.CORNER, made by `signoff sim CONFIG tspc_div2_tb --corner CORNER` with signoff/gayqo.toml at tt, ss and ff and benches/crossings.toml at the crossings.

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|
| run | | ok | ok | ok | ok | ok | ok | ok |
| CPU (s) | | 22 | 21 | 28 | 22 | 21 | 22 | 22 |
| tfirst |  | 1.225e-08 / 1.382e-08 | 1.249e-08 / 1.405e-08 | 1.159e-08 / 1.365e-08 | 1.249e-08 / 1.406e-08 | 1.223e-08 / 1.379e-08 | 1.239e-08 / 1.396e-08 | 1.165e-08 / 1.372e-08 |
| tlast |  | 4.425e-08 / 5.382e-08 | 4.449e-08 / 5.405e-08 | 4.359e-08 / 5.365e-08 | 4.449e-08 / 5.406e-08 | 4.423e-08 / 5.379e-08 | 4.439e-08 / 5.396e-08 | 4.365e-08 / 5.372e-08 |
| fout_2g0_mhz |  | 125 | 125 | 125 | 125 | 125 | 125 | 125 |
| ratio_2g0 |  | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| qreset |  | 2.869e-07 | 7.659e-06 | 4.117e-08 | 1.325e-09 | 0.0002043 | 1.822e-08 | 3.476e-06 |
| qbreset |  | 1.8 | 1.71 | 1.89 | 1.71 | 1.71 | 1.8 | 1.8 |
| tcq |  | 1.961e-10 | 2.545e-10 | 1.557e-10 | 2.52e-10 | 1.898e-10 | 2.301e-10 | 1.712e-10 |
| skewrise |  | 4.831e-13 | 7.407e-12 | -7.345e-12 | 9.84e-12 | -2.912e-12 | 7.043e-12 | -5.524e-12 |
| skewfall |  | -1.569e-12 | 6.955e-13 | -6.143e-13 | 7.902e-12 | -8.692e-12 | 5.127e-12 | -2.481e-12 |
| isup |  | -0.0001918 | -0.0001889 | -0.0001962 | -0.0001761 | -0.000193 | -0.0001918 | -0.0001919 |
| fout_mhz |  | 100 | 100 | 100 | 100 | 100 | 100 | 100 |
| ratio |  | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| tcq_ps |  | 196.1 | 254.5 | 155.7 | 252 | 189.8 | 230.1 | 171.2 |
| skew_rise_ps |  | 0.4831 | 7.407 | -7.345 | 9.84 | -2.912 | 7.043 | -5.524 |
| skew_fall_ps |  | -1.569 | 0.6955 | -0.6143 | 7.902 | -8.692 | 5.127 | -2.481 |
| skew_ps |  | 1.569 | 7.407 | 7.345 | 9.84 | 8.692 | 7.043 | 5.524 |
| power_uw |  | 345.3 | 323 | 370.9 | 301.1 | 330.1 | 345.3 | 345.5 |
| q_reset_mv |  | 0.0002869 | 0.007659 | 4.117e-05 | 1.325e-06 | 0.2043 | 1.822e-05 | 0.003476 |
| qb_reset_v |  | 1.8 | 1.71 | 1.89 | 1.71 | 1.71 | 1.8 | 1.8 |

### cml_div2

Bench cml_div2_tb, schematic. Each column is the run build/crossings/cml_div2_tb.CORNER, made by `signoff sim CONFIG cml_div2_tb --corner CORNER` with signoff/gayqo.toml at tt, ss and ff and benches/crossings.toml at the crossings.

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|
| run | | ok | ok | ok | ok | ok | ok | ok |
| CPU (s) | | 4 | 4 | 3 | 4 | 4 | 3 | 4 |
| tfirst |  | 8.486e-09 | 8.564e-09 | 8.429e-09 | 8.611e-09 | 8.477e-09 | 8.52e-09 | 8.466e-09 |
| tlast |  | 1.474e-08 | 1.481e-08 | 1.468e-08 | 1.486e-08 | 1.473e-08 | 1.477e-08 | 1.472e-08 |
| tfall |  | 8.812e-09 | 8.894e-09 | 8.754e-09 | 8.943e-09 | 8.798e-09 | 8.858e-09 | 8.787e-09 |
| isupply |  | -0.0006236 | -0.0005606 | -0.0006683 | -0.0005737 | -0.0006319 | -0.0006164 | -0.0006331 |
| fout_ghz |  | 1.6 | 1.6 | 1.6 | 1.6 | 1.6 | 1.6 | 1.6 |
| ratio |  | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| power_mw |  | 1.123 | 0.9586 | 1.263 | 0.981 | 1.081 | 1.11 | 1.14 |
| duty_pct |  | 52.27 | 52.82 | 51.99 | 53.19 | 51.37 | 54.02 | 51.41 |

### cml2cmos

Bench cml2cmos_tb, schematic. Each column is the run build/crossings/cml2cmos_tb.CORNER, made by `signoff sim CONFIG cml2cmos_tb --corner CORNER` with signoff/gayqo.toml at tt, ss and ff and benches/crossings.toml at the crossings.

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|
| run | | ok | ok | ok | ok | ok | ok | ok |
| CPU (s) | | 3 | 3 | 3 | 2 | 3 | 2 | 3 |
| tin |  | 4.063e-09 | 4.063e-09 | 4.063e-09 | 4.063e-09 | 4.063e-09 | 4.063e-09 | 4.063e-09 |
| r1 |  | 4.233e-09 | 4.271e-09 | 4.194e-09 | 4.28e-09 | 4.226e-09 | 4.256e-09 | 4.211e-09 |
| r2 |  | 4.546e-09 | 4.584e-09 | 4.506e-09 | 4.593e-09 | 4.539e-09 | 4.568e-09 | 4.523e-09 |
| r5 |  | 5.483e-09 | 5.521e-09 | 5.444e-09 | 5.53e-09 | 5.476e-09 | 5.506e-09 | 5.461e-09 |
| r6 |  | 5.796e-09 | 5.834e-09 | 5.756e-09 | 5.843e-09 | 5.788e-09 | 5.818e-09 | 5.773e-09 |
| f1 |  | 4.076e-09 | 4.112e-09 | 4.039e-09 | 4.121e-09 | 4.065e-09 | 4.099e-09 | 4.053e-09 |
| f2 |  | 4.389e-09 | 4.425e-09 | 4.352e-09 | 4.434e-09 | 4.378e-09 | 4.412e-09 | 4.366e-09 |
| f5 |  | 5.326e-09 | 5.362e-09 | 5.289e-09 | 5.371e-09 | 5.315e-09 | 5.349e-09 | 5.304e-09 |
| f6 |  | 5.639e-09 | 5.675e-09 | 5.602e-09 | 5.684e-09 | 5.628e-09 | 5.662e-09 | 5.616e-09 |
| isup |  | -0.0007424 | -0.0006972 | -0.0007903 | -0.0006377 | -0.000767 | -0.0007183 | -0.0007707 |
| out_high |  | 1.886 | 1.77 | 1.982 | 1.792 | 1.784 | 1.882 | 1.886 |
| out_low |  | -0.04484 | -0.03617 | -0.04359 | -0.06379 | -0.02829 | -0.05049 | -0.03812 |
| vcp |  | -1.375e-11 | -1.373e-11 | -1.402e-11 | -1.174e-11 | -1.468e-11 | -1.241e-11 | -1.488e-11 |
| vsp |  | 9.333e-10 | 9.336e-10 | 9.33e-10 | 9.338e-10 | 9.337e-10 | 9.33e-10 | 9.337e-10 |
| icp |  | 2.75e-13 | 2.747e-13 | 2.803e-13 | 2.348e-13 | 2.936e-13 | 2.481e-13 | 2.977e-13 |
| isp |  | 8.415e-14 | 7.874e-14 | 8.898e-14 | 7.408e-14 | 7.578e-14 | 8.93e-14 | 7.528e-14 |
| vcn |  | -5.637e-16 | -5.637e-16 | -5.637e-16 | -5.637e-16 | -5.637e-16 | -5.637e-16 | -5.637e-16 |
| vsn |  | -9.375e-10 | -9.375e-10 | -9.375e-10 | -9.375e-10 | -9.375e-10 | -9.375e-10 | -9.375e-10 |
| icn |  | -5.796e-30 | -6.884e-30 | -7.062e-30 | -6.884e-30 | -6.884e-30 | -5.796e-30 | -5.796e-30 |
| isn |  | -5.698e-29 | -5.688e-29 | 7.631e-30 | -5.688e-29 | -5.688e-29 | -5.698e-29 | -5.698e-29 |
| duty_pct |  | 49.78 | 49.03 | 50.64 | 49.17 | 48.56 | 49.92 | 49.67 |
| delay_ps |  | 170.4 | 208.5 | 130.7 | 217.4 | 163.1 | 193 | 148.1 |
| power_mw |  | 1.336 | 1.192 | 1.494 | 1.09 | 1.312 | 1.293 | 1.387 |
| cin_ff |  | 14.72 | 14.69 | 15.01 | 12.55 | 15.7 | 13.29 | 15.92 |

### bbpd

Bench bbpd_tb, schematic. Each column is the run build/crossings/bbpd_tb.CORNER, made by `signoff sim CONFIG bbpd_tb --corner CORNER` with signoff/gayqo.toml at tt, ss and ff and benches/crossings.toml at the crossings.

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|
| run | | ok | ok | ok | failed: the measure tcq_rise, tcq_fall found nothing, and other figures rest on it | ok | ok | ok |
| CPU (s) | | 32 | 33 | 32 | 32 | 31 | 30 | 30 |
| tck1 |  | 1.211e-08 | 1.215e-08 | 1.209e-08 | 1.214e-08 | 1.211e-08 | 1.214e-08 | 1.21e-08 |
| tck2 |  | 2.211e-08 | 2.215e-08 | 2.209e-08 | 2.214e-08 | 2.211e-08 | 2.214e-08 | 2.21e-08 |
| tck3 |  | 3.211e-08 | 3.215e-08 | 3.209e-08 | 3.214e-08 | 3.211e-08 | 3.214e-08 | 3.21e-08 |
| tck4 |  | 4.211e-08 | 4.215e-08 | 4.209e-08 | 4.214e-08 | 4.211e-08 | 4.214e-08 | 4.21e-08 |
| tck5 |  | 5.211e-08 | 5.215e-08 | 5.209e-08 | 5.214e-08 | 5.211e-08 | 5.214e-08 | 5.21e-08 |
| tck6 |  | 6.211e-08 | 6.215e-08 | 6.209e-08 | 6.214e-08 | 6.211e-08 | 6.214e-08 | 6.21e-08 |
| td1 |  | 1.211e-08 | 1.215e-08 | 1.209e-08 | 1.215e-08 | 1.211e-08 | 1.214e-08 | 1.21e-08 |
| td2 |  | 2.211e-08 | 2.215e-08 | 2.209e-08 | 2.214e-08 | 2.211e-08 | 2.214e-08 | 2.21e-08 |
| td3 |  | 3.211e-08 | 3.215e-08 | 3.209e-08 | 3.215e-08 | 3.211e-08 | 3.214e-08 | 3.21e-08 |
| td4 |  | 4.211e-08 | 4.215e-08 | 4.209e-08 | 4.214e-08 | 4.211e-08 | 4.214e-08 | 4.21e-08 |
| td5 |  | 5.211e-08 | 5.215e-08 | 5.209e-08 | 5.215e-08 | 5.211e-08 | 5.214e-08 | 5.21e-08 |
| td6 |  | 6.211e-08 | 6.215e-08 | 6.209e-08 | 6.214e-08 | 6.211e-08 | 6.214e-08 | 6.21e-08 |
| skew1_ps |  | 0.9531 | 1.982 | 1.991 | 1.996 | 1.984 | 1.009 | 0.9871 |
| skew2_ps |  | -1.048 | -2.017 | -2.011 | -2.004 | -2.015 | -0.9909 | -1.017 |
| skew3_ps |  | 0.9531 | 1.982 | 1.991 | 1.996 | 1.984 | 1.009 | 0.9871 |
| skew4_ps |  | -1.048 | -2.017 | -2.011 | -2.004 | -2.015 | -0.9909 | -1.017 |
| skew5_ps |  | 0.9531 | 1.982 | 1.991 | 1.996 | 1.984 | 1.009 | 0.9871 |
| skew6_ps |  | -1.048 | -2.017 | -2.011 | -2.004 | -2.015 | -0.9909 | -1.017 |
| early1 |  | 2.161e-09 | 2.319e-08 | 2.113e-09 | 1.71 | -4.301e-08 | 2.37e-09 | 1.961e-09 |
| early2 |  | 1.8 | 1.71 | 1.89 | 1.71 | 1.71 | 1.8 | 1.8 |
| early3 |  | 2.161e-09 | 2.319e-08 | 2.113e-09 | 1.71 | -4.301e-08 | 2.37e-09 | 1.961e-09 |
| early4 |  | 1.8 | 1.71 | 1.89 | 1.71 | 1.71 | 1.8 | 1.8 |
| early5 |  | 2.161e-09 | 2.319e-08 | 2.113e-09 | 1.71 | -4.301e-08 | 2.37e-09 | 1.961e-09 |
| early6 |  | 1.8 | 1.71 | 1.89 | 1.71 | 1.71 | 1.8 | 1.8 |
| decisions_ok |  | 6 | 6 | 6 | 3 | 6 | 6 | 6 |
| tcq_rise |  | 3.579e-10 | 4.41e-10 | 2.717e-10 | none | 3.084e-10 | 4.167e-10 | 3.124e-10 |
| tcq_fall |  | 2.537e-10 | 4.018e-10 | 1.715e-10 | none | 2.353e-10 | 3.594e-10 | 2.04e-10 |
| tcq_ps |  | 357.9 | 441 | 271.7 | failed | 308.4 | 416.7 | 312.4 |
| idet |  | -1.122e-05 | -1.124e-05 | -1.131e-05 | -7.673e-06 | -1.184e-05 | -1.13e-05 | -1.127e-05 |
| power_mw |  | 0.0202 | 0.01923 | 0.02137 | 0.01312 | 0.02025 | 0.02035 | 0.02029 |
| qck |  | 1.397e-14 | 1.318e-14 | 1.494e-14 | 1.235e-14 | 1.398e-14 | 1.354e-14 | 1.44e-14 |
| qd |  | 6.182e-15 | 5.918e-15 | 6.533e-15 | 5.453e-15 | 6.206e-15 | 6.017e-15 | 6.347e-15 |
| qdb |  | 6.181e-15 | 5.916e-15 | 6.533e-15 | 5.453e-15 | 6.207e-15 | 6.018e-15 | 6.346e-15 |
| cin_ck_ff |  | 7.758 | 7.707 | 7.903 | 7.224 | 8.177 | 7.521 | 8 |
| cin_d_ff |  | 3.434 | 3.461 | 3.457 | 3.189 | 3.63 | 3.343 | 3.526 |
| cin_db_ff |  | 3.434 | 3.46 | 3.457 | 3.189 | 3.63 | 3.343 | 3.525 |
| trise_ck |  | 7e-11 | 9.083e-11 | 6.071e-11 | 9.033e-11 | 7.3e-11 | 8.176e-11 | 6.481e-11 |
| trise_d |  | 4.316e-11 | 5.143e-11 | 4.005e-11 | 5.933e-11 | 4.329e-11 | 5.031e-11 | 4.073e-11 |
| trise_ck_ps |  | 70 | 90.83 | 60.71 | 90.33 | 73 | 81.76 | 64.81 |
| trise_d_ps |  | 43.16 | 51.43 | 40.05 | 59.33 | 43.29 | 50.31 | 40.73 |

### bias

Bench bias_tb, schematic. Each column is the run build/crossings/bias_tb.CORNER, made by `signoff sim CONFIG bias_tb --corner CORNER` with signoff/gayqo.toml at tt, ss and ff and benches/crossings.toml at the crossings.

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|
| run | | ok | ok | ok | ok | ok | ok | ok |
| CPU (s) | | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| ten1 |  | 1.012e-08 | 1.016e-08 | 1.01e-08 | 1.016e-08 | 1.012e-08 | 1.015e-08 | 1.011e-08 |
| toff1 |  | 1e-06 | 1e-06 | 1e-06 | 1e-06 | 1e-06 | 1e-06 | 1e-06 |
| ten2 |  | 1.1e-06 | 1.1e-06 | 1.1e-06 | 1.1e-06 | 1.1e-06 | 1.1e-06 | 1.1e-06 |
| toff2 |  | 1.6e-06 | 1.6e-06 | 1.6e-06 | 1.6e-06 | 1.6e-06 | 1.6e-06 | 1.6e-06 |
| ten3 |  | 1.603e-06 | 1.603e-06 | 1.603e-06 | 1.603e-06 | 1.603e-06 | 1.603e-06 | 1.603e-06 |
| vfin1 |  | 0.8653 | 0.8827 | 0.855 | 0.8613 | 0.8843 | 0.9403 | 0.8108 |
| vfin2 |  | 0.8653 | 0.8827 | 0.855 | 0.8613 | 0.8843 | 0.9403 | 0.8108 |
| vfin3 |  | 0.8653 | 0.8827 | 0.855 | 0.8613 | 0.8843 | 0.9403 | 0.8108 |
| voff |  | 1.177e-07 | 7.881e-07 | 1.821e-06 | 1.304e-06 | 1.472e-07 | 6.985e-07 | -1.354e-07 |
| iref |  | 4.909e-05 | 5.171e-05 | 4.884e-05 | 3.775e-05 | 6.403e-05 | 6.901e-05 | 3.774e-05 |
| ioff |  | -1.596e-08 | -2.512e-08 | -1.509e-08 | -6.087e-08 | -7.246e-09 | -3.117e-08 | -8.727e-09 |
| isup |  | -0.0001503 | -0.0001574 | -0.0001507 | -0.0001155 | -0.0001951 | -0.0002099 | -0.0001165 |
| iref_ua |  | 49.09 | 51.71 | 48.84 | 37.75 | 64.03 | 69.01 | 37.74 |
| vnbias_v |  | 0.8653 | 0.8827 | 0.855 | 0.8613 | 0.8843 | 0.9403 | 0.8108 |
| power_mw |  | 0.2705 | 0.2691 | 0.2848 | 0.1975 | 0.3336 | 0.3778 | 0.2097 |
| tstart_ns |  | 131.7 | 209.5 | 89.23 | 133.8 | 189.2 | 156.8 | 115.9 |
| trestart_ns |  | 131.7 | 209 | 89.23 | 133.3 | 189.2 | 156.8 | 115.9 |
| tglitch_ns |  | 85.65 | 159 | 63.74 | 69.3 | 159.7 | 113.8 | 77.41 |
| voff_mv |  | 0.0001177 | 0.0007881 | 0.001821 | 0.001304 | 0.0001472 | 0.0006985 | -0.0001354 |
| ioff_na |  | 15.96 | 25.12 | 15.09 | 60.87 | 7.246 | 31.17 | 8.727 |

### qvco_core and fine_dac

Bench mode, extracted qvco_core (build/extracted/qvco_core_merged.spice from make layout), the other cells schematic. Each column is the run build/crossings/mode.CORNER, made by `signoff sim CONFIG mode --corner CORNER` with signoff/gayqo.toml at tt, ss and ff and benches/crossings.toml at the crossings.

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|
| run | | ok | ok | ok | ok | ok | ok | ok |
| CPU (s) | | 268 | 293 | 350 | 326 | 339 | 225 | 236 |
| start_lead_deg_bank15 |  | 275.6 | 278.2 | 275 | 268 | 270.4 | 261.2 | 264.2 |
| lead_deg_bank15 |  | 89.7 | 89.74 | 89.66 | 89.7 | 89.7 | 89.68 | 89.73 |
| start_lead_deg_bank0 |  | 262.5 | 270.8 | 272.6 | 265.2 | 269 | 263.1 | 261.7 |
| lead_deg_bank0 |  | 89.54 | 89.56 | 89.49 | 89.53 | 89.54 | 89.53 | 89.55 |
| lead_deg | 80 to 100 deg (mode_start) | 89.54 | 89.56 | 89.49 | 89.53 | 89.54 | 89.53 | 89.55 |
| mode_cpu_s |  | 264.9 | 289.1 | 346.5 | 322.4 | 335.4 | 222.1 | 232.2 |

### Divider chain

Bench div, schematic. Each column is the run build/crossings/div.CORNER, made by `signoff sim CONFIG div --corner CORNER` with signoff/gayqo.toml at tt, ss and ff and benches/crossings.toml at the crossings.

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|
| run | | ok | ok | ok | ok | ok | ok | ok |
| CPU (s) | | 162 | 156 | 223 | 209 | 202 | 218 | 195 |
| fmax_ghz | at least 4.0 GHz (div_fmax) | 4.6 | 4.6 | 4.6 | 4.6 | 4.6 | 4.6 | 4.6 |
| div_cpu_s |  | 159.6 | 152.4 | 218.9 | 205.1 | 198.3 | 213.8 | 191.5 |
