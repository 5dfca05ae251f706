* ----------------------------------------------------------------------------
* figures_step.sp : second-order steps, own damping on up and down edges
* ----------------------------------------------------------------------------
* Rising and falling parts of the step pattern drive separate second-order
* filters, so up edges ring with one damping and down edges with another.

.param cload = 1n
.param wn = {2*3.141592653589793*2e6}
.param lseries = {1/(wn*wn*cload)}

.subckt second_order IN OUT params: zeta=0.5
rseries  IN       mid      {2*zeta*sqrt(lseries/cload)}
lseries  mid      OUT      {lseries}
cload    OUT      0        {cload}
.ends second_order

* ============================================================================
* Rising and falling parts of 0, 10, 0, 45, 55, 45, 90, 100, 90 %
* ============================================================================
vup      up       0        pwl(0 0  5u 0  5.01u 0.10  11u 0.10  11.01u 0.55
+        15u 0.55  15.01u 0.65  21u 0.65  21.01u 1.10  25u 1.10  25.01u 1.20)
vdown    down     0        pwl(0 0  8u 0  8.01u -0.10  18u -0.10  18.01u -0.20
+        28u -0.20  28.01u -0.30)

xup_h    up       ring_up_h    second_order zeta=@zeta_up_h@
xdown_h  down     ring_down_h  second_order zeta=@zeta_down_h@
xup_l    up       ring_up_l    second_order zeta=@zeta_up_l@
xdown_l  down     ring_down_l  second_order zeta=@zeta_down_l@
bout_h   out_h    0        v = 0.3 + v(ring_up_h) + v(ring_down_h)
bout_l   out_l    0        v = 0.3 + v(ring_up_l) + v(ring_down_l)
