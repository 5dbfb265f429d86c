* Fine tuning DAC
.subckt fine_dac csi csq ti tq d0 d1 d2 d3 d4 d5 d6 d7 p nbias vdd vss

* LSB reference
* Junction areas take 0.29 um contacted diffusion strips, shared between fingers
xr0 nr nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one nbias unit, 58 uA at tt
xr1 nr nr vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ pfet diode of the copy
xr2 nlsb nr vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ 70 uA at tt into the LSB diode
xr3 nlsb nlsb vss vss sky130_fd_pr__nfet_01v8 w=70 l=2 nf=10 ad=10.15 as=12.18 pd=72.9 ps=87.48  $ ten LSB fingers, so one finger at nlsb sinks 7 uA at tt

* Cascode bias
xr4 ncas nr vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ 58 uA at tt
xcas ncas ncas ncr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ near the cascodes' current density
xrcas ncr vss vss sky130_fd_pr__res_high_po w=1 l=16  $ about 6 kohm, holds the sum nodes near 0.3 V

* Cascodes
* Every tail current enters its tank through one of these, so the cell switches and their
* code-dependent capacitance stay off the common sources, which swing at twice the carrier.
* The core cascodes have 11 of the coupling cascodes' 24 fingers, so that both run at about the same
* current density near code 128 (4.3 against 2.2 mA at tt) and hold the two sum nodes of a tank within a few
* millivolts there at every corner. Equal cascodes left the core sum node 30 to 70 mV high, and every
* cell that changed sides at a major carry moved its node by that much.
xkci csi ncas sumci vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5  $ 3.7 to 5.5 mA at tt with about 0.2 V of overdrive
xkti ti ncas sumti vss sky130_fd_pr__nfet_01v8 w=55 l=0.15 nf=11 ad=8.7 as=8.7 pd=63.48 ps=63.48  $ 1.5 to 3.3 mA at tt, 5 um fingers as on the coupling side
xkcq csq ncas sumcq vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5  $ 3.7 to 5.5 mA at tt with about 0.2 V of overdrive
xktq tq ncas sumtq vss sky130_fd_pr__nfet_01v8 w=55 l=0.15 nf=11 ad=8.7 as=8.7 pd=63.48 ps=63.48  $ 1.5 to 3.3 mA at tt, 5 um fingers as on the coupling side

* Fixed tails
* 63 nbias units on the coupling side and 26 on the core side give m = 1.1 at code 0 and 3.6 at code 255
xfci sumci nbias vss vss sky130_fd_pr__nfet_01v8 w=315 l=1 nf=63 ad=46.4 as=46.4 pd=338.6 ps=338.6  $ 3.7 mA at tt
xfti sumti nbias vss vss sky130_fd_pr__nfet_01v8 w=130 l=1 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1  $ 1.5 mA at tt
xfcq sumcq nbias vss vss sky130_fd_pr__nfet_01v8 w=315 l=1 nf=63 ad=46.4 as=46.4 pd=338.6 ps=338.6  $ 3.7 mA at tt
xftq sumtq nbias vss vss sky130_fd_pr__nfet_01v8 w=130 l=1 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1  $ 1.5 mA at tt

* Code cells
* Each cell steers its current between the coupling and the core tail of its own tank, so the sum
* stays 7 mA a tank at tt. Every cell is built of 7 um fingers at L = 2 um, so all cells and the LSB diode
* fall into the same model bin of the kit, which bins by total width. Switch widths follow the cell
* current at 14 uA a micrometre at tt, so every cell sees the same drop, and each cell's core switch equals
* its coupling switch. A cell node then sits at the same voltage on either side wherever the two sum
* nodes do, whatever the corner. Core switches of a quarter the strength matched the nodes at ss alone.

* Switch drivers
* Each code line feeds two inverters of its own, and the second of them an inverter and a pass gate of
* the same size, each driving an output stage scaled to its own switch gates, so the true and
* complement gates of a bit cross together in either direction. Pads give every internal line bit 7's
* load and every stage bit 7's fanout. The two inverters keep the kit's buffers on a light and equal
* load: driving the drivers straight from the buffers slowed their rising edges by about 60 ps against
* the falling ones at ff, and every carry dipped by that skew. Never drive a switch gate straight from a
* code line either: the gates of a carry then cross up to 2 ns apart and the tank loses about 16 ps.

