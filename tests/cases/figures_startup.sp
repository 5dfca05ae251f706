* ----------------------------------------------------------------------------
* figures_startup.sp : exponential approach after the supply ramp
* ----------------------------------------------------------------------------
* OUT leaves VREF at 10 us and approaches VREF + 0.5 V + MISS with time
* constant TAU. The replica units are 20 kOhm, so the bench expects
* VREF + 0.5 V in both ranges.

.subckt approach OUT params: tau=1u miss=0
vref     vref     0        0.3
bout     OUT      0        v = time < 10u ? 0.3 : 0.3 + (0.5 + miss)*(1 - exp(-(time - 10u)/tau))
.ends approach

xhigh    out_h    approach tau=@tau_h@ miss=3m
xlow     out_l    approach tau=@tau_l@ miss=0
vrep     rep_top  0        1
rrep1    rep_top  rep_mid  20k
rrep2    rep_mid  0        20k
