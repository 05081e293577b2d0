Residues of seven DC inputs, one block of the residue run, whole converter
*------------------------------------------------------------------------------
* residue.sp   codes, remainders and wake-up shift of seven inputs
*------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/analog/sampler.spice
.include $ROOT/analog/comparator.spice
.include $ROOT/analog/wakeup.spice
.include $ROOT/analog/sampleclk.spice
.include $ROOT/analog/fogsar.spice

*------------------------------------------------------------------------------
* parameters
*------------------------------------------------------------------------------
.param tclk  = 62.5n
.param trel  = 265n
.param vcm   = 0.9

* Blocks 0 to 4 hold 35 inputs from -0.75 V to +0.75 V in equal steps, and
* block 5 holds inputs beyond full scale.
.param block = 0
.param step  = {1.5/34}
.param first = {-0.75 + 7*step*block}
.param in0   = {block < 5 ? first          : -0.85}
.param in1   = {block < 5 ? first + step   : -0.80}
.param in2   = {block < 5 ? first + 2*step : -0.78}
.param in3   = {block < 5 ? first + 3*step :  0}
.param in4   = {block < 5 ? first + 4*step :  0.78}
.param in5   = {block < 5 ? first + 5*step :  0.80}
.param in6   = {block < 5 ? first + 6*step :  0.85}

*------------------------------------------------------------------------------
* supplies, reference and bias
*------------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vrefs  vrefs  0      0.8
rref   vrefs  vref   50
ibias  vdd    ibias  10u

*------------------------------------------------------------------------------
* input
*------------------------------------------------------------------------------
* Conversion 0, the first after reset, repeats the block's first input. Each
* change falls at the start of the next track.
vinps  inp_src 0     pwl
+ 0     {vcm+0.5*in0} 3320n {vcm+0.5*in0}
+ 3330n {vcm+0.5*in1} 4320n {vcm+0.5*in1}
+ 4330n {vcm+0.5*in2} 5320n {vcm+0.5*in2}
+ 5330n {vcm+0.5*in3} 6320n {vcm+0.5*in3}
+ 6330n {vcm+0.5*in4} 7320n {vcm+0.5*in4}
+ 7330n {vcm+0.5*in5} 8320n {vcm+0.5*in5}
+ 8330n {vcm+0.5*in6}
vinns  inn_src 0     pwl
+ 0     {vcm-0.5*in0} 3320n {vcm-0.5*in0}
+ 3330n {vcm-0.5*in1} 4320n {vcm-0.5*in1}
+ 4330n {vcm-0.5*in2} 5320n {vcm-0.5*in2}
+ 5330n {vcm-0.5*in3} 6320n {vcm-0.5*in3}
+ 6330n {vcm-0.5*in4} 7320n {vcm-0.5*in4}
+ 7330n {vcm-0.5*in5} 8320n {vcm-0.5*in5}
+ 8330n {vcm-0.5*in6}
rinp   inp_src  vinp   50
rinn   inn_src  vinn   50

