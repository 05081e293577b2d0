*------------------------------------------------------------------------------
* clkboost.spice   cross-coupled charge pump for the boost line
*------------------------------------------------------------------------------
* boost sits at vdd in track and is kicked to 2 vdd in hold. The pump nodes
* never fall below vdd once running, so no device sees more than vdd.
.subckt clkboost sample sample_b boost vdd vss

*---- plate drivers ----------------------------------------------------------
* kick is high in hold, kick_b in track. The kick driver is kept weak. On the
* first edge after reset Cboost is still empty, and a fast fall of kick would
* drag boost far below vdd while aux is kicked high.
xkickn   kick   sample   vss    vss    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xkickp   kick   sample   vdd    vdd    sky130_fd_pr__pfet_01v8
+ w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xkickbn  kick_b sample_b vss    vss    sky130_fd_pr__nfet_01v8
+ w=0.5  l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58
xkickbp  kick_b sample_b vdd    vdd    sky130_fd_pr__pfet_01v8
+ w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

*---- pump capacitors --------------------------------------------------------
* about 400 fF against some 30 fF of gates and wire, so boost reaches 1.95 vdd
xcboost  boost  kick    sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* aux only drives xrboost, and needs just vdd + Vt to pass vdd onto boost
xcaux    aux    kick_b  sky130_fd_pr__cap_mim_m3_1 w=4  l=4
ckick    kick   vss     20f
ckickb   kick_b vss     6f

*---- cross-coupled restore --------------------------------------------------
xrboost  vdd    aux     boost  vss    sky130_fd_pr__nfet_01v8
+ w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xraux    vdd    boost   aux    vss    sky130_fd_pr__nfet_01v8
+ w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

*---- start-up precharge -----------------------------------------------------
* Diode-connected devices lift both pump nodes to vdd - Vt at power-up, so
* the pump starts from the first edge instead of from leakage. The wide one
* also holds boost up on that first edge.
xpreb    vdd    vdd     boost  vss    sky130_fd_pr__nfet_01v8
+ w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xprea    vdd    vdd     aux    vss    sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
.ends clkboost
