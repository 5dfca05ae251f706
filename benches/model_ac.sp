nildrop-tia model ac testbench
* ----------------------------------------------------------------------------
* model_ac.sp : closed-loop bandwidth of the Verilog-A model
* ----------------------------------------------------------------------------
* Deck body of the model command (benches/model.tcl), which fills in the OSDI
* file, the fitted model cards and the detector and ADC loads.

{cards}

* ============================================================================
* Both ranges side by side, loaded as in the fixture
* ============================================================================
vref     vref     0        0.3
nhigh    in_h     out_h    vref     0        tia_high
nlow     in_l     out_l    vref     0        tia_low
cdet_h   in_h     0        {cdet}
cdet_l   in_l     0        {cdet}
cadc_h   out_h    0        {cadc}
cadc_l   out_l    0        {cadc}
iph_h    in_h     0        dc 0 ac 1
iph_l    in_l     0        dc 0 ac 1

.control
pre_osdi {osdi}
set num_threads=1

* Output offset with no input current, high range
op
let offset_mv = (v(out_h) - v(vref))*1e3
echo "model_offset_mv = $&offset_mv"

ac dec 100 1e3 200e6

* Reference gain at 1 kHz, then the first fall through 3 dB below it
let ref_h = vdb(out_h)[0] - 3
let ref_l = vdb(out_l)[0] - 3
meas ac f3_h when vdb(out_h)=$&ref_h fall=1
meas ac f3_l when vdb(out_l)=$&ref_l fall=1
let z_h = mag(v(out_h))[0]/1e3
let z_l = mag(v(out_l))[0]/1e3
let peak_h = vecmax(vdb(out_h)) - vdb(out_h)[0]
let peak_l = vecmax(vdb(out_l)) - vdb(out_l)[0]
let bw_h = f3_h/1e6
let bw_l = f3_l/1e6
echo "model_bw_high_mhz = $&bw_h"
echo "model_bw_low_mhz = $&bw_l"
echo "model_z_high_kohm = $&z_h"
echo "model_z_low_kohm = $&z_l"
echo "model_peaking_high_db = $&peak_h"
echo "model_peaking_low_db = $&peak_l"
.endc
.end