* Bit 0, 1 LSB a tail
xen0 e0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08  $ light and equal load on every code line
xep0 e0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ light and equal load on every code line
xfn0 f0 e0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the bit's drivers and pads
xfp0 f0 e0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2  $ drives the bit's drivers and pads
xin0 n0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ smallest input stage
xip0 n0 f0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ smallest input stage
xtn0 t0 vdd f0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pass gate sized as the input inverter
xtp0 t0 vss f0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ pass gate sized as the input inverter
xgn0 g0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ smallest output stage
xgp0 g0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ smallest output stage
xhn0 g0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as the true line's stage
xhp0 g0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the true line's stage
xqnn0 vss n0 vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.284 as=0.284 pd=2.54 ps=2.54  $ pad, holds the stage at bit 7's fanout
xqpn0 vdd n0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38  $ pad, holds the stage at bit 7's fanout
xqnt0 vss t0 vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.284 as=0.284 pd=2.54 ps=2.54  $ pad, as the true line's
xqpt0 vdd t0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38  $ pad, as the true line's
xqng0 vss g0 vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.51 as=0.51 pd=4.1 ps=4.1  $ pad, holds the stage at bit 7's fanout
xqpg0 vdd g0 vdd vdd sky130_fd_pr__pfet_01v8 w=7.05 l=0.15 nf=2 ad=1.022 as=2.044 pd=7.63 ps=15.26  $ pad, holds the stage at bit 7's fanout
xqng0b vss g0b vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.51 as=0.51 pd=4.1 ps=4.1  $ pad, as the true line's
xqpg0b vdd g0b vdd vdd sky130_fd_pr__pfet_01v8 w=7.05 l=0.15 nf=2 ad=1.022 as=2.044 pd=7.63 ps=15.26  $ pad, as the true line's
xmn0 vss f0 vss vss sky130_fd_pr__nfet_01v8 w=4.27 l=0.15 ad=1.238 as=1.238 pd=9.12 ps=9.12  $ pad, every internal line sees bit 7's load
xmp0 vdd f0 vdd vdd sky130_fd_pr__pfet_01v8 w=17.09 l=0.15 nf=4 ad=2.478 as=3.717 pd=18.25 ps=27.38  $ pad, every internal line sees bit 7's load
xc0i c0i nlsb vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs0i sumci g0 c0i vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd0i sumti g0b c0i vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as the coupling switch
xc0q c0q nlsb vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs0q sumcq g0 c0q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd0q sumtq g0b c0q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as the coupling switch

* Bit 1, 2 LSB a tail
xen1 e1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08  $ light and equal load on every code line
xep1 e1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ light and equal load on every code line
xfn1 f1 e1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the bit's drivers and pads
xfp1 f1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2  $ drives the bit's drivers and pads
xin1 n1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ smallest input stage
xip1 n1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ smallest input stage
xtn1 t1 vdd f1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pass gate sized as the input inverter
xtp1 t1 vss f1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ pass gate sized as the input inverter
xgn1 g1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ smallest output stage
xgp1 g1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ smallest output stage
xhn1 g1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as the true line's stage
xhp1 g1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the true line's stage
xqnn1 vss n1 vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.284 as=0.284 pd=2.54 ps=2.54  $ pad, holds the stage at bit 7's fanout
xqpn1 vdd n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38  $ pad, holds the stage at bit 7's fanout
xqnt1 vss t1 vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.284 as=0.284 pd=2.54 ps=2.54  $ pad, as the true line's
xqpt1 vdd t1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38  $ pad, as the true line's
xqng1 vss g1 vss vss sky130_fd_pr__nfet_01v8 w=1.56 l=0.15 ad=0.452 as=0.452 pd=3.7 ps=3.7  $ pad, holds the stage at bit 7's fanout
xqpg1 vdd g1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=0.15 nf=2 ad=0.906 as=1.812 pd=6.83 ps=13.66  $ pad, holds the stage at bit 7's fanout
xqng1b vss g1b vss vss sky130_fd_pr__nfet_01v8 w=1.56 l=0.15 ad=0.452 as=0.452 pd=3.7 ps=3.7  $ pad, as the true line's
xqpg1b vdd g1b vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=0.15 nf=2 ad=0.906 as=1.812 pd=6.83 ps=13.66  $ pad, as the true line's
xmn1 vss f1 vss vss sky130_fd_pr__nfet_01v8 w=4.27 l=0.15 ad=1.238 as=1.238 pd=9.12 ps=9.12  $ pad, every internal line sees bit 7's load
xmp1 vdd f1 vdd vdd sky130_fd_pr__pfet_01v8 w=17.09 l=0.15 nf=4 ad=2.478 as=3.717 pd=18.25 ps=27.38  $ pad, every internal line sees bit 7's load
xc1i c1i nlsb vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xs1i sumci g1 c1i vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1i sumti g1b c1i vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the coupling switch
xc1q c1q nlsb vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xs1q sumcq g1 c1q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1q sumtq g1b c1q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the coupling switch

