DAC settling of the largest half through its reference switch
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

*------------------------------------------------------------------------------
* parameters
*------------------------------------------------------------------------------
.param tstep = 20n
.param lsb   = {1.6/1024}

*------------------------------------------------------------------------------
* sources
*------------------------------------------------------------------------------
vdd   vdd   0   {vdd}
vrefs vrefs 0   0.8
rref  vrefs vref 50
vcm   cm    0   0.9
rcm   cm    top 1g
vstep step  0   pulse({vdd} 0 {tstep} 100p 100p 200n 400n)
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
.tran 20p 100n uic

.control
set num_threads=1
run
meas tran vbefore avg v(top) from=15n to=19n
meas tran vfinal avg v(top) from=90n to=100n
meas tran vat25 find v(top) at=45n
let err_lsb = abs(vat25 - vfinal)/(1.6/1024)
let step_mv = 1000*(vfinal - vbefore)
echo "settle_error_lsb = $&err_lsb"
echo "step_mv = $&step_mv"
.endc
.end
