*------------------------------------------------------------------------------
* refsw.spice   bottom-plate reference switches, one side
*------------------------------------------------------------------------------
* ctl high puts the plate on vref, low on vss. Each gate driver has a weak
* pull-up and a strong pull-down, so one switch always opens before the other
* closes and vref never sees a path to vss.
.subckt refsw ctl8a ctl8b ctl7a ctl7b ctl6a ctl6b ctl5a ctl5b ctl4a ctl4b
+ ctl3a ctl3b ctl2a ctl2b ctl1a ctl1b ctl0
+ bot8a bot8b bot7a bot7b bot6a bot6b bot5a bot5b bot4a bot4b
+ bot3a bot3b bot2a bot2b bot1a bot1b bot0 vref vdd vss

*------------------------------------------------------------------------------
* switch widths follow the half-group capacitance
*------------------------------------------------------------------------------
* The plates held at vref are kicked above it by every top-plate step and must
* discharge with only vdd - vref of gate drive, so the vref switch is 10 um
* per 128 units (about 3 kohm at ss, 1.62 V and -40 C).
*       ctl    bot    vref vdd vss  sizes (um)              units
xb8a    ctl8a  bot8a  vref vdd vss  refsw_bit wref=10   wss=2     ; 128
xb8b    ctl8b  bot8b  vref vdd vss  refsw_bit wref=10   wss=2     ; 128
xb7a    ctl7a  bot7a  vref vdd vss  refsw_bit wref=5    wss=1     ; 64
xb7b    ctl7b  bot7b  vref vdd vss  refsw_bit wref=5    wss=1     ; 64
xb6a    ctl6a  bot6a  vref vdd vss  refsw_bit wref=2.5  wss=0.5   ; 32
xb6b    ctl6b  bot6b  vref vdd vss  refsw_bit wref=2.5  wss=0.5   ; 32
xb5a    ctl5a  bot5a  vref vdd vss  refsw_bit wref=1.25 wss=0.42  ; 16
xb5b    ctl5b  bot5b  vref vdd vss  refsw_bit wref=1.25 wss=0.42  ; 16
xb4a    ctl4a  bot4a  vref vdd vss  refsw_bit wref=0.62 wss=0.42  ; 8
xb4b    ctl4b  bot4b  vref vdd vss  refsw_bit wref=0.62 wss=0.42  ; 8
xb3a    ctl3a  bot3a  vref vdd vss  refsw_bit wref=0.42 wss=0.42  ; 4, minimum width
xb3b    ctl3b  bot3b  vref vdd vss  refsw_bit wref=0.42 wss=0.42  ; 4, minimum width
xb2a    ctl2a  bot2a  vref vdd vss  refsw_bit wref=0.42 wss=0.42  ; 2, minimum width
xb2b    ctl2b  bot2b  vref vdd vss  refsw_bit wref=0.42 wss=0.42  ; 2, minimum width
xb1a    ctl1a  bot1a  vref vdd vss  refsw_bit wref=0.42 wss=0.42  ; 1, minimum width
xb1b    ctl1b  bot1b  vref vdd vss  refsw_bit wref=0.42 wss=0.42  ; 1, minimum width
xb0     ctl0   bot0   vref vdd vss  refsw_bit wref=0.42 wss=0.42  ; 1, minimum width

* vref and supply wiring across 17 switches
cwvref  vref   vss    30f
.ends refsw

*------------------------------------------------------------------------------
* refsw_bit   one break-before-make plate switch
*------------------------------------------------------------------------------
.subckt refsw_bit ctl bot vref vdd vss wref=1 wss=0.5
.param wnr = {max(0.84, 0.21*wref)}

* input inverter
xpi  ctlb ctl  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni  ctlb ctl  vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vref gate driver, slow to close, fast to open
xpr  gref ctlb vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.6  ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 1 to 2 ns rise
xnr  gref ctlb vss  vss  sky130_fd_pr__nfet_01v8     w={wnr} l=0.15 ad={0.29*wnr} as={0.29*wnr} pd={2*(wnr+0.29)} ps={2*(wnr+0.29)} ; scaled with the switch gate

* vss gate driver, slow to close, fast to open
xps  gss  ctl  vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.6  ad=0.122 as=0.122 pd=1.42 ps=1.42 ; about 1 ns rise
xns  gss  ctl  vss  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* plate switches
xsr  bot  gref vref vss  sky130_fd_pr__nfet_01v8_lvt w={wref} l=0.15 ad={0.29*wref} as={0.29*wref} pd={2*(wref+0.29)} ps={2*(wref+0.29)} ; low Vt for 0.8 V vref at 1.62 V
xss  bot  gss  vss  vss  sky130_fd_pr__nfet_01v8     w={wss}  l=0.15 ad={0.29*wss}  as={0.29*wss}  pd={2*(wss+0.29)}  ps={2*(wss+0.29)}

* gate wiring
cwr  gref vss  1f
cws  gss  vss  1f
.ends refsw_bit
