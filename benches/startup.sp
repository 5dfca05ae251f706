nildrop-tia startup testbench
* ----------------------------------------------------------------------------
* startup.sp : settling after a 10 us supply ramp, mid-scale input
* ----------------------------------------------------------------------------

.include benches/fixture.spice

* ============================================================================
* Both ranges on one ramped supply, half of full scale at the input
* ============================================================================
vdd      vdds     0        pwl(0 0 10u {vdd})
xhigh    in_h     out_h    vssl_h   vdds  0  tia_bench range=1 code=16
xlow     in_l     out_l    vssl_l   vdds  0  tia_bench range=0 code=16
iph_h    in_h     vssl_h   dc {0.5/200e3}
iph_l    in_l     vssl_l   dc {0.5/20e3}

* ============================================================================
* Replica of the feedback units, for the value OUT must reach
* ============================================================================
* The same kit unit as the feedback network, at the same corner, so a channel
* that rests at a wrong level cannot pass by settling there
vrep     rep_top  0        1
xrep1    rep_top  rep_mid  0 sky130_fd_pr__res_high_po_1p41 l=85.63
xrep2    rep_mid  0        0 sky130_fd_pr__res_high_po_1p41 l=85.63

.control
set num_threads=1
save v(out_h) v(out_l) v(xhigh.vref) v(xlow.vref) i(vrep)
tran 10n 40u uic

* Unit resistance from the replica, so the expected levels follow the corner
let r_unit = -0.5/i(vrep)[length(time)-1]
let expect_h = v(xhigh.vref)[length(time)-1] + 0.5/200e3*10*r_unit
let expect_l = v(xlow.vref)[length(time)-1] + 0.5/20e3*r_unit

* Time after the ramp until OUT stays within 10 mV of the expected level.
* A channel that never gets there reads the whole 30 us after the ramp.
let final_h = v(out_h)[length(time)-1]
let final_l = v(out_l)[length(time)-1]
let away_h = abs(v(out_h) - expect_h) gt 0.01
let away_l = abs(v(out_l) - expect_l) gt 0.01
let last_h = vecmax(time*away_h)
let last_l = vecmax(time*away_l)
let settle = 1e6*(max(last_h, last_l) - 10e-6)
let settle = max(settle, 0)

* Distance of the final value from the expected one
let miss_h = 1e3*abs(final_h - expect_h)
let miss_l = 1e3*abs(final_l - expect_l)
let miss = max(miss_h, miss_l)
let ready = 1e6*max(last_h, last_l)
echo "settle_us = $&settle"
echo "ready_at_us = $&ready"
echo "final_error_mv = $&miss"
echo "final_high_v = $&final_h"
echo "final_low_v = $&final_l"
.endc
.end
