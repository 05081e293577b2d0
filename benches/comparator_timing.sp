comparator decision time and wake-up
*------------------------------------------------------------------------------
* comparator_timing.sp   comparator decision and wake-up testbench
*------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/analog/comparator.spice

* sign of the small input, first input, enable low level, enable edge and
* strobe delay
.param sign    = 1
.param first   = -50m
.param enlow   = {vdd}
.param enrise  = 10n
.param strobe0 = 20n
.options sparse

*---- supplies -----------------------------------------------------------------
vdd    vdd    0      {vdd}
vddl   vddl   0      {vdd}
ibias  0      ibias  10u

*---- inputs -------------------------------------------------------------------
* 100 mV of the opposite sign for the first decision, then 0.5 LSB (0.78 mV);
* the step comes 1 ns after the strobe falls, as the DAC would switch
vsp    srcp   0      pwl(0 {0.9 + sign*first} 52.3n {0.9 + sign*first}
+                        52.4n {0.9 + sign*0.39m})
vsn    srcn   0      pwl(0 {0.9 - sign*first} 52.3n {0.9 - sign*first}
+                        52.4n {0.9 - sign*0.39m})
rsp    srcp   inp    50
rsn    srcn   inn    50

* DAC arrays
cdp    inp    0      2.8p
cdn    inn    0      2.8p

*---- strobe and enable --------------------------------------------------------
vclk   clksrc 0      pulse(0 {vdd} {strobe0} 100p 100p 31.15n 62.5n)
rclk   clksrc clk    50
xbuf   clk    0      0      vddl   vddl   strobe sky130_fd_sc_hd__buf_2
ven    ensrc  0      pwl(0 {enlow} {enrise} {enlow} {enrise + 100p} {vdd})
ren    ensrc  enable 50

*---- comparator ---------------------------------------------------------------
xdut   inp    inn    strobe enable ibias  q      qb     vdd    0     comparator

* logic loads
xlq    q      0      0      vddl   vddl   qload  sky130_fd_sc_hd__inv_1
xlqb   qb     0      0      vddl   vddl   qbload sky130_fd_sc_hd__inv_1

* start the set-reset stage resolved, q low
.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1
save v(q) v(qb) v(strobe) v(enable) v(vdd) v(xdut.midp) v(xdut.midn)

* q rising: +0.78 mV after -100 mV, strobe rising at 82.5 ns
tran 20p 115n
let half = 0.5*v(vdd)[0]
meas tran rise_ns trig v(strobe) val=half rise=2 targ v(q) val=half rise=1
let decision_rise_ns = rise_ns*1e9
echo "decision_rise_ns = $&decision_rise_ns"
let difference = v(xdut.midp) - v(xdut.midn)
meas tran recovered find difference at=82n
let recovered_mv = 1e3*recovered
echo "recovered_mv = $&recovered_mv"
destroy all

* q falling: -0.78 mV after +100 mV, timed on qb rising
alterparam sign = -1
reset
tran 20p 115n
let half = 0.5*v(vdd)[0]
meas tran fall_ns trig v(strobe) val=half rise=2 targ v(qb) val=half rise=1
let decision_fall_ns = fall_ns*1e9
echo "decision_fall_ns = $&decision_fall_ns"
destroy all

* wake-up: enable at 10 ns with +0.78 mV held, no strobe; settled to 90% of the
* output difference at 100 ns
alterparam sign    = 1
alterparam first   = 0.39m
alterparam enlow   = 0
alterparam strobe0 = 1u
reset
tran 20p 100n
let difference = v(xdut.midp) - v(xdut.midn)
let settled = 0.9*difference[length(time) - 1]
let half = 0.5*v(vdd)[0]
meas tran enable_time when v(enable) = half rise=1
meas tran ready_time when difference = settled rise=last
let wake_ns = (ready_time - enable_time)*1e9
echo "wake_ns = $&wake_ns"
let final_mv = 1e3*difference[length(time) - 1]
echo "settled_output_mv = $&final_mv"
destroy all

* first decision 25 ns after enable, +0.78 mV: q must rise
alterparam strobe0 = 35n
reset
tran 20p 70n
let half = 0.5*v(vdd)[0]
meas tran first_ns trig v(strobe) val=half rise=1 targ v(q) val=half rise=1
let first_decision_ns = first_ns*1e9
echo "first_decision_ns = $&first_decision_ns"
.endc
.end
