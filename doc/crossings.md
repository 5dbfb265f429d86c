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

Every figure here comes from the runs in the tables below unless it names another run. The mode bench ran on the extracted qvco_core (the layout of layout/qvco_core.py, extracted by `make layout`), and every other bench on the schematic. Every run was made on the design as committed.

The mode bench returned the extracted tanks to I leading Q by 89.50 to 89.74 degrees at every corner, crossings included, from starts between 262 and 278 degrees, so the drawn core keeps its quadrature sequence across the crossings. An earlier set of these runs on the schematic core, before the layout, read 90.0 degrees everywhere.

The divider chain divides by 32 up to 4.6 GHz, the top of the div bench's list, at every corner, against at least 4.0 GHz for div_fmax. At ss_cold it used to stop above 2.8 GHz, because the converter's self-biased inverter had too little gain there to give the first TSPC stage a full clock (Design notes, section Divider). Three inverters now follow that inverter. The divider testbench reads 51.37 to 54.02 % duty at every corner, where ss_cold read 40.42 % before, and the divider draws 623.6 uA at tt, against 564.9 uA before.

The detector testbench now takes the fb edge where d crosses db, which is the pair that the detector compares, and each corner's align puts that crossing on the reference edge. Every decision is right at six of the seven corners. At ss_cold the detector turns between 3.1 and 3.6 ps after the crossing (hand runs, Design notes, section Detector), later than the testbench's 2 ps skew, so that run fails and stays a listed miss. The loop takes that offset as a static phase. The clock-to-early delay reaches 420.6 ps at ss_cold and 416.7 ps at ss_passive_low, against 441.0 ps at ss.

The bias current spans 45.8 to 76.4 uA at the crossings against 57.5 to 58.2 uA at the sign-off corners, because mobility and resistance no longer cancel (Design notes, section Bias). Every tail follows it. The resistor of n+ diffusion narrows that spread, since its temperature coefficient offsets the mobility's. The osc, quad and duty benches ran at the crossings of supply and temperature, which the Supply and temperature crossings document tables.

The other blocks work at these crossings. The TSPC chain divides by 16 at every corner, with its q to qb skew up to 9.84 ps at ss_cold (7.41 ps at ss). The converter's testbench, which drives 0.5 V a node through 50 ohm, reads a duty at code 8 between 46.52 % (ss_cold) and 48.92 % (tt) and a delay of up to 168.9 ps at ss_cold (147.3 ps at ss). At the tank's own swing the converters keep every edge and trim to 50 % at every crossing of supply and temperature, ss transistors and passives with 1.71 V and -40 C included (Supply and temperature crossings).

## Reading the tables

Every figure comes from a simulation of the schematic, except the mode bench's, which holds the extracted qvco_core. A limit is given where a row of the specification holds that figure, and a figure outside it is marked (miss). Where a figure has no limit, compare it with the tt column. A figure that a bench printed more than once shows each value in print order. A failed run keeps its column, with the reason in the run row and whatever figures its log printed before it stopped. "none" means that the run printed no such figure.

## Blocks

### tspc_div2

