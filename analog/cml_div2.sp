* CML divide-by-2
* Latch state nodes: mq, mqb (master) and the outputs outp, outn (slave). A deck sets these by .ic
* with one side of each latch high (outp follows mq, mq follows outn), naming the outputs by the nets
* they are wired to, since ports take no hierarchical name.

.subckt cml_div2 clkp clkn outp outn out nbias vdd vss

* AC-couple the tank
* The tank common mode sits at vdd, which leaves no headroom for a stacked latch, so the
* clock is moved down to vb. The series cap keeps the tank load near 13 fF a node.
xccp cp clkp sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF, about 90% of the tank swing reaches the gates
xccn cn clkn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Bias the clock gates
xrtop vdd vb vss sky130_fd_pr__res_high_po_0p35 l=10  $ 10 k over 20 k, vb near 1.18 V at 60 uA, leaves 0.3 V on the tails
xrbot vb vss vss sky130_fd_pr__res_high_po_0p35 l=20
xrgp vb cp vss sky130_fd_pr__res_high_po_0p35 l=20  $ 20 k with 100 fF, high-pass near 80 MHz
xrgn vb cn vss sky130_fd_pr__res_high_po_0p35 l=20

* Form the master latch (tracks while clkp is high)
xrmp vdd mq vss sky130_fd_pr__res_high_po_0p69 l=6  $ 3.3 k, about 0.7 V swing at tt
xrmn vdd mqb vss sky130_fd_pr__res_high_po_0p69 l=6
xmtp mqb outn mt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ narrow to hold the free-running rate near 3 GHz out
xmtn mq outp mt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp mqb mq mh vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ regenerates even at half tail, so the balanced state is unstable
xmhn mq mqb mh vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmct mt cp mtail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ steers the whole tail with 0.3 V at the gate
xmch mh cn mtail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtail mtail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74  $ 4 units, 233 uA at tt

* Form the slave latch (tracks while clkn is high)
xrsp vdd outp vss sky130_fd_pr__res_high_po_0p69 l=6
xrsn vdd outn vss sky130_fd_pr__res_high_po_0p69 l=6
xstp outn mq st vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstn outp mqb st vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshp outn outp sh vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xshn outp outn sh vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsct st cn stail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsch sh cp stail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xstail stail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74

* Convert to CMOS
* outn drives a copy of the outp input stage that goes nowhere. It keeps the two latch loads equal.
* At ss, 1.71 V, -40 C the self-biased inverter sits near both thresholds and has little gain, so
* three inverters follow it, the first small to keep its load light. They keep its 2:1 ratio, so their
* thresholds stay near its bias point and its small swing is not pushed into one rail.
xcap ap outp sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ 34 fF, about 90 % of the latch swing reaches the gate at tt
xcan an outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xipp bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ p twice n, threshold near mid-rail; 2 um for gain at ss, -40 C
xipn bp ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp bn an vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn bn an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfp bp ap vss sky130_fd_pr__res_high_po_0p35 l=40  $ 38 k self-bias, high-pass near 120 MHz
xrfn bn an vss sky130_fd_pr__res_high_po_0p35 l=40
xgp b2 bp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of xipp, a fan-out of one half on bp
xgn b2 bp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdp b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fan-out of two
xdn b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xodp out b3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the TSPC clock input and its wire, the fourth inversion, so out keeps the phase of outp
xodn out b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Add wire-load estimates
cwmq mq vss 3f
cwmqb mqb vss 3f
cwop outp vss 4f
cwon outn vss 4f
cwclkp clkp vss 3f
cwclkn clkn vss 3f
cwcp cp vss 2f
cwcn cn vss 2f
cwb2 b2 vss 0.5f
cwb3 b3 vss 0.5f
cwout out vss 3f

.ends cml_div2
