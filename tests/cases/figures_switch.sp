* ----------------------------------------------------------------------------
* figures_switch.sp : feedback networks of fixed gate resistances
* ----------------------------------------------------------------------------
* Both range nodes of a network are one node, so the high-range instance
* reads rng_hi and the low-range one rng_lo through the same force gate.

.subckt fixed_gates VDD VSS IN OTA_OUT OUT EN1 EN2 EN3 EN4 params: force=100 sense=500
rforce   OTA_OUT  rng_hi   {force}
vtie     rng_lo   rng_hi   0
rchain   rng_hi   IN       100k
rsense   rng_hi   OUT      {sense}
.ends fixed_gates

vdd      vdd      0        1.8
vota     ota_out  0        1.4
vhigh    en_high  0        1.8
vlow     en_low   0        0

xhigh    vdd 0 in_h ota_out out_h en_high en_low en_high en_low  fixed_gates
+        force=@force_h@ sense=@sense_h@
iin_h    in_h     0        2u
iout_h   out_h    0        1u

xlow     vdd 0 in_l ota_out out_l en_low en_high en_low en_high  fixed_gates
+        force=@force_l@ sense=@sense_l@
iin_l    in_l     0        20u
iout_l   out_l    0        1u
