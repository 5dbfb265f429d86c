# Loop logic

The loop logic runs on the buffered reference (ref_clk, 100 MHz). Only the counter of the divided clock runs on fb_clk. The top level, gayqo_ctrl, holds one module a file:

| Module | Function |
|---|---|
| startup_seq | reset, bias enable and start-up wait, search, preset, divider restart, loop, failure, manual mode, relock |
| freq_counter | counts fb_clk over 256 reference cycles, passed to the reference in Gray code |
| band_search | 4-bit binary search of the bank, with the count of every tried bank kept, and the fine preset |
| bb_filter | proportional-integral filter on the detector sign, four gears, first-order sigma-delta on the fraction |
| lock_detect | lock in the tracking gear, back-off on a long run of one sign, loss of lock from a cycle slip or a code at a rail |
| slip_monitor | counts fb_clk against the reference over back-to-back 256-cycle windows and flags a cycle slip |
| regs | register block on an APB port |

## Start-up

Out of reset with the product defaults, the logic starts by itself, because the enable bit resets high. The sequencer steps through the states below. Its state is readable in the status register.

| State | Code | en | div_rst_n | What happens |
|---|---|---|---|---|
| IDLE | 0 | low | low | enable bit low |
| WAIT | 1 | high | high | the bias and every tail are on, and the sequencer waits the start-up time |
| SEARCH | 2 | high | high | the bank search counts fb |
| PRESET | 3 | high | low | the chosen bank and fine preset are loaded into the filter |
| RESTART | 4 | high | low | the divider is held in reset for 8 cycles while the codes settle |
| RUN | 5 | high | high | the filter runs through its gears, and lock is detected |
| FAIL | 6 | high | high | cal_fail is high until the enable bit is cleared |
| MANUAL | 7 | high | high | the codes come from the CODES register and the filter holds |

The start-up wait must be twice the enable-to-stable-fb time that a cold start measures at the slowest corner. Its default is 104 cycles (1.04 µs), twice the 0.5 µs of the first ss estimate, and you can change it in the SEARCH register. The tail currents settle within 1 % 0.40 to 0.52 µs after en at ff to ss (Design notes, section Noise), so do not shorten the wait. div_rst_n is released on a rising reference edge at the end of RESTART, on the same edge on which the filter starts, so acquisition begins with the phase error that the divider latency leaves (about 1 ns).

When lock is lost in RUN and the auto relock bit is set, the sequencer goes straight back to SEARCH. en stays high, so no start-up wait is needed. Clearing the enable bit returns the logic to IDLE from any state.

### Changing the mode

The mode bit of the MODE register selects the 3.0 GHz mode (N = 30 and the mode capacitor in each tank) when set and the 3.2 GHz mode (N = 32) when clear. The mode line follows the register at the write. A write that changes the mode restarts the start-up exactly as clearing and setting the enable bit would: on the next edge the sequencer goes to IDLE for one cycle with en and div_rst_n low, then waits the start-up time and runs a full band search in the new mode. Because the change of N and of the tank moves the lock point by several bands, no attempt is made to keep the bank or the integral. locked falls on the edge after the write. A write that leaves the mode unchanged does nothing. In IDLE the next start runs in the new mode, and in MANUAL the oscillator switches at the write and the loop closes from the written codes when you leave manual mode.

The sequencer computes its next state in one block and registers, beside the state, the RUN flag and the selects of the code lines (MANUAL; WAIT or SEARCH; SEARCH), so the multiplexer in front of each code line is driven by flops of small load rather than by a decode of the state (Place and route).

The band search and its counter abort on the cycle after the sequencer leaves SEARCH, so clearing enable, setting manual mode or a relock can interrupt a search at any cycle. Every visit of SEARCH starts a new search, which clears the count slots first, and the sequencer takes a result only from the search that the present visit started.

In manual mode the filter holds, and the fine and bank codes come from the CODES register. Setting the manual bit copies the present codes into that register, so the oscillator does not jump. When you clear the manual bit, the sequencer closes the loop from the written codes through PRESET and RESTART, without a search. The logic bench uses this to start acquisition from a chosen residual.

## Band search

The search holds the fine code at the search code, which should be the frequency midpoint of the fine law (code 137 in the fitted tt model). Each trial lets the tank settle for 8 cycles and counts fb over 256 reference cycles. One count is 12.5 MHz of oscillator frequency (11.7 MHz in the 3.0 GHz mode), and the count at lock is 256 in both modes, because the search counts fb against the reference. A higher bank code adds capacitance and lowers the frequency, so a count of 256 or more keeps the trial bit set.

Four trials (bank 8, then 4 or 12, and so on) give a boundary between two adjacent banks. The search keeps the bank and count of every trial and ends on the counted bank whose count is nearest 256. A fifth count is taken only when the chosen bank's neighbour on the other side of 256 was never counted. With this order of trials that happens at the bottom of the bank range (bank 0 after four slow trials).

The fine preset comes from the chosen bank's own count:

preset = search code − (count − 256) × fine gain

with the fine gain in codes a count. The product is formed by shift and add, one bit of the fine gain a cycle, because a single-cycle multiplier missed setup at the slow corner. The preset keeps 4 fractional bits and loads the integral with them. When the preset lands within Kp of gear 0 (24 codes) of either end of the code range, the counted neighbour on that side is taken instead (one bank up for a preset near code 0, one bank down for a preset near 255). If that neighbour was not counted or lands no better, the chosen bank is kept as long as its preset lies inside 0 to 255.

cal_fail is asserted when:

- the preset of the last bank at either end of the range lies outside 0 to 255, which means the search ran off that end, or
- the first count (bank 8) lies outside 192 to 320 twice. The first time, the sequencer waits the start-up time again and retries the search.

## Filter

