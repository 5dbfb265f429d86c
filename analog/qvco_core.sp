* Quadrature LC oscillator core
.subckt qvco_core ip in qp qn csi csq ti tq b0 b1 b2 b3 vdd vss

* I tank core pair
* Junction areas take 0.29 um contacted diffusion strips, shared between fingers
* The tail (ti) comes from the fine DAC, 3.3 mA at code 0 falling to 1.6 mA at code 255 at tt
xm1 ip in ti vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48  $ 3 um fingers as in the first cut, start-up gain above 2 at ss and code 255
xm2 in ip ti vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48

* I tank coupling pair, driven by Q
* The gate resistors (about 400 ohm) lag the coupling current. The lag adds loop gain to the wanted
* mode and takes it from the other. A longer resistor holds the mode more firmly but compresses the
* fine law, most of all at ss.
xm3 ip gqp csi vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48  $ 3.7 to 5.4 mA at tt; as wide as the core pair to keep csi high enough for the DAC cascode at ss
xm4 in gqn csi vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48
xr3 qp gqp vss sky130_fd_pr__res_high_po w=1 l=0.8  $ 0.8 um, the tanks still leave the other mode at ff and code 0
xr4 qn gqn vss sky130_fd_pr__res_high_po w=1 l=0.8

* Q tank core pair
xm5 qp qn tq vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48
xm6 qn qp tq vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48

* Q tank coupling pair, driven by inverted I
* The crossed gates set the sequence, so I leads Q and the oscillation sits above the tank resonance
xm7 qp gin csq vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48
xm8 qn gip csq vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48
xr7 in gin vss sky130_fd_pr__res_high_po w=1 l=0.8
xr8 ip gip vss sky130_fd_pr__res_high_po w=1 l=0.8

* Banks
xbi ip in b0 b1 b2 b3 vdd vss cap_bank
xbq qp qn b0 b1 b2 b3 vdd vss cap_bank

* Fixed tank capacitance
* Differential units across each tank, 10 x 8.7 um so that the drawn core covers ss at the top
* and ff at the bottom after its wiring and plate parasitics (about 4.5 % lower than the
* schematic's estimates with 10 um squares)
xfi1 ip in sky130_fd_pr__cap_mim_m3_1 w=10 l=8.7
xfi2 ip in sky130_fd_pr__cap_mim_m3_1 w=10 l=8.7
xfi3 ip in sky130_fd_pr__cap_mim_m3_1 w=10 l=8.7
xfq1 qp qn sky130_fd_pr__cap_mim_m3_1 w=10 l=8.7
xfq2 qp qn sky130_fd_pr__cap_mim_m3_1 w=10 l=8.7
xfq3 qp qn sky130_fd_pr__cap_mim_m3_1 w=10 l=8.7
.ends qvco_core
