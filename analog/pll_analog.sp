* Gayqo analog part
.subckt pll_analog ref_in ref_clk fb_clk early clk0 clk90 clk180 clk270
+ en div_rst_n bank0 bank1 bank2 bank3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 p
+ trim0_0 trim0_1 trim0_2 trim0_3 trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3
+ qtrim0_0 qtrim0_1 qtrim0_2 qtrim0_3 qtrim1_0 qtrim1_1 qtrim1_2 qtrim1_3 qtrim2_0 qtrim2_1 qtrim2_2 qtrim2_3 qtrim3_0 qtrim3_1 qtrim3_2 qtrim3_3 mode vdd vss

* Reference buffer
* The logic and the detector share one buffered edge, so their clocks cannot skew apart
xrefbuf ref_in vss vss vdd vdd ref_clk sky130_fd_sc_hd__clkbuf_4

* Code line buffers
xb_en en vss vss vdd vdd en_b sky130_fd_sc_hd__buf_2
xb_div_rst_n div_rst_n vss vss vdd vdd div_rst_n_b sky130_fd_sc_hd__buf_2
xb_bank0 bank0 vss vss vdd vdd bank0_b sky130_fd_sc_hd__buf_2
xb_bank1 bank1 vss vss vdd vdd bank1_b sky130_fd_sc_hd__buf_2
xb_bank2 bank2 vss vss vdd vdd bank2_b sky130_fd_sc_hd__buf_2
xb_bank3 bank3 vss vss vdd vdd bank3_b sky130_fd_sc_hd__buf_2
xb_fine0 fine0 vss vss vdd vdd fine0_b sky130_fd_sc_hd__buf_2
xb_fine1 fine1 vss vss vdd vdd fine1_b sky130_fd_sc_hd__buf_2
xb_fine2 fine2 vss vss vdd vdd fine2_b sky130_fd_sc_hd__buf_2
xb_fine3 fine3 vss vss vdd vdd fine3_b sky130_fd_sc_hd__buf_2
xb_fine4 fine4 vss vss vdd vdd fine4_b sky130_fd_sc_hd__buf_2
xb_fine5 fine5 vss vss vdd vdd fine5_b sky130_fd_sc_hd__buf_2
xb_fine6 fine6 vss vss vdd vdd fine6_b sky130_fd_sc_hd__buf_2
xb_fine7 fine7 vss vss vdd vdd fine7_b sky130_fd_sc_hd__buf_2
xb_p p vss vss vdd vdd p_b sky130_fd_sc_hd__buf_2
xb_trim0_0 trim0_0 vss vss vdd vdd trim0_0_b sky130_fd_sc_hd__buf_2
xb_trim0_1 trim0_1 vss vss vdd vdd trim0_1_b sky130_fd_sc_hd__buf_2
xb_trim0_2 trim0_2 vss vss vdd vdd trim0_2_b sky130_fd_sc_hd__buf_2
xb_trim0_3 trim0_3 vss vss vdd vdd trim0_3_b sky130_fd_sc_hd__buf_2
xb_trim1_0 trim1_0 vss vss vdd vdd trim1_0_b sky130_fd_sc_hd__buf_2
xb_trim1_1 trim1_1 vss vss vdd vdd trim1_1_b sky130_fd_sc_hd__buf_2
xb_trim1_2 trim1_2 vss vss vdd vdd trim1_2_b sky130_fd_sc_hd__buf_2
xb_trim1_3 trim1_3 vss vss vdd vdd trim1_3_b sky130_fd_sc_hd__buf_2
xb_trim2_0 trim2_0 vss vss vdd vdd trim2_0_b sky130_fd_sc_hd__buf_2
xb_trim2_1 trim2_1 vss vss vdd vdd trim2_1_b sky130_fd_sc_hd__buf_2
xb_trim2_2 trim2_2 vss vss vdd vdd trim2_2_b sky130_fd_sc_hd__buf_2
xb_trim2_3 trim2_3 vss vss vdd vdd trim2_3_b sky130_fd_sc_hd__buf_2
xb_trim3_0 trim3_0 vss vss vdd vdd trim3_0_b sky130_fd_sc_hd__buf_2
xb_trim3_1 trim3_1 vss vss vdd vdd trim3_1_b sky130_fd_sc_hd__buf_2
xb_trim3_2 trim3_2 vss vss vdd vdd trim3_2_b sky130_fd_sc_hd__buf_2
xb_trim3_3 trim3_3 vss vss vdd vdd trim3_3_b sky130_fd_sc_hd__buf_2
xb_qtrim0_0 qtrim0_0 vss vss vdd vdd qtrim0_0_b sky130_fd_sc_hd__buf_2
xb_qtrim0_1 qtrim0_1 vss vss vdd vdd qtrim0_1_b sky130_fd_sc_hd__buf_2
xb_qtrim0_2 qtrim0_2 vss vss vdd vdd qtrim0_2_b sky130_fd_sc_hd__buf_2
xb_qtrim0_3 qtrim0_3 vss vss vdd vdd qtrim0_3_b sky130_fd_sc_hd__buf_2
xb_qtrim1_0 qtrim1_0 vss vss vdd vdd qtrim1_0_b sky130_fd_sc_hd__buf_2
xb_qtrim1_1 qtrim1_1 vss vss vdd vdd qtrim1_1_b sky130_fd_sc_hd__buf_2
xb_qtrim1_2 qtrim1_2 vss vss vdd vdd qtrim1_2_b sky130_fd_sc_hd__buf_2
xb_qtrim1_3 qtrim1_3 vss vss vdd vdd qtrim1_3_b sky130_fd_sc_hd__buf_2
xb_qtrim2_0 qtrim2_0 vss vss vdd vdd qtrim2_0_b sky130_fd_sc_hd__buf_2
xb_qtrim2_1 qtrim2_1 vss vss vdd vdd qtrim2_1_b sky130_fd_sc_hd__buf_2
xb_qtrim2_2 qtrim2_2 vss vss vdd vdd qtrim2_2_b sky130_fd_sc_hd__buf_2
xb_qtrim2_3 qtrim2_3 vss vss vdd vdd qtrim2_3_b sky130_fd_sc_hd__buf_2
xb_qtrim3_0 qtrim3_0 vss vss vdd vdd qtrim3_0_b sky130_fd_sc_hd__buf_2
xb_qtrim3_1 qtrim3_1 vss vss vdd vdd qtrim3_1_b sky130_fd_sc_hd__buf_2
xb_qtrim3_2 qtrim3_2 vss vss vdd vdd qtrim3_2_b sky130_fd_sc_hd__buf_2
xb_qtrim3_3 qtrim3_3 vss vss vdd vdd qtrim3_3_b sky130_fd_sc_hd__buf_2
xb_mode mode vss vss vdd vdd mode_b sky130_fd_sc_hd__buf_2

