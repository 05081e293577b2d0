DAC settling of the largest half through its reference switch, both edges
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

*------------------------------------------------------------------------------
* parameters
*------------------------------------------------------------------------------
.param tup   = 20n
.param tdown = 120n
.param lsb   = {1.6/1024}

*------------------------------------------------------------------------------
* sources
*------------------------------------------------------------------------------
vdd   vdd   0   {vdd}
vrefs vrefs 0   0.8
rref  vrefs vref 50
vcm   cm    0   0.9
rcm   cm    top 1g
* up to vref first, the edge with the least gate drive, then back to vss
vstep step  0   pulse(0 {vdd} {tup} 100p 100p {tdown-tup-100p} 400n)
rstep step  stepr 50

*------------------------------------------------------------------------------
* device under test
*------------------------------------------------------------------------------
xbuf  stepr 0 0 vdd vdd ctl8a  sky130_fd_sc_hd__buf_2
xhi   0 0 vdd vdd hi lo0 sky130_fd_sc_hd__conb_1
xsw   ctl8a lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+     bot8a bot8b bot7a bot7b bot6a bot6b bot5a bot5b bot4a bot4b bot3a bot3b bot2a bot2b bot1a bot1b bot0
+     vref vdd 0 refsw
xdac  top bot8a bot8b bot7a bot7b bot6a bot6b bot5a bot5b bot4a bot4b bot3a bot3b bot2a bot2b bot1a bot1b bot0 0 cdac
vlo   lo 0 0

.ic v(top)=0.9
.tran 20p 200n uic

.control
set num_threads=1
run

* Each edge is read 25 ns after it, against the level 70 to 80 ns after it.
* A failed measure keeps its old value, so each starts from a sentinel.
let failures = 0
let vbefore = 99
meas tran vbefore avg v(top) from=15n to=19n
let vup = 99
meas tran vup avg v(top) from=90n to=100n
let vupat = 99
meas tran vupat find v(top) at=45n
let vdown = 99
meas tran vdown avg v(top) from=190n to=200n
let vdownat = 99
meas tran vdownat find v(top) at=145n
if vbefore = 99 | vup = 99 | vupat = 99 | vdown = 99 | vdownat = 99
  let failures = failures + 1
end

let up_error_lsb = abs(vupat - vup)/(1.6/1024)
let down_error_lsb = abs(vdownat - vdown)/(1.6/1024)
let settle_error_lsb = max(up_error_lsb, down_error_lsb)
let step_up_mv = 1000*(vup - vbefore)
let step_down_mv = 1000*(vdown - vup)
echo "up_error_lsb = $&up_error_lsb"
echo "down_error_lsb = $&down_error_lsb"
echo "settle_error_lsb = $&settle_error_lsb"
echo "step_up_mv = $&step_up_mv"
echo "step_down_mv = $&step_down_mv"
echo "measure_failures = $&failures"
.endc
.end
