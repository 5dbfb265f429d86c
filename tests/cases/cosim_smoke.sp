Gayqo logic d_cosim smoke test

* Reference clock, reset and detector sign
vref ref_clk 0 pulse(0 1.8 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 1n 0 1.05n 1.8)
vearly early 0 pulse(0 1.8 5.3n 50p 50p 19.95n 40n)
vfb fb_clk 0 0

* Bridge the inputs into the logic
aadc [ref_clk rst_n early fb_clk] [d_ref d_rst d_early d_fb] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=2p fall_delay=2p

* Run the logic in Icarus
* The first node of each vector is its most significant bit; the outputs are dout (32 lines), then dext
* (the mode line and the quadrature trims, 17 lines).
* Keep the vvp path in lower case because ngspice lowers sim_args.
acosim [d_fb d_early d_rst d_ref]
+ [d_tracking d_trim3_3 d_trim3_2 d_trim3_1 d_trim3_0 d_trim2_3 d_trim2_2 d_trim2_1 d_trim2_0
+  d_trim1_3 d_trim1_2 d_trim1_1 d_trim1_0 d_trim0_3 d_trim0_2 d_trim0_1 d_trim0_0
+  d_div_rst_n d_en d_bank3 d_bank2 d_bank1 d_bank0
+  d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_p
+  d_mode d_qtrim3_3 d_qtrim3_2 d_qtrim3_1 d_qtrim3_0 d_qtrim2_3 d_qtrim2_2 d_qtrim2_1 d_qtrim2_0
+  d_qtrim1_3 d_qtrim1_2 d_qtrim1_1 d_qtrim1_0 d_qtrim0_3 d_qtrim0_2 d_qtrim0_1 d_qtrim0_0] gayqo_logic
.model gayqo_logic d_cosim simulation="ivlng" sim_args=["build/cosim_smoke.vvp"] delay=5p

* Bridge the outputs back with real edges
adac [d_tracking d_trim3_3 d_trim3_2 d_trim3_1 d_trim3_0 d_trim2_3 d_trim2_2 d_trim2_1 d_trim2_0
+  d_trim1_3 d_trim1_2 d_trim1_1 d_trim1_0 d_trim0_3 d_trim0_2 d_trim0_1 d_trim0_0
+  d_div_rst_n d_en d_bank3 d_bank2 d_bank1 d_bank0
+  d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_p
+  d_mode d_qtrim3_3 d_qtrim3_2 d_qtrim3_1 d_qtrim3_0 d_qtrim2_3 d_qtrim2_2 d_qtrim2_1 d_qtrim2_0
+  d_qtrim1_3 d_qtrim1_2 d_qtrim1_1 d_qtrim1_0 d_qtrim0_3 d_qtrim0_2 d_qtrim0_1 d_qtrim0_0]
+ [tracking trim3_3 trim3_2 trim3_1 trim3_0 trim2_3 trim2_2 trim2_1 trim2_0
+  trim1_3 trim1_2 trim1_1 trim1_0 trim0_3 trim0_2 trim0_1 trim0_0
+  div_rst_n en bank3 bank2 bank1 bank0
+  fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 p
+  mode qtrim3_3 qtrim3_2 qtrim3_1 qtrim3_0 qtrim2_3 qtrim2_2 qtrim2_1 qtrim2_0
+  qtrim1_3 qtrim1_2 qtrim1_1 qtrim1_0 qtrim0_3 qtrim0_2 qtrim0_1 qtrim0_0] from_logic
.model from_logic dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p

* Load every output
rtracking tracking 0 10k
rtrim3_3 trim3_3 0 10k
rtrim3_2 trim3_2 0 10k
rtrim3_1 trim3_1 0 10k
rtrim3_0 trim3_0 0 10k
rtrim2_3 trim2_3 0 10k
rtrim2_2 trim2_2 0 10k
rtrim2_1 trim2_1 0 10k
rtrim2_0 trim2_0 0 10k
rtrim1_3 trim1_3 0 10k
rtrim1_2 trim1_2 0 10k
rtrim1_1 trim1_1 0 10k
rtrim1_0 trim1_0 0 10k
rtrim0_3 trim0_3 0 10k
rtrim0_2 trim0_2 0 10k
rtrim0_1 trim0_1 0 10k
rtrim0_0 trim0_0 0 10k
rdiv_rst_n div_rst_n 0 10k
ren en 0 10k
rbank3 bank3 0 10k
rbank2 bank2 0 10k
rbank1 bank1 0 10k
rbank0 bank0 0 10k
rfine7 fine7 0 10k
rfine6 fine6 0 10k
rfine5 fine5 0 10k
rfine4 fine4 0 10k
rfine3 fine3 0 10k
rfine2 fine2 0 10k
rfine1 fine1 0 10k
rfine0 fine0 0 10k
rp p 0 10k
rmode mode 0 10k
rqtrim3_3 qtrim3_3 0 10k
rqtrim3_2 qtrim3_2 0 10k
rqtrim3_1 qtrim3_1 0 10k
rqtrim3_0 qtrim3_0 0 10k
rqtrim2_3 qtrim2_3 0 10k
rqtrim2_2 qtrim2_2 0 10k
rqtrim2_1 qtrim2_1 0 10k
rqtrim2_0 qtrim2_0 0 10k
rqtrim1_3 qtrim1_3 0 10k
rqtrim1_2 qtrim1_2 0 10k
rqtrim1_1 qtrim1_1 0 10k
rqtrim1_0 qtrim1_0 0 10k
rqtrim0_3 qtrim0_3 0 10k
rqtrim0_2 qtrim0_2 0 10k
rqtrim0_1 qtrim0_1 0 10k
rqtrim0_0 qtrim0_0 0 10k

