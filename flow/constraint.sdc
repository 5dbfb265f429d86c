# gayqo_ctrl timing constraints

current_design gayqo_ctrl

# Reference clock
# The flow reads the synthesis target from the first clk_period line, so the period stays a literal here.
set clk_period 10.0
create_clock -name ref_clk -period $clk_period [get_ports ref_clk]

# Divided oscillator at its fastest
# 3.784 GHz (ff, bank 0, code 255) divided by 32 is 8.457 ns, rounded down.
set fb_period 8.45
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]

# Derate cell and net delays by 5%
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Counter crossing from fb_clk into ref_clk
# freq_counter passes its count in Gray code through two ref_clk flops a bit, so only the skew
# between the bits matters: every bit of one count must land within one fb period, and hold is not checked.
set_max_delay $fb_period -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]

# Reset release into fb_clk
# The released reset reaches the fb counter only through its own two-flop synchroniser.
set_false_path -from [get_clocks ref_clk] -to [get_clocks fb_clk]

# Asynchronous reset, released through two ref_clk flops
set_false_path -from [get_ports rst_n]

# Detector sign
# 0.427 ns is the worst clock-to-output of the detector over tt, ss and ff (0.277, 0.427 and 0.252 ns),
# measured from the buffered reference edge by the detector runs of the model bench in the clean-clone
# sign-off run (build/signoff/gayqo, spec/model). early is taken by a falling-edge flop, but its delay is
# given from the rising edge, because -clock_fall would time it against a false full cycle.
set_input_delay 0.43 -clock ref_clk [get_ports early]

# Register port
# The host on ref_clk is given 2 ns of the cycle on each side.
set_input_delay 2.0 -clock ref_clk [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_output_delay 2.0 -clock ref_clk [get_ports {prdata[*] pready locked cal_fail tracking}]

# Code lines into the kit buffers of the analog part
# The sign taken at one rising edge sets the codes at the next, and the loop model changes them on that edge.
# Every code line must reach its buf_2 within half a cycle of the edge, which keeps the loop delay under
# 1.5 cycles. The lines have no hold requirement, because nothing in the analog part samples them.
set code_lines [get_ports {en div_rst_n bank[*] fine[*] p trim0[*] trim1[*] trim2[*] trim3[*] qtrim0[*] qtrim1[*] qtrim2[*]
    qtrim3[*] mode}]
set_output_delay -max [expr {$clk_period / 2}] -clock ref_clk $code_lines
set_output_delay -min 0.0 -clock ref_clk $code_lines

# Loads
# buf_2 takes 1.7 fF at its input, and 3 fF is allowed for the wire to it.
set_load 0.005 $code_lines
set_load 0.005 [get_ports {prdata[*] pready locked cal_fail tracking}]