*------------------------------------------------------------------------------
* clock and reset
*------------------------------------------------------------------------------
vclk   clk_src 0     pulse(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
rclk   clk_src clk_pad 50
xbclk  clk_pad 0 0 vdd vdd clk   sky130_fd_sc_hd__clkbuf_4
vrst   rst_src 0     pwl(0 0 {trel} 0 {trel+100p} {vdd})
rrst   rst_src rst_pad 50
xbrst  rst_pad 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
cwclk  clk     0     5f
cwrst  rst_n   0     5f

*------------------------------------------------------------------------------
* controller, cosimulated
*------------------------------------------------------------------------------
ain    [clk rst_n q qb] [dclk drst_n dq dqb] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p
actl   [dclk drst_n dq dqb]
+      [dsample dstrobe dcp8a dcp8b dcp7a dcp7b dcp6a dcp6b dcp5a dcp5b dcp4a dcp4b dcp3a dcp3b dcp2a dcp2b dcp1a dcp1b dcp0
+      dcn8a dcn8b dcn7a dcn7b dcn6a dcn6b dcn5a dcn5b dcn4a dcn4b dcn3a dcn3b dcn2a dcn2b dcn1a dcn1b dcn0 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid] sar_ctrl
.model sar_ctrl d_cosim simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay=150p
aout   [dsample dstrobe dcp8a dcp8b dcp7a dcp7b dcp6a dcp6b dcp5a dcp5b dcp4a dcp4b dcp3a dcp3b dcp2a dcp2b dcp1a dcp1b dcp0 dcn8a dcn8b dcn7a dcn7b dcn6a dcn6b dcn5a dcn5b dcn4a dcn4b dcn3a dcn3b dcn2a dcn2b dcn1a dcn1b dcn0]
+      [sample_in strobe_in ctlp8a ctlp8b ctlp7a ctlp7b ctlp6a ctlp6b ctlp5a ctlp5b ctlp4a ctlp4b ctlp3a ctlp3b ctlp2a ctlp2b ctlp1a ctlp1b ctlp0 ctln8a ctln8b ctln7a ctln7b ctln6a ctln6b ctln5a ctln5b ctln4a ctln4b ctln3a ctln3b ctln2a ctln2b ctln1a ctln1b ctln0] to_analog
aword  [dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid] [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

*------------------------------------------------------------------------------
* converter
*------------------------------------------------------------------------------
xadc   vinp vinn vref ibias sample_in strobe_in
+      ctlp8a ctlp8b ctlp7a ctlp7b ctlp6a ctlp6b ctlp5a ctlp5b ctlp4a ctlp4b ctlp3a ctlp3b ctlp2a ctlp2b ctlp1a ctlp1b ctlp0
+      ctln8a ctln8b ctln7a ctln7b ctln6a ctln6b ctln5a ctln5b ctln4a ctln4b ctln3a ctln3b ctln2a ctln2b ctln1a ctln1b ctln0
+      q qb vdd 0 fogsar
cwq    q      0      5f
cwqb   qb     0      5f

.tran 0.5n 9.32u
.save v(vdd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid) v(inp_src) v(inn_src)
+ v(xadc.topp) v(xadc.topn) v(xadc.enable)

.control
set num_threads=1
run

* A failed measure keeps its old value, so every measure starts from a
* sentinel of 99 and is counted as a failure if it still reads 99.
let failures = 0
let vsupply = v(vdd)
let halfvdd = 0.5*vsupply[0]
let vtop = v(xadc.topp) - v(xadc.topn)

*------------------------------------------------------------------------------
* codes, remainders and wake-up shift
*------------------------------------------------------------------------------
* The remainder is the top-plate difference left after the last plate switch
* (falling edge in cycle 12), read just before the rising edge of cycle 13
* whose strobe takes the last bit. The awake preamplifier loads the top
* plates, so the remainder is scaled by the step of that last switch, one
* LSB unit, read across cycle 12 with the latch in reset at both ends. The
* held difference is read 0.2 ns
* before the preamplifier enable rises and again just before the first
* strobe, so their difference is the charge that the waking preamplifier
* draws from the floating top plates.
echo "* conversion input_v code valid remainder_v lsb_step_v before_wake_v awake_v" > codes.txt
let k = 0
repeat 8
  let tread = 2280e-9 + k*1e-6
  let trem = 2124e-9 + k*1e-6
  let tlast = 2062e-9 + k*1e-6
  let tlow = 1320e-9 + k*1e-6
  let tstrobe = 1562e-9 + k*1e-6

  let code = 0
  let bit = 9
  repeat 10
    let bitv = 99
    meas tran bitv find v(d$&bit) at=$&tread
    if bitv = 99
      let failures = failures + 1
    end
    if bitv gt halfvdd
      let code = code + 2^bit
    end
    let bit = bit - 1
  end

  let valid_level = 99
  meas tran valid_level find v(valid) at=$&tread
  let vin_p = 99
  meas tran vin_p find v(inp_src) at=$&tread
  let vin_n = 99
  meas tran vin_n find v(inn_src) at=$&tread
  if valid_level = 99 | vin_p = 99 | vin_n = 99
    let failures = failures + 1
  end

  let remainder = 99
  meas tran remainder find vtop at=$&trem
  let last = 99
  meas tran last find vtop at=$&tlast
  let tenable = 99
  meas tran tenable when v(xadc.enable)=$&halfvdd rise=1 td=$&tlow
  let tbefore = tenable - 0.2e-9
  let before = 99
  meas tran before find vtop at=$&tbefore
  let awake = 99
  meas tran awake find vtop at=$&tstrobe
  if remainder = 99 | last = 99 | tenable = 99 | before = 99 | awake = 99
    let failures = failures + 1
  end

  let vin = vin_p - vin_n
  let lsb_step = remainder - last
  let valid_high = valid_level gt halfvdd
  echo "code$&k = $&code"
  echo "$&k $&vin $&code $&valid_high $&remainder $&lsb_step $&before $&awake" >> codes.txt
  let k = k + 1
end
echo "measure_failures = $&failures"
.endc
.end
