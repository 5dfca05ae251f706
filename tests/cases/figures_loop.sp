* ----------------------------------------------------------------------------
* figures_loop.sp : two-pole loops behind the loop bench's probe
* ----------------------------------------------------------------------------
* A transconductor into RA, RL and CA (first pole), a buffer and an RC
* (second pole) back to its input. The probe sits between the driver and
* the load as in loop.sp, so the loop gain is
* gm (RA || RL) / ((1 + s/p1) (1 + s/p2)).

.subckt two_pole GND params: gm=1 p2=10meg
vinj     b        a        dc 0 ac 1
iinj     GND      b        dc 0 ac 0
gamp     a        GND      x        GND      {gm}
ra       a        GND      2k
ca       a        GND      {1/(2*3.141592653589793*1k*10e3)}
rl       b        GND      2k
ebuf     y        GND      b        GND      1
rp       y        x        1k
cp       x        GND      {1/(2*3.141592653589793*1k*p2)}
.ends two_pole

xh0      0        two_pole gm=@gm_h0@ p2=8e6
xh50     0        two_pole gm=1       p2=20e6
xh90     0        two_pole gm=1       p2=40e6
xl0      0        two_pole gm=1       p2=30e6
xl50     0        two_pole gm=1       p2=15e6
xl90     0        two_pole gm=1       p2=6e6
