*------------------------------------------------------------------------------
* comparator.spice   preamplifier and latch of the SAR comparator
*------------------------------------------------------------------------------
.subckt comparator inp inn strobe enable ibias q qb vdd vss
xpre   inp   inn   midp  midn  enable ibias vdd vss  preamp
xlat   midp  midn  strobe q     qb     vdd   vss      latch
.ends comparator
