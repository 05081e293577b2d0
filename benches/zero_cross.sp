fogsar zero_cross: MSB decision on a ramp through zero at the sampling edge
*------------------------------------------------------------------------------
* zero_cross.sp   first decision against the held sample's sign
*------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/analog/clkboost.spice
.include $ROOT/analog/cdac.spice
.include $ROOT/analog/preamp.spice
.include $ROOT/analog/latch.spice
.include $ROOT/analog/comparator.spice
.include $ROOT/analog/wakeup.spice
.include $ROOT/analog/sampleclk.spice

*---- supply, reference and bias ---------------------------------------------
vdd      vdd    0      {vdd}
vrefsrc  refsrc 0      0.8
rref     refsrc vref   50
ibias    vdd    ibias  10u

*---- input ------------------------------------------------------------------
* A ramp of 2.2 mV/ns differential, the slope of a full-scale 484 kHz sine at
* its zero crossing, through each track and the first decision. Conversion k
* has its sampling edge at 1343.75 ns + k us and crosses zero at the offset
* listed in the control block. Odd conversions ramp downwards. Each ramp
* restarts at the start of the next track.
* The switches open 0.4 to 0.8 ns after the edge of sample_in, behind the
* sample_b line resistor, so the offsets cluster from 0.2 to 0.95 ns to keep
* held samples within 0.78 mV of zero at every corner.
.param vcm = 0.9
vdiff    diff   0      pwl
+ 0.0000n -0.476850  1125.0000n -0.476850  1425.0000n +0.183150
+ 2125.0000n +0.183150  2126.0000n +0.474650  2425.0000n -0.183150
+ 3125.0000n -0.183150  3126.0000n -0.477950  3425.0000n +0.179850
+ 4125.0000n +0.179850  4126.0000n +0.477950  4425.0000n -0.179850
+ 5125.0000n -0.179850  5126.0000n -0.479490  5425.0000n +0.178310
+ 6125.0000n +0.178310  6126.0000n +0.479490  6425.0000n -0.178310
+ 7125.0000n -0.178310  7126.0000n -0.479820  7425.0000n +0.177980
+ 8125.0000n +0.177980  8126.0000n +0.479820  8425.0000n -0.177980
+ 9125.0000n -0.177980  9126.0000n -0.480150  9425.0000n +0.177650
+ 10125.0000n +0.177650  10126.0000n +0.480150  10425.0000n -0.177650
+ 11125.0000n -0.177650  11126.0000n -0.480480  11425.0000n +0.177320
+ 12125.0000n +0.177320  12126.0000n +0.480480  12425.0000n -0.177320
+ 13125.0000n -0.177320  13126.0000n -0.480810  13425.0000n +0.176990
+ 14125.0000n +0.176990  14126.0000n +0.480810  14425.0000n -0.176990
+ 15125.0000n -0.176990  15126.0000n -0.481140  15425.0000n +0.176660
+ 16125.0000n +0.176660  16126.0000n +0.481140  16425.0000n -0.176660
+ 17125.0000n -0.176660  17126.0000n -0.481690  17425.0000n +0.176110
+ 18125.0000n +0.176110  18126.0000n +0.481690  18425.0000n -0.176110
+ 19125.0000n -0.176110  19126.0000n -0.485650  19425.0000n +0.172150
+ 20125.0000n +0.172150  20126.0000n +0.485650  20425.0000n -0.172150
+ 21125.0000n -0.172150
ecm      cm     0      value={vcm}
einp     inp_src cm    diff 0  0.5
einn     inn_src cm    diff 0 -0.5
rsrcp    inp_src vinp  50
rsrcn    inn_src vinn  50

