* Bang-bang phase detector testbench

.include "../analog/bbpd.sp"

.param vdd=1.8
* Skew magnitude, 1 ps at tt and 2 ps at the ss and ff supplies
.param dt={vdd<1.75 ? 2p : (vdd>1.85 ? 2p : 1p)}
.param period=10n
.param t0=2n
.param trf=30p

* Source delay of fb that lines up the d/db crossing with ck at the pins for dt = 0
* The kit buffer and inverters differ in delay by corner, so the supply picks the tt, ss or ff value.
.param align={vdd<1.75 ? 98.2p : (vdd>1.85 ? 46.0p : 64.1p)}
* Extra delay on db so that d and db cross mid-rail together at tt
.param dbdelay=14.5p

* Supplies
vsup vdd 0 {vdd}
vdet vdetsup 0 {vdd}

* Reference through the kit clock buffer
* The 5 fF wire-load estimate gives a 70 ps edge at tt
vref ref 0 pulse(0 {vdd} {t0} {trf} {trf} {period/2-trf} {period})
xckbuf ref 0 0 vdd vdd ckbuf sky130_fd_sc_hd__clkbuf_4
cckwire ckbuf 0 5f
vmck ckbuf ck 0

* Feedback pair through kit inverters
* The first cycle only warms up the detector, and fb - ck alternates +dt and -dt after it.
vfbn fbn 0 pwl(
+ 0 {vdd}
+ {t0+0*period+align-dt} {vdd} {t0+0*period+align-dt+trf} 0
+ {t0+0*period+period/2} 0 {t0+0*period+period/2+trf} {vdd}
+ {t0+1*period+align+dt} {vdd} {t0+1*period+align+dt+trf} 0
+ {t0+1*period+period/2} 0 {t0+1*period+period/2+trf} {vdd}
+ {t0+2*period+align-dt} {vdd} {t0+2*period+align-dt+trf} 0
+ {t0+2*period+period/2} 0 {t0+2*period+period/2+trf} {vdd}
+ {t0+3*period+align+dt} {vdd} {t0+3*period+align+dt+trf} 0
+ {t0+3*period+period/2} 0 {t0+3*period+period/2+trf} {vdd}
+ {t0+4*period+align-dt} {vdd} {t0+4*period+align-dt+trf} 0
+ {t0+4*period+period/2} 0 {t0+4*period+period/2+trf} {vdd}
+ {t0+5*period+align+dt} {vdd} {t0+5*period+align+dt+trf} 0
+ {t0+5*period+period/2} 0 {t0+5*period+period/2+trf} {vdd}
+ {t0+6*period+align-dt} {vdd} {t0+6*period+align-dt+trf} 0
+ {t0+6*period+period/2} 0 {t0+6*period+period/2+trf} {vdd} )
vfbp fbp 0 pwl(
+ 0 0
+ {t0+0*period+align+dbdelay-dt} 0 {t0+0*period+align+dbdelay-dt+trf} {vdd}
+ {t0+0*period+period/2} {vdd} {t0+0*period+period/2+trf} 0
+ {t0+1*period+align+dbdelay+dt} 0 {t0+1*period+align+dbdelay+dt+trf} {vdd}
+ {t0+1*period+period/2} {vdd} {t0+1*period+period/2+trf} 0
+ {t0+2*period+align+dbdelay-dt} 0 {t0+2*period+align+dbdelay-dt+trf} {vdd}
+ {t0+2*period+period/2} {vdd} {t0+2*period+period/2+trf} 0
+ {t0+3*period+align+dbdelay+dt} 0 {t0+3*period+align+dbdelay+dt+trf} {vdd}
+ {t0+3*period+period/2} {vdd} {t0+3*period+period/2+trf} 0
+ {t0+4*period+align+dbdelay-dt} 0 {t0+4*period+align+dbdelay-dt+trf} {vdd}
+ {t0+4*period+period/2} {vdd} {t0+4*period+period/2+trf} 0
+ {t0+5*period+align+dbdelay+dt} 0 {t0+5*period+align+dbdelay+dt+trf} {vdd}
+ {t0+5*period+period/2} {vdd} {t0+5*period+period/2+trf} 0
+ {t0+6*period+align+dbdelay-dt} 0 {t0+6*period+align+dbdelay-dt+trf} {vdd}
+ {t0+6*period+period/2} {vdd} {t0+6*period+period/2+trf} 0 )
xinvd fbn 0 0 vdd vdd dbuf sky130_fd_sc_hd__inv_4
xinvdb fbp 0 0 vdd vdd dbbuf sky130_fd_sc_hd__inv_4
* Wire-load estimate from the last TSPC stage
cdwire dbuf 0 5f
cdbwire dbbuf 0 5f
vmd dbuf d 0
vmdb dbbuf db 0

