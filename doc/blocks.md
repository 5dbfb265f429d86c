# Analog blocks

Every analog block is one subcircuit in analog/, on the SKY130 devices, supplied from vdd (1.8 V nominal, 1.71 to 1.89 V) and vss. analog/pll_analog.sp wires them. The tables below are the contract between the blocks.

## Shared signals

| Signal | Level | Meaning |
|---|---|---|
| vdd, vss | 1.8 V, 0 V | one supply for every block |
| nbias | about 0.87 V at tt | gate and drain of the bias block's reference diode. A unit of one nfet_01v8 (W = 5 µm, L = 1 µm, nf = 1) whose gate is at nbias carries 58 µA at tt (bias_tb, schematic) and 43 to 80 µA over the sign-off corners and the crossings of supply and temperature. Every tail mirrors whole units of that size |
| en | CMOS | high powers the bias. Low pulls nbias to vss, so every tail turns off |
| ip, in, qp, qn | sine, common mode at vdd | tank nodes: the coils' centre taps sit at vdd, so each node swings 0.35 to 0.7 V around vdd, 3.0 to 3.5 GHz, up to 4 GHz in the divider test. I leads Q by 90 degrees |
| code lines | CMOS | every logic output reaches its block through a kit buffer (sky130_fd_sc_hd__buf_2) |

## Blocks

| Block | File | Ports | Function |
|---|---|---|---|
| coil | coil.sp | a b ct | pi model of the 3 nH differential coil (1.5 nH a half), Q = 10 at 3.2 GHz |
| qvco_core | qvco_core.sp | ip in qp qn csi csq ti tq b0 b1 b2 b3 vdd vss | both tanks, their core pairs, the coupling pairs with their lag resistors (res_high_po, l = 0.8 µm) and both banks. csi and csq are the coupling pairs' common sources and ti and tq the core pairs', all fed by the fine DAC, so the core holds no tail device |
| cap_bank | cap_bank.sp | p n b0 b1 b2 b3 vdd vss | 4-bit binary bank of cap_mim_m3_1 switched by nfet_01v8 |
| fine_dac | fine_dac.sp | csi csq ti tq d0 d1 d2 d3 d4 d5 d6 d7 p nbias vdd vss | supplies every tail current of both tanks through cascodes. Each unit (about 6.1 µA at tt, from the dac span of the sign-off run of commit a4211a5) is steered between the coupling tail and the core tail of its tank at a constant sum of about 6.5 mA a tank, so m = I_c/(S − I_c) runs from 1.12 at code 0 to about 3.4 at code 255. p steers a cell of about 0.2 LSB the same way. Every code line, p included, drives its own true and complement switch drivers of equal delay, so the switches of a carry change together and every cell always has a path. The core-side switches are a quarter as strong as the coupling-side ones, so a cell node sits at nearly the same voltage on either side near code 128 |
| cml_div2 | cml_div2.sp | clkp clkn outp outn out nbias vdd vss | CML divide-by-2 on a tank; out is a CMOS copy for the TSPC chain. A second copy loads the Q tank as a dummy |
| tspc_div2 | tspc_div2.sp | clk q qb rstn vdd vss | TSPC divide-by-2, rstn low forces q low |
| cml2cmos | cml2cmos.sp | inp inn outp outn t0 t1 t2 t3 u0 u1 u2 u3 q0 q1 q2 q3 r0 r1 r2 r3 nbias vdd vss | one converter a tank: a differential pair on both tank nodes, two AC-coupled self-biased inverters tied by a weak latch, and an output driver each. outp follows inp and outn follows inn. t3..t0 trim the duty cycle of outp and u3..u0 that of outn, q3..q0 trim the rising edge of outp and r3..r0 that of outn. Code 8 is the centre of every trim |
| bbpd | bbpd.sp | ck d db early late vdd vss | StrongARM sense amplifier clocked by the buffered reference, sampling fb (d) against its complement (db), followed by an SR latch. early is high when fb rose before ck |
| bias | bias.sp | en nbias vdd vss | beta multiplier on an n+ diffusion resistor (res_generic_nd) with start-up |

## Converter

