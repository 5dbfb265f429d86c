* cml2cmos testbench
.include "../analog/cml2cmos.sp"
.include "../analog/bias.sp"

.param vdd=1.8
.param code=8
.param qcode=8
.param amp=0.5
.param freq=3.2e9
.param period={1/freq}

* Supply the converter on its own source, so power_mw leaves out the drive and the bias
vsup vddc 0 {vdd}
vref vdd 0 {vdd}
xbias vdd nbias vdd 0 bias

* Drive the tank nodes around vdd through 50 ohm
vip srcp vdd dc 0 sin(0 {amp} {freq})
vin srcn vdd dc 0 sin(0 {-amp} {freq})
rsp srcp inp 50
rsn srcn inn 50
ediff diff 0 inp inn 1

* Reference the fundamental, for the input capacitance
bcos fcos 0 v=cos(2*pi*freq*time)
bsin fsin 0 v=sin(2*pi*freq*time)

* Set the trim code, t3 is the MSB
vt0 t0 0 {vdd*(code - 2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8) - 2*floor(code/16))}

* Set the quadrature trim code, q3 is the MSB
vq0 q0 0 {vdd*(qcode - 2*floor(qcode/2))}
vq1 q1 0 {vdd*(floor(qcode/2) - 2*floor(qcode/4))}
vq2 q2 0 {vdd*(floor(qcode/4) - 2*floor(qcode/8))}
vq3 q3 0 {vdd*(floor(qcode/8) - 2*floor(qcode/16))}

xdut inp inn out outn t0 t1 t2 t3 t0 t1 t2 t3 q0 q1 q2 q3 q0 q1 q2 q3 nbias vddc 0 cml2cmos

* Load each output with a sampler clock input
xsn 0 out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1 vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire out 0 30f  $ wire-load estimate, route to the sampler
xsnn 0 outn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1n vdd outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2n vdd outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwiren outn 0 30f  $ wire-load estimate, route to the sampler

* Run 4 ns to settle the coupling, then measure
.options method=trap seed=1
.tran 1.5p 8n 0 1.5p

* Measure edges after 4 ns
.meas tran tin when v(diff)=0 rise=1 td=4n
.meas tran r1 when v(out)={vdd/2} rise=1 td=4n
.meas tran r2 when v(out)={vdd/2} rise=2 td=4n
.meas tran r5 when v(out)={vdd/2} rise=5 td=4n
.meas tran r6 when v(out)={vdd/2} rise=6 td=4n
.meas tran f1 when v(out)={vdd/2} fall=1 td=4n
.meas tran f2 when v(out)={vdd/2} fall=2 td=4n
.meas tran f5 when v(out)={vdd/2} fall=5 td=4n
.meas tran f6 when v(out)={vdd/2} fall=6 td=4n
.meas tran rn1 when v(outn)={vdd/2} rise=1 td=4n
.meas tran rn5 when v(outn)={vdd/2} rise=5 td=4n
.meas tran fn1 when v(outn)={vdd/2} fall=1 td=4n
.meas tran fn2 when v(outn)={vdd/2} fall=2 td=4n
.meas tran fn5 when v(outn)={vdd/2} fall=5 td=4n
.meas tran fn6 when v(outn)={vdd/2} fall=6 td=4n

* Measure swing and supply current
.meas tran isup avg i(vsup) from=4n to={4n+4*period}
.meas tran out_high max v(out) from=4n to=8n
.meas tran out_low min v(out) from=4n to=8n

* Project each input's voltage and current on the fundamental over 12 whole cycles
.meas tran vcp integ par('(v(inp)-v(vdd))*v(fcos)') from=4n to={4n+12*period}
.meas tran vsp integ par('(v(inp)-v(vdd))*v(fsin)') from=4n to={4n+12*period}
.meas tran icp integ par('-i(vip)*v(fcos)') from=4n to={4n+12*period}
.meas tran isp integ par('-i(vip)*v(fsin)') from=4n to={4n+12*period}
.meas tran vcn integ par('(v(inn)-v(vdd))*v(fcos)') from=4n to={4n+12*period}
.meas tran vsn integ par('(v(inn)-v(vdd))*v(fsin)') from=4n to={4n+12*period}
.meas tran icn integ par('-i(vin)*v(fcos)') from=4n to={4n+12*period}
.meas tran isn integ par('-i(vin)*v(fsin)') from=4n to={4n+12*period}

* Take the first falling edge after each rising edge
.meas tran duty_pct param='50*((f1>r1 ? f1 : f2) - r1 + (f5>r5 ? f5 : f6) - r5)/((r5-r1)/4)'
.meas tran duty_n_pct param='50*((fn1>rn1 ? fn1 : fn2) - rn1 + (fn5>rn5 ? fn5 : fn6) - rn5)/((rn5-rn1)/4)'
.meas tran delay_ps param='1e12*((r1>tin ? r1 : r2) - tin)'
.meas tran power_mw param='-1e3*isup*vdd'

* Add both inputs, because every tank node drives the inp of one converter and the inn of the other
.meas tran cin_ff param='1e15*((icp*vsp-isp*vcp)/(vcp*vcp+vsp*vsp)+(icn*vsn-isn*vcn)/(vcn*vcn+vsn*vsn))/(6.2831853*freq)'

.control
set num_threads=1
echo "cml2cmos_tb: transient to 8 ns, step 1.5 ps"
.endc
.end
