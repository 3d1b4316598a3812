* slow ramp of vd from ramp_lo to ramp_hi, inside .control, with vd as the plot's scale
* signoff runs ngspice in HSPICE mode, where a dc sweep solves a whole operating point
* at every point and needs gmin stepping at each one when cold. The input is therefore
* ramped in a transient at 0.125 V/us, where each point starts from the one before
* and the latch inputs lag the input by well under 0.01 LSB.
let ramp_time = (ramp_hi - ramp_lo) * 8u
alter @vd[pwl] = [ 0 $&ramp_lo $&ramp_time $&ramp_hi ]
* KLU, a seventh faster here than the default solver, with the same latch inputs to 1 nV
option klu
tran 62.5n $&ramp_time 0 20n
linearize
setscale vd
