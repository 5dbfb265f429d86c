* Beta multiplier bias

.subckt bias en nbias vdd vss

* Invert enable
xpinv enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives four small gates in a few hundred ps
xninv enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half the pfet, near-symmetric edges

* Mirror the branch currents
xpdiode vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=3 nf=8 ad=17.4 as=21.75 pd=126.96 ps=158.7  $ Vsg near 1.23 V at 58 uA at tt, keeps xnwide saturated at 1.71 V (0.32 V across it at ss and -40 C); 3 um long for a ninth of the flicker
xpcore vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=3 nf=8 ad=17.4 as=21.75 pd=126.96 ps=158.7  $ matches xpdiode
xpout nbias vp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=3 nf=8 ad=17.4 as=21.75 pd=126.96 ps=158.7  $ same Vsd as xpcore, so nbias equals vn

* Set the current
xnref vn vn vss vss sky130_fd_pr__nfet_01v8 w=15 l=3 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ one unit's W/L at three times its size, because its flicker led the tails' noise
xnwide vp vn vsrc vss sky130_fd_pr__nfet_01v8 w=60 l=3 nf=4 ad=8.7 as=13.05 pd=63.48 ps=95.22  $ four of xnref, 0.125 V across xrset at tt
xrset vsrc vss vss sky130_fd_pr__res_generic_nd w=2 l=36  $ about 2.1 k of n+ diffusion for 58 uA at tt; its +1.4e-3/K lowers R where cold raises mobility, so ss at 1.71 V and -40 C keeps 43 uA

* Copy to the reference diode
xnout nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ the unit that every tail mirrors

* Start up
* The kick pull-up stays on while enabled and draws a few uA against xnsense.
xpkick kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so xnsense wins once vn is up
xnsense kick vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds kick below 40 mV in operation
xnkickoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only holds kick low when disabled
xninject vp kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ pulls vp down until vn rises, long to limit the kick

* Power down
xpoff vp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ turns the mirror off, only 5 fF on vp
xnoffcore vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears vn so start-up runs again on enable
xnoffsrc vsrc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds xrset's top at vss while disabled; without it the fall of vn pulled vsrc 0.1 V below vss onto xrset's junction, where bias_tb stalled at ff, 1.71 V, 125 C
xnoffout nbias enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ discharges 6 pF of tail gates to 1% in under 10 ns

* Add wire-load estimates
cwirevp vp vss 5f
cwirevn vn vss 5f
cwirekick kick vss 2f
cwireenb enb vss 3f
cwirenbias nbias vss 10f

.ends bias
