*------------------------------------------------------------------------------
* bootswitch.spice   bootstrapped NMOS sampling switch
*------------------------------------------------------------------------------
* Abo-Gray switch. Cb is charged to vdd in hold through xcharge, whose gate is
* the booster output at 2 vdd, and is stacked on the input in track, so no
* device carries more than about vdd between any two terminals. The wiring is
* not modelled here, because the benches simulate the pair extracted from
* layout/bootswitch_pair.py.
.subckt bootswitch vin vout sample sample_b boost vdd vss

*---- main switch ------------------------------------------------------------
* Ron about 100 ohm at 1.3 V ss_cold by hand, a third of the budget
xmain    vin    gate   vout   vss    sky130_fd_pr__nfet_01v8
+ w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58

*---- bootstrap capacitor ----------------------------------------------------
* about 350 fF, ten times the gate node, so the boosted Vgs stays near 0.9 vdd
xcb      cbtop  cbbot  sky130_fd_pr__cap_mim_m3_1 w=13 l=13

*---- hold: recharge Cb ------------------------------------------------------
* gate at 2 vdd passes the full supply, then turns off as cbtop rises in track
xcharge  vdd    boost  cbtop  vss    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xbotrst  cbbot  sample_b vss  vss    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

*---- hold: gate to ground ---------------------------------------------------
* The cascode at vdd keeps the boosted gate off the pull-down's drain. gmid is
* held at vdd in track, because a cascode source left to float settles a Vt
* below vdd and leaves more than vdd across the cascode at the top of range.
xgcas    gate   vdd    gmid   vss    sky130_fd_pr__nfet_01v8
+ w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58
* Thick oxide, because gmid is kicked past vdd at the clock edges and no
* clamp can catch it. At w=6 it sinks about 0.33 mA at ss_cold and Vds=0.8 V,
* the current of a thin w=1 device.
xgoff    gmid   hold   vss    vss    sky130_fd_pr__nfet_g5v0d10v5
+ w=6    l=0.5  ad=1.74  as=1.74  pd=12.58 ps=12.58
xgpre    gmid   sample_b vdd  vdd    sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* xgoff is driven by a local inverter of sample rather than by sample_b. The
* line resistor slows the sample_b edge, and on it the higher threshold of the
* thick device is crossed some 0.4 ns later, which takes the enable lag at
* ss_cold under 0.25 ns. The pull-up width sets the gate fall, and both
* neighbouring widths failed in the mismatch samples at ss_cold. At w=0.8 the
* gate outran csrc and put 2.03 V across xtop. At w=0.42 the reset of cbbot
* took cbtop under csrc first, which lifted csrc 0.32 V over the well of xtop.
xholdn   hold   sample vss    vss    sky130_fd_pr__nfet_01v8
+ w=0.5  l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58
xholdp   hold   sample vdd    vdd    sky130_fd_pr__pfet_01v8
+ w=0.55 l=0.15 ad=0.16  as=0.16  pd=1.68  ps=1.68

*---- track: stack Cb on the input -------------------------------------------
xinbot   vin    gate   cbbot  vss    sky130_fd_pr__nfet_01v8
+ w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
* Lift cbbot from the input at the start of track. Otherwise the gate's first
* charge comes from the floating Cb, which then sinks below ground.
xinkick  vin    sample cbbot  vss    sky130_fd_pr__nfet_01v8
+ w=0.5  l=0.5  ad=0.15  as=0.15  pd=1.58  ps=1.58

* Slow the gate rise to a few ns with a series resistor, so the top plate
* follows the gate when the input has moved since the last sample. It sits on
* the source side, where the fall of pgate can only lower xtop's Vds.
xslow    cbtop  csrc   vss    sky130_fd_pr__res_high_po w=0.35 l=40
* the well rides on cbtop, the highest node of the cell
xtop     gate   pgate  csrc   cbtop  sky130_fd_pr__pfet_01v8
+ w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

*---- gate of the top switch -------------------------------------------------
* pgate sits at vdd in hold and on cbbot in track, so xtop never sees 2 vdd
xpgup    pgate  sample vdd    vdd    sky130_fd_pr__pfet_01v8
+ w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xpgon    pgate  sample cbbot  vss    sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xpghold  pgate  gate   cbbot  vss    sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
.ends bootswitch
