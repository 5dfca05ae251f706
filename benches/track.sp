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
save v(out_h) v(out_l) v(cs_h) v(cs_l)
tran 1n 11u 0 2n

* Settled level, then the last time the sample is 0.5 LSB of 10 bits away
let half_lsb = 0.5/1024
meas tran final_h avg v(out_h) from=7.9u to=8u
meas tran final_l avg v(out_l) from=7.9u to=8u
let error_h = abs(v(cs_h) - final_h)
let error_l = abs(v(cs_l) - final_l)
meas tran last_h when error_h=$&half_lsb cross=LAST
meas tran last_l when error_l=$&half_lsb cross=LAST
meas tran end_h find error_h at=11u
meas tran end_l find error_l at=11u
let track_h = (last_h - 8.005e-6)*1e9
let track_l = (last_l - 8.005e-6)*1e9
let end_lsb_h = end_h*1024
let end_lsb_l = end_l*1024
echo "final_high_v = $&final_h"
echo "final_low_v = $&final_l"
echo "track_high_ns = $&track_h"
echo "track_low_ns = $&track_l"
echo "end_error_high_lsb = $&end_lsb_h"
echo "end_error_low_lsb = $&end_lsb_l"
.endc
.end
