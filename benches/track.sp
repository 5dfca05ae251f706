nildrop-tia track testbench
* ----------------------------------------------------------------------------
* track.sp : track time of a sampled 2 pF load reset to VSS
* ----------------------------------------------------------------------------

.include benches/fixture.spice

* ============================================================================
* Sampling network of the ADC
* ============================================================================
* The sampling capacitor is held at local VSS by its reset switch, then joined
* to OUT through a transmission gate. The ADC's other 2 pF load is the
* capacitor itself, so OUT carries only its wire while the switch is open.
.subckt adc_sampler OUT CS VSSL VDDS RST SMP SMP_B
xsn      OUT      SMP      CS       VSSL     sky130_fd_pr__nfet_01v8
+        W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp      OUT      SMP_B    CS       VDDS     sky130_fd_pr__pfet_01v8
+        W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrn      CS       RST      VSSL     VSSL     sky130_fd_pr__nfet_01v8
+        W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cs       CS       VSSL     2p
cwire    OUT      VSSL     30f
.ends adc_sampler

* ============================================================================
* Both ranges at full scale
* ============================================================================
* Reset opens at 8 us and the sample switch closes 5 ns later. The settled
* level is OUT just before the sample, since the sense switch carries no DC.
.param fs_h = {1/200e3}
.param fs_l = {1/20e3}
.param t_smp = 8.005u

vdd      vdds     0        {vdd}

xch_h    vdds vssl_h ibias_h vref_h in_h out_h fhi_h flo_h shi_h slo_h
+        t4_h t3_h t2_h t1_h t0_h  tia_channel
xsrc_h   ibias_h vref_h fhi_h flo_h shi_h slo_h t4_h t3_h t2_h t1_h t0_h
+        vssl_h vdds 0  tia_sources range=1 code=16
cdet_h   in_h     vssl_h   5p
iph_h    in_h     vssl_h   {fs_h}
xadc_h   out_h    cs_h     vssl_h   vdds  rst_h smp_h smpb_h  adc_sampler

xch_l    vdds vssl_l ibias_l vref_l in_l out_l fhi_l flo_l shi_l slo_l
+        t4_l t3_l t2_l t1_l t0_l  tia_channel
xsrc_l   ibias_l vref_l fhi_l flo_l shi_l slo_l t4_l t3_l t2_l t1_l t0_l
+        vssl_l vdds 0  tia_sources range=0 code=16
cdet_l   in_l     vssl_l   5p
iph_l    in_l     vssl_l   {fs_l}
xadc_l   out_l    cs_l     vssl_l   vdds  rst_l smp_l smpb_l  adc_sampler

* Phase drivers, 1 ns edges through 1 kOhm
vrst     rst_d    0        pwl(0 {vdd}  8u {vdd}  8.001u 0)
vsmp     smp_d    0        pwl(0 0  {t_smp} 0  {t_smp+1n} {vdd})
vsmpb    smpb_d   0        pwl(0 {vdd}  {t_smp} {vdd}  {t_smp+1n} 0)
rrst_h   rst_d    rst_h    1k
rsmp_h   smp_d    smp_h    1k
rsmpb_h  smpb_d   smpb_h   1k
rrst_l   rst_d    rst_l    1k
rsmp_l   smp_d    smp_l    1k
rsmpb_l  smpb_d   smpb_l   1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_h) v(out_l) v(cs_h) v(cs_l)
tran 1n 11u 0 2n

* measure/figures.tcl takes the settled level just before the sample, then
* the last time the sample is 0.5 LSB of 10 bits away from it
let output_h = v(out_h)
let output_l = v(out_l)
let sample_h = v(cs_h)
let sample_l = v(cs_l)
wrdata track.dat output_h output_l sample_h sample_l
.endc
.end
