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
set wr_singlescale
set wr_vecnames
save v(out_h) v(out_l) v(xhigh.vref) v(xlow.vref) i(vrep)
tran 10n 40u uic

* Unit resistance from the replica, so the expected levels follow the corner
let r_unit = -0.5/i(vrep)[length(time)-1]
let expect_h = v(xhigh.vref) + 0.5/200e3*10*r_unit
let expect_l = v(xlow.vref) + 0.5/20e3*r_unit

* measure/figures.tcl takes the expected levels at the end of the run and
* the time after the ramp until OUT stays within 10 mV of them
let output_h = v(out_h)
let output_l = v(out_l)
wrdata startup.dat output_h output_l expect_h expect_l
.endc
.end
