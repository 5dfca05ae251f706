nildrop-tia ac testbench
* ----------------------------------------------------------------------------
* ac.sp : closed-loop -3 dB bandwidth of both ranges
* ----------------------------------------------------------------------------

.include cells/tia_channel.spice
.include benches/fixture.spice

* ============================================================================
* Both ranges side by side
* ============================================================================
vdd      vdds     0        {vdd}
xhigh    in_h     out_h    vssl_h   vdds  0  tia_bench range=1 code=16
xlow     in_l     out_l    vssl_l   vdds  0  tia_bench range=0 code=16
iph_h    in_h     vssl_h   dc 0 ac 1
iph_l    in_l     vssl_l   dc 0 ac 1

.control
set num_threads=1
ac dec 100 1e3 200e6

* Reference gain at 1 kHz, then the first fall through 3 dB below it
let ref_h = vdb(out_h)[0] - 3
let ref_l = vdb(out_l)[0] - 3
meas ac f3_h when vdb(out_h)=$&ref_h fall=1
meas ac f3_l when vdb(out_l)=$&ref_l fall=1
let peak_h = vecmax(vdb(out_h)) - vdb(out_h)[0]
let peak_l = vecmax(vdb(out_l)) - vdb(out_l)[0]
let bw_h = f3_h/1e6
let bw_l = f3_l/1e6
echo "bw_high_mhz = $&bw_h"
echo "bw_low_mhz = $&bw_l"
echo "peaking_high_db = $&peak_h"
echo "peaking_low_db = $&peak_l"
.endc
.end
