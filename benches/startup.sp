nildrop-tia startup testbench
* ----------------------------------------------------------------------------
* startup.sp : settling after 10 us and 1 us supply ramps
* ----------------------------------------------------------------------------

.include benches/fixture.spice

* ============================================================================
* Both ranges on each ramped supply, half of full scale at the input
* ============================================================================
* OUT reaches its level inside the 10 us ramp, so that ramp alone would read
* 0 us for any start-up shorter than 10 us. The 1 us ramp shows the time
* the channel itself needs.
vslow    vdds_s   0        pwl(0 0 10u {vdd})
vfast    vdds_f   0        pwl(0 0 1u {vdd})
xhigh_s  in_hs    out_hs   vssl_hs  vdds_s  0  tia_bench range=1 code=16
xlow_s   in_ls    out_ls   vssl_ls  vdds_s  0  tia_bench range=0 code=16
xhigh_f  in_hf    out_hf   vssl_hf  vdds_f  0  tia_bench range=1 code=16
xlow_f   in_lf    out_lf   vssl_lf  vdds_f  0  tia_bench range=0 code=16
iph_hs   in_hs    vssl_hs  dc {0.5/200e3}
iph_ls   in_ls    vssl_ls  dc {0.5/20e3}
iph_hf   in_hf    vssl_hf  dc {0.5/200e3}
iph_lf   in_lf    vssl_lf  dc {0.5/20e3}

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
save v(out_hs) v(out_ls) v(out_hf) v(out_lf) i(vrep)
save v(xhigh_s.vref) v(xlow_s.vref) v(xhigh_f.vref) v(xlow_f.vref)
* A 100 ns step limit in place of the 10 ns print step cuts the run to a
* third; the band entry is interpolated, which holds the figure within 1%
tran 10n 40u 0 100n uic

* Unit resistance from the replica, so the expected levels follow the corner
let r_unit = -0.5/i(vrep)[length(time)-1]
let expect_high_slow = v(xhigh_s.vref) + 0.5/200e3*10*r_unit
let expect_low_slow = v(xlow_s.vref) + 0.5/20e3*r_unit
let expect_high_fast = v(xhigh_f.vref) + 0.5/200e3*10*r_unit
let expect_low_fast = v(xlow_f.vref) + 0.5/20e3*r_unit

* measure/figures.tcl takes the expected levels at the end of the run and
* the time after each ramp until OUT stays within 10 mV of them
let output_high_slow = v(out_hs)
let output_low_slow = v(out_ls)
let output_high_fast = v(out_hf)
let output_low_fast = v(out_lf)
wrdata startup.dat output_high_slow output_low_slow output_high_fast output_low_fast expect_high_slow expect_low_slow expect_high_fast expect_low_fast
.endc
.end
