*------------------------------------------------------------------------------
* wakeup.spice   preamplifier enable from the sampling clock
*------------------------------------------------------------------------------
* Enable falls with sample but rises only two delay cells after sample falls,
* so the preamplifier wakes once both sampling switches are off. A preamplifier
* that woke while a switch still conducted would draw input-dependent charge
* through its gate overlap from the source.
.subckt wakeup sample enable vdd vss
xd1    sample     vss vss vdd vdd sample_d1  sky130_fd_sc_hd__dlygate4sd3_1
xd2    sample_d1  vss vss vdd vdd sample_d2  sky130_fd_sc_hd__dlygate4sd3_1
xen    sample sample_d2 vss vss vdd vdd enable sky130_fd_sc_hd__nor2_1
cwen   enable     vss 5f
.ends wakeup