* Bit 2, 4 LSB a tail
xen2 e2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08  $ light and equal load on every code line
xep2 e2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ light and equal load on every code line
xfn2 f2 e2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the bit's drivers and pads
xfp2 f2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2  $ drives the bit's drivers and pads
xin2 n2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ smallest input stage
xip2 n2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ smallest input stage
xtn2 t2 vdd f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pass gate sized as the input inverter
xtp2 t2 vss f2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ pass gate sized as the input inverter
xgn2 g2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ smallest output stage
xgp2 g2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ smallest output stage
xhn2 g2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as the true line's stage
xhp2 g2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the true line's stage
xqnn2 vss n2 vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.284 as=0.284 pd=2.54 ps=2.54  $ pad, holds the stage at bit 7's fanout
xqpn2 vdd n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38  $ pad, holds the stage at bit 7's fanout
xqnt2 vss t2 vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.284 as=0.284 pd=2.54 ps=2.54  $ pad, as the true line's
xqpt2 vdd t2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38  $ pad, as the true line's
xqng2 vss g2 vss vss sky130_fd_pr__nfet_01v8 w=1.16 l=0.15 ad=0.336 as=0.336 pd=2.9 ps=2.9  $ pad, holds the stage at bit 7's fanout
xqpg2 vdd g2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.65 l=0.15 nf=2 ad=0.674 as=1.349 pd=5.23 ps=10.46  $ pad, holds the stage at bit 7's fanout
xqng2b vss g2b vss vss sky130_fd_pr__nfet_01v8 w=1.16 l=0.15 ad=0.336 as=0.336 pd=2.9 ps=2.9  $ pad, as the true line's
xqpg2b vdd g2b vdd vdd sky130_fd_pr__pfet_01v8 w=4.65 l=0.15 nf=2 ad=0.674 as=1.349 pd=5.23 ps=10.46  $ pad, as the true line's
xmn2 vss f2 vss vss sky130_fd_pr__nfet_01v8 w=4.27 l=0.15 ad=1.238 as=1.238 pd=9.12 ps=9.12  $ pad, every internal line sees bit 7's load
xmp2 vdd f2 vdd vdd sky130_fd_pr__pfet_01v8 w=17.09 l=0.15 nf=4 ad=2.478 as=3.717 pd=18.25 ps=27.38  $ pad, every internal line sees bit 7's load
xc2i c2i nlsb vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xs2i sumci g2 c2i vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2i sumti g2b c2i vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the coupling switch
xc2q c2q nlsb vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xs2q sumcq g2 c2q vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2q sumtq g2b c2q vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the coupling switch