* Bias
xbias en_b nbias vdd vss bias

* Tanks
xcoili ip in vdd coil
xcoilq qp qn vdd coil
xcore ip in qp qn csi csq ti tq bank0_b bank1_b bank2_b bank3_b vdd vss qvco_core
xdac csi csq ti tq fine0_b fine1_b fine2_b fine3_b fine4_b fine5_b fine6_b fine7_b p_b nbias vdd vss fine_dac

* Feedback divider
* The Q tank carries a matched dummy of the CML divider, loaded like the real one. In the 3.0 GHz mode
* the divide-by-15 takes over from the last four stages, which rest in reset.
xdivi ip in divip divin div2 nbias vdd vss cml_div2
xdivq qp qn divqp divqn divq2 nbias vdd vss cml_div2
xdummyload divq2 vss vss vdd vdd dummy_out sky130_fd_sc_hd__inv_1
xdiv15 div2 mode_b div_rst_n_b rstn32 div30 vdd vss div15
xdiv4 div2 div4 div4b rstn32 vdd vss tspc_div2
xdiv8 div4 div8 div8b rstn32 vdd vss tspc_div2
xdiv16 div8 div16 div16b rstn32 vdd vss tspc_div2
xdiv32 div16 div30 fb_clk fb_clkb div_rst_n_b rstn32 vdd vss tspc_div2_sel

* Phase detector
xbbpd ref_clk fb_clk fb_clkb early late vdd vss bbpd

* Quadrature outputs, one converter a tank
xconvi ip in clk0 clk180 trim0_0_b trim0_1_b trim0_2_b trim0_3_b trim2_0_b trim2_1_b trim2_2_b trim2_3_b qtrim0_0_b qtrim0_1_b qtrim0_2_b qtrim0_3_b qtrim2_0_b qtrim2_1_b qtrim2_2_b qtrim2_3_b nbias vdd vss cml2cmos
xconvq qp qn clk90 clk270 trim1_0_b trim1_1_b trim1_2_b trim1_3_b trim3_0_b trim3_1_b trim3_2_b trim3_3_b qtrim1_0_b qtrim1_1_b qtrim1_2_b qtrim1_3_b qtrim3_0_b qtrim3_1_b qtrim3_2_b qtrim3_3_b nbias vdd vss cml2cmos
.ends pll_analog