*---- sample and strobe as the controller drives them -------------------------
* Sample toggles for the 16 wake-up cycles, then tracks from 1125 ns + k us
* for 218.75 ns. The first strobe is the high phase of cycle 4, half a cycle
* after the sampling edge.
vsample  sample_in 0      pwl(0 0
+ 124.95n 0 125.05n {vdd} 187.45n {vdd} 187.55n 0
+ 249.95n 0 250.05n {vdd} 312.45n {vdd} 312.55n 0
+ 374.95n 0 375.05n {vdd} 437.45n {vdd} 437.55n 0
+ 499.95n 0 500.05n {vdd} 562.45n {vdd} 562.55n 0
+ 624.95n 0 625.05n {vdd} 687.45n {vdd} 687.55n 0
+ 749.95n 0 750.05n {vdd} 812.45n {vdd} 812.55n 0
+ 874.95n 0 875.05n {vdd} 937.45n {vdd} 937.55n 0
+ 999.95n 0 1000.05n {vdd} 1062.45n {vdd} 1062.55n 0
+ 1124.95n 0 1125.05n {vdd} 1343.70n {vdd} 1343.80n 0
+ 2124.95n 0 2125.05n {vdd} 2343.70n {vdd} 2343.80n 0
+ 3124.95n 0 3125.05n {vdd} 3343.70n {vdd} 3343.80n 0
+ 4124.95n 0 4125.05n {vdd} 4343.70n {vdd} 4343.80n 0
+ 5124.95n 0 5125.05n {vdd} 5343.70n {vdd} 5343.80n 0
+ 6124.95n 0 6125.05n {vdd} 6343.70n {vdd} 6343.80n 0
+ 7124.95n 0 7125.05n {vdd} 7343.70n {vdd} 7343.80n 0
+ 8124.95n 0 8125.05n {vdd} 8343.70n {vdd} 8343.80n 0
+ 9124.95n 0 9125.05n {vdd} 9343.70n {vdd} 9343.80n 0
+ 10124.95n 0 10125.05n {vdd} 10343.70n {vdd} 10343.80n 0
+ 11124.95n 0 11125.05n {vdd} 11343.70n {vdd} 11343.80n 0
+ 12124.95n 0 12125.05n {vdd} 12343.70n {vdd} 12343.80n 0
+ 13124.95n 0 13125.05n {vdd} 13343.70n {vdd} 13343.80n 0
+ 14124.95n 0 14125.05n {vdd} 14343.70n {vdd} 14343.80n 0
+ 15124.95n 0 15125.05n {vdd} 15343.70n {vdd} 15343.80n 0
+ 16124.95n 0 16125.05n {vdd} 16343.70n {vdd} 16343.80n 0
+ 17124.95n 0 17125.05n {vdd} 17343.70n {vdd} 17343.80n 0
+ 18124.95n 0 18125.05n {vdd} 18343.70n {vdd} 18343.80n 0
+ 19124.95n 0 19125.05n {vdd} 19343.70n {vdd} 19343.80n 0
+ 20124.95n 0 20125.05n {vdd} 20343.70n {vdd} 20343.80n 0)
vstrobe  strobe_in 0      pwl(0 0
+ 1374.95n 0 1375.05n {vdd} 1406.20n {vdd} 1406.30n 0
+ 2374.95n 0 2375.05n {vdd} 2406.20n {vdd} 2406.30n 0
+ 3374.95n 0 3375.05n {vdd} 3406.20n {vdd} 3406.30n 0
+ 4374.95n 0 4375.05n {vdd} 4406.20n {vdd} 4406.30n 0
+ 5374.95n 0 5375.05n {vdd} 5406.20n {vdd} 5406.30n 0
+ 6374.95n 0 6375.05n {vdd} 6406.20n {vdd} 6406.30n 0
+ 7374.95n 0 7375.05n {vdd} 7406.20n {vdd} 7406.30n 0
+ 8374.95n 0 8375.05n {vdd} 8406.20n {vdd} 8406.30n 0
+ 9374.95n 0 9375.05n {vdd} 9406.20n {vdd} 9406.30n 0
+ 10374.95n 0 10375.05n {vdd} 10406.20n {vdd} 10406.30n 0
+ 11374.95n 0 11375.05n {vdd} 11406.20n {vdd} 11406.30n 0
+ 12374.95n 0 12375.05n {vdd} 12406.20n {vdd} 12406.30n 0
+ 13374.95n 0 13375.05n {vdd} 13406.20n {vdd} 13406.30n 0
+ 14374.95n 0 14375.05n {vdd} 14406.20n {vdd} 14406.30n 0
+ 15374.95n 0 15375.05n {vdd} 15406.20n {vdd} 15406.30n 0
+ 16374.95n 0 16375.05n {vdd} 16406.20n {vdd} 16406.30n 0
+ 17374.95n 0 17375.05n {vdd} 17406.20n {vdd} 17406.30n 0
+ 18374.95n 0 18375.05n {vdd} 18406.20n {vdd} 18406.30n 0
+ 19374.95n 0 19375.05n {vdd} 19406.20n {vdd} 19406.30n 0
+ 20374.95n 0 20375.05n {vdd} 20406.20n {vdd} 20406.30n 0)
xclk     sample_in  sample sample_b enable vdd 0  sampleclk
xbst     strobe_in  0 0 vdd vdd  strobe    sky130_fd_sc_hd__buf_4
cwst     strobe     0    5f

