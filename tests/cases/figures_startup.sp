* ----------------------------------------------------------------------------
* figures_startup.sp : exponential approach after each supply ramp
* ----------------------------------------------------------------------------
* OUT leaves VREF at START and approaches VREF + 0.5 V + MISS with time
* constant TAU. The replica units are 20 kOhm, so the bench expects
* VREF + 0.5 V in both ranges. The bench times the slow channels from 10 us
* and the fast ones from 1 us.

.subckt approach OUT params: tau=1u miss=0 start=10u
vref     vref     0        0.3
bout     OUT      0        v = time < start ? 0.3 : 0.3 + (0.5 + miss)*(1 - exp(-(time - start)/tau))
.ends approach

xhigh_s  out_hs   approach tau=@tau_hs@ miss=3m start=@start_s@
xlow_s   out_ls   approach tau=@tau_ls@ miss=0  start=@start_s@
xhigh_f  out_hf   approach tau=@tau_hf@ miss=0  start=1u
xlow_f   out_lf   approach tau=@tau_lf@ miss=1m start=1u
vrep     rep_top  0        1
rrep1    rep_top  rep_mid  20k
rrep2    rep_mid  0        20k