Bench tspc_div2_tb, schematic. Each column is the run build/crossings/tspc_div2_tb.CORNER, made by `signoff sim CONFIG tspc_div2_tb --corner CORNER` with signoff/gayqo.toml at tt, ss and ff and benches/crossings.toml at the crossings.

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|
| run | | ok | ok | ok | ok | ok | ok | ok |
| CPU (s) | | 16 | 15 | 17 | 15 | 16 | 16 | 15 |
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
| CPU (s) | | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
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
| CPU (s) | | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| tin |  | 4.063e-09 | 4.063e-09 | 4.063e-09 | 4.063e-09 | 4.063e-09 | 4.063e-09 | 4.063e-09 |
| r1 |  | 4.191e-09 | 4.21e-09 | 4.163e-09 | 4.232e-09 | 4.184e-09 | 4.2e-09 | 4.18e-09 |
| r2 |  | 4.504e-09 | 4.523e-09 | 4.476e-09 | 4.544e-09 | 4.496e-09 | 4.513e-09 | 4.493e-09 |
| r5 |  | 5.441e-09 | 5.46e-09 | 5.413e-09 | 5.482e-09 | 5.434e-09 | 5.45e-09 | 5.43e-09 |
| r6 |  | 5.754e-09 | 5.773e-09 | 5.726e-09 | 5.795e-09 | 5.746e-09 | 5.763e-09 | 5.743e-09 |
| f1 |  | 4.031e-09 | 4.049e-09 | 4.003e-09 | 4.065e-09 | 4.023e-09 | 4.04e-09 | 4.018e-09 |
| f2 |  | 4.344e-09 | 4.362e-09 | 4.316e-09 | 4.378e-09 | 4.336e-09 | 4.353e-09 | 4.331e-09 |
| f5 |  | 5.282e-09 | 5.299e-09 | 5.253e-09 | 5.315e-09 | 5.273e-09 | 5.291e-09 | 5.268e-09 |
| f6 |  | 5.594e-09 | 5.612e-09 | 5.566e-09 | 5.627e-09 | 5.586e-09 | 5.603e-09 | 5.581e-09 |
| rn1 |  | 4.034e-09 | 4.052e-09 | 4.006e-09 | 4.075e-09 | 4.026e-09 | 4.043e-09 | 4.023e-09 |
| rn5 |  | 5.284e-09 | 5.303e-09 | 5.257e-09 | 5.326e-09 | 5.277e-09 | 5.294e-09 | 5.273e-09 |
| fn1 |  | 4.189e-09 | 4.207e-09 | 4.16e-09 | 4.222e-09 | 4.18e-09 | 4.197e-09 | 4.176e-09 |
| fn2 |  | 4.501e-09 | 4.519e-09 | 4.473e-09 | 4.534e-09 | 4.493e-09 | 4.51e-09 | 4.488e-09 |
| fn5 |  | 5.438e-09 | 5.456e-09 | 5.41e-09 | 5.471e-09 | 5.43e-09 | 5.447e-09 | 5.425e-09 |
| fn6 |  | 5.751e-09 | 5.769e-09 | 5.722e-09 | 5.784e-09 | 5.742e-09 | 5.759e-09 | 5.738e-09 |
| isup |  | -0.003269 | -0.003109 | -0.0035 | -0.002629 | -0.003707 | -0.003483 | -0.003273 |
| out_high |  | 1.867 | 1.731 | 1.978 | 1.723 | 1.754 | 1.855 | 1.87 |
| out_low |  | -0.05789 | -0.05764 | -0.04415 | -0.08721 | -0.03661 | -0.07373 | -0.04146 |
| vcp |  | -7.127e-12 | -7.012e-12 | -7.057e-12 | -6.878e-12 | -7.203e-12 | -7.252e-12 | -6.87e-12 |
| vsp |  | 9.368e-10 | 9.368e-10 | 9.368e-10 | 9.369e-10 | 9.369e-10 | 9.369e-10 | 9.368e-10 |
| icp |  | 1.425e-13 | 1.403e-13 | 1.412e-13 | 1.376e-13 | 1.441e-13 | 1.451e-13 | 1.374e-13 |
| isp |  | 1.431e-14 | 1.373e-14 | 1.31e-14 | 1.294e-14 | 1.284e-14 | 1.287e-14 | 1.429e-14 |
| vcn |  | 7.126e-12 | 7.012e-12 | 7.056e-12 | 6.878e-12 | 7.202e-12 | 7.252e-12 | 6.869e-12 |
| vsn |  | -9.368e-10 | -9.368e-10 | -9.368e-10 | -9.369e-10 | -9.369e-10 | -9.369e-10 | -9.368e-10 |
| icn |  | -1.425e-13 | -1.403e-13 | -1.411e-13 | -1.376e-13 | -1.441e-13 | -1.451e-13 | -1.374e-13 |
| isn |  | -1.428e-14 | -1.37e-14 | -1.308e-14 | -1.294e-14 | -1.281e-14 | -1.287e-14 | -1.425e-14 |
| duty_pct |  | 48.92 | 48.49 | 48.81 | 46.52 | 48.65 | 48.9 | 48.18 |
| duty_n_pct |  | 49.4 | 49.2 | 49.12 | 46.73 | 49.13 | 49.13 | 48.82 |
| delay_ps |  | 128.4 | 147.3 | 100.5 | 168.9 | 120.7 | 137.3 | 117.5 |
| power_mw |  | 5.884 | 5.317 | 6.616 | 4.496 | 6.339 | 6.27 | 5.892 |
| cin_ff |  | 15.15 | 14.9 | 15 | 14.62 | 15.31 | 15.41 | 14.6 |

### bbpd

