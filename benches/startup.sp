fogsar startup: booster and bootstrap settling after reset
*------------------------------------------------------------------------------
* startup.sp   booster settling from the release of reset
*------------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/analog/clkboost.spice
.include $ROOT/analog/cdac.spice
.include $ROOT/analog/preamp.spice
.include $ROOT/analog/latch.spice
.include $ROOT/analog/comparator.spice
.include $ROOT/analog/wakeup.spice
.include $ROOT/analog/sampleclk.spice

*---- supply and reference ---------------------------------------------------
vdd      vdd    0      pwl(0 0 1u {vdd})
vrefsrc  refsrc 0      0.8
rref     refsrc vref   50

*---- input ------------------------------------------------------------------
vsrcp    srcp   0      sin(0.9 0.3565 484.375k 0 0 0)
vsrcn    srcn   0      sin(0.9 0.3565 484.375k 0 0 180)
rsrcp    srcp   vinp   50
rsrcn    srcn   vinn   50

*---- sample clock through kit cells -----------------------------------------
* Reset is released at 2 us, on a rising clock edge. Sample then toggles with
* the 16 MHz clock for 16 cycles, and four conversions follow.
vclk     clksrc 0      pwl(0 0 1.99995u 0 2.00005u {vdd} 2.06245u {vdd} 2.06255u 0
+ 2.12495u 0 2.12505u {vdd} 2.18745u {vdd} 2.18755u 0
+ 2.24995u 0 2.25005u {vdd} 2.31245u {vdd} 2.31255u 0
+ 2.37495u 0 2.37505u {vdd} 2.43745u {vdd} 2.43755u 0
+ 2.49995u 0 2.50005u {vdd} 2.56245u {vdd} 2.56255u 0
+ 2.62495u 0 2.62505u {vdd} 2.68745u {vdd} 2.68755u 0
+ 2.74995u 0 2.75005u {vdd} 2.81245u {vdd} 2.81255u 0
+ 2.87495u 0 2.87505u {vdd} 2.93745u {vdd} 2.93755u 0
+ 2.99995u 0 3.00005u {vdd} 3.21870u {vdd} 3.21880u 0
+ 3.99995u 0 4.00005u {vdd} 4.21870u {vdd} 4.21880u 0
+ 4.99995u 0 5.00005u {vdd} 5.21870u {vdd} 5.21880u 0
+ 5.99995u 0 6.00005u {vdd} 6.21870u {vdd} 6.21880u 0)
rclk     clksrc clk    50
xclk     clk    sample sample_b enable vdd 0  sampleclk
cenable  enable 0      9f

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

.control
set num_threads=1
save vinp vinn topp topn sample sample_b vdd boost
+ xboost.kick xboost.kick_b xboost.aux
+ xpair.xp.gate xpair.xp.cbtop xpair.xp.cbbot xpair.xp.csrc
+ xpair.xp.pgate xpair.xp.gmid xpair.xp.hold
+ xpair.xn.gate xpair.xn.cbtop xpair.xn.cbbot xpair.xn.csrc
+ xpair.xn.pgate xpair.xn.gmid xpair.xn.hold
tran 0.1n 7.01u 0 2n

*---- levels at the end of each hold -----------------------------------------
* Point 0 is the end of the reset hold, points 1 to 8 end the low halves of
* the toggling, and points 9 to 12 end the holds of the four conversions.
let trel = 2u
let npoints = 13
let boosts = vector(13)*0
let caps = vector(13)*0
let cycles = vector(13)*0
let vcb = v(xpair.xp.cbtop) - v(xpair.xp.cbbot)
let failures = 0
let n = 0
while n < npoints
  if n = 0
    let tcheck = trel - 1n
    let cycles[n] = 0
  else
    if n < 9
      let tcheck = trel + n*125n - 1n
      let cycles[n] = 2*n
    else
      let tcheck = trel + (n - 7)*1u - 1n
      let cycles[n] = 16 + 16*(n - 8)
    end
  end
  let level = 99
  meas tran level find v(boost) at=$&tcheck
  let across = 99
  meas tran across find vcb at=$&tcheck
  if level = 99 | across = 99
    let failures = failures + 1
  end
  let boosts[n] = level
  let caps[n] = across
  let n = n + 1
end

*---- first point from which every later one is settled ----------------------
let boostref = boosts[12]
let capref = caps[12]
let boostfirst = 0
let capfirst = 0
let n = 12
while n >= 0
  if boostfirst = 0 & abs(boosts[n] - boostref) > 50m
    let boostfirst = n + 1
  end
  if capfirst = 0 & abs(caps[n] - capref) > 0.01*abs(capref)
    let capfirst = n + 1
  end
  let n = n - 1
end
let settle_cycles = cycles[boostfirst]
let cb_settle_cycles = cycles[capfirst]

*---- device voltages over the whole run -------------------------------------
let win = time ge 0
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

echo "settle_cycles = $&settle_cycles"
echo "cb_settle_cycles = $&cb_settle_cycles"
echo "boost_settled_v = $&boostref"
echo "cb_settled_v = $&capref"
echo "well_forward_v = $&wellmax"
echo "measure_failures = $&failures"
.endc
.end