* Bit 3, 8 LSB a tail
xen3 e3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08  $ light and equal load on every code line
xep3 e3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ light and equal load on every code line
xfn3 f3 e3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the bit's drivers and pads
xfp3 f3 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2  $ drives the bit's drivers and pads
xin3 n3 f3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ smallest input stage
xip3 n3 f3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ smallest input stage
xtn3 t3 vdd f3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pass gate sized as the input inverter
xtp3 t3 vss f3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ pass gate sized as the input inverter
xgn3 g3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ smallest output stage
xgp3 g3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ smallest output stage
xhn3 g3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as the true line's stage
xhp3 g3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the true line's stage
xqnn3 vss n3 vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.284 as=0.284 pd=2.54 ps=2.54  $ pad, holds the stage at bit 7's fanout
xqpn3 vdd n3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38  $ pad, holds the stage at bit 7's fanout
xqnt3 vss t3 vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.284 as=0.284 pd=2.54 ps=2.54  $ pad, as the true line's
xqpt3 vdd t3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38  $ pad, as the true line's
xqng3 vss g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pad, holds the stage at bit 7's fanout
xqpg3 vdd g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.39 l=0.15 ad=0.403 as=0.403 pd=3.36 ps=3.36  $ pad, holds the stage at bit 7's fanout
xqng3b vss g3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pad, as the true line's
xqpg3b vdd g3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.39 l=0.15 ad=0.403 as=0.403 pd=3.36 ps=3.36  $ pad, as the true line's
xmn3 vss f3 vss vss sky130_fd_pr__nfet_01v8 w=4.27 l=0.15 ad=1.238 as=1.238 pd=9.12 ps=9.12  $ pad, every internal line sees bit 7's load
xmp3 vdd f3 vdd vdd sky130_fd_pr__pfet_01v8 w=17.09 l=0.15 nf=4 ad=2.478 as=3.717 pd=18.25 ps=27.38  $ pad, every internal line sees bit 7's load
xc3i c3i nlsb vss vss sky130_fd_pr__nfet_01v8 w=56 l=2 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
xs3i sumci g3 c3i vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xd3i sumti g3b c3i vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ as the coupling switch
xc3q c3q nlsb vss vss sky130_fd_pr__nfet_01v8 w=56 l=2 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
xs3q sumcq g3 c3q vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xd3q sumtq g3b c3q vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ as the coupling switch

* Bit 4, 16 LSB a tail
xen4 e4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08  $ light and equal load on every code line
xep4 e4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ light and equal load on every code line
xfn4 f4 e4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the bit's drivers and pads
xfp4 f4 e4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2  $ drives the bit's drivers and pads
xin4 n4 f4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ smallest input stage
xip4 n4 f4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ smallest input stage
xtn4 t4 vdd f4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pass gate sized as the input inverter
xtp4 t4 vss f4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ pass gate sized as the input inverter
xgn4 g4 n4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 16 um of coupling switch gate
xgp4 g4 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 16 um of coupling switch gate
xhn4 g4b t4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the true line's stage
xhp4 g4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the true line's stage
xqnn4 vss n4 vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.215 as=0.215 pd=2.06 ps=2.06  $ pad, holds the stage at bit 7's fanout
xqpn4 vdd n4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.98 l=0.15 ad=0.864 as=0.864 pd=6.54 ps=6.54  $ pad, holds the stage at bit 7's fanout
xqnt4 vss t4 vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.215 as=0.215 pd=2.06 ps=2.06  $ pad, as the true line's
xqpt4 vdd t4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.98 l=0.15 ad=0.864 as=0.864 pd=6.54 ps=6.54  $ pad, as the true line's
xmn4 vss f4 vss vss sky130_fd_pr__nfet_01v8 w=4.27 l=0.15 ad=1.238 as=1.238 pd=9.12 ps=9.12  $ pad, every internal line sees bit 7's load
xmp4 vdd f4 vdd vdd sky130_fd_pr__pfet_01v8 w=17.09 l=0.15 nf=4 ad=2.478 as=3.717 pd=18.25 ps=27.38  $ pad, every internal line sees bit 7's load
xc4i c4i nlsb vss vss sky130_fd_pr__nfet_01v8 w=112 l=2 nf=16 ad=16.24 as=18.27 pd=116.6 ps=131.2
xs4i sumci g4 c4i vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xd4i sumti g4b c4i vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ as the coupling switch
xc4q c4q nlsb vss vss sky130_fd_pr__nfet_01v8 w=112 l=2 nf=16 ad=16.24 as=18.27 pd=116.6 ps=131.2
xs4q sumcq g4 c4q vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xd4q sumtq g4b c4q vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ as the coupling switch