One converter serves each tank and gives both of its phases: the I tank drives clk0 and clk180 and the Q tank clk90 and clk270. Both tank nodes drive an nfet_01v8 differential pair (W = 5 µm, L = 0.15 µm) with a tail of 20 nbias units (1.16 mA at tt) and 0.66 kΩ loads of res_high_po. The pair sits directly on the tank's common mode at vdd, so it needs no coupling capacitor at the tank, and each tank node sees about as much capacitance as the single-ended converter took. Each pair output is AC coupled (250 fF) into a self-biased inverter (pfet 24 µm, nfet 15.7 µm, 20 kΩ feedback), and a weak cross-coupled inverter pair (a fifth of that size) ties the two inverter outputs, so that the rising edge of one output and the falling edge of the other switch together. An output driver follows on each side.

The rising edge of each output is set by the pair, the self-biased inverter's nfet and the driver's pfet, and the falling edge by the driver's pull-down. That pull-down is a fixed nfet (W = 5.3 µm) beside four binary branches (0.875 to 7 µm, each with an nfet switch in series), so the duty trim moves the falling edge and leaves the rising edge, and with it the quadrature, where it is. A set bit adds a branch, so the duty cycle falls as the code rises: at tt from 51.89 % at code 0 to 49.21 % at code 8 and 48.23 % at code 15 (cml2cmos_tb, schematic, development run), about 0.34 % a code below code 8 and 0.14 % above it. The inverter's P/N of 1.53 sets its threshold below that of a 2:1 inverter, which lifts the duty most where the tank swing is smallest, and the branches are wide enough that the codes reach 50 % at ss transistors and passives with 1.71 V and -40 C, where code 8 reads about 42 %.

The driver's pull-up is split the same way for the quadrature trim. A fixed pfet (W = 10 µm, two fingers) sits beside four binary branches, each a pfet of 0.6 to 4.8 µm gated by the inverter output in series with a switch pfet of twice its width gated by the trim bit. The switch sits at vdd and takes the bit as it comes, so a set bit turns its branch off and the rising edge moves later as the code rises. At code 8 seven of the fifteen branch steps are in. Every branch gate loads the self-biased inverter, which slows both of its edges, so the branches are kept small. The quadrature trim adds 16 MOSFETs a converter.

| Quadrature trim (cml2cmos_tb, schematic, development run with code and qcode set in its deck) | tt | ss | ff |
|---|---|---|---|
| rising edge, code 0 to code 8 | -3.04 ps | -3.80 ps | -2.81 ps |
| rising edge, code 8 to code 15 | +4.17 ps | +6.05 ps | +3.27 ps |
| mean step | 0.48 ps (0.55 deg) | 0.66 ps (0.76 deg) | 0.41 ps (0.47 deg) |
| steps, code 0 to 1 and code 14 to 15 | 0.28, 0.73 ps | 0.33, 1.10 ps | 0.27, 0.58 ps |
| step from code 7 to 8 | 0.57 ps | 0.70 ps | 0.74 ps |
| duty_pct at code 0, 8, 15 (duty trim, quadrature trim at 8) | 51.89, 49.21, 48.23 % | 53.11, 48.83, 47.69 % | 51.19, 48.96, 48.29 % |

A code of the quadrature trim moves the duty cycle too, by about 0.1 to 0.2 % (a later rising edge shortens the high time), so the duty trim follows the quadrature trim.

The quad bench trims the quadrature after the duty trim, in the same session. From the rising edges at the duty-trimmed codes it predicts the codes with the corner's curve from cml2cmos_tb, runs a probe there, and takes each phase's gain on that curve from the probe. It then moves the codes at most two from the probe, moves the duty trim by the duty change that the move predicts, and reads quad_error_trimmed_deg over a whole 2 ns window. The trim adds 4 ns to a session, or nothing where the centre codes already predict less than 0.25 degree.

| Run (clean-clone sign-off run of commit a4211a5, quad bench, extracted core, converters schematic) | quad_error_deg, duty-trimmed codes | quad_error_trimmed_deg | qtrim0 to qtrim3 |
|---|---|---|---|
| tt nominal | 0.303 | 0.355 | 9, 9, 8, 9 |
| tt samples 1 to 8 | 0.606 to 2.385 (sample 1) | 0.136 to 0.527 (sample 2) | 3 to 10 |
| ss nominal | 0.423 | 0.085 | 4, 5, 4, 5 |
| ff nominal | 0.334 | 0.273 | 8, 9, 8, 9 |

