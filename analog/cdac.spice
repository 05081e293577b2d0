*------------------------------------------------------------------------------
* cdac.spice   9-bit split binary MIM array, one side
*------------------------------------------------------------------------------
* Each group is one kit instance with m = mult = units, so the model draws the
* group's mismatch once with sigma scaled by 1/sqrt(units), as separate units
* would give. c0 is the top plate (capm), c1 the metal3 bottom plate.
.subckt cdac top bot8a bot8b bot7a bot7b bot6a bot6b bot5a bot5b bot4a bot4b
+ bot3a bot3b bot2a bot2b bot1a bot1b bot0 vss
.param wu = 1.5  lu = 1.5   ; 5.45 fF; matching allows 1 um, the top-plate parasitic sets 1.5 um

* weight 256, halves of 128 units
xc8a top bot8a sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=128 mult=128
xc8b top bot8b sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=128 mult=128

* weight 128
xc7a top bot7a sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=64  mult=64
xc7b top bot7b sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=64  mult=64

* weight 64
xc6a top bot6a sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=32  mult=32
xc6b top bot6b sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=32  mult=32

* weight 32
xc5a top bot5a sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=16  mult=16
xc5b top bot5b sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=16  mult=16

* weight 16
xc4a top bot4a sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=8   mult=8
xc4b top bot4b sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=8   mult=8

* weight 8
xc3a top bot3a sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=4   mult=4
xc3b top bot3b sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=4   mult=4

* weight 4
xc2a top bot2a sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=2   mult=2
xc2b top bot2b sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu} m=2   mult=2

* weight 2
xc1a top bot1a sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xc1b top bot1b sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}

* LSB and dummy
xc0  top bot0  sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}
xcd  top vss   sky130_fd_pr__cap_mim_m3_1 w={wu} l={lu}

.ends cdac