* Bit 5, 32 LSB a tail
xen5 e5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08  $ light and equal load on every code line
xep5 e5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ light and equal load on every code line
xfn5 f5 e5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the bit's drivers and pads
xfp5 f5 e5 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2  $ drives the bit's drivers and pads
xin5 n5 f5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ smallest input stage
xip5 n5 f5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ smallest input stage
xtn5 t5 vdd f5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pass gate sized as the input inverter
xtp5 t5 vss f5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ pass gate sized as the input inverter
xgn5 g5 n5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 32 um of coupling switch gate
xgp5 g5 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 32 um of coupling switch gate
xhn5 g5b t5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the true line's stage
xhp5 g5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the true line's stage
xqnn5 vss n5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pad, holds the stage at bit 7's fanout
xqpn5 vdd n5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pad, holds the stage at bit 7's fanout
xqnt5 vss t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pad, as the true line's
xqpt5 vdd t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pad, as the true line's
xmn5 vss f5 vss vss sky130_fd_pr__nfet_01v8 w=4.08 l=0.15 ad=1.183 as=1.183 pd=8.74 ps=8.74  $ pad, every internal line sees bit 7's load
xmp5 vdd f5 vdd vdd sky130_fd_pr__pfet_01v8 w=16.32 l=0.15 nf=4 ad=2.366 as=3.55 pd=17.48 ps=26.22  $ pad, every internal line sees bit 7's load
xc5i c5i nlsb vss vss sky130_fd_pr__nfet_01v8 w=224 l=2 nf=32 ad=32.48 as=34.51 pd=233.3 ps=247.9
xs5i sumci g5 c5i vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xd5i sumti g5b c5i vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9  $ as the coupling switch
xc5q c5q nlsb vss vss sky130_fd_pr__nfet_01v8 w=224 l=2 nf=32 ad=32.48 as=34.51 pd=233.3 ps=247.9
xs5q sumcq g5 c5q vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xd5q sumtq g5b c5q vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9  $ as the coupling switch

* Bit 6, 64 LSB a tail
xen6 e6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08  $ light and equal load on every code line
xep6 e6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ light and equal load on every code line
xfn6 f6 e6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the bit's drivers and pads
xfp6 f6 e6 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2  $ drives the bit's drivers and pads
xin6 n6 f6 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08  $ a quarter of the output stage
xip6 n6 f6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ a quarter of the output stage
xtn6 t6 vdd f6 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08  $ pass gate sized as the input inverter
xtp6 t6 vss f6 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ pass gate sized as the input inverter
xgn6 g6 n6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 64 um of coupling switch gate
xgp6 g6 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 64 um of coupling switch gate
xhn6 g6b t6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the true line's stage
xhp6 g6b t6 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ as the true line's stage
xmn6 vss f6 vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 ad=0.827 as=0.827 pd=6.28 ps=6.28  $ pad, every internal line sees bit 7's load
xmp6 vdd f6 vdd vdd sky130_fd_pr__pfet_01v8 w=11.4 l=0.15 nf=4 ad=1.653 as=2.479 pd=12.56 ps=18.84  $ pad, every internal line sees bit 7's load
xc6i c6i nlsb vss vss sky130_fd_pr__nfet_01v8 w=448 l=2 nf=64 ad=64.96 as=66.99 pd=466.6 ps=481.1
xs6i sumci g6 c6i vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xd6i sumti g6b c6i vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22  $ as the coupling switch
xc6q c6q nlsb vss vss sky130_fd_pr__nfet_01v8 w=448 l=2 nf=64 ad=64.96 as=66.99 pd=466.6 ps=481.1
xs6q sumcq g6 c6q vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xd6q sumtq g6b c6q vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22  $ as the coupling switch

