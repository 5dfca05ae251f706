* ----------------------------------------------------------------------------
* figures_dc.sp : transimpedance with a known square-law bend
* ----------------------------------------------------------------------------
* OUT = VZERO + R I + K (R I)^2, with I drawn from IN by iph as in the bench.
* A 1 Ohm resistor turns I into -V(IN).

.subckt bent IN OUT params: r=200k k=0 zero=0.3
rsense   IN       0        1
bout     OUT      0        v = zero + r*(-v(IN)) + k*(r*v(IN))*(r*v(IN))
.ends bent

xhigh    in_h     out_h    bent r=@r_h@ k=@k_h@ zero=0.31
xlow     in_l     out_l    bent r=@r_l@ k=@k_l@ zero=0.29
iph_h    in_h     0        dc 0
iph_l    in_l     0        dc 0
