*------------------------------------------------------------------------------
* preamp.spice   resistively loaded NMOS comparator preamplifier
*------------------------------------------------------------------------------
.subckt preamp inp inn outp outn enable ibias vdd vss

*---- bias mirror --------------------------------------------------------------
* one diode unit takes the 10 uA, four equal units give the 40 uA tail; long
* units keep the mirror error small at the 0.26 V the tail is left
xmb   ibias  ibias  vss    vss sky130_fd_pr__nfet_01v8 w=4   l=2
+     ad=1.16  as=1.16  pd=8.58  ps=8.58
xmt1  tail   ibias  vss    vss sky130_fd_pr__nfet_01v8 w=4   l=2
+     ad=1.16  as=1.16  pd=8.58  ps=8.58
xmt2  tail   ibias  vss    vss sky130_fd_pr__nfet_01v8 w=4   l=2
+     ad=1.16  as=1.16  pd=8.58  ps=8.58
xmt3  tail   ibias  vss    vss sky130_fd_pr__nfet_01v8 w=4   l=2
+     ad=1.16  as=1.16  pd=8.58  ps=8.58
xmt4  tail   ibias  vss    vss sky130_fd_pr__nfet_01v8 w=4   l=2
+     ad=1.16  as=1.16  pd=8.58  ps=8.58

*---- enable -------------------------------------------------------------------
* tail switch, 10 mV drop at 40 uA
xmen  common enable tail   vss sky130_fd_pr__nfet_01v8 w=4   l=0.15
+     ad=1.16  as=1.16  pd=8.58  ps=8.58
* output short; disabled outputs sit at vdd, so a pfet, minimum size
xmsh  outp   enable outn   vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
* Disabled, common is pulled to vdd so that both pair devices are off and
* their gate charge does not follow the held input. Left floating, common
* tracks the higher gate and that device keeps a channel.
* minimum size, at vdd within 9 ns at ss_cold and 12 nA off at ff_hot
xmoff common enable vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+     ad=0.12  as=0.12  pd=1.42  ps=1.42

*---- input pair ---------------------------------------------------------------
* 29 um2 for about 1 mV of pair offset; wide and short for weak inversion, so
* that the gain holds 10 at ff_hot
xm1   outn   inp    common vss sky130_fd_pr__nfet_01v8 w=72  l=0.4
+     ad=20.88 as=20.88 pd=144.6 ps=144.6
xm2   outp   inn    common vss sky130_fd_pr__nfet_01v8 w=72  l=0.4
+     ad=20.88 as=20.88 pd=144.6 ps=144.6

*---- loads --------------------------------------------------------------------
* about 36 kohm for a 0.7 V drop at tt; 111 um2 keeps the load offset near 0.2 mV
xrp   vdd    outp   vss    sky130_fd_pr__res_high_po w=1 l=111
xrn   vdd    outn   vss    sky130_fd_pr__res_high_po w=1 l=111

*---- output capacitors --------------------------------------------------------
* about 70 fF each, for the noise at ff_hot; more slows the recovery from a
* saturating decision
xcp   outp   vss    sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcn   outn   vss    sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
.ends preamp
