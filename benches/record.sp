Record of a 484.375 kHz sine at -1 dBFS, one segment, whole converter
*------------------------------------------------------------------------------
* record.sp   codes of one segment of the 64-point record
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
.param tclk    = 62.5n
.param trel    = 265n
.param vcm     = 0.9
.param fin     = 484.375k
.param amp     = {0.8*pwr(10, -0.05)}

* Segment s keeps conversions 2 to 9, which sample points 8s to 8s + 7 of the
* record. Point n is A cos(2 pi 31 n/64 + pi/64), taken at n us on the
* record's time base, so no point falls on zero or on the peak.
.param segment = 0
.param kept    = 8
.param dropped = 2
.param phi     = 2.8125
.param tstop   = {1312.5n + (dropped + kept)*1u + 7.5n}

* Conversion 0 samples on the falling edge of sample_in in its cycle 3. The
* edge lags the middle of the clock's falling edge (tclock) by the clock
* buffer and the controller's bridges, so the delay measured at tt is added.
.param tclock  = {1312.5n + 3.5*tclk + 50p}
.param tdelay  = 0.374n
.param tsample = {tclock + tdelay}
.param phase   = {90 + phi + 360*31/64*(kept*segment - dropped) - 360*fin*tsample}
.csparam segment = {segment}
.csparam kept    = {kept}
.csparam dropped = {dropped}
.csparam tdelay  = {tdelay}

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
vinps  inp_src 0     sin({vcm} {amp/2} {fin} 0 0 {phase})
vinns  inn_src 0     sin({vcm} {amp/2} {fin} 0 0 {phase + 180})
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

.tran 0.5n {tstop}
.save v(vdd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid) v(inp_src) v(inn_src)
+ v(clk_src) v(sample_in) v(xadc.sample_b)

.control
set num_threads=1
run

* A failed measure keeps its old value, so every measure starts from a
* sentinel of 99 and is counted as a failure if it still reads 99.
let failures = 0
let vsupply = v(vdd)
let halfvdd = 0.5*vsupply[0]
let vin_src = v(inp_src) - v(inn_src)

*------------------------------------------------------------------------------
* kept conversions
*------------------------------------------------------------------------------
* Each row holds the record index, the segment, the source difference at the
* falling edge of sample_in in microvolts, the code, valid, and the lags of
* that edge and of the rise of sample_b behind the nominal instant, in ps.
* Edges are timed from the clock source's own edge and the input is found at
* the edge itself, because a meas result or a time passed as $& keeps only
* six or seven digits, some 10 ps at 10 us.
echo "* record_sample index segment input_uv code valid edge_lag_ps sample_b_lag_ps"
let k = dropped
while k lt dropped + kept
  let tlook = 1500e-9 + k*1e-6
  let tread = 2280e-9 + k*1e-6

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
  let valid_high = valid_level gt halfvdd
  if valid_level = 99 | valid_high = 0
    let failures = failures + 1
  end

  let edge_delay = 99
  meas tran edge_delay trig v(clk_src) val=$&halfvdd fall=1 td=$&tlook targ v(sample_in) val=$&halfvdd fall=1 td=$&tlook
  let open_delay = 99
  meas tran open_delay trig v(clk_src) val=$&halfvdd fall=1 td=$&tlook targ v(xadc.sample_b) val=$&halfvdd rise=1 td=$&tlook
  let vin = 99
  meas tran vin find vin_src when v(sample_in)=$&halfvdd fall=1 td=$&tlook
  if edge_delay = 99 | open_delay = 99 | vin = 99
    let failures = failures + 1
  end

  let index = kept*segment + k - dropped
  let input_uv = 1e6*vin
  let edge_ps = 1e12*(edge_delay - tdelay)
  let open_ps = 1e12*(open_delay - tdelay)
  echo "record_sample $&index $&segment $&input_uv $&code $&valid_high $&edge_ps $&open_ps"
  let k = k + 1
end
echo "measure_failures = $&failures"
.endc
.end