* Device under test
xdut ck d db early late vdetsup 0 bbpd
* Retiming flop input in the logic
cearly early 0 2f
clate late 0 2f

* Hold a 1 ps step throughout because the decisions resolve sub-ps skew
.tran 1p {t0+7*period} 0 1p

* Measure fb - ck at the pins
* The detector compares d with db, so the fb edge is taken where they cross, not where d crosses mid-rail.
* The two differ by up to about 9 ps at the crossing corners, because db's extra delay was set at tt.
.meas tran tck1 when v(ck)={vdd/2} rise=2
.meas tran tck2 when v(ck)={vdd/2} rise=3
.meas tran tck3 when v(ck)={vdd/2} rise=4
.meas tran tck4 when v(ck)={vdd/2} rise=5
.meas tran tck5 when v(ck)={vdd/2} rise=6
.meas tran tck6 when v(ck)={vdd/2} rise=7
.meas tran td1 when v(d)=v(db) rise=2
.meas tran td2 when v(d)=v(db) rise=3
.meas tran td3 when v(d)=v(db) rise=4
.meas tran td4 when v(d)=v(db) rise=5
.meas tran td5 when v(d)=v(db) rise=6
.meas tran td6 when v(d)=v(db) rise=7
.meas tran skew1_ps param='(td1-tck1)*1e12'
.meas tran skew2_ps param='(td2-tck2)*1e12'
.meas tran skew3_ps param='(td3-tck3)*1e12'
.meas tran skew4_ps param='(td4-tck4)*1e12'
.meas tran skew5_ps param='(td5-tck5)*1e12'
.meas tran skew6_ps param='(td6-tck6)*1e12'

* Read each decision halfway to the falling reference edge
.meas tran early1 find v(early) at={t0+1*period+2.5n}
.meas tran early2 find v(early) at={t0+2*period+2.5n}
.meas tran early3 find v(early) at={t0+3*period+2.5n}
.meas tran early4 find v(early) at={t0+4*period+2.5n}
.meas tran early5 find v(early) at={t0+5*period+2.5n}
.meas tran early6 find v(early) at={t0+6*period+2.5n}

* Count decisions that agree with the measured skew
.meas tran decisions_ok param='((early1>vdd/2)==(skew1_ps<0)?1:0)+((early2>vdd/2)==(skew2_ps<0)?1:0)+((early3>vdd/2)==(skew3_ps<0)?1:0)+((early4>vdd/2)==(skew4_ps<0)?1:0)+((early5>vdd/2)==(skew5_ps<0)?1:0)+((early6>vdd/2)==(skew6_ps<0)?1:0)'

* Measure clock-to-early on both edges
.meas tran tcq_rise trig v(ck) val={vdd/2} rise=3 targ v(early) val={vdd/2} td={t0+2*period-1n} rise=1
.meas tran tcq_fall trig v(ck) val={vdd/2} rise=4 targ v(early) val={vdd/2} td={t0+3*period-1n} fall=1
.meas tran tcq_ps param='max(tcq_fall,tcq_rise)*1e12'

* Average detector power over four cycles
.meas tran idet avg i(vdet) from={t0+2*period-1n} to={t0+6*period-1n}
.meas tran power_mw param='-idet*vdd*1e3'

* Input capacitance from the charge of one edge
.meas tran qck integ i(vmck) from={t0+5*period-0.5n} to={t0+5*period+1n}
.meas tran qd integ i(vmd) from={t0+5*period-0.5n} to={t0+5*period+1n}
.meas tran qdb integ i(vmdb) from={t0+5*period+period/2-0.5n} to={t0+5*period+period/2+1n}
.meas tran cin_ck_ff param='qck/vdd*1e15'
.meas tran cin_d_ff param='qd/vdd*1e15'
.meas tran cin_db_ff param='qdb/vdd*1e15'

* Measure the pin edges
.meas tran trise_ck trig v(ck) val={0.1*vdd} rise=5 targ v(ck) val={0.9*vdd} rise=5
.meas tran trise_d trig v(d) val={0.1*vdd} rise=5 targ v(d) val={0.9*vdd} rise=5
.meas tran trise_ck_ps param='trise_ck*1e12'
.meas tran trise_d_ps param='trise_d*1e12'

.end
