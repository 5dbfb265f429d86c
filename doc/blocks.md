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
| cml2cmos | cml2cmos.sp | inp inn out t0 t1 t2 t3 nbias vdd vss | AC-coupled self-biased converter, t3..t0 trim the duty cycle, code 8 is the centre |
| bbpd | bbpd.sp | ck d db early late vdd vss | StrongARM sense amplifier clocked by the buffered reference, sampling fb (d) against its complement (db), followed by an SR latch. early is high when fb rose before ck |
| bias | bias.sp | en nbias vdd vss | beta multiplier on res_high_po with start-up |
