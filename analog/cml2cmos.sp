* cml2cmos converter

.subckt cml2cmos inp inn out t0 t1 t2 t3 nbias vdd vss
* inn and nbias are not used. Each tank node drives one converter input, and the capacitance that the
* inn path took now goes to a larger first inverter, which cuts its mismatch at the same tank load.

* Couple from the tank
xca inp ga sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ about 150 fF, nine times the gate, sized so the tank sees no more than before
cwga ga vss 2f  $ wire-load estimate

* Amplify in a self-biased inverter
xp1a ya ga vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ area sets the mismatch, the tank load caps it
xn1a ya ga vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half the pfet, threshold near mid-supply
xra ya ga vss sky130_fd_pr__res_high_po_0p35 l=40  $ about 41 kohm, sets the bias with little loading at 3.2 GHz
cwya ya vss 2f  $ wire-load estimate

* Couple into the second inverter
* The second inverter biases itself too. A shared DC level would turn every threshold mismatch between
* the two inverters into a duty error, which reached 25 % at the weakest ss swing.
xcb ya ha sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ about 130 fF, ten times the gate
xrb za ha vss sky130_fd_pr__res_high_po_0p35 l=40  $ matches xra
cwha ha vss 2f  $ wire-load estimate

* Amplify again
xp2a za ha vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ larger would slow the first inverter more than it gains
xn2a za ha vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half the pfet
cwza za vss 2f  $ wire-load estimate

* Trim the threshold
xp3a wa za spa vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ drives the 14 um output stage
xn3a wa za sna vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long for mismatch, width sets 50 % at code 8
xta sna spa t0 t1 t2 t3 vdd vss cml2cmos_trim
cwwa wa vss 2f  $ wire-load estimate

* Drive the sampler
xp4 out wa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ drives the 36 fF sampler load
xn4 out wa vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ ratio to xp4 sets 50 % at code 8
cwo out vss 2f  $ wire-load estimate, inside the block
.ends cml2cmos

* Source switches of the trim stage
* A set bit adds pull-down strength and a clear bit adds pull-up strength, so the duty cycle rises with the code.
.subckt cml2cmos_trim sn sp t0 t1 t2 t3 vdd vss
xnb sn vdd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ always on, sets the smallest pull-down
xn0 sn t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one step, about 0.9 % duty at tt
xn1 sn t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two steps
xn2 sn t2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four steps
xn3 sn t3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ eight steps
xpb sp vss vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ always on, sets the smallest pull-up
xp0 sp t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ one step, 2.8 times the nfet for the weaker holes
xp1 sp t1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ two steps
xp2 sp t2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78  $ four steps
xp3 sp t3 vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 nf=1 ad=3.248 as=3.248 pd=22.98 ps=22.98  $ eight steps
.ends cml2cmos_trim
