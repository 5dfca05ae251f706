* ----------------------------------------------------------------------------
* figures_track.sp : sampling capacitor charging with a known time constant
* ----------------------------------------------------------------------------
* The high-range sample rings at 5 MHz as it settles, so it passes half an
* LSB many times before the last.

.param t_smp = 8.005u

vout_h   out_h    0        1.3
vout_l   out_l    0        1.2
bcs_h    cs_h     0        v = time < t_smp ? 0 : 1.3*(1 - exp(-(time - t_smp)/@tau_h@)
+                          *cos(2*3.141592653589793*5e6*(time - t_smp)))
bcs_l    cs_l     0        v = time < t_smp ? 0 : 1.2*(1 - exp(-(time - t_smp)/@tau_l@))
