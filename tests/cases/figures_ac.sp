* ----------------------------------------------------------------------------
* figures_ac.sp : RC corners and resonant RLC low-passes per level
* ----------------------------------------------------------------------------

.subckt rc IN OUT params: fc=1e6
rseries  IN       OUT      1k
cload    OUT      0        {1/(2*3.141592653589793*1k*fc)}
.ends rc

* Series RLC, 1 kOhm characteristic impedance
.subckt rlc IN OUT params: fn=1e6 zeta=0.5
rseries  IN       mid      {2*zeta*1k}
lseries  mid      OUT      {1k/(2*3.141592653589793*fn)}
cload    OUT      0        {1/(2*3.141592653589793*fn*1k)}
.ends rlc

vh0      in_h0    0        dc 0 ac 1
vh50     in_h50   0        dc 0 ac 1
vh90     in_h90   0        dc 0 ac 1
vl0      in_l0    0        dc 0 ac 1
vl50     in_l50   0        dc 0 ac 1
vl90     in_l90   0        dc 0 ac 1
xh0      in_h0    out_h0   rc   fc=1.0e6
xh50     in_h50   out_h50  rc   fc=1.5e6
xh90     in_h90   out_h90  rlc  fn=3e6 zeta=0.5
xl0      in_l0    out_l0   rlc  fn=5e6 zeta=0.35
xl50     in_l50   out_l50  rc   fc=@fc_l50@
xl90     in_l90   out_l90  rc   fc=2.5e6
