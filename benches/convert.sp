Convert eight DC inputs with the whole converter at one corner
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

*------------------------------------------------------------------------------
* supplies, reference and bias
*------------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vrefs  vrefs  0      0.8
rref   vrefs  vref   50
ibias  vdd    ibias  10u

*------------------------------------------------------------------------------
* input: conversion 0 repeats the first input, so the first code after reset
* is judged too. Each side is 0.9 V plus or minus half the difference, and
* each change falls at the start of the next track.
*------------------------------------------------------------------------------
vinps  inp_src 0     pwl
+ 0 0.55 2320n 0.55 2330n 0.55 3320n 0.55
+ 3330n 0.65 4320n 0.65 4330n 0.75 5320n 0.75
+ 5330n 0.85 6320n 0.85 6330n 0.95 7320n 0.95
+ 7330n 1.05 8320n 1.05 8330n 1.15 9320n 1.15
+ 9330n 1.25
vinns  inn_src 0     pwl
+ 0 1.25 2320n 1.25 2330n 1.25 3320n 1.25
+ 3330n 1.15 4320n 1.15 4330n 1.05 5320n 1.05
+ 5330n 0.95 6320n 0.95 6330n 0.85 7320n 0.85
+ 7330n 0.75 8320n 0.75 8330n 0.65 9320n 0.65
+ 9330n 0.55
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

.tran 0.5n 10.32u
.save v(vdd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid) v(inp_src) v(inn_src) i(vdd) i(vrefs)

.control
set num_threads=1
run

*------------------------------------------------------------------------------
* power
*------------------------------------------------------------------------------
* A failed measure keeps its old value, so every measure starts from a
* sentinel of 99 and is counted as a failure if it still reads 99.
let failures = 0
let vsupply = v(vdd)
let idd = 99
meas tran idd avg i(vdd) from=2312.5n to=10312.5n
let iref = 99
meas tran iref avg i(vrefs) from=2312.5n to=10312.5n
if idd = 99 | iref = 99
  let failures = failures + 1
end
let power_uw = -1e6*(idd*vsupply[0] + iref*0.8)
echo "power_uw = $&power_uw"

*------------------------------------------------------------------------------
* codes
*------------------------------------------------------------------------------
echo "* conversion input_v code valid" > codes.txt
let k = 0
repeat 9
  let tread = 2280e-9 + k*1e-6
  let code = 0
  let bit = 9
  repeat 10
    let bitv = 99
    meas tran bitv find v(d$&bit) at=$&tread
    if bitv = 99
      let failures = failures + 1
    end
    if bitv gt 0.5*vsupply[0]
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
  let vin = vin_p - vin_n
  let valid_high = valid_level gt 0.5*vsupply[0]
  echo "code$&k = $&code"
  echo "$&k $&vin $&code $&valid_high" >> codes.txt
  let k = k + 1
end
echo "measure_failures = $&failures"
.endc
.end
