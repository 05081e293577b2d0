*------------------------------------------------------------------------------
* sampleclk.spice   sampling clock drivers and preamplifier enable
*------------------------------------------------------------------------------
.subckt sampleclk sample_in sample sample_b enable vdd vss
xbs    sample_in  vss vss vdd vdd sample          sky130_fd_sc_hd__buf_1
xbsb   sample_in  vss vss vdd vdd sample_b_drive  sky130_fd_sc_hd__inv_1

* About 10 kohm into some 30 fF of line and gates, for a sample_b edge near
* 1 ns. An inverter on the line directly lifts it about 50 mV above VDD on each
* edge, which at ff_hot is past the 1.98 V device limit. Sample itself must
* stay fast, because its rise has to pull pgate down in each switch before
* the input lifts cbbot.
xrsb   sample_b_drive  sample_b  vss  sky130_fd_pr__res_high_po w=0.35 l=10

* The switches open when sample_b rises, so the wake-up is timed from it
xbsl   sample_b   vss vss vdd vdd sample_late  sky130_fd_sc_hd__inv_1
xwake  sample_late  enable vdd vss  wakeup
.ends sampleclk