.control
set num_threads=1
set rndseed=1

* Build the logic in the tracking gear at integral 100.25
echo cosim_smoke: building build/cosim_smoke.vvp
shell python3 benches/logic_build.py build/cosim_smoke.vvp GEAR_RESET=3 INTEGRAL_RESET=102656 SIGMA_RESET=0 BANK_RESET=5 TRIM_RESET=17185 QTRIM_RESET=7531 START_RUNNING=1 EN_RESET=1 DIV_RST_N_RESET=1

* Run 11 reference cycles
echo cosim_smoke: running 120 ns with a 10 ps maximum step
tran 10p 120n 0 10p

* Decode the codes after each rising edge
let fine = v(fine0)/1.8 + 2*v(fine1)/1.8 + 4*v(fine2)/1.8 + 8*v(fine3)/1.8 + 16*v(fine4)/1.8 + 32*v(fine5)/1.8 + 64*v(fine6)/1.8 + 128*v(fine7)/1.8
let bank = v(bank0)/1.8 + 2*v(bank1)/1.8 + 4*v(bank2)/1.8 + 8*v(bank3)/1.8
let trims = v(trim0_0)/1.8 + 2*v(trim0_1)/1.8 + 4*v(trim0_2)/1.8 + 8*v(trim0_3)/1.8 + 16*v(trim1_0)/1.8 + 32*v(trim1_1)/1.8 + 64*v(trim1_2)/1.8 + 128*v(trim1_3)/1.8 + 256*v(trim2_0)/1.8 + 512*v(trim2_1)/1.8 + 1024*v(trim2_2)/1.8 + 2048*v(trim2_3)/1.8 + 4096*v(trim3_0)/1.8 + 8192*v(trim3_1)/1.8 + 16384*v(trim3_2)/1.8 + 32768*v(trim3_3)/1.8
let qtrims = v(qtrim0_0)/1.8 + 2*v(qtrim0_1)/1.8 + 4*v(qtrim0_2)/1.8 + 8*v(qtrim0_3)/1.8 + 16*v(qtrim1_0)/1.8 + 32*v(qtrim1_1)/1.8 + 64*v(qtrim1_2)/1.8 + 128*v(qtrim1_3)/1.8 + 256*v(qtrim2_0)/1.8 + 512*v(qtrim2_1)/1.8 + 1024*v(qtrim2_2)/1.8 + 2048*v(qtrim2_3)/1.8 + 4096*v(qtrim3_0)/1.8 + 8192*v(qtrim3_1)/1.8 + 16384*v(qtrim3_2)/1.8 + 32768*v(qtrim3_3)/1.8

* Model the filter alongside
* The first update is at the third edge (25 ns), after the two-flop reset synchroniser.
let integral = 102656
let sigma = 0
let failures = 0
let previous_early = 0
let k = 1
echo cycle  early  p  fine  expected_p  expected_fine
while k < 11
  let t_early = (5 + 10 * k + 4) * 1e-9
  let t_code = (5 + 10 * k + 9) * 1e-9
  meas tran early_now find v(early) at=$&t_early
  meas tran p_now find v(p) at=$&t_code
  meas tran fine_now find fine at=$&t_code

  * Step the reference model on this edge
  if k > 1
    let whole = floor(integral / 1024)
    let sum = sigma + integral - 1024 * whole
    let carry = 0
    if sum >= 1024
      let carry = 1
    end
    let sigma = sum - 1024 * carry
    let expected_fine = whole + carry
    let expected_p = 1 - previous_early
    let integral = integral + 1 - 2 * previous_early
  else
    let expected_fine = 100
    let expected_p = 0
  end

  let early_bit = floor(early_now / 1.8 + 0.5)
  let p_bit = floor(p_now / 1.8 + 0.5)
  if abs(p_bit - expected_p) > 0.1
    let failures = failures + 1
  end
  if abs(fine_now - expected_fine) > 0.1
    let failures = failures + 1
  end
  echo $&k $&early_bit $&p_bit $&fine_now $&expected_p $&expected_fine
  let previous_early = early_bit
  let k = k + 1
end

* Check the static outputs
meas tran bank_end find bank at=104n
meas tran trims_end find trims at=104n
meas tran qtrims_end find qtrims at=104n
meas tran mode_end find v(mode) at=104n
meas tran en_end find v(en) at=104n
meas tran div_end find v(div_rst_n) at=104n
meas tran tracking_end find v(tracking) at=104n
if abs(bank_end - 5) > 0.1
  let failures = failures + 1
end
if abs(trims_end - 17185) > 0.1
  let failures = failures + 1
end
if en_end < 1.7 | div_end < 1.7 | tracking_end < 1.7
  let failures = failures + 1
end
* The quadrature trims hold their reset codes (0x1D6B, four unlike nibbles) and the mode
* line its reset state, the 3.2 GHz mode
if abs(qtrims_end - 7531) > 0.1
  let failures = failures + 1
end
if mode_end > 0.1
  let failures = failures + 1
end

echo cosim_smoke: $&failures failures
rusage time
if failures > 0
  quit 1
end
quit 0
.endc

.end
