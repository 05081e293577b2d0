*------------------------------------------------------------------------------
* fogsar.spice   converter analog core with its logic buffers
*------------------------------------------------------------------------------
* Parent of the analog blocks. Every input ending in _in comes from the
* controller and is buffered here by kit cells, so no ideal driver reaches a
* switch.
.subckt fogsar vinp vinn vref ibias sample_in strobe_in
+ ctlp8a_in ctlp8b_in ctlp7a_in ctlp7b_in ctlp6a_in ctlp6b_in ctlp5a_in ctlp5b_in
+ ctlp4a_in ctlp4b_in ctlp3a_in ctlp3b_in ctlp2a_in ctlp2b_in ctlp1a_in ctlp1b_in ctlp0_in
+ ctln8a_in ctln8b_in ctln7a_in ctln7b_in ctln6a_in ctln6b_in ctln5a_in ctln5b_in
+ ctln4a_in ctln4b_in ctln3a_in ctln3b_in ctln2a_in ctln2b_in ctln1a_in ctln1b_in ctln0_in
+ q_out qb_out vdd vss

*------------------------------------------------------------------------------
* sampling clock
*------------------------------------------------------------------------------
xclk   sample_in  sample sample_b enable vdd vss  sampleclk

*------------------------------------------------------------------------------
* strobe and decision
*------------------------------------------------------------------------------
xbst   strobe_in  vss vss vdd vdd strobe     sky130_fd_sc_hd__buf_4   ; latch tail and resets, sharp edge
cwst   strobe     vss 5f
xbq    q          vss vss vdd vdd q_out      sky130_fd_sc_hd__buf_1   ; one gate load on each latch output
xbqb   qb         vss vss vdd vdd qb_out     sky130_fd_sc_hd__buf_1

*------------------------------------------------------------------------------
* bottom-plate controls
*------------------------------------------------------------------------------
* Each buffer drives only the two small inverters of one switch, so buf_1.
xbp8a  ctlp8a_in  vss vss vdd vdd ctlp8a   sky130_fd_sc_hd__buf_1
xbp8b  ctlp8b_in  vss vss vdd vdd ctlp8b   sky130_fd_sc_hd__buf_1
xbp7a  ctlp7a_in  vss vss vdd vdd ctlp7a   sky130_fd_sc_hd__buf_1
xbp7b  ctlp7b_in  vss vss vdd vdd ctlp7b   sky130_fd_sc_hd__buf_1
xbp6a  ctlp6a_in  vss vss vdd vdd ctlp6a   sky130_fd_sc_hd__buf_1
xbp6b  ctlp6b_in  vss vss vdd vdd ctlp6b   sky130_fd_sc_hd__buf_1
xbp5a  ctlp5a_in  vss vss vdd vdd ctlp5a   sky130_fd_sc_hd__buf_1
xbp5b  ctlp5b_in  vss vss vdd vdd ctlp5b   sky130_fd_sc_hd__buf_1
xbp4a  ctlp4a_in  vss vss vdd vdd ctlp4a   sky130_fd_sc_hd__buf_1
xbp4b  ctlp4b_in  vss vss vdd vdd ctlp4b   sky130_fd_sc_hd__buf_1
xbp3a  ctlp3a_in  vss vss vdd vdd ctlp3a   sky130_fd_sc_hd__buf_1
xbp3b  ctlp3b_in  vss vss vdd vdd ctlp3b   sky130_fd_sc_hd__buf_1
xbp2a  ctlp2a_in  vss vss vdd vdd ctlp2a   sky130_fd_sc_hd__buf_1
xbp2b  ctlp2b_in  vss vss vdd vdd ctlp2b   sky130_fd_sc_hd__buf_1
xbp1a  ctlp1a_in  vss vss vdd vdd ctlp1a   sky130_fd_sc_hd__buf_1
xbp1b  ctlp1b_in  vss vss vdd vdd ctlp1b   sky130_fd_sc_hd__buf_1
xbp0   ctlp0_in   vss vss vdd vdd ctlp0    sky130_fd_sc_hd__buf_1

xbn8a  ctln8a_in  vss vss vdd vdd ctln8a   sky130_fd_sc_hd__buf_1
xbn8b  ctln8b_in  vss vss vdd vdd ctln8b   sky130_fd_sc_hd__buf_1
xbn7a  ctln7a_in  vss vss vdd vdd ctln7a   sky130_fd_sc_hd__buf_1
xbn7b  ctln7b_in  vss vss vdd vdd ctln7b   sky130_fd_sc_hd__buf_1
xbn6a  ctln6a_in  vss vss vdd vdd ctln6a   sky130_fd_sc_hd__buf_1
xbn6b  ctln6b_in  vss vss vdd vdd ctln6b   sky130_fd_sc_hd__buf_1
xbn5a  ctln5a_in  vss vss vdd vdd ctln5a   sky130_fd_sc_hd__buf_1
xbn5b  ctln5b_in  vss vss vdd vdd ctln5b   sky130_fd_sc_hd__buf_1
xbn4a  ctln4a_in  vss vss vdd vdd ctln4a   sky130_fd_sc_hd__buf_1
xbn4b  ctln4b_in  vss vss vdd vdd ctln4b   sky130_fd_sc_hd__buf_1
xbn3a  ctln3a_in  vss vss vdd vdd ctln3a   sky130_fd_sc_hd__buf_1
xbn3b  ctln3b_in  vss vss vdd vdd ctln3b   sky130_fd_sc_hd__buf_1
xbn2a  ctln2a_in  vss vss vdd vdd ctln2a   sky130_fd_sc_hd__buf_1
xbn2b  ctln2b_in  vss vss vdd vdd ctln2b   sky130_fd_sc_hd__buf_1
xbn1a  ctln1a_in  vss vss vdd vdd ctln1a   sky130_fd_sc_hd__buf_1
xbn1b  ctln1b_in  vss vss vdd vdd ctln1b   sky130_fd_sc_hd__buf_1
xbn0   ctln0_in   vss vss vdd vdd ctln0    sky130_fd_sc_hd__buf_1

*------------------------------------------------------------------------------
* analog blocks
*------------------------------------------------------------------------------
xsamp  vinp vinn topp topn sample sample_b vdd vss sampler

xdacp  topp botp8a botp8b botp7a botp7b botp6a botp6b botp5a botp5b botp4a botp4b
+      botp3a botp3b botp2a botp2b botp1a botp1b botp0 vss cdac
xdacn  topn botn8a botn8b botn7a botn7b botn6a botn6b botn5a botn5b botn4a botn4b
+      botn3a botn3b botn2a botn2b botn1a botn1b botn0 vss cdac

xswp   ctlp8a ctlp8b ctlp7a ctlp7b ctlp6a ctlp6b ctlp5a ctlp5b ctlp4a ctlp4b
+      ctlp3a ctlp3b ctlp2a ctlp2b ctlp1a ctlp1b ctlp0
+      botp8a botp8b botp7a botp7b botp6a botp6b botp5a botp5b botp4a botp4b
+      botp3a botp3b botp2a botp2b botp1a botp1b botp0 vref vdd vss refsw
xswn   ctln8a ctln8b ctln7a ctln7b ctln6a ctln6b ctln5a ctln5b ctln4a ctln4b
+      ctln3a ctln3b ctln2a ctln2b ctln1a ctln1b ctln0
+      botn8a botn8b botn7a botn7b botn6a botn6b botn5a botn5b botn4a botn4b
+      botn3a botn3b botn2a botn2b botn1a botn1b botn0 vref vdd vss refsw

xcmp   topp topn strobe enable ibias q qb vdd vss comparator
.ends fogsar