*---- switch pair and booster ------------------------------------------------
* At the deck's top level, so that probes into the extracted pair are renamed
* with it. The wire loads are those of the sampler parent.
xpair    vinp vinn topp topn sample sample_b boost vdd 0  bootswitch_pair
xboost   sample sample_b boost vdd 0                      clkboost
cboost   boost     0   15f
csample  sample    0   15f
csampleb sample_b  0   15f

*---- arrays in their reset state --------------------------------------------
xcdacp   topp vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0  cdac
xcdacn   topn vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0  cdac

*---- comparator with the converter's enable and output buffers ---------------
xcmp     topp topn strobe enable ibias q qb vdd 0  comparator
xbq      q      0 0 vdd vdd  q_out     sky130_fd_sc_hd__buf_1
xbqb     qb     0 0 vdd vdd  qb_out    sky130_fd_sc_hd__buf_1
cwq      q_out  0      5f
cwqb     qb_out 0      5f

.control
set num_threads=1
save topp topn enable q_out qb_out vdd
tran 0.1n 20475.0n 0 1n

*---- held sample and decision of each conversion ----------------------------
* The held difference is read just before the strobe, so it holds the charge
* of the awake preamplifier, and again 0.2 ns before enable rises. The
* decision is read 1.25 ns before the falling clock edge at which the
* controller takes it. A failed measure keeps its old value, so each one is
* checked against a sentinel.
compose offsets    values (-2.0) (-2.0) (-0.5) (-0.5) 0.2 0.2 0.35 0.35 0.5 0.5 0.65 0.65 0.8 0.8 0.95 0.95 1.2 1.2 3.0 3.0
compose directions values 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1) 1 (-1)
let resolution = 0.78e-3
let halfvdd = 0.5*v(vdd)[0]
let vtop = v(topp) - v(topn)
set table = zero_cross.txt
echo "* conversion offset_ns direction held_mv before_enable_mv msb" > $table
let failures = 0
let errors = 0
let unresolved_wrong = 0
let near_zero = 0
let wake_shift = 0
let k = 0
while k < length(offsets)
  let tstart = 1125e-9 + k*1e-6
  let tedge = tstart + 218.75e-9
  let tstrobe = tstart + 249e-9
  let tread = tstart + 280e-9

  let held = 99
  meas tran held find vtop at=$&tstrobe
  let tenable = 0
  meas tran tenable when v(enable)=$&halfvdd rise=1 td=$&tedge
  let tbefore = tenable - 0.2e-9
  let early = 99
  meas tran early find vtop at=$&tbefore
  let qlevel = 99
  meas tran qlevel find v(q_out) at=$&tread
  let qblevel = 99
  meas tran qblevel find v(qb_out) at=$&tread
  if held = 99 | tenable = 0 | early = 99 | qlevel = 99 | qblevel = 99
    let failures = failures + 1
  end

  let msb = (qlevel gt halfvdd) & (qblevel lt halfvdd)
  let positive = held gt 0
  if abs(held) < resolution
    let near_zero = near_zero + 1
    if msb ne positive
      let unresolved_wrong = unresolved_wrong + 1
    end
  else
    if msb ne positive
      let errors = errors + 1
    end
  end
  let wake_shift = max(wake_shift, abs(held - early))

  let offset = offsets[k]
  let direction = directions[k]
  let held_mv = held*1e3
  let early_mv = early*1e3
  echo "$&k $&offset $&direction $&held_mv $&early_mv $&msb" >> $table
  let k = k + 1
end

let wake_shift_mv = wake_shift*1e3
echo "msb_errors = $&errors"
echo "near_zero_samples = $&near_zero"
echo "near_zero_wrong = $&unresolved_wrong"
echo "wake_shift_max_mv = $&wake_shift_mv"
echo "measure_failures = $&failures"
.endc
.end