The detector samples fb at the rising edge of ref_clk, and early is high when fb is ahead (the oscillator is fast). The integral is an unsigned 18-bit number with 8 integer and 10 fractional bits, saturating at 0 and at 255 + 1023/1024. A first-order sigma-delta carries the fraction into the 8-bit code, so the mean code equals the integral. Each cycle the integral decreases by Ki when early is high and increases by Ki otherwise, and

fine = sat(integer part + carry − Kp) when early is high, sat(integer part + carry + Kp) otherwise.

### Timing of the sign

early is retimed on the falling edge of ref_clk, because the sense amplifier resolves late near lock. The sign taken at rising edge k therefore sets the codes at edge k+1. Every next-state value (code, integral, gear, p, dwell and run counters) is computed twice during the full cycle, once for each sign, from the state of the last rising edge. The retimed sign only selects one set at the next rising edge, so the half-cycle path from the falling-edge flop is a 2-to-1 multiplexer. For the same reason the balance windows of the gears restart on the cycle after a shift. You must constrain the input delay of early from the rising edge (the detector's clock-to-output) so that it arrives before the falling edge.

### Gears

The gears are numbered 0 to 3, and the status register and the filter's gear output use these numbers.

| Gear | Kp (codes) | Ki (codes) | Ki (fraction units) | Ki exponent | p | Time constant Kp/Ki (cycles) | Minimum dwell, 3 Kp/Ki (cycles) | Balanced window when abs(sum) × Kp is at most |
|---|---|---|---|---|---|---|---|---|
| 0, acquisition | 24 | 1 | 1024 | 0 | low | 24 | 72 | 64 |
| 1 | 8 | 1/8 | 128 | 3 | low | 64 | 192 | 8 |
| 2 | 1 | 1/32 | 32 | 5 | inverted sign | 32 | 96 | 2 |
| 3, tracking | 0 | 1/256 | 4 | 8 | inverted sign | | | |

p drives one DAC cell of about 0.2 LSB that raises the frequency when high. It follows the inverted sign in gears 2 and 3 and is held low in gears 0 and 1. In gear 3 it is the whole proportional path. Because p is high half the time in lock, the integral settles about 0.1 code below the code that puts the oscillator exactly on frequency.

A gear hands over to the next when either of the following holds, and then only on a sign change:

- it has dwelt three of its time constants, counting only cycles in which the sign has changed within the last 31 cycles (in gear 0 also only after the phase has crossed zero twice), or
- two 64-cycle windows in a row were balanced. A window's sum counts +1 for each early and −1 for each late. The limit in the last column is 8 times the next gear's Kp, and 2 for the p cell of tracking, which keeps the error within the next gear's reach.

The hand-over condition is registered, so a shift comes at the first sign change at least one cycle after the condition is met. This keeps the dwell compare off the path from the gear through Kp to the code. The integral is not changed at a shift, and the code on the shift edge already uses the new gear's Kp. A hand-over moves one gear toward tracking. The only step back is a back-off (see Lock detection), which moves one gear toward gear 0 with the bank and the integral kept, and a new preset or reset returns the filter to gear 0.

The gains were chosen with a cycle-by-cycle model of this filter, swept over a phase step β of 0.5, 0.8, 1.1 and 1.6 ps a code, residuals of ±20, ±30 and ±40 codes (one count is 25 to 40 codes), initial phase errors of −1000 to 1000 ps and lock fractions of 0, 0.25, 0.5 and 0.75. The chosen set entered tracking within 594 cycles in every case, with the integral at most 0.088 code from its tracking value and at most 4.8 ps of phase error after the entry. Raising only the intermediate Ki of the first plan (Kp 6 and 2) left up to 0.26 code at the entry, and the first plan's Ki of 1/16 and 1/128 took 700 to 900 cycles. Counting the dwell only while the sign keeps changing was added after the model showed a premature shift at β = 0.3 ps with a 1 ns initial phase error. Ki of gear 0 was 1/2 in that model. It went to 1 when the extracted core lowered the ss fine gain to 51.8 codes a count, beyond the swept 40: with 1/2 the residual case of −1 count at ss took 8.02 µs to lock, over its 8 µs (logic bench with the model parameters of the clean-clone sign-off run on the extracted core), and with 1 it took 6.84 µs. The filter testbench and every case of the logic bench pass with it.

The tracking gear's Ki is 1/256. With 1/1024, the oscillator's flicker moved the frequency past the p cell's reach faster than the integral could follow, and the loop model under the noise budget backed off several times a millisecond at ss and at twice the noise power at tt. 1/128 held lock but gave 2.1 dB of jitter peaking at ff, over the specification's 2 dB. With 1/256 the locked noisy model held lock at every corner at the budget and at twice its power. Its peaking is the largest of the readings at 0.1, 0.3, 1, 2, 5, 10, 20 and 33 MHz; the transfer between 0.3 and 1 MHz was not read, so the peak can be higher (Design notes, section Logic).

The gains are registers, so you can set other gears without a new build.

## Lock detection

Lock is declared only in the tracking gear, when two lock windows in a row (32 cycles each by default) are balanced, which means that one sign outnumbers the other by at most a quarter of the window. A single window can be balanced by a slow phase swing passing through zero, which is why two are needed. The locked output is gated with the tracking gear in RUN, so it falls on the same edge as a back-off, a loss or any change of the sequencer's state.

A long run of one sign is normal for a bang-bang loop, for example when the oscillator's flicker moves the frequency beyond the reach of the p cell, and it does not end lock by itself. A run of at least the back-off run (LOCK bits 15:8, 128 cycles by default) in any gear but gear 0 pulses back-off instead. The filter then moves one gear toward gear 0 (tracking to gear 2, and so on) with the bank and the integral kept. locked falls with it, and lock is declared again after the normal hand-over back to tracking and two balanced windows. A run that is still going on when the blank after the back-off ends (see below) backs off once more.

Loss of lock, which starts a band search when auto relock is set, comes only from one of these:

- a cycle slip: slip_monitor counts fb against the reference over back-to-back 256-cycle windows, and a window that reads more than one count off 256 is a slip. fb and the reference rise together in lock, so either end of a window may read one count either way.
- the mean code at a rail: the integer part of the integral at 0 or 255 (railed of bb_filter). locked falls on the next edge after the integral reaches the rail, also during a blank.

The back-off and the slip monitor are blanked for 256 cycles after every gear change (a hand-over or a back-off), after every loss and after each preset, and the slip windows run only outside the blank. At a frequency error of more than about one count (12.5 MHz at the oscillator), the phase slips a whole reference cycle in less than 256 cycles. The sign then beats in runs shorter than the default back-off run, no back-off comes, and the slip monitor ends lock. The oscillator steps past code 255 in the logic bench did exactly that.

## Recovery from events

Every event that can reach a running loop falls into one of three kinds:

- A phase or frequency hit within the reach of the filter backs it off one or more gears. The bank and the codes stay near the lock code, no search runs, and locked falls at the back-off (1.3 µs after a hit of 100 ps or more, 2.2 to 2.6 µs after one of 30 ps) and is asserted again after the hand-over back to tracking. A small frequency hit that the tracking gear follows by itself leaves locked high.
- A cycle slip, or a code at a rail, is a loss of lock. With auto relock set, the band search runs again from bank 8 at the search code, so the clock sweeps the bands (up to about 200 MHz off) until the loop locks again, on the same bank after a slip and on another bank after a drift to a rail.
- Enable cleared, a reset, a change of mode, or a search abandoned by enable restarts the whole start-up with its wait. A write of the trims or the quadrature trims changes no code of the loop. Manual mode holds the codes on entry, so the clock does not jump, and the loop closes again from the written codes through PRESET and RESTART, without a search, when you leave it.

The table gives what each case of the logic bench did (RTL in Icarus around the model with the committed parameters of tests/cases/, from the development run of the logic bench that the section Logic bench gives), so every figure is a model figure. Recovery runs from the event, or from the point that the second column names, to locked high again. The last column is the largest deviation of the clock from N times the reference over the three corners (N of the mode at each cycle), from the event until lock, and the fine code span is the widest range of the fine code at any corner over the same time. cal_fail stayed low in every case.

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
| quadrature trim write in lock | event | held | held | held | kept | 1 codes | -0.23 to +0.35 MHz |
| mode write to 3.0 GHz in lock | write | 17.84 µs (search) | 17.99 µs (search) | 17.01 µs (search) | new search | 115 codes | -164.72 to +194.95 MHz |
| mode write back to 3.2 GHz in lock | write | 17.22 µs (search) | 17.79 µs (search) | 17.31 µs (search) | new search | 136 codes | -199.20 to +181.62 MHz |
| manual mode entered and left | exit | 5.33 µs | 5.87 µs | 5.48 µs | kept | 107 codes | -10.55 to +21.06 MHz |
| reference phase jump of 3 ns | event | 9.58 µs (2 back-offs) | 11.75 µs (3 back-offs) | 8.85 µs (2 back-offs) | kept | 75 codes | -9.27 to +10.51 MHz |
| 3 fb pulses dropped (cycle slip) | event | 18.49 µs (search) | 18.50 µs (search) | 18.79 µs (search) | new search | 97 codes | -199.20 to +181.62 MHz |
| enable cleared for 2 cycles in lock | re-enable | 17.13 µs (search) | 17.70 µs (search) | 17.42 µs (search) | new search | 115 codes | -199.20 to +181.62 MHz |
| reset in lock | release | 17.52 µs (search) | 17.53 µs (search) | 17.43 µs (search) | new search | 118 codes | -201.31 to +181.62 MHz |
| drift to the bottom rail | rail | 16.42 µs (search) | 17.67 µs (search) | 16.40 µs (search) | new search | 252 codes | -167.55 to +235.93 MHz |
| enable cleared for 2 cycles in an auto-relock search | re-enable | 17.32 µs (search) | 17.97 µs (search) | 17.36 µs (search) | new search | 118 codes | -233.10 to +124.47 MHz |
| enable cleared for 2 cycles in trial 1 | re-enable | 17.10 µs (search) | 17.84 µs (search) | 17.29 µs (search) | new search | 122 codes | -201.31 to +181.62 MHz |
| enable cleared for 3 us in trial 1 | re-enable | 17.10 µs (search) | 17.86 µs (search) | 17.30 µs (search) | new search | 122 codes | -201.31 to +181.62 MHz |
| enable cleared for 2 cycles in trial 2 | re-enable | 17.29 µs (search) | 17.85 µs (search) | 17.21 µs (search) | new search | 120 codes | -201.31 to +181.62 MHz |
| enable cleared for 3 us in trial 2 | re-enable | 17.60 µs (search) | 17.83 µs (search) | 17.21 µs (search) | new search | 120 codes | -201.31 to +181.62 MHz |
| enable cleared for 2 cycles in trial 3 | re-enable | 17.01 µs (search) | 17.58 µs (search) | 16.88 µs (search) | new search | 123 codes | -201.31 to +181.62 MHz |
| enable cleared for 3 us in trial 3 | re-enable | 17.34 µs (search) | 17.61 µs (search) | 16.88 µs (search) | new search | 123 codes | -201.31 to +181.62 MHz |
| enable cleared for 2 cycles in trial 4 | re-enable | 17.26 µs (search) | 17.74 µs (search) | 17.08 µs (search) | new search | 118 codes | -201.31 to +181.62 MHz |
| enable cleared for 3 us in trial 4 | re-enable | 17.59 µs (search) | 17.74 µs (search) | 17.11 µs (search) | new search | 118 codes | -201.31 to +181.62 MHz |

In these runs every event in the table brought locked back by itself within 20 µs, except manual mode, which waits for you to leave it. Firmware that sees locked fall can therefore wait for it. Clearing and setting enable in answer restarts the whole start-up with its wait, and the logic bench found that safe in every count window of a search and in an auto-relock search. A frequency hit of more than about one count (12.5 MHz at the oscillator) slips a reference cycle before a back-off can come, and ends in a search (see Lock detection).

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | buffered reference clock |
| fb_clk | in | 1 | divided clock, counted by the band search |
| rst_n | in | 1 | asynchronous reset, active low, released on ref_clk through two flops |
| early | in | 1 | detector sign, high when fb is ahead |
| psel, penable, pwrite | in | 1 each | APB control |
| paddr | in | 5 | APB word address |
| pwdata | in | 16 | APB write data |
| prdata | out | 16 | APB read data, registered at the end of the setup phase, zero while psel is low |
| pready | out | 1 | always high (no wait states) |
| en | out | 1 | bias and tail enable |
| div_rst_n | out | 1 | divider reset, active low |
| bank | out | 4 | band code |
| fine | out | 8 | fine code of the DAC |
| p | out | 1 | proportional cell of gears 2 and 3 |
| trim0 to trim3 | out | 4 each | duty trims |
| qtrim0 to qtrim3 | out | 4 each | quadrature trims of the rising edges of clk0, clk90, clk180 and clk270 |
| mode | out | 1 | 3.0 GHz mode when high |
| locked | out | 1 | lock status, high only in the tracking gear of RUN |
| cal_fail | out | 1 | calibration failure |
| tracking | out | 1 | high when the filter runs in gear 3 |

## Registers

Every register is 16 bits wide, and an address without a register reads 0. A write takes effect at the end of the APB access phase, and a read returns the value at the end of the setup phase. The reset values are those of a build with the product defaults.

| Address | Name | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | enable | read, write | 1 |
| | | 1 | manual | read, write | 0 |
| | | 2 | auto relock | read, write | 1 (0 with START_RUNNING) |
| 0x1 | STATUS | 0 | locked | read | |
| | | 1 | cal_fail | read | |
| | | 2 | tracking | read | |
| | | 4:3 | gear | read | |
| | | 7:5 | sequencer state | read | |
| 0x2 | CODES | 7:0 | fine code | read, write in manual mode | |
| | | 11:8 | bank code | read, write in manual mode | |
| 0x3 to 0x6 | GEAR0 to GEAR3 | 5:0 | Kp in codes (unused in gear 3) | read, write | 24, 8, 1, 0 |
| | | 9:6 | Ki exponent k, Ki = 2^−k codes (at most 10) | read, write | 0, 3, 5, 8 |
| 0x7 | FINE_GAIN | 11:0 | fine gain in codes a count, 4 fractional bits | read, write | 493 (30.8) |
| 0x8 | SEARCH | 7:0 | search code | read, write | 137 |
| | | 15:8 | start-up wait in units of 8 cycles | read, write | 13 |
| 0x9 | LOCK | 7:0 | lock window in cycles | read, write | 32 |
| | | 15:8 | back-off run in cycles | read, write | 128 |
| 0xA | TRIMS | 15:0 | trim3, trim2, trim1, trim0, 4 bits each | read, write | TRIM_RESET |
| 0xB to 0xF | COUNT0 to COUNT4 | 9:0 | count of the trial | read | 0 |
| | | 13:10 | bank of the trial | read | 0 |
| | | 15 | trial taken | read | 0 |
| 0x10 | QTRIM | 15:0 | qtrim3, qtrim2, qtrim1, qtrim0, 4 bits each | read, write | QTRIM_RESET |
| 0x11 | MODE | 0 | mode, 1 for the 3.0 GHz mode | read, write | 0 |
| | | 15:8 | search code of the 3.0 GHz mode | read, write | 137 |
| 0x12 | MODE_GAIN | 11:0 | fine gain of the 3.0 GHz mode, 4 fractional bits | read, write | 493 (30.8) |

CODES reads the live codes in every state. A write to CODES outside manual mode is ignored. The defaults of FINE_GAIN and SEARCH come from the fitted tt model (30.8 codes a count at the midpoint code 137 of bank 7). The count registers hold the trials of the search that the last visit of SEARCH started, in the order in which they were taken, and a new search clears them first.

The search takes its fine gain and search code from FINE_GAIN and SEARCH in the 3.2 GHz mode and from MODE_GAIN and MODE in the 3.0 GHz mode, one cycle after the write. The defaults of the 3.0 GHz mode equal those of the 3.2 GHz mode. They are a first estimate, to be replaced by the midpoint and gain of the oscillator's own fine law in that mode once it is measured. A write of QTRIM or TRIMS reaches the outputs at the write and does not touch the loop.

## Parameters

The reset values are parameters, so that the loop bench can build the logic already running at its preset codes while the product keeps its defaults.

| Parameter | Width | Default | Meaning |
|---|---|---|---|
| BANK_RESET | 4 | 8 | bank code of the loop until the first preset |
| EN_RESET | 1 | 0 | en during reset |
| DIV_RST_N_RESET | 1 | 0 | div_rst_n during reset |
| TRIM_RESET | 16 | 16'h8888 | trims packed as {trim3, trim2, trim1, trim0}, code 8 is the centre |
| QTRIM_RESET | 16 | 16'h8888 | quadrature trims packed as {qtrim3, qtrim2, qtrim1, qtrim0}, code 8 is the centre |
| INTEGRAL_RESET | 18 | 131072 (128.0) | integral, 8 integer and 10 fractional bits |
| SIGMA_RESET | 10 | 0 | sigma-delta accumulator |
| GEAR_RESET | 2 | 0 | gear (3 is tracking) |
| FINE_RESET | 8 | integer part of INTEGRAL_RESET | fine code of the filter during reset |
| P_RESET | 1 | 0 | p of the filter during reset |
| EARLY_RESET | 1 | 0 | retimed sign and its previous value during reset |
| START_RUNNING | 1 | 0 | leave reset already in RUN |
| SHIFT_AFTER_CYCLES | int | 0 | cycles after the reset release before any gear shift |

With START_RUNNING = 1 the sequencer leaves reset in RUN, so the filter runs in gear GEAR_RESET at the reset codes from the first edge after the reset release, with no search and no divider restart. Set EN_RESET and DIV_RST_N_RESET to 1 as well, so that en and div_rst_n are high from the start. Auto relock resets low in such a build, so that a loss of lock in a transistor run cannot start a search. A filter started in gear 1 cannot shift for at least 64 cycles. You can hold it longer with SHIFT_AFTER_CYCLES.

## Running the logic in ngspice

The loop bench runs the real RTL inside ngspice through the d_cosim code model and Icarus Verilog. benches/gayqo_cosim.sv wraps gayqo_ctrl with one input vector and two output vectors (dout, then dext), holds the APB port idle, and passes every parameter through. Build it with

```
python3 benches/logic_build.py build/loop.vvp START_RUNNING=1 EN_RESET=1 DIV_RST_N_RESET=1 GEAR_RESET=3 INTEGRAL_RESET=102656
```

The script compiles the wrapper and rtl/*.sv with `iverilog -g2012 -s gayqo_cosim` and one `-P` option for each override, prints each step, and exits non-zero on any compiler error or unknown parameter. You can also import it and call `build(output, overrides)`. Keep the output path in lower case, because ngspice lowers the case of the sim_args strings and would not find the file otherwise.

| din bit | Signal | dout bits | Signal |
|---|---|---|---|
| 0 | ref_clk | 0 | p |
| 1 | rst_n | 8:1 | fine[7:0] |
| 2 | early | 12:9 | bank[3:0] |
| 3 | fb_clk | 13 | en |
| | | 14 | div_rst_n |
| | | 18:15 | trim0 |
| | | 22:19 | trim1 |
| | | 26:23 | trim2 |
| | | 30:27 | trim3 |
| | | 31 | tracking |

dext carries qtrim0 to qtrim3 in bits 3:0, 7:4, 11:8 and 15:12 and mode in bit 16; its nodes follow dout's in the output bracket, from dext[16] down.

d_cosim maps the first node in each bracket to the most significant bit, so the nodes are listed from din[3] and dout[31] down. The model and instance lines that work with ngspice 45 and Icarus 13 are

```
acosim [d_fb d_early d_rst d_ref] [d_tracking d_trim3_3 ... d_fine0 d_p d_mode d_qtrim3_3 ... d_qtrim0_0] gayqo_logic
.model gayqo_logic d_cosim simulation="ivlng" sim_args=["build/cosim_smoke.vvp"] delay=5p
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=2p fall_delay=2p
.model from_logic dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p
```

The bridges and d_cosim default to 1 ns delays, which would move the codes by a tenth of a cycle, so every delay is set to a few picoseconds. Note that adc_bridge can add up to one time step of jitter to ref_clk. The wrapper has a timescale of 1 ns / 1 ps, and the shim finds the only top-level module in the .vvp file, so nothing else may be compiled into it. libvvp is found in /usr/local/lib/ngspice without a lib_args entry.

tests/cases/cosim_smoke.sp (`make cosim`) builds its own .vvp started in the tracking gear at an integral of 100.25 and runs 11 reference cycles. It compares p and fine after every edge with a model of the filter in the control script, checks bank, trims, en, div_rst_n and tracking on dout, and the quadrature trims (reset to 0x1D6B) and the mode line on dext, and exits with status 1 on any mismatch. The two-flop synchroniser delays the first update to the third edge. p follows the inverted sign one cycle later, and fine reads 101 on every fourth cycle, as the sigma-delta gives for a fraction of 0.25.

## Tests

### Filter testbench

tests/bb_filter_tb.sv is a self-checking Icarus testbench of bb_filter alone, run first by `make logic`. It ends with a line of the form "N passed, M failed" and stops with a fatal error on any failed check.

| Case | Checks |
|---|---|
| reset values | integral 128.0, fine 128, p low, gear 0 |
| retime | a sign moving just after the falling edge waits a cycle, a sign arriving 4 ns after the rising edge is taken at the next one |
| saturation | integral and fine at 255 + 1023/1024 and 255, then at 0 and 0 |
| load | the preset sets the integral, the code and gear 0 |
| gear shift | no shift while the sign holds for 600 cycles, then three shifts with the sign in runs of three, each on a sign change, one gear at a time, with the integral unchanged, at least 128 cycles in gear 1 and 96 in gear 2, and p low in gears 0 and 1 |
| sigma-delta | code sum over 1024 cycles in tracking within one of 1024 times the integral for fractions 0, 0.25, 0.5 and 0.75, and p equal to the inverted sign one cycle later |
| closed loop | the filter from a preset of 128 around a phase model (β = 1.25 ps a code), lock codes 129.0, 127.0, 128.6, 168.0 and 88.3 |

A closed-loop case passes when the loop is in tracking within 700 cycles, the integral stays within 0.2 code of the lock code from 3000 cycles after the entry, the phase error stays within 20 ps after the entry, and the settled pattern is at most 2.5β peak to peak. All 47 checks pass (`make logic`, Ki of gear 0 at 1). The loop entered tracking at cycles 372, 376, 378, 378 and 418, with at most 3.75 ps of phase error after the entry, against cycles 425 to 513 and 3.1 ps with Ki of gear 0 at 1/2. Copies of the filter with the sign retimed on the rising edge, with the integral updated at the shift, or with a shift allowed without a sign change each failed at least one check; those copies ran with Ki of gear 0 at 1/2 and were not repeated with 1.

### Logic bench

The logic bench (bench logic, `python3 benches/blocks.py logic`) runs tests/gayqo_logic_tb.sv in Icarus with the whole gayqo_ctrl at its product defaults around model/gayqo_analog_model.sv, both wired by the loop harness model/gayqo_harness.sv with CORNERS = 3. One model instance a corner reads tests/cases/model_tt.params, model_ss.params or model_ff.params, and only the selected one sees en. The testbench drives the reference from a schedule, so a case can place N times the reference at any frequency, step it or jump its phase. The harness wires the logic's mode output to every model, which then divides by 30 on the tuned band table of the 3.0 GHz mode. The harness task offset_frequency adds an offset in Hz to the oscillator of every model, which gives the frequency hits and the drift. The testbench first measures every band at fine codes 0, 137 and 255 through manual mode, then runs the cases below. It counts every unknown output (X or Z) at 0.7 ns after every clock edge from 1 ns on, with the reset driven from X to low at 0.5 ns, and in every case it fails locked high outside the tracking gear. It ends with the figures cases_run, failures and unknown_outputs. benches/logic.py builds it with `iverilog -g2012`, runs vvp, prints the figures and logic_cpu_s, and exits non-zero when the build or the run fails or a figure line is missing.

| Case | Corner | Checks |
|---|---|---|
| lock from enable | tt, ss, ff | locked within 20 µs of the reset release, no cal_fail |
| residual of plus and minus one count | tt, ss, ff | from manual codes one count (at the local gain) above and below the lock code: locked within 8 µs, the integral within 2 codes of the lock code ten cycles after every shift, tracking entered within 0.1 code of the tracking value (lock code − 0.1), lock held for 2000 cycles (20 µs) with no loss |
| reference phase step of +30, −30, +100, −100, +300 and −300 ps | tt, ss, ff | applied in tracking after lock and a 200-cycle hold: the sequencer stays in RUN, no loss, no search, bank kept, no cal_fail, locked again within 6 µs (10 µs for 300 ps), the integral back within 0.15 code of its value before |
| oscillator step of +0.3 code, then back | tt, ss, ff | an offset of 0.3 code at the local gain: as above within 6 µs, and the integral moved by the step within 0.15 code |
| reference step of +50 ppm, then back, and of +1000 ppm, then back | tt, ss, ff | as above within 6 µs (16 µs for 1000 ppm), the integral moved by the step within 0.15 code, at least one back-off at 1000 ppm |
| register writes in lock | tt, ss, ff | GEAR2, GEAR3 and LOCK written with their own values and TRIMS with a new one: locked held over 1000 cycles with no back-off, trims read back |
| quadrature trim write in lock | tt, ss, ff | QTRIM written with 0x5B37: the new codes on qtrim0 to qtrim3 at the write, locked held over 1000 cycles with no back-off and no search, bank kept, read back |
| mode write to 3.0 GHz in lock, and back to 3.2 GHz | tt, ss, ff | the mode bit written in lock at the 3.2 GHz target, then cleared in lock in the 3.0 GHz mode: the sequencer passes through IDLE and searches, locked within 20 µs of the write, no cal_fail, and the clock within one count of N times the reference at the end |
| lock from enable in the 3.0 GHz mode | tt, ss, ff | enable cleared after the reset release, the mode bit set, enable set again: locked within 20 µs of the enable, no cal_fail, the clock within one count of 30 times the reference |
| manual mode entered and left | tt, ss, ff | the clock in manual mode within 1.25 codes of 32 times the reference, and after 200 cycles the exit restarts the loop from the held code: no search, bank kept, no cal_fail, locked within 8 µs of the exit |
| reference phase jump of 3 ns | tt, ss, ff | locked again within 20 µs, no cal_fail, and the line says whether a loss or a search occurred |
| 3 fb pulses dropped (cycle slip) | tt, ss, ff | fb held low at the logic for three periods: a slip and a loss, locked again within 20 µs, no cal_fail |
| enable cleared for 2 cycles in lock | tt, ss, ff | locked within 20 µs of the re-enable, no cal_fail, every count slot read back equal to the counts that the new search took |
| reset in lock | tt, ss, ff | reset asserted mid-cycle: every output known and at its reset value, locked within 20 µs of the release |
| drift to the bottom rail | tt, ss, ff | locked from manual code 6 with the reference placed there, then the oscillator ramped up each cycle by half the tracking gear's Ki in codes at the local gain: locked held until the integral reaches code 0 and low within 2 cycles of it, a loss, locked on another bank within 20 µs of the rail, no cal_fail |
| enable cleared for 2 cycles in an auto-relock search | tt, ss, ff | an oscillator step 10 codes past code 255 forces a loss, and enable is cleared in the middle of the relock search's second count window: a loss, locked within 20 µs of the re-enable, no cal_fail, every count slot from the new search |
| enable cleared for 2 cycles and for 3 µs in trial 1 to 4 | tt, ss, ff | cleared in the middle of each count window of the search from enable: as above |
| one code off the preset | tt | as the residual cases, one code above the lock code |
| search off the low end, off the high end | tt | 3.2 GHz placed 30 MHz above bank 0 at code 255 or below bank 15 at code 0: cal_fail, bank 0 counted fifth, or bank 15 counted last |
| implausible first count twice | tt | fb held low: cal_fail after the retry |
| chosen bank counted before the last | tt | target 0.3 count above bank 10 at the search code: bank 10 chosen while bank 11 is counted last, preset from bank 10's own count, lock, preset within 1.2 counts of the lock integral |
| half a step plus one count above a band | tt | target half a step plus one count above bank 11 at the search code: preset at least Kp from both ends, lock with no loss |
| search code near an end | tt | search code 10 and the target 0.3 count below bank 11 there: bank 12 is taken, preset at least Kp from both ends, lock with no loss |
| manual mode | tt | CODES ignored outside manual mode, CODES, TRIMS and GEAR1 written and read back, outputs follow, status and the fine gain default read, the defaults of QTRIM, MODE and MODE_GAIN read, MODE_GAIN written and read back with the live fine gain unchanged in the 3.2 GHz mode, and an unused address read as 0 |
| early arriving late | tt | the sign delayed by 4.5 ns: lock and 2000 cycles without loss |

Each event case prints one line with what the event did to locked (held, or when it fell and the recovery time to locked high again), the back-offs, losses and searches, cal_fail, the bank, the range of the fine code, the integral before and after, and the clock's range against 32 times the reference with the time it was stopped. The drift is entered near code 0, because acquisition from the divider restart first swings the integral up by 25 to 45 codes (the fine code reached 241 from a start at 186 at tt, and 199 from 125 at ss, in the manual-mode cases). In an earlier form of the case, entered at code 252 and drifted to the top rail, that swing railed the integral at all three models before lock and a search took another bank. Entered at code 245 it still did so at ss.

Results with the committed model parameters, which the model bench wrote from its fit to the extracted core in the clean-clone sign-off run (tests/cases/model_*.params), from a development run of the logic bench (`python3 benches/logic.py`) on the present RTL and testbench:

| Case | tt | ss | ff |
|---|---|---|---|
| lock from enable (µs) | 17.59 | 17.66 | 17.33 |
| lock from enable in the 3.0 GHz mode (µs) | 17.66 (bank 8) | 18.17 (bank 3) | 17.31 (bank 14) |
| residual of +1 count: tracking, lock (µs), entry error (code) | 4.76, 5.73, 0.048 | 5.13, 6.42, 0.077 | 4.50, 5.79, 0.069 |
| residual of −1 count: tracking, lock (µs), entry error (code) | 4.64, 5.61, −0.014 | 5.53, 6.50, −0.048 | 4.37, 5.34, −0.024 |
| one code off: tracking, lock (µs), entry error (code) | 4.25, 5.22, −0.014 | | |
| codes a count at the lock code | 36.1 (bank 8) | 51.8 (bank 3) | 28.8 (bank 13) |

Times of the residual cases run from the release of manual mode and include PRESET and RESTART (0.09 µs). All 114 cases pass (cases_run = 114, failures = 0, unknown_outputs = 0). The 3.2 GHz figures of every case up to the register writes in lock equal those of the bench before the mode and quadrature trim cases were added. The cases after them start at other reference phases, and their recovery times moved by at most 0.42 µs, with the same back-offs and searches. The relock after enable cleared in an auto-relock search at ff ended on bank 12 instead of bank 11 and locked there. The 3.0 GHz mode runs on the tuned band table of the model, with the mode capacitor at 12 % of the tank capacitance of bank 8 at code 128 (an estimate), and with the search code and fine gain of the 3.2 GHz mode. The event cases are summarised in the section Recovery from events. The search presets bank 10 from its own count in the case whose last count is bank 9, and the search with the search code at 10 takes bank 12 (preset 71.6) in place of bank 11. The logic bench took 46.9 and 52.9 s of CPU (logic_cpu_s) in two runs with the same results on a shared machine, and the filter testbench a few seconds more.

The case "one code off the preset" depends on the start phase that the event cases before it leave. It passes in this run, but an earlier run of the bench entered tracking 0.111 code above the tracking value, against the limit of 0.1. In a separate sweep at tt (a copy of the bench running only this case 40 times, with the reference phase moved by 0.25 ns before each), 6 of the 40 start phases entered tracking 0.111 code off and the others at most 0.079. The RTL before the back-off and the slip monitor were added gave the same 40 figures. The loop locked and held lock in every run of the sweep. The hand-over is not changed.

The tt lock time from enable is made up of the start-up wait (1.04 µs), four counts with their settling (10.7 µs), the preset and restart (0.3 µs), and the loop from acquisition to lock (about 5.5 µs here, and 5.3 to 6.8 µs from the residual cases). The lock-time budget gives the loop 5.6 µs, so the loop runs up to about 1.2 µs over its line at ss, while the total stays under the specification's 20 µs.

The first estimates of the model parameters, before the fit, compressed the ss fine law to about 0.07 MHz a code at the lock code (173 codes a count, β of about 0.2 ps). From a residual of one count, seven times Kp of gear 0, acquisition then overshot to the end of the code range, the railed integral counted as a loss of lock, and the relock repeated the same search, so the ss cases failed. The gears were designed for 25 to 45 codes a count and a β of 0.5 to 1.6 ps; the extracted core reaches 51.8 codes a count at ss, which the logic bench covers with Ki of gear 0 at 1.

The fault tests/faults/logic_preset_last_count.patch presets the fine code from the last count of the search. With it, the bench reports 10 failures (a copy of the design with the patch applied, logic bench with the committed model parameters). The cases whose search ends on a bank other than the last one counted fail. At tt the dropped pulses and enable cleared for 2 cycles in trial 1 and in trial 4 (and for 3 µs in trial 4) do not lock within 20 µs, and "chosen bank counted before the last" fails two checks (preset not from the chosen bank's count, preset more than a count from the lock code). At ss the relock after the drift to the rail ends in cal_fail, and the relock after enable cleared in an auto-relock search takes more than 20 µs.

### Synthesis

`make synth` maps gayqo_ctrl in Yosys with read_slang and prints the cell and flop counts. The whole top maps to 4903 generic cells with 746 flops. Synthesised one at a time, the modules hold these flops:

| Module | Flops | Generic cells |
|---|---|---|
| startup_seq | 23 | 169 |
| freq_counter | 72 | 203 |
| band_search | 234 | 1385 |
| bb_filter | 110 | 1451 |
| lock_detect | 39 | 288 |
| slip_monitor | 75 | 228 |
| regs | 188 | 1140 |

## Place and route

`make flow` takes gayqo_ctrl through the stock OpenROAD flow ($FLOW_HOME) on sky130hd, from synthesis with the slang front end to the routed and filled design, and then times the result with OpenSTA. Every output goes to build/flow, and the flow itself runs on 2 cores. The flow repairs timing at two corners, slow (sky130_fd_sc_hd__ss_100C_1v60) and fast (ff_n40C_1v95), with a hold margin of 0.1 ns and a core utilisation of 40%. The ripple adder map is left out, because in an earlier trial of the flow it cost about 2 ns on the carry chains at the slow corner. flow/config.mk holds these settings, flow/constraint.sdc the constraints and flow/run_flow.py the driver.

After the flow, flow/slack.tcl loads 6_final.odb with its SDC and SPEF into OpenSTA and prints the worst setup and hold slack at each corner (build/flow/slack.log). The platform has one set of OpenRCX rules and no max-RC set, so the slow corner is timed with the same parasitics as the fast one, and its slack is optimistic against a max-RC corner.

The flow bench (`python3 benches/flow.py`, bench flow of signoff/gayqo.toml) reads the flow's own reports and prints route_violations, antenna_violations, setup_slack_ns and hold_slack_ns for the rows flow_route, flow_antenna, flow_setup and flow_hold, with the cell and die area, the power and the flow's CPU time. `make test` starts `make flow` in the background before anything else, at the default priority like the loop bench, the other long chain of the run, and flow/run_flow.py holds build/flow.lock while it runs, so the bench first waits for that lock. It runs the flow itself only where build/flow is then missing or older than rtl/ or flow/. A missing report or a line that does not parse stops the bench with an error.

### Constraints

| Port or path | Constraint | Reason |
|---|---|---|
| ref_clk | 10 ns | the 100 MHz reference |
| fb_clk | 8.45 ns | the highest oscillator frequency seen (3.784 GHz at ff, bank 0, code 255) divided by 32 |
| every cell and net delay | derated by 0.95 early and 1.05 late | margin on the library corners |
| fb_clk to ref_clk | at most 8.45 ns, no hold check | the count crosses in Gray code through two flops a bit, so the bits of one count must land within one fb period |
| ref_clk to fb_clk | false path | the released reset reaches the counter only through its own two-flop synchroniser |
| rst_n | false path | asynchronous, released through two ref_clk flops |
| early | 0.43 ns after the rising edge | worst clock-to-output of the detector, see below |
| APB inputs, prdata, pready, locked, cal_fail, tracking | 2 ns | the host on ref_clk keeps the rest of the cycle |
| code lines (en, div_rst_n, bank, fine, p, trims, quadrature trims, mode) | settled 5 ns after the rising edge, no hold requirement | see below |
| loads on the outputs | 5 fF | the input of buf_2 (1.7 fF) and its wire |

The input delay of early is the largest clock-to-output of the detector from the buffered reference edge in the detector runs of the model bench of the clean-clone sign-off run (0.277, 0.427 and 0.252 ns at tt, ss and ff), rounded up. early is taken by the falling-edge flop, but its delay must be given from the rising edge. With -clock_fall, OpenSTA times it against a false full cycle and reports a false hold miss.

The code lines drive the kit's buf_2 of each line in the analog part, which nothing clocks, so they have no hold requirement. The loop model and the loop bench change the codes on the reference edge. A code that settles within half a cycle adds at most half a cycle to the loop's one cycle of delay.

### Results

The figures below come from a development run of the flow bench (`signoff sim signoff/gayqo.toml flow`) on the present RTL, which ran the flow into build/flow (routed layout with OpenRCX parasitics, OpenSTA with the flow's SDC). The rows of the half-cycle paths, of early and of fb_clk were read from the run before the mode and quadrature trim registers were added, and were not read again. The flow bench of each sign-off run reads the route and antenna violations and the worst setup and hold slack again from its own flow run.

| Figure | Slow | Fast |
|---|---|---|
| setup slack (ns) | 0.367 | 3.377 |
| hold slack (ns) | 0.227 | 0.102 |
| half-cycle paths from the retimed early, setup slack (ns) | 0.286 | 3.500 |
| early into the falling-edge flop, setup and hold slack (ns) | 4.687, 4.613 | 4.717, 5.087 |
| fb_clk to ref_clk, slack against 8.45 ns | 7.794 | 8.321 |
| power at the default activities (mW) | 6.05 | 8.84 |

Detailed routing ends with 0 violations, and the antenna check finds 0 net and 0 pin violations after the flow placed 6 diodes. The design holds 51781 µm² of cells (746 flops in the Yosys mapping) on a die of 114214 µm² (about 338 x 338 µm). The run took 1723 s of CPU and 987 s of wall time on 2 cores of a shared machine, most of it in detailed routing.

The worst setup path at the slow corner runs from the search's chosen bank (a set flop) through the select of the bank code to the port bank[3] (0.367 ns), against the half-cycle budget of the code lines. In the run before the mode registers, the worst was the search code's register through the select of the fine code to fine[0] (0.215 ns). The search code now comes from a flop of its own that follows the mode, so that path still starts at a flop. Before the sequencer registered the selects of the code lines, the worst was the decode of its state on the way to fine[7], which missed by 0.018 ns in a clean-clone sign-off run. The half-cycle paths from the retimed early end at the dwell counter of the filter: synthesis merged the select into the counter's next-value logic, which leaves 0.286 ns. In the loop, the filter's codes reach the ports at most about 3.8 ns after the reference edge at the slow corner and at least about 0.9 ns after it at the fast corner, where the loop bench changes them after a few picoseconds. The worst hold figure is at the fast corner (0.102 ns).

Power comes from OpenSTA with its default switching activities, not from a simulated workload. At the typical corner (tt_025C_1v80, same parasitics) it is 7.63 mW, so the logic alone is over the 2.0 mW that the power budget gives it.

Earlier trials of this logic through the flow, before the script existed, found the preset multiplier, the nearest-count search, the bank output, the read data of the register port and the restart of the gear windows on the shift edge too slow. Each was registered, split over several cycles or moved a cycle later, and the filter computes both candidate next states so that only a select follows the falling-edge flop.
