*------------------------------------------------------------------------------
* sampler.spice   input switches with their booster
*------------------------------------------------------------------------------
.subckt sampler vinp vinn topp topn sample sample_b vdd vss
xpair   vinp vinn topp topn sample sample_b boost vdd vss  bootswitch_pair
xboost  sample sample_b boost vdd vss                      clkboost

* boost line, about 150 um of metal2 from the pump to both switches
cboost   boost     vss  15f

* clock lines from the buffers to both switches and the pump
csample   sample    vss  15f
csampleb  sample_b  vss  15f
.ends sampler
