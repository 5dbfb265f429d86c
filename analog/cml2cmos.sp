* cml2cmos converter

.subckt cml2cmos inp inn outp outn t0 t1 t2 t3 u0 u1 u2 u3 q0 q1 q2 q3 r0 r1 r2 r3 nbias vdd vss

* Compare the two tank nodes
* The pair sits on the tank's common mode at vdd. Its offset moves the rising edge of outp and the
* rising edge of outn by equal and opposite amounts, and its delay is set by the load resistors and
* the coupling capacitors, not by any device's current.
xmp an inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ about 15 fF on each tank node, as much as the single-ended converter took
xmn ap inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4  $ 20 nbias units, 1.16 mA at tt; large, because its current sets the delay common to outp and outn
xrp vdd an vss sky130_fd_pr__res_high_po_0p69 l=1.2  $ about 0.66 kohm, 0.66 V swing with a pole near 5 GHz
xrn vdd ap vss sky130_fd_pr__res_high_po_0p69 l=1.2
cwan an vss 2f  $ wire-load estimate
cwap ap vss 2f  $ wire-load estimate

* Couple into the self-biased inverters
xca ga ap sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ about 250 fF, eight times the gate
xsbpa xa ga vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ wide for matching, its nfet sets the rising edge of outp
xsbna xa ga vss vss sky130_fd_pr__nfet_01v8 w=15.7 l=0.15 nf=1 ad=4.553 as=4.553 pd=31.98 ps=31.98  $ P/N of 1.53, a lower threshold than 2:1, which lifts the duty most where the swing is smallest (ss, 1.71 V, -40 C)
xrfa xa ga vss sky130_fd_pr__res_high_po_0p35 l=20  $ about 20 kohm, high-pass near 30 MHz with xca
cwga ga vss 2f  $ wire-load estimate
cwxa xa vss 2f  $ wire-load estimate
xcb gb an sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ matches xca
xsbpb xb gb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ matches xsbpa
xsbnb xb gb vss vss sky130_fd_pr__nfet_01v8 w=15.7 l=0.15 nf=1 ad=4.553 as=4.553 pd=31.98 ps=31.98  $ matches xsbna
xrfb xb gb vss sky130_fd_pr__res_high_po_0p35 l=20  $ matches xrfa
cwgb gb vss 2f  $ wire-load estimate
cwxb xb vss 2f  $ wire-load estimate

* Tie the complementary edges
* A fifth of the self-biased inverters. Stronger, the latch slowed both edges and raised the spread.
xkpa xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ weak, so the self-bias holds
xkna xb xa vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xkpb xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xknb xa xb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Drive the samplers
* The pull-up is a fixed pfet and the quadrature trim branches, so that trim moves the rising edge. The
* pull-down is a fixed nfet and the duty trim branches, so the duty trim moves the falling edge.
xopa outp xa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ was 14 um; at code 8 the edge lies 3.9 ps later at tt
xqa outp xa q0 q1 q2 q3 vdd cml2cmos_qtrim
xona outp xa vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 nf=1 ad=1.537 as=1.537 pd=11.18 ps=11.18  $ with the trim branches, codes 0 to 15 span about 52 to 48 % at tt
xta outp xa t0 t1 t2 t3 vss cml2cmos_trim
cwoa outp vss 2f  $ wire-load estimate, inside the block
xopb outn xb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ matches xopa
xqb outn xb r0 r1 r2 r3 vdd cml2cmos_qtrim
xonb outn xb vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 nf=1 ad=1.537 as=1.537 pd=11.18 ps=11.18  $ matches xona
xtb outn xb u0 u1 u2 u3 vss cml2cmos_trim
cwob outn vss 2f  $ wire-load estimate, inside the block
.ends cml2cmos

* Pull-down branches of the duty trim
* A set bit adds a branch, so the duty cycle falls as the code rises.
.subckt cml2cmos_trim out in t0 t1 t2 t3 vss
xn0 out in m0 vss sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 nf=1 ad=0.2537 as=0.2537 pd=2.33 ps=2.33  $ one step, 0.15 to 0.35 % duty at tt; wide enough that codes 0 to 15 reach 50 % at the slow, cold corner
xs0 m0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.875 l=0.15 nf=1 ad=0.2537 as=0.2537 pd=2.33 ps=2.33
xn1 out in m1 vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08  $ two steps
xs1 m1 t1 vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xn2 out in m2 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ four steps
xs2 m2 t2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xn3 out in m3 vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ eight steps
xs3 m3 t3 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends cml2cmos_trim

* Pull-up branches of the quadrature trim
* The switch sits at vdd and takes its bit as it comes. A set bit turns its switch off and takes its branch out,
* so the rising edge moves later as the code rises.
.subckt cml2cmos_qtrim out in q0 q1 q2 q3 vdd
xp0 out in m0 vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ one step, 0.24 to 0.63 ps at tt, larger at higher codes; every gate here loads xa, so the steps stay small
xs0 m0 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ twice the branch, so the switch costs little of its current and no load on xa
xp1 out in m1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two steps
xs1 m1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xp2 out in m2 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ four steps
xs2 m2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xp3 out in m3 vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ eight steps, codes 0 to 15 span 5.1 ps at ff and 8.5 ps at ss
xs3 m3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
.ends cml2cmos_qtrim
