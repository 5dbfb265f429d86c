* TSPC divide-by-2 with the mode select
* State nodes, settled with clk low:
*   q = 0: stage1 = 0, stage2 = vdd, state = vdd, qa1 = 0, qa2 = vdd, qbmid = 0
*   q = 1: stage1 = vdd, stage2 = vdd, state = 0, qa1 = vdd, qa2 = 0, qbmid = vdd

.subckt tspc_div2_sel clk state q qb rstn rstn32 vdd vss

* Share state with the divide-by-15's retime stage
* In the 3.0 GHz mode this stage rests in reset with clk low, so stage2 stays precharged and both of its
* drivers of state are off, and the retime stage of div15 drives state through devices of the same sizes.
* Both modes therefore see one node and the same output chains.

* Sample state while clk is low
xp1d s1mid state vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two pfets in series charge stage1 within half a cycle
xp1c stage1 clk s1mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as xp1d
xn1d stage1 state vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ single device, small load on state

* Precharge stage2 while clk is low
xp2c stage2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ precharges within half a cycle at 3.5 GHz, ss
xn2d stage2 stage1 s2mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ discharges stage2 before xn3c pulls state low
xn2c s2mid clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as xn2d

* Evaluate state on the rising edge
xp3d state stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ charges state and both output inverters
xn3c state clk s3mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ three in series, so wider than stage 2
xn3d s3mid stage2 s3low vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xn3c
xn3r s3low rstn32 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ at the bottom of the stack, its node is discharged while clk is low

* Force state high in reset
xprst state rstn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ the only reset of state, so it never fights the selected path

* Drive q through three inverters
* q has one inversion more than qb. The qb side starts with a small, heavily loaded inverter to make up the delay.
xpqa1 qa1 state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fan-out of about 2 on each q stage
xnqa1 qa1 state vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ sized with xnqbmid for equal q fall and qb rise
xpqa2 qa2 qa1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ half of the output inverter
xnqa2 qa2 qa1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ 2:1 ratio as in every inverter here
xpq q qa2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the next stage clock, about 15 fF with wire
xnq q qa2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ half of xpq

* Drive qb through two inverters
xpqbmid qbmid state vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ sized with xpqa1 for equal q rise and qb fall
xnqbmid qbmid state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, slows qb rise to match q fall
xpqb qb qbmid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ same as xpq, equal load on both outputs
xnqb qb qbmid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as xnq

* Add wire-load estimates
cwirestage1 stage1 vss 0.5f
cwirestage2 stage2 vss 0.5f
cwirestate state vss 2f
cwireqa1 qa1 vss 0.5f
cwireqa2 qa2 vss 0.5f
cwireqbmid qbmid vss 0.5f
cwireclk clk vss 1f
cwireq q vss 1f
cwireqb qb vss 1f

.ends tspc_div2_sel
