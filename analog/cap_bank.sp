* Coarse capacitor bank
.subckt cap_bank p n b0 b1 b2 b3 vdd vss
* Every unit is a 10 um square cap_mim_m3_1 (about 208 fF at tt), because units of 10 um or more
* track the kit's capacitance corners within about 12 %. With 10.5 um units the drawn bank's steps
* at ss reached 54 MHz against a fine range of 61 MHz. Bits 0 and 1 are series strings of
* units, and each bit's switch sits between its two halves at the differential centre.

* Bit 0, 69 fF a side, three units in series
* Each inner node of a drawn string carries 7 to 15 fF of plate and wiring capacitance to ground,
* which took a four-unit string to 0.62 of its binary weight after extraction. Three units bring
* it back to about a quarter of bit 2.
xcb0p00 p b0p1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb0p10 b0p1 b0p2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb0p20 b0p2 b0a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb0n00 n b0n1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb0n10 b0n1 b0n2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb0n20 b0n2 b0b sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Bit 1, 109 fF a side, two units of 10 x 10.5 um in series
* The longer units make up for the string's inner node, which left the drawn bank's step from
* bank 3 to 4 at 50.6 MHz against 62.8 MHz of fine range at ss with square units.
xcb1p00 p b1p1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10.5
xcb1p10 b1p1 b1a sky130_fd_pr__cap_mim_m3_1 w=10 l=10.5
xcb1n00 n b1n1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10.5
xcb1n10 b1n1 b1b sky130_fd_pr__cap_mim_m3_1 w=10 l=10.5

* Bit 2, 208 fF a side, one unit
xcb2p00 p b2a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb2n00 n b2b sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Bit 3, 416 fF a side, two in parallel
xcb3p00 p b3a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb3p01 p b3a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb3n00 n b3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb3n01 n b3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* String bleeders
* The inner nodes of a string carry no DC path, so each gets about 46 kohm of high poly to vss.
* At that value a bleeder adds under 1 % to the tank loss.
xrb0p1 b0p1 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb0p2 b0p2 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb0n1 b0n1 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb0n2 b0n2 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb1p1 b1p1 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb1n1 b1n1 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* Bit inverters
* Junction areas take 0.29 um contacted diffusion strips, shared between fingers
* Each bit's switch nodes are pulled to its inverse, so an off switch sits at vdd with Vgs = -1.8 V
* and cannot turn on under the tank swing.
xpi0 b0i b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni0 b0i b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi1 b1i b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1 b1i b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi2 b2i b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 b2i b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi3 b3i b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni3 b3i b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Switches and their bias
* Widths scale with the bit, about 4 ohm on across the MSB, so the bank keeps its Q above 40.
xs0 b0a b0 b0b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xs1 b1a b1 b1b vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
xs2 b2a b2 b2b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xs3 b3a b3 b3b vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
xra0 b0a b0i vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb0 b0b b0i vss sky130_fd_pr__res_high_po w=0.35 l=50
xra1 b1a b1i vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb1 b1b b1i vss sky130_fd_pr__res_high_po w=0.35 l=50
xra2 b2a b2i vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb2 b2b b2i vss sky130_fd_pr__res_high_po w=0.35 l=50
xra3 b3a b3i vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb3 b3b b3i vss sky130_fd_pr__res_high_po w=0.35 l=50
.ends cap_bank
