comparator offset, preamplifier gain and noise
*------------------------------------------------------------------------------
* offset.sp   comparator offset, gain and noise testbench
*------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/analog/comparator.spice

.param vdmv = 0
.options sparse

*---- supplies -----------------------------------------------------------------
* The strobe buffer and logic loads have their own source, so that i(vdd) in
* reset is the preamplifier tail alone.
vdd    vdd    0      {vdd}
vddl   vddl   0      {vdd}
ibias  0      ibias  10u

*---- inputs -------------------------------------------------------------------
* The source resistors are noiseless so that .noise sees the comparator alone.
vsp    srcp   0      dc {0.9 + vdmv*0.5e-3} ac 1
vsn    srcn   0      dc {0.9 - vdmv*0.5e-3}
rsp    srcp   inp    50    noisy=0
rsn    srcn   inn    50    noisy=0

* DAC arrays
cdp    inp    0      2.8p
cdn    inn    0      2.8p

*---- strobe -------------------------------------------------------------------
vclk   clksrc 0      pulse(0 {vdd} 20n 100p 100p 31.15n 62.5n)
rclk   clksrc clk    50
xbuf   clk    0      0      vddl   vddl   strobe sky130_fd_sc_hd__buf_2

* enable, low only to measure the input capacitance while tracking
ven    ensrc  0      {vdd}
ren    ensrc  enable 50

*---- comparator ---------------------------------------------------------------
xdut   inp    inn    strobe enable ibias  q      qb     vdd    0     comparator

* logic loads
xlq    q      0      0      vddl   vddl   qload  sky130_fd_sc_hd__inv_1
xlqb   qb     0      0      vddl   vddl   qbload sky130_fd_sc_hd__inv_1

* Start the set-reset stage resolved. Its metastable operating point draws
* crowbar current, which would be read as tail current.
.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1

* preamplifier tail before the first strobe, with the latch in reset
save i(vdd) v(vdd)
tran 50p 15n
let tail_ua = -1e6*i(vdd)[length(time) - 1]
echo "tail_ua = $&tail_ua"
let vdd_value = v(vdd)[0]
set vdd_value = "$&vdd_value"
destroy all
save all

* differential gain at 1 kHz
ac dec 1 1k 1k
let gain = abs(v(xdut.midp) - v(xdut.midn))
echo "gain = $&gain"
set gain = "$&gain"

* Input-referred noise, an estimate: output noise from 1 kHz to 10 GHz over
* the gain at 1 kHz. The output pole sets the band. The sparse solver is
* selected above because KLU breaks .noise.
noise v(xdut.midp, xdut.midn) vsp dec 20 1k 10G
setplot noise2
let noise_uv = 1e6*onoise_total/$gain
echo "noise_uv = $&noise_uv"

* input capacitance of one side, differential drive at 1 MHz
alter @vsn[acmag] = 1
alter @vsn[acphase] = 180
ac lin 1 1meg 1meg
let current = (v(srcp) - v(inp))/50 - 2*pi*1e6*2.8e-12*j(1)*v(inp)
let cin_on_ff = 1e15*imag(current/v(inp))/(2*pi*1e6)
echo "cin_on_ff = $&cin_on_ff"

* the same disabled, as held at the sampling instant
alter ven dc = 0
ac lin 1 1meg 1meg
let current = (v(srcp) - v(inp))/50 - 2*pi*1e6*2.8e-12*j(1)*v(inp)
let cin_ff = 1e15*imag(current/v(inp))/(2*pi*1e6)
echo "cin_ff = $&cin_ff"
alter ven dc = $vdd_value

*---- offset search ------------------------------------------------------------
save v(q) v(vdd)
set low = -50
set high = 50

* span ends, which must decide high and low
alterparam vdmv = $high
reset
tran 50p 50n
let decision = v(q)[length(time) - 1] - 0.5*v(vdd)[0]
set high_decision = "$&decision"
destroy all
alterparam vdmv = $low
reset
tran 50p 50n
let decision = v(q)[length(time) - 1] - 0.5*v(vdd)[0]
set low_decision = "$&decision"
destroy all

* Bisect only between ends that decide opposite ways. Otherwise offset_mv is
* left unprinted, because a latch stuck one way would read the same end value
* in every sample and give a sigma of zero.
if $high_decision > 0 & $low_decision < 0
  echo "measure_failures = 0"

  * 0.024 mV steps from the 100 mV span
  repeat 12
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam vdmv = $middle
    reset
    tran 50p 50n
    let decision = v(q)[length(time) - 1] - 0.5*v(vdd)[0]
    if decision > 0
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let offset_mv = ($low + $high)/2
  echo "offset_mv = $&offset_mv"
else
  echo "measure_failures = 1"
end
.endc
.end
