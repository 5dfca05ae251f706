nildrop-tia noise testbench
* ----------------------------------------------------------------------------
* noise.sp : high-range input current noise at 100 kHz
* ----------------------------------------------------------------------------

.include benches/fixture.spice

* ============================================================================
* High range, zero input
* ============================================================================
vdd      vdds     0        {vdd}
xhigh    in_h     out_h    vssl_h   vdds  0  tia_bench range=1 code=16
iph_h    in_h     vssl_h   dc 0 ac 1

.control
set num_threads=1

* Referred to the detector source, so inoise is in A/rtHz
noise v(out_h, vssl_h) iph_h lin 1 100e3 100e3
setplot noise1
let in_pa = inoise_spectrum*1e12
let out_nv = onoise_spectrum*1e9
echo "in_high_pa = $&in_pa"
echo "out_high_nv = $&out_nv"
.endc
.end
