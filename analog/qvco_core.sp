* Quadrature LC oscillator core
.subckt qvco_core ip in qp qn csi csq ti tq b0 b1 b2 b3 mode moden vdd vss

* I tank core pair
* Junction areas take 0.29 um contacted diffusion strips, shared between fingers
* The tail (ti) comes from the fine DAC, 2.8 mA at code 0 falling to 1.35 mA at code 255
xm1 ip in ti vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48  $ 3 um fingers as in the first cut, start-up gain above 2 at ss and code 255
xm2 in ip ti vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48

* I tank coupling pair, driven by Q
* The gate resistors (about 400 ohm) lag the coupling current. The lag adds loop gain to the wanted
* mode and takes it from the other. A longer resistor holds the mode more firmly but compresses the
* fine law, most of all at ss.
xm3 ip gqp csi vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9 ps=39.48  $ 3.2 to 4.6 mA; as wide as the core pair to keep csi high enough for the DAC cascode at ss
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

* 3.0 GHz mode capacitors
* One switched pair a tank is placed below the core rows, away from bit 0's string. The switch
* nodes are pulled to moden. In the 3.2 GHz mode they sit at vdd, which keeps the switch off and its
* junctions reversed under the tank swing, where their capacitance is least.
xcmip ip mia sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5  $ about 170 fF across the tank when on, every band 6 to 7 % lower
xcmin in mib sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xsmi mia mode mib vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32  $ about 16 ohm, Q near 20, with a small off-state load
xrmia mia moden vss sky130_fd_pr__res_high_po w=0.35 l=20  $ about 18 kohm, which adds under 2 % to the tank loss
xrmib mib moden vss sky130_fd_pr__res_high_po w=0.35 l=20
xcmqp qp mqa sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcmqn qn mqb sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xsmq mqa mode mqb vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xrmqa mqa moden vss sky130_fd_pr__res_high_po w=0.35 l=20
xrmqb mqb moden vss sky130_fd_pr__res_high_po w=0.35 l=20
.ends qvco_core