At tt nominal the quadrature trim ends above the duty-trimmed error, because the duty codes that it moves along also move the rising edges (Design notes, section Supply and temperature crossings).

The pair's offset moves the rising edges of outp and outn by equal and opposite amounts, and its delay is set by its load resistors and the coupling capacitors rather than by a device's own current. The inverters' mismatch is what remains. In converter-only development decks (the four tank nodes driven by sinusoids through 300 Ω, 8 fixed-seed mismatch samples at tt and 0.38 V a node), the worst adjacent rising-edge spacing error of the converters alone was 1.18 degrees (0.55 degree rms), against 1.98 degrees (0.91 degree rms) for four single-ended converters. A stronger latch slowed both edges and raised the spread, and longer gates did the same.

| Device count | Single-ended converters (four) | Tank converters (two) |
|---|---|---|
| MOSFETs | 72 | 62 |
| res_high_po | 8 | 8 |
| cap_mim_m3_1 | 8 | 4 |

You can run the converter alone with `signoff sim signoff/gayqo.toml cml2cmos_tb --corner tt`. The testbench drives it differentially through 50 Ω with 0.5 V a node, sets both duty trims to one code (code) and both quadrature trims to another (qcode), and prints duty_pct (outp), duty_n_pct (outn), delay_ps (outp), power_mw and cin_ff. cin_ff is the capacitance that one tank node sees from the converter, the sum over inp and inn, taken from the fundamental of each input current. power_mw includes the tail but leaves out the bias block.

| Figure (cml2cmos_tb, schematic, tt; the tank converter from make crossings) | Single-ended converter | Tank converter |
|---|---|---|
| cin_ff (fF a tank node) | 14.72 | 15.15 |
| power_mw | 1.34 a phase | 5.88 a tank |
| delay_ps | 170.4 | 128.4 |
| duty_pct at code 8 | 49.78 | 48.92 (outn 49.40) |

The converter's figures under mismatch come from the quad and duty benches. Each run is `signoff sim signoff/gayqo.toml BENCH --corner C --samples 8 -j 3 --out build/signoff/RUN`. The quad bench reads the converters in its own deck at their own duty-trimmed codes. The duty bench trims at the corner's conditions for its rows, then trims again at 27 C and 1.8 V (with the corner's process, passives and tank swing) and reads those codes at -40 C, 1.89 V (cold) and at 125 C, 1.71 V (hot).

| Row or figure | Run | Result (duty: converter schematic, swing from the extracted core; quad: extracted core) |
|---|---|---|
| quad_error_mismatch, 8 samples at tt, duty-trimmed codes 3 to 5 | sign-off run of commit a4211a5 | 0.606 to 2.385 deg (sample 1) |
| quad_error at tt, nominal, duty-trimmed codes 4, 4, 4, 4 | same | 0.303 deg (0.303 deg at code 8) |
| quad_error at ss, nominal, duty-trimmed codes 3, 3, 3, 3 | same | 0.423 deg (0.405 deg at code 8) |
| quad_error at ff, nominal, duty-trimmed codes 4, 4, 4, 4 | same | 0.334 deg (0.331 deg at code 8) |
| duty_low and duty_high, 8 samples at tt | same | 49.834 to 50.220 % |
| duty_low and duty_high, 8 samples at ss | same | 49.532 to 50.398 % |
| duty_low and duty_high, 8 samples at ff | same | 49.911 to 50.136 % |
| duty hold at tt, cold and hot | same | 49.559 to 49.972 %, 49.686 to 50.432 % |
| duty hold at ss, cold and hot | same | 49.551 to 50.183 %, 49.891 to 50.731 % |
| duty hold at ff, cold and hot | same | 49.911 to 50.242 %, 49.584 to 50.369 % |

In the worst tt sample (sample 1 of that run) the rising edges sit at 0, -2.39, -1.32 and -1.59 degrees from their ideal places at the duty-trimmed codes (clk0 at 0), the falling edges at -0.54, -2.51, -1.29 and -2.35, and the widths at 179.2 to 180.0 degrees, so most of the error is clk90 against clk0, across the two converters. The quadrature trim at codes 6, 10, 8 and 9 brings it to 0.280 degree.