Bench bbpd_tb, schematic. Each column is the run build/crossings/bbpd_tb.CORNER, made by `signoff sim CONFIG bbpd_tb --corner CORNER` with signoff/gayqo.toml at tt, ss and ff and benches/crossings.toml at the crossings.

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|
| run | | ok | ok | ok | failed: the measure tcq_rise, tcq_fall found nothing, and other figures rest on it | ok | ok | ok |
| CPU (s) | | 24 | 23 | 21 | 22 | 22 | 20 | 25 |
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
| CPU (s) | | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| ten1 |  | 1.012e-08 | 1.016e-08 | 1.01e-08 | 1.016e-08 | 1.012e-08 | 1.015e-08 | 1.011e-08 |
| toff1 |  | 1e-06 | 1e-06 | 1e-06 | 1e-06 | 1e-06 | 1e-06 | 1e-06 |
| ten2 |  | 1.1e-06 | 1.1e-06 | 1.1e-06 | 1.1e-06 | 1.1e-06 | 1.1e-06 | 1.1e-06 |
| toff2 |  | 1.6e-06 | 1.6e-06 | 1.6e-06 | 1.6e-06 | 1.6e-06 | 1.6e-06 | 1.6e-06 |
| ten3 |  | 1.603e-06 | 1.603e-06 | 1.603e-06 | 1.603e-06 | 1.603e-06 | 1.603e-06 | 1.603e-06 |
| vfin1 |  | 0.8916 | 0.9031 | 0.8766 | 0.8982 | 0.8798 | 0.9591 | 0.8366 |
| vfin2 |  | 0.8916 | 0.9031 | 0.8766 | 0.8982 | 0.8797 | 0.9591 | 0.8366 |
| vfin3 |  | 0.8916 | 0.9031 | 0.8766 | 0.8982 | 0.8797 | 0.9591 | 0.8366 |
| voff |  | 2.781e-07 | 8.075e-07 | -7.778e-06 | 3.315e-07 | 1.268e-07 | 7.581e-07 | 8.886e-07 |
| iref |  | 5.816e-05 | 5.751e-05 | 5.783e-05 | 5.146e-05 | 6.262e-05 | 7.638e-05 | 4.578e-05 |
| ioff |  | -1.669e-08 | -2.49e-08 | -1.539e-08 | -6.256e-08 | -7.204e-09 | -3.199e-08 | -9.02e-09 |
| isup |  | -0.0001775 | -0.0001748 | -0.0001777 | -0.0001567 | -0.0001909 | -0.000232 | -0.0001407 |
| iref_ua |  | 58.16 | 57.51 | 57.83 | 51.46 | 62.62 | 76.38 | 45.78 |
| vnbias_v |  | 0.8916 | 0.9031 | 0.8766 | 0.8982 | 0.8798 | 0.9591 | 0.8366 |
| power_mw |  | 0.3195 | 0.2989 | 0.3359 | 0.268 | 0.3264 | 0.4176 | 0.2532 |
| tstart_ns |  | 136.7 | 215 | 90.68 | 135.4 | 186.7 | 160.4 | 118.4 |
| trestart_ns |  | 136.7 | 215 | 90.68 | 134.9 | 186.7 | 160.4 | 118.4 |
| tglitch_ns |  | 95.2 | 165 | 65.17 | 74.39 | 155.8 | 118.9 | 80.41 |
| voff_mv |  | 0.0002781 | 0.0008075 | -0.007778 | 0.0003315 | 0.0001268 | 0.0007581 | 0.0008886 |
| ioff_na |  | 16.69 | 24.9 | 15.39 | 62.56 | 7.204 | 31.99 | 9.02 |

### qvco_core and fine_dac

Bench mode, extracted qvco_core (build/extracted/qvco_core_merged.spice from make layout), the other cells schematic. Each column is the run build/crossings/mode.CORNER, made by `signoff sim CONFIG mode --corner CORNER` with signoff/gayqo.toml at tt, ss and ff and benches/crossings.toml at the crossings.

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|
| run | | ok | ok | ok | ok | ok | ok | ok |
| CPU (s) | | 136 | 124 | 171 | 151 | 145 | 161 | 121 |
| start_lead_deg_bank15 |  | 273.8 | 277.9 | 272.7 | 275.8 | 272.1 | 266.9 | 275.3 |
| lead_deg_bank15 |  | 89.7 | 89.74 | 89.66 | 89.71 | 89.71 | 89.68 | 89.73 |
| start_lead_deg_bank0 |  | 262.6 | 271.8 | 265.6 | 272.2 | 272.5 | 273.3 | 267.8 |
| lead_deg_bank0 |  | 89.55 | 89.57 | 89.5 | 89.56 | 89.54 | 89.53 | 89.56 |
| lead_deg | 80 to 100 deg (mode_start) | 89.55 | 89.57 | 89.5 | 89.56 | 89.54 | 89.53 | 89.56 |
| mode_cpu_s |  | 132.8 | 121.5 | 168.1 | 147.6 | 142.4 | 158.4 | 118.2 |

### Divider chain

Bench div, schematic. Each column is the run build/crossings/div.CORNER, made by `signoff sim CONFIG div --corner CORNER` with signoff/gayqo.toml at tt, ss and ff and benches/crossings.toml at the crossings.

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|---|---|---|
| run | | ok | ok | ok | ok | ok | ok | ok |
| CPU (s) | | 165 | 152 | 192 | 149 | 164 | 154 | 134 |
| fmax_ghz | at least 4.0 GHz (div_fmax) | 4.6 | 4.6 | 4.6 | 4.6 | 4.6 | 4.6 | 4.6 |
| div_cpu_s |  | 162.2 | 148.4 | 189.1 | 145.7 | 161.4 | 150.9 | 131.8 |
