# Analog blocks

Every analog block is one subcircuit in analog/, on the SKY130 devices, supplied from vdd (1.8 V nominal, 1.71 to 1.89 V) and vss. analog/pll_analog.sp wires them. The tables below are the contract between the blocks.

## Shared signals

| Signal | Level | Meaning |
|---|---|---|
| vdd, vss | 1.8 V, 0 V | one supply for every block |
| nbias | about 0.87 V at tt | gate and drain of the bias block's reference diode. A unit of one nfet_01v8 (W = 5 µm, L = 1 µm, nf = 1) whose gate is at nbias carries 50 µA at tt. Every tail mirrors whole units of that size |
| en | CMOS | high powers the bias. Low pulls nbias to vss, so every tail turns off |
| ip, in, qp, qn | sine, common mode at vdd | tank nodes: the coils' centre taps sit at vdd, so each node swings 0.35 to 0.7 V around vdd, 3.0 to 3.5 GHz, up to 4 GHz in the divider test. I leads Q by 90 degrees |
| code lines | CMOS | every logic output reaches its block through a kit buffer (sky130_fd_sc_hd__buf_2) |

## Blocks

| Block | File | Ports | Function |
|---|---|---|---|
| coil | coil.sp | a b ct | pi model of the 3 nH differential coil (1.5 nH a half), Q = 10 at 3.2 GHz |
| qvco_core | qvco_core.sp | ip in qp qn csi csq ti tq b0 b1 b2 b3 vdd vss | both tanks, their core pairs, the coupling pairs with their lag resistors (res_high_po, l = 0.8 µm) and both banks. csi and csq are the coupling pairs' common sources and ti and tq the core pairs', all fed by the fine DAC, so the core holds no tail device |
| cap_bank | cap_bank.sp | p n b0 b1 b2 b3 vdd vss | 4-bit binary bank of cap_mim_m3_1 switched by nfet_01v8 |
| fine_dac | fine_dac.sp | csi csq ti tq d0 d1 d2 d3 d4 d5 d6 d7 p nbias vdd vss | supplies every tail current of both tanks through cascodes. Each unit (about 5.2 µA) is steered between the coupling tail and the core tail of its tank at a constant sum of about 5.5 mA a tank, so m = I_c/(S − I_c) runs from 1.12 at code 0 to about 3.4 at code 255. p steers a cell of about 0.2 LSB the same way. Every code line, p included, drives its own true and complement switch drivers of equal delay, so the switches of a carry change together and every cell always has a path. The core-side switches are a quarter as strong as the coupling-side ones, so a cell node sits at nearly the same voltage on either side near code 128 |
| cml_div2 | cml_div2.sp | clkp clkn outp outn out nbias vdd vss | CML divide-by-2 on a tank; out is a CMOS copy for the TSPC chain. A second copy loads the Q tank as a dummy |
| tspc_div2 | tspc_div2.sp | clk q qb rstn vdd vss | TSPC divide-by-2, rstn low forces q low |
| cml2cmos | cml2cmos.sp | inp inn out t0 t1 t2 t3 nbias vdd vss | converter from inp alone: two self-biased inverters, each AC coupled, then a trim inverter and the output inverter. t3..t0 trim the duty cycle, code 8 is the centre. inn and nbias are not connected inside |
| bbpd | bbpd.sp | ck d db early late vdd vss | StrongARM sense amplifier clocked by the buffered reference, sampling fb (d) against its complement (db), followed by an SR latch. early is high when fb rose before ck |
| bias | bias.sp | en nbias vdd vss | beta multiplier on res_high_po with start-up |

## Converter

Each converter takes its tank node on inp through a 150 fF MIM capacitor into a self-biased inverter (pfet 8 µm, nfet 4 µm, L = 0.15 µm, 41 kΩ of res_high_po from output to input). A second self-biased inverter follows behind its own 130 fF capacitor, so each of the two inverters switches about its own threshold and a threshold mismatch between them does not reach the duty cycle. The third inverter is the trim stage. Its source switches add pull-down strength for each set bit of t3..t0 and pull-up strength for each clear bit, so the duty cycle rises with the code, by about 0.9 % a code at tt. The output inverter drives the sampler's clock input (36 fF with its wire).

inn and nbias are not connected inside. Each tank node therefore drives exactly one converter input, and the four nodes carry equal loads. The input inverter is as large as the tank's load allows, because its mismatch sets most of the converters' share of the quadrature error.

You can run the converter alone with `signoff sim signoff/gayqo.toml cml2cmos_tb --corner tt`. The testbench drives it differentially through 50 Ω with 0.5 V a node and prints duty_pct, delay_ps, power_mw and cin_ff. cin_ff is the capacitance that one tank node sees from the converters, the sum over inp and inn, taken from the fundamental of each input current.

| Figure (cml2cmos_tb, schematic) | Two-path converter, tt | Now, tt | Two-path converter, ss | Now, ss |
|---|---|---|---|---|
| cin_ff (fF a tank node) | 15.79 | 14.72 | 16.12 | 14.69 |
| power_mw (one converter) | 1.58 | 1.34 | 1.41 | 1.19 |
| delay_ps | 183.6 | 170.4 | 219.6 | 208.5 |
| duty_pct at code 8 | 50.32 | 49.78 | 51.44 | 49.03 |

The runs are tb_before (the previous converter, with the input inverters of both inp and inn paths at 4 and 2 µm) and tb_now, each `signoff sim signoff/gayqo.toml cml2cmos_tb --corner tt,ss`. The tank also sees less loss from the converters, which moves the quadrature oscillator slightly toward its LC resonance, so the frequency at a given code can fall slightly although the capacitance fell. The osc bench has not been rerun with the new converter.

The converter's figures under mismatch come from the quad and duty benches. Each run is `signoff sim signoff/gayqo.toml BENCH --corner C --samples 8 --out build/signoff/RUN`.

| Row | Run | Result (schematic) |
|---|---|---|
| quad_error_mismatch, 8 samples at tt | quad_tt_mm | 0.39 to 2.68 deg (2.59 deg at 3.2 GHz, sample 3) |
| quad_error at tt | quad_tt_mm | 0.21 deg |
| duty_low and duty_high, 8 samples at ss | duty_ss_new | 49.53 to 50.67 %, untrimmed 46.5 to 48.3 % |
| duty_low and duty_high, 8 samples at tt | duty_tt_new | 49.67 to 50.32 %, untrimmed 48.5 to 49.7 % |
| duty_low and duty_high, 8 samples at ff | duty_ff_new | 49.75 to 50.26 % on samples 2 to 8, sample 1 stopped in its tank run's operating point (see the design notes) |