fogsar sampler: held-sample SFDR, 484.375 kHz at -1 dBFS
*------------------------------------------------------------------------------
* sampler.sp   held-sample spectrum and device voltages
*------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/analog/clkboost.spice
.include $ROOT/analog/cdac.spice
.include $ROOT/analog/preamp.spice
.include $ROOT/analog/latch.spice
.include $ROOT/analog/comparator.spice
.include $ROOT/analog/wakeup.spice
.include $ROOT/analog/sampleclk.spice
.option reltol=1e-5

*---- supply and reference ---------------------------------------------------
vdd      vdd    0      {vdd}
vrefsrc  refsrc 0      0.8
rref     refsrc vref   50

*---- input, 31 cycles in 64 conversions -------------------------------------
vsrcp    srcp   0      sin(0.9 0.3565 484.375k 0 0 0)
vsrcn    srcn   0      sin(0.9 0.3565 484.375k 0 0 180)
rsrcp    srcp   vinp   50
rsrcn    srcn   vinn   50

*---- sample clock through kit cells -----------------------------------------
* 218.75 ns high between the 50% points, so the sampling edge falls at
* 318.8 ns into each 1 us conversion
vclk     clksrc 0      pulse(0 {vdd} 100n 100p 100p 218.65n 1u)
rclk     clksrc clk    50
xclk     clk    sample sample_b enable vdd 0  sampleclk

*---- device under test ------------------------------------------------------
* The pair and the booster sit at the deck's top level, so that probes into the
* extracted pair are renamed with it. The wire loads are those of the sampler
* parent.
xpair    vinp vinn topp topn sample sample_b boost vdd 0  bootswitch_pair
xboost   sample sample_b boost vdd 0                      clkboost
cboost   boost     0   15f
csample  sample    0   15f
csampleb sample_b  0   15f

*---- arrays in their reset state --------------------------------------------
xcdacp   topp vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0  cdac
xcdacn   topn vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0  cdac

*---- disabled comparator on the top plates ----------------------------------
ibias    vdd    ibias  10u
xcmp     topp topn 0 0 ibias q qb vdd 0  comparator
cq       q      0      2f
cqb      qb     0      2f

*---- enable path, loaded like the preamplifier's enable ---------------------
* Only its timing is read here. The comparator stays disabled, because an
* awake preamplifier's Miller charge would move the floating top plates at
* the 20 ns read-out without changing what is converted.
cenable  enable 0      9f

.control
set num_threads=1
save vinp vinn topp topn sample sample_b enable vdd boost
+ xboost.kick xboost.kick_b xboost.aux
+ xpair.xp.gate xpair.xp.cbtop xpair.xp.cbbot xpair.xp.csrc
+ xpair.xp.pgate xpair.xp.gmid xpair.xp.hold
+ xpair.xn.gate xpair.xn.cbtop xpair.xn.cbbot xpair.xn.csrc
+ xpair.xn.pgate xpair.xn.gmid xpair.xn.hold
tran 0.1n 66.1u 0 2n

*---- held samples, 20 ns after each sampling edge ---------------------------
* Conversions 0 and 1 are dropped. A failed measure keeps its old value, so
* each one is checked against a sentinel.
let vdiff = v(topp) - v(topn)
let vgsp = v(xpair.xp.gate) - v(vinp)
let vgsn = v(xpair.xn.gate) - v(vinn)
set held = held.txt
shell rm -f $held
let failures = 0
let droop = 0
let vgsmin = 10
let risemin = 1
let risemax = 0
let lagmin = 1
let halfvdd = 0.5*v(vdd)[0]
let gateoffp = v(xpair.xp.gate) - v(vinp) - 0.3
let gateoffn = v(xpair.xn.gate) - v(vinn) - 0.3
let k = 2
while k < 66
  let tedge = k*1u + 318.8n
  let tearly = tedge + 20n
  let tlate = tedge + 750n
  let vhold = 99
  meas tran vhold find vdiff at=$&tearly
  let vlate = 99
  meas tran vlate find vdiff at=$&tlate
  if vhold = 99 | vlate = 99
    let failures = failures + 1
  end
  let index = k - 2
  echo "$&index $&vhold" >> $held
  if abs(vlate - vhold) > droop
    let droop = abs(vlate - vhold)
  end

  * bootstrapped Vgs late in track
  let ttrack = k*1u + 300n
  let vgsnow = 99
  meas tran vgsnow find vgsp at=$&ttrack
  let vgsmin = min(vgsmin, vgsnow)
  let vgsnow = 99
  meas tran vgsnow find vgsn at=$&ttrack
  if vgsnow = 99
    let failures = failures + 1
  end
  let vgsmin = min(vgsmin, vgsnow)

  * gate rise, 10% to 90% of its track level
  let tstart = k*1u + 100n
  let gtop = 99
  meas tran gtop find v(xpair.xp.gate) at=$&ttrack
  let g10 = 0.1*gtop
  let g90 = 0.9*gtop
  let t10 = 0
  let t90 = 0
  meas tran t10 when v(xpair.xp.gate)=$&g10 rise=1 td=$&tstart
  meas tran t90 when v(xpair.xp.gate)=$&g90 rise=1 td=$&tstart
  if gtop = 99 | t10 = 0 | t90 = 0
    let failures = failures + 1
  end
  let risemin = min(risemin, t90 - t10)
  let risemax = max(risemax, t90 - t10)

  * enable must rise only after both gates are within 0.3 V of their inputs
  let tbefore = tedge - 5n
  let tenable = 0
  meas tran tenable when v(enable)=$&halfvdd rise=1 td=$&tbefore
  let toffp = 0
  meas tran toffp when gateoffp=0 fall=1 td=$&tbefore
  let toffn = 0
  meas tran toffn when gateoffn=0 fall=1 td=$&tbefore
  if tenable = 0 | toffp = 0 | toffn = 0
    let failures = failures + 1
  end
  let lagmin = min(lagmin, tenable - max(toffp, toffn))
  let k = k + 1
end

*---- boost level in the last hold -------------------------------------------
let boosthigh = 99
meas tran boosthigh find v(boost) at=66.018u

*---- device voltages --------------------------------------------------------
* Every terminal pair of the switch, bootstrap and booster devices, from the
* end of the dropped conversions, since the deck starts from a DC point that
* the booster never sees after its start-up toggling.
let win = time ge 2u
* The sourced file is not renamed with the deck when the pair is extracted, so
* the inner nodes are handed to it as vectors named by their instance path.
let ground         = 0*v(vdd)
let xpair_xp_gate  = v(xpair.xp.gate)
let xpair_xp_cbtop = v(xpair.xp.cbtop)
let xpair_xp_cbbot = v(xpair.xp.cbbot)
let xpair_xp_csrc  = v(xpair.xp.csrc)
let xpair_xp_pgate = v(xpair.xp.pgate)
let xpair_xp_gmid  = v(xpair.xp.gmid)
let xpair_xp_hold  = v(xpair.xp.hold)
let xpair_xn_gate  = v(xpair.xn.gate)
let xpair_xn_cbtop = v(xpair.xn.cbtop)
let xpair_xn_cbbot = v(xpair.xn.cbbot)
let xpair_xn_csrc  = v(xpair.xn.csrc)
let xpair_xn_pgate = v(xpair.xn.pgate)
let xpair_xn_gmid  = v(xpair.xn.gmid)
let xpair_xn_hold  = v(xpair.xn.hold)
let xboost_kick    = v(xboost.kick)
let xboost_kick_b  = v(xboost.kick_b)
let xboost_aux     = v(xboost.aux)
set device_nodes = ( vinp vinn topp topn sample sample_b boost vdd ground
+ xpair_xp_gate xpair_xp_cbtop xpair_xp_cbbot xpair_xp_csrc xpair_xp_pgate xpair_xp_gmid xpair_xp_hold
+ xpair_xn_gate xpair_xn_cbtop xpair_xn_cbbot xpair_xn_csrc xpair_xn_pgate xpair_xn_gmid xpair_xn_hold
+ xboost_kick xboost_kick_b xboost_aux )
source $ROOT/benches/device_pairs.ctl

let droop_lsb = droop/1.5625m
echo "well_forward_v = $&wellmax"
echo "boost_high_v = $&boosthigh"
echo "vgs_boot_min_v = $&vgsmin"
echo "droop_lsb = $&droop_lsb"
let rise_min_ns = risemin*1e9
let rise_max_ns = risemax*1e9
echo "gate_rise_min_ns = $&rise_min_ns"
echo "gate_rise_max_ns = $&rise_max_ns"
let enable_lag_ns = lagmin*1e9
echo "enable_lag_ns = $&enable_lag_ns"
echo "measure_failures = $&failures"
.endc
.end
