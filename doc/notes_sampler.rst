Sampler design notes
====================

1. Design
---------

Each input is sampled onto its top plate by an Abo-Gray bootstrapped NMOS
switch (bootswitch, 10/0.15 um). A 350 fF MIM capacitor is charged to the
supply in hold and stacked on the input in track. Its charging switch is gated
by boost, which the cross-coupled pump clkboost drives to about 1.95 VDD in
hold and to VDD in track. The boosted gate is fed from the capacitor through a
40 kohm high-resistance poly resistor, which sets a gate rise of 2 to 5 ns so
that the top plate follows the gate when the input has moved since the last
sample.

The results at the three corners are listed below, from the sampler and
startup testbenches on the schematic.

============================  ========  ========  ========  =========
Figure                        tt        ss_cold   ff_hot    Budget
============================  ========  ========  ========  =========
sfdr_db (dB)                  87.0      102.1     83.5      72 at tt
vgs_boot_min_v (V)            1.617     1.465     1.767     0.85 VDD
boost_high_v (V)              3.504     3.162     3.840
droop_lsb                     0.017     0.138     0.041     0.25
gate_rise_min_ns              2.13      3.28      1.69
gate_rise_max_ns              4.73      6.49      3.78
device_v_max, sampler (V)     1.874     1.960     2.029     1.98
device_v_max, startup (V)     1.865     1.950     2.031     1.98
settle_cycles                 2         4         2         16
cb_settle_cycles              2         2         2
============================  ========  ========  ========  =========

The droop at ss_cold comes from the first measured conversion, while the
preamplifier stand-in still settles from the DC point. Later conversions droop
by less than 0.015 LSB.

2. Design failures
------------------

2.1 Bootstrap bottom plate below ground
   At the start of track the bottom plate of Cb fell to -0.35 V, and the
   devices on pgate saw 2.15 V. The gate drew its first charge from the
   floating capacitor before xinbot could conduct. A small NMOS gated by
   sample (xinkick) now lifts the bottom plate from the input.

2.2 Top switch drain pushed below ground
   With the series resistor on the drain side of xtop, the fall of pgate
   coupled the high-impedance drain to -0.17 V, giving 2.0 V across xtop. The
   resistor was moved to the source side, where the same coupling lowers Vds.

2.3 Gate pull-down cascode
   The cascode xgcas saw 2.2 V. In track its source floats up to only a
   threshold below VDD, and at the sampling edge the pull-down emptied it
   before the gate fell. A PMOS now holds the source at VDD in track, and the
   cascode is ten times wider than the pull-down. Weakening the pull-down alone
   slowed the gate fall and cost 7 dB of SFDR, as third harmonic.

2.4 Booster start-up
   On the first edge after reset Cboost is still empty, so boost fell to
   0.1 V while aux was kicked to 2.9 V, leaving 2.5 V across the
   cross-coupled pair. The kick driver was made weak, the precharge diode on
   boost wide and Caux smaller, which brings the first edge down to 1.7 V. At
   ff_hot the first hold then put 2.09 V across the charging switch while Cb
   was still partly charged. A weaker pull-up on kick slows the rise of boost
   and brings this to 1.99 V, which is within the edge overshoot of 2.5.

2.5 Supply at the device limit (open)
   At ff_hot the supply is 1.98 V, equal to the device limit. The kit
   buffers overshoot their rail by about 50 mV on each edge (sample_b reaches
   2.03 V), and nodes coupled to the clock lines follow, so device_v_max reads
   2.03 V at ff_hot. This cannot be removed inside the sampler.

3. Testbench notes
------------------

In an ngspice control block, ``meas ... find v(a,b)`` fails, so differences
are formed as vectors with ``let`` first. A variable followed by a dot, as in
``$half.gate``, is read as one variable name, so both switch halves are
written out in full.
