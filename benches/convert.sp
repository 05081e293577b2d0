Convert eight DC inputs with the whole converter at one corner
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/analog/sampler.spice
.include $ROOT/analog/comparator.spice
.include $ROOT/analog/wakeup.spice
.include $ROOT/analog/sampleclk.spice
.include $ROOT/analog/fogsar.spice
.include $ROOT/flow/sar_ctrl_gates.spice

*------------------------------------------------------------------------------
* parameters
*------------------------------------------------------------------------------
.param tclk  = 62.5n
.param trel  = 265n
.param vcm   = 0.9

* KLU, because the sparse solver takes about three times as long on the
* routed controller's kit cells. The codes and power without them are the same
* to the last digit with either solver.
.options klu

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
* controller, routed kit cells on their own supply
*------------------------------------------------------------------------------
* The cosimulated controller above drives the converter. The routed netlist
* runs beside it from the same clock, reset and decisions, only for its supply
* current. Each output carries the input capacitance (Liberty, tt) of the
* kit cell that the same cosimulated line drives in fogsar: buf_1 and inv_1 on
* sample, buf_4 on strobe, buf_1 on every bottom-plate control. The data and
* valid lines reach no cell here and get one buf_1 input each.
vddctl vddctl 0      {vdd}
xctl   clk rst_n q qb gate_sample gate_strobe
+      gate_ctlp16 gate_ctlp15 gate_ctlp14 gate_ctlp13 gate_ctlp12 gate_ctlp11 gate_ctlp10 gate_ctlp9 gate_ctlp8 gate_ctlp7 gate_ctlp6 gate_ctlp5 gate_ctlp4 gate_ctlp3 gate_ctlp2 gate_ctlp1 gate_ctlp0
+      gate_ctln16 gate_ctln15 gate_ctln14 gate_ctln13 gate_ctln12 gate_ctln11 gate_ctln10 gate_ctln9 gate_ctln8 gate_ctln7 gate_ctln6 gate_ctln5 gate_ctln4 gate_ctln3 gate_ctln2 gate_ctln1 gate_ctln0
+      gate_d9 gate_d8 gate_d7 gate_d6 gate_d5 gate_d4 gate_d3 gate_d2 gate_d1 gate_d0 gate_valid
+      vddctl 0 sar_ctrl_gates
csample_gate   gate_sample   0  4.4f
cstrobe_gate   gate_strobe   0  2.4f
cctlp16_gate   gate_ctlp16   0  2.1f
cctlp15_gate   gate_ctlp15   0  2.1f
cctlp14_gate   gate_ctlp14   0  2.1f
cctlp13_gate   gate_ctlp13   0  2.1f
cctlp12_gate   gate_ctlp12   0  2.1f
cctlp11_gate   gate_ctlp11   0  2.1f
cctlp10_gate   gate_ctlp10   0  2.1f
cctlp9_gate    gate_ctlp9    0  2.1f
cctlp8_gate    gate_ctlp8    0  2.1f
cctlp7_gate    gate_ctlp7    0  2.1f
cctlp6_gate    gate_ctlp6    0  2.1f
cctlp5_gate    gate_ctlp5    0  2.1f
cctlp4_gate    gate_ctlp4    0  2.1f
cctlp3_gate    gate_ctlp3    0  2.1f
cctlp2_gate    gate_ctlp2    0  2.1f
cctlp1_gate    gate_ctlp1    0  2.1f
cctlp0_gate    gate_ctlp0    0  2.1f
cctln16_gate   gate_ctln16   0  2.1f
cctln15_gate   gate_ctln15   0  2.1f
cctln14_gate   gate_ctln14   0  2.1f
cctln13_gate   gate_ctln13   0  2.1f
cctln12_gate   gate_ctln12   0  2.1f
cctln11_gate   gate_ctln11   0  2.1f
cctln10_gate   gate_ctln10   0  2.1f
cctln9_gate    gate_ctln9    0  2.1f
cctln8_gate    gate_ctln8    0  2.1f
cctln7_gate    gate_ctln7    0  2.1f
cctln6_gate    gate_ctln6    0  2.1f
cctln5_gate    gate_ctln5    0  2.1f
cctln4_gate    gate_ctln4    0  2.1f
cctln3_gate    gate_ctln3    0  2.1f
cctln2_gate    gate_ctln2    0  2.1f
cctln1_gate    gate_ctln1    0  2.1f
cctln0_gate    gate_ctln0    0  2.1f
cd9_gate       gate_d9       0  2.1f
cd8_gate       gate_d8       0  2.1f
cd7_gate       gate_d7       0  2.1f
cd6_gate       gate_d6       0  2.1f
cd5_gate       gate_d5       0  2.1f
cd4_gate       gate_d4       0  2.1f
cd3_gate       gate_d3       0  2.1f
cd2_gate       gate_d2       0  2.1f
cd1_gate       gate_d1       0  2.1f
cd0_gate       gate_d0       0  2.1f
cvalid_gate    gate_valid    0  2.1f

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
.save v(gate_d9) v(gate_d8) v(gate_d7) v(gate_d6) v(gate_d5) v(gate_d4) v(gate_d3) v(gate_d2) v(gate_d1) v(gate_d0) v(gate_valid) i(vddctl)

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
let ictl = 99
meas tran ictl avg i(vddctl) from=2312.5n to=10312.5n
if idd = 99 | iref = 99 | ictl = 99
  let failures = failures + 1
end
let controller_uw = -1e6*ictl*vsupply[0]
let power_uw = -1e6*(idd*vsupply[0] + iref*0.8) + controller_uw
echo "power_uw = $&power_uw"
echo "controller_uw = $&controller_uw"

*------------------------------------------------------------------------------
* codes
*------------------------------------------------------------------------------
echo "* conversion input_v code valid" > codes.txt
let mismatches = 0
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
    let gate_bitv = 99
    meas tran gate_bitv find v(gate_d$&bit) at=$&tread
    if gate_bitv = 99
      let failures = failures + 1
    end
    if (gate_bitv gt 0.5*vsupply[0]) ne (bitv gt 0.5*vsupply[0])
      let mismatches = mismatches + 1
    end
    let bit = bit - 1
  end
  let valid_level = 99
  meas tran valid_level find v(valid) at=$&tread
  let gate_valid_level = 99
  meas tran gate_valid_level find v(gate_valid) at=$&tread
  let vin_p = 99
  meas tran vin_p find v(inp_src) at=$&tread
  let vin_n = 99
  meas tran vin_n find v(inn_src) at=$&tread
  if valid_level = 99 | gate_valid_level = 99 | vin_p = 99 | vin_n = 99
    let failures = failures + 1
  end
  if (gate_valid_level gt 0.5*vsupply[0]) ne (valid_level gt 0.5*vsupply[0])
    let mismatches = mismatches + 1
  end
  let vin = vin_p - vin_n
  let valid_high = valid_level gt 0.5*vsupply[0]
  echo "code$&k = $&code"
  echo "$&k $&vin $&code $&valid_high" >> codes.txt
  let k = k + 1
end
echo "controller_mismatches = $&mismatches"
echo "measure_failures = $&failures"
.endc
.end