* Bit 7, 128 LSB a tail
xen7 e7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08  $ light and equal load on every code line
xep7 e7 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ light and equal load on every code line
xfn7 f7 e7 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the bit's drivers and pads
xfp7 f7 e7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weaker pull-up, so bit 7 crosses with the lower bits in both directions at every corner
xin7 n7 f7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ a quarter of the output stage
xip7 n7 f7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ a quarter of the output stage
xtn7 t7 vdd f7 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ pass gate sized as the input inverter
xtp7 t7 vss f7 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ pass gate sized as the input inverter
xgn7 g7 n7 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 128 um of coupling switch gate
xgp7 g7 n7 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 128 um of coupling switch gate
xhn7 g7b t7 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ as the true line's stage
xhp7 g7b t7 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ as the true line's stage
xc7i c7i nlsb vss vss sky130_fd_pr__nfet_01v8 w=896 l=2 nf=128 ad=129.9 as=131.9 pd=933.1 ps=947.7
xs7i sumci g7 c7i vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xd7i sumti g7b c7i vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86  $ as the coupling switch
xc7q c7q nlsb vss vss sky130_fd_pr__nfet_01v8 w=896 l=2 nf=128 ad=129.9 as=131.9 pd=933.1 ps=947.7
xs7q sumcq g7 c7q vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xd7q sumtq g7b c7q vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86  $ as the coupling switch

* Proportional cell, one fifth of an LSB by width, steered by p in the tracking gear
xenp ep p vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08  $ light and equal load on every code line
xepp ep p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ light and equal load on every code line
xfnp fp ep vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the bit's drivers and pads
xfpp fp ep vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2  $ drives the bit's drivers and pads
xinp np fp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ smallest input stage
xipp np fp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ smallest input stage
xtnp tp vdd fp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ pass gate sized as the input inverter
xtpp tp vss fp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ pass gate sized as the input inverter
xgnp gp np vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ smallest output stage
xgpp gp np vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ smallest output stage
xhnp gpb tp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as the true line's stage
xhpp gpb tp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the true line's stage
xqnnp vss np vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.284 as=0.284 pd=2.54 ps=2.54  $ pad, holds the stage at bit 7's fanout
xqpnp vdd np vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38  $ pad, holds the stage at bit 7's fanout
xqntp vss tp vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.284 as=0.284 pd=2.54 ps=2.54  $ pad, as the true line's
xqptp vdd tp vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38  $ pad, as the true line's
xqngp vss gp vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.51 as=0.51 pd=4.1 ps=4.1  $ pad, holds the stage at bit 7's fanout
xqpgp vdd gp vdd vdd sky130_fd_pr__pfet_01v8 w=7.05 l=0.15 nf=2 ad=1.022 as=2.044 pd=7.63 ps=15.26  $ pad, holds the stage at bit 7's fanout
xqngpb vss gpb vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.51 as=0.51 pd=4.1 ps=4.1  $ pad, as the true line's
xqpgpb vdd gpb vdd vdd sky130_fd_pr__pfet_01v8 w=7.05 l=0.15 nf=2 ad=1.022 as=2.044 pd=7.63 ps=15.26  $ pad, as the true line's
xmnp vss fp vss vss sky130_fd_pr__nfet_01v8 w=4.27 l=0.15 ad=1.238 as=1.238 pd=9.12 ps=9.12  $ pad, every internal line sees bit 7's load
xmpp vdd fp vdd vdd sky130_fd_pr__pfet_01v8 w=17.09 l=0.15 nf=4 ad=2.478 as=3.717 pd=18.25 ps=27.38  $ pad, every internal line sees bit 7's load
xcpi cpi nlsb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
xspi sumci gp cpi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdpi sumti gpb cpi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as the coupling switch
xcpq cpq nlsb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
xspq sumcq gp cpq vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdpq sumtq gpb cpq vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as the coupling switch

* Wire load estimates
* Each tail line runs about 200 um from the DAC to its pair
cwcsi csi vss 20f
cwcsq csq vss 20f
cwti ti vss 20f
cwtq tq vss 20f

* Sum node bypass
* The cells on each sum node change with the code, and so does its impedance at twice the carrier,
* which the cascode passes on to the tail. Without these the step at code 128 was 0.9 LSB short at ff.
xcbsumci sumci vss sky130_fd_pr__cap_mim_m3_1 w=43 l=43  $ about 3.7 pF
xcbsumti sumti vss sky130_fd_pr__cap_mim_m3_1 w=43 l=43  $ about 3.7 pF
xcbsumcq sumcq vss sky130_fd_pr__cap_mim_m3_1 w=43 l=43  $ about 3.7 pF
xcbsumtq sumtq vss sky130_fd_pr__cap_mim_m3_1 w=43 l=43  $ about 3.7 pF
.ends fine_dac
