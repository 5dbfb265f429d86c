* Fine tuning DAC
.subckt fine_dac csi csq ti tq d0 d1 d2 d3 d4 d5 d6 d7 p nbias vdd vss

* LSB reference
* Junction areas take 0.29 um contacted diffusion strips, shared between fingers
xr0 nr nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one nbias unit, 50 uA
xr1 nr nr vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ pfet diode of the copy
xr2 nlsb nr vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ 60 uA into the LSB diode
xr3 nlsb nlsb vss vss sky130_fd_pr__nfet_01v8 w=70 l=2 nf=10 ad=10.15 as=12.18 pd=72.9 ps=87.48  $ ten LSB fingers, so one finger at nlsb sinks 6 uA

* Cascode bias
xr4 ncas nr vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ 50 uA
xcas ncas ncas ncr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ near the cascodes' current density
xrcas ncr vss vss sky130_fd_pr__res_high_po w=1 l=16  $ about 6 kohm, holds the sum nodes near 0.3 V

* Cascodes
* Every tail current enters its tank through one of these, so the cell switches and their
* code-dependent capacitance stay off the common sources, which swing at twice the carrier.
xkci csi ncas sumci vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5  $ 3.15 to 4.7 mA with about 0.2 V of overdrive
xkti ti ncas sumti vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5  $ 1.3 to 2.85 mA, matched to the coupling side
xkcq csq ncas sumcq vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5  $ 3.15 to 4.7 mA with about 0.2 V of overdrive
xktq tq ncas sumtq vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5  $ 1.3 to 2.85 mA, matched to the coupling side

* Fixed tails
* 63 nbias units on the coupling side and 26 on the core side give m = 1.1 at code 0 and 3.6 at code 255
xfci sumci nbias vss vss sky130_fd_pr__nfet_01v8 w=315 l=1 nf=63 ad=46.4 as=46.4 pd=338.6 ps=338.6  $ 3.15 mA
xfti sumti nbias vss vss sky130_fd_pr__nfet_01v8 w=130 l=1 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1  $ 1.3 mA
xfcq sumcq nbias vss vss sky130_fd_pr__nfet_01v8 w=315 l=1 nf=63 ad=46.4 as=46.4 pd=338.6 ps=338.6  $ 3.15 mA
xftq sumtq nbias vss vss sky130_fd_pr__nfet_01v8 w=130 l=1 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1  $ 1.3 mA

* Code cells
* Each cell steers its current between the coupling and the core tail of its own tank, so the sum
* stays 6 mA a tank. Every cell is built of 7 um fingers at L = 2 um, so all cells and the LSB diode
* fall into the same model bin of the kit, which bins by total width. Switch widths follow the cell
* current at 12 uA a micrometre, so every cell sees the same drop.

* Bit 0, 1 LSB a tail
xn0 d0b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp0 d0b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0i c0i nlsb vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs0i sumci d0 c0i vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd0i sumti d0b c0i vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc0q c0q nlsb vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs0q sumcq d0 c0q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd0q sumtq d0b c0q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Bit 1, 2 LSB a tail
xn1 d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1i c1i nlsb vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xs1i sumci d1 c1i vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1i sumti d1b c1i vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1q c1q nlsb vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xs1q sumcq d1 c1q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1q sumtq d1b c1q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bit 2, 4 LSB a tail
xn2 d2b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 d2b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2i c2i nlsb vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xs2i sumci d2 c2i vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2i sumti d2b c2i vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2q c2q nlsb vss vss sky130_fd_pr__nfet_01v8 w=28 l=2 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xs2q sumcq d2 c2q vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2q sumtq d2b c2q vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bit 3, 8 LSB a tail
xn3 d3b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp3 d3b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3i c3i nlsb vss vss sky130_fd_pr__nfet_01v8 w=56 l=2 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
xs3i sumci d3 c3i vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xd3i sumti d3b c3i vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xc3q c3q nlsb vss vss sky130_fd_pr__nfet_01v8 w=56 l=2 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
xs3q sumcq d3 c3q vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xd3q sumtq d3b c3q vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Bit 4, 16 LSB a tail
xn4 d4b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp4 d4b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4i c4i nlsb vss vss sky130_fd_pr__nfet_01v8 w=112 l=2 nf=16 ad=16.24 as=18.27 pd=116.6 ps=131.2
xs4i sumci d4 c4i vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xd4i sumti d4b c4i vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xc4q c4q nlsb vss vss sky130_fd_pr__nfet_01v8 w=112 l=2 nf=16 ad=16.24 as=18.27 pd=116.6 ps=131.2
xs4q sumcq d4 c4q vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xd4q sumtq d4b c4q vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* Bit 5, 32 LSB a tail
xn5 d5b d5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp5 d5b d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5i c5i nlsb vss vss sky130_fd_pr__nfet_01v8 w=224 l=2 nf=32 ad=32.48 as=34.51 pd=233.3 ps=247.9
xs5i sumci d5 c5i vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xd5i sumti d5b c5i vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xc5q c5q nlsb vss vss sky130_fd_pr__nfet_01v8 w=224 l=2 nf=32 ad=32.48 as=34.51 pd=233.3 ps=247.9
xs5q sumcq d5 c5q vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xd5q sumtq d5b c5q vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* Bit 6, 64 LSB a tail
xn6 d6b d6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp6 d6b d6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc6i c6i nlsb vss vss sky130_fd_pr__nfet_01v8 w=448 l=2 nf=64 ad=64.96 as=66.99 pd=466.6 ps=481.1
xs6i sumci d6 c6i vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xd6i sumti d6b c6i vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xc6q c6q nlsb vss vss sky130_fd_pr__nfet_01v8 w=448 l=2 nf=64 ad=64.96 as=66.99 pd=466.6 ps=481.1
xs6q sumcq d6 c6q vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xd6q sumtq d6b c6q vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* Bit 7, 128 LSB a tail
xn7 d7b d7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp7 d7b d7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc7i c7i nlsb vss vss sky130_fd_pr__nfet_01v8 w=896 l=2 nf=128 ad=129.9 as=131.9 pd=933.1 ps=947.7
xs7i sumci d7 c7i vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xd7i sumti d7b c7i vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xc7q c7q nlsb vss vss sky130_fd_pr__nfet_01v8 w=896 l=2 nf=128 ad=129.9 as=131.9 pd=933.1 ps=947.7
xs7q sumcq d7 c7q vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xd7q sumtq d7b c7q vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86

* Proportional cell
* One fifth of an LSB by width, steered by p in the tracking gear
xnp pb p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpp pb p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpi cpi nlsb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
xspi sumci p cpi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdpi sumti pb cpi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcpq cpq nlsb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
xspq sumcq p cpq vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdpq sumtq pb cpq vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
