*------------------------------------------------------------------------------
* bootswitch_pair.spice   mirrored pair of bootstrapped input switches
*------------------------------------------------------------------------------
.subckt bootswitch_pair vinp vinn topp topn sample sample_b boost vdd vss
xp  vinp  topp  sample  sample_b  boost  vdd  vss  bootswitch
xn  vinn  topn  sample  sample_b  boost  vdd  vss  bootswitch

*---- feedthrough cancellation -----------------------------------------------
* Each output also takes a copy of the main switch, held off, from the other
* input. Its drawn strips couple the opposite input onto the top plate as
* xmain's couple its own, so the input feedthrough cancels in the differential
* held sample. A drawn copy tracks the strip, contact and junction parts of
* that coupling over process, where a metal capacitor would not.
xcancelp  vinn  vss  topp  vss  sky130_fd_pr__nfet_01v8
+ w=10  l=0.15  ad=2.9  as=2.9  pd=20.58  ps=20.58
xcanceln  vinp  vss  topn  vss  sky130_fd_pr__nfet_01v8
+ w=10  l=0.15  ad=2.9  as=2.9  pd=20.58  ps=20.58
.ends bootswitch_pair
