Routed controller supply power over one conversion on kit cells
*------------------------------------------------------------------------------
* controller_power.sp   routed controller power testbench
*------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/flow/sar_ctrl_gates.spice

*------------------------------------------------------------------------------
* parameters
*------------------------------------------------------------------------------
* Reset is released between the first two clock edges, so the 16 wake-up
* cycles end at 1000n and conversion 0 runs from 1062.5n to 2062.5n.
.param tclk = 62.5n
.param trel = 15n
.options klu

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vddctl vddctl 0      {vdd}

*------------------------------------------------------------------------------
* clock and reset, buffered as in the convert bench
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
* decisions
*------------------------------------------------------------------------------
* The latch output holds each decision until the next strobe, so q carries the
* bits of code 682 (1010101010, MSB first), each set 3 ns after its strobe
* rises in cycles 4 to 13. Alternate bits toggle q on every decision.
vq     q      0      pwl(0 0 1315.5n 0 1315.6n {vdd} 1378n {vdd} 1378.1n 0
+                        1440.5n 0 1440.6n {vdd} 1503n {vdd} 1503.1n 0
+                        1565.5n 0 1565.6n {vdd} 1628n {vdd} 1628.1n 0
+                        1690.5n 0 1690.6n {vdd} 1753n {vdd} 1753.1n 0
+                        1815.5n 0 1815.6n {vdd} 1878n {vdd} 1878.1n 0)
bqb    qb     0      v = {vdd} - v(q)
cwq    q      0      5f
cwqb   qb     0      5f

*------------------------------------------------------------------------------
* controller and its loads
*------------------------------------------------------------------------------
* Each output carries the input capacitance (Liberty, tt) of the kit cell that
* the line drives in fogsar: buf_1 and inv_1 on sample, buf_4 on strobe and
* buf_1 on every bottom-plate control. The data and valid lines get one buf_1
* input each.
xctl   clk rst_n q qb sample strobe
+      ctlp16 ctlp15 ctlp14 ctlp13 ctlp12 ctlp11 ctlp10 ctlp9 ctlp8
+      ctlp7 ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1 ctlp0
+      ctln16 ctln15 ctln14 ctln13 ctln12 ctln11 ctln10 ctln9 ctln8
+      ctln7 ctln6 ctln5 ctln4 ctln3 ctln2 ctln1 ctln0
+      d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid
+      vddctl 0 sar_ctrl_gates
csample  sample  0  4.4f
cstrobe  strobe  0  2.4f
cctlp16  ctlp16  0  2.1f
cctlp15  ctlp15  0  2.1f
cctlp14  ctlp14  0  2.1f
cctlp13  ctlp13  0  2.1f
cctlp12  ctlp12  0  2.1f
cctlp11  ctlp11  0  2.1f
cctlp10  ctlp10  0  2.1f
cctlp9   ctlp9   0  2.1f
cctlp8   ctlp8   0  2.1f
cctlp7   ctlp7   0  2.1f
cctlp6   ctlp6   0  2.1f
cctlp5   ctlp5   0  2.1f
cctlp4   ctlp4   0  2.1f
cctlp3   ctlp3   0  2.1f
cctlp2   ctlp2   0  2.1f
cctlp1   ctlp1   0  2.1f
cctlp0   ctlp0   0  2.1f
cctln16  ctln16  0  2.1f
cctln15  ctln15  0  2.1f
cctln14  ctln14  0  2.1f
cctln13  ctln13  0  2.1f
cctln12  ctln12  0  2.1f
cctln11  ctln11  0  2.1f
cctln10  ctln10  0  2.1f
cctln9   ctln9   0  2.1f
cctln8   ctln8   0  2.1f
cctln7   ctln7   0  2.1f
cctln6   ctln6   0  2.1f
cctln5   ctln5   0  2.1f
cctln4   ctln4   0  2.1f
cctln3   ctln3   0  2.1f
cctln2   ctln2   0  2.1f
cctln1   ctln1   0  2.1f
cctln0   ctln0   0  2.1f
cd9      d9      0  2.1f
cd8      d8      0  2.1f
cd7      d7      0  2.1f
cd6      d6      0  2.1f
cd5      d5      0  2.1f
cd4      d4      0  2.1f
cd3      d3      0  2.1f
cd2      d2      0  2.1f
cd1      d1      0  2.1f
cd0      d0      0  2.1f
cvalid   valid   0  2.1f

* The time step is capped at the print step, and at 0.5 ns that cap alone set
* about half the time points, so the print step is 5 ns.
.tran 5n 2070n
.save v(vdd) v(sample) v(strobe) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid) i(vddctl)

.control
set num_threads=1
run

*------------------------------------------------------------------------------
* power
*------------------------------------------------------------------------------
* Every measure starts from a sentinel of 99, as in the convert bench
let failures = 0
let vsupply = v(vdd)
let ictl = 99
meas tran ictl avg i(vddctl) from=1062.5n to=2062.5n
if ictl = 99
  let failures = failures + 1
end
let controller_uw = -1e6*ictl*vsupply[0]
echo "controller_uw = $&controller_uw"

*------------------------------------------------------------------------------
* output word
*------------------------------------------------------------------------------
* Valid is high in cycle 15, from 2000n to 2062.5n
let mismatches = 0
let bit = 9
repeat 10
  let level = 99
  meas tran level find v(d$&bit) at=2030n
  if level = 99
    let failures = failures + 1
  end
  let expected = floor(682/2^bit) - 2*floor(682/2^(bit+1))
  if (level gt 0.5*vsupply[0]) ne (expected gt 0.5)
    let mismatches = mismatches + 1
  end
  let bit = bit - 1
end
let valid_level = 99
meas tran valid_level find v(valid) at=2030n
if valid_level = 99
  let failures = failures + 1
end
if valid_level lt 0.5*vsupply[0]
  let mismatches = mismatches + 1
end
echo "controller_mismatches = $&mismatches"
echo "measure_failures = $&failures"
.endc
.end
