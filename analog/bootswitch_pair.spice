*------------------------------------------------------------------------------
* bootswitch_pair.spice   mirrored pair of bootstrapped input switches
*------------------------------------------------------------------------------
.subckt bootswitch_pair vinp vinn topp topn sample sample_b boost vdd vss
xp  vinp  topp  sample  sample_b  boost  vdd  vss  bootswitch
xn  vinn  topn  sample  sample_b  boost  vdd  vss  bootswitch
.ends bootswitch_pair
