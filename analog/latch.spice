*------------------------------------------------------------------------------
* latch.spice   StrongARM latch with NOR set-reset output
*------------------------------------------------------------------------------
.subckt latch inp inn strobe q qb vdd vss

*---- clocked tail -------------------------------------------------------------
* twice the input width, so the pair sees most of the discharge current
xmt   tail   strobe vss  vss sky130_fd_pr__nfet_01v8 w=4   l=0.15
+     ad=1.16  as=1.16  pd=8.58  ps=8.58

*---- input pair ---------------------------------------------------------------
* 1.2 um2 for about 8 mV of latch offset, small beside the preamplifier gain
xm1   dp     inp    tail vss sky130_fd_pr__nfet_01v8 w=4   l=0.3
+     ad=1.16  as=1.16  pd=8.58  ps=8.58
xm2   dn     inn    tail vss sky130_fd_pr__nfet_01v8 w=4   l=0.3
+     ad=1.16  as=1.16  pd=8.58  ps=8.58

*---- cross-coupled pair -------------------------------------------------------
* xn falls when inp is above inn; half the input width, minimum length for speed
xm3   xn     xp     dp   vss sky130_fd_pr__nfet_01v8 w=2   l=0.15
+     ad=0.58  as=0.58  pd=4.58  ps=4.58
xm4   xp     xn     dn   vss sky130_fd_pr__nfet_01v8 w=2   l=0.15
+     ad=0.58  as=0.58  pd=4.58  ps=4.58
xm5   xn     xp     vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15
+     ad=0.58  as=0.58  pd=4.58  ps=4.58
xm6   xp     xn     vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15
+     ad=0.58  as=0.58  pd=4.58  ps=4.58

*---- reset --------------------------------------------------------------------
* minimum size, the low phase leaves 31 ns to precharge
xr1   xn     strobe vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
xr2   xp     strobe vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
xr3   dp     strobe vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
xr4   dn     strobe vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58

*---- output inverters ---------------------------------------------------------
* The inverters give xn and xp the same load whatever the held decision. A
* set-reset gate on xn and xp directly loads them by state, which gave 1.3 mV
* of offset without mismatch.
xin1  sn     xn     vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
xin2  sn     xn     vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+     ad=0.145 as=0.145 pd=1.58  ps=1.58
xip1  sp     xp     vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
xip2  sp     xp     vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+     ad=0.145 as=0.145 pd=1.58  ps=1.58

*---- set-reset stage ----------------------------------------------------------
* q = nor(sp, qb), qb = nor(sn, q); both inputs low in reset hold the decision.
* Series pfets are twice the width, each output drives one standard-cell input.
xq1   tq     sp     vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15
+     ad=0.58  as=0.58  pd=4.58  ps=4.58
xq2   q      qb     tq   vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15
+     ad=0.58  as=0.58  pd=4.58  ps=4.58
xq3   q      sp     vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+     ad=0.145 as=0.145 pd=1.58  ps=1.58
xq4   q      qb     vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+     ad=0.145 as=0.145 pd=1.58  ps=1.58
xb1   tqb    sn     vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15
+     ad=0.58  as=0.58  pd=4.58  ps=4.58
xb2   qb     q      tqb  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15
+     ad=0.58  as=0.58  pd=4.58  ps=4.58
xb3   qb     sn     vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+     ad=0.145 as=0.145 pd=1.58  ps=1.58
xb4   qb     q      vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+     ad=0.145 as=0.145 pd=1.58  ps=1.58
.ends latch
