nildrop-tia range switch testbench
* ----------------------------------------------------------------------------
* switch.sp : force and sense gate resistance over the output range
* ----------------------------------------------------------------------------

* ============================================================================
* One feedback network per range, OTA_OUT swept from VREF to 1.4 V
* ============================================================================
* The sink on IN pulls 2 uA through the 200 kOhm chain and 20 uA through the
* 20 kOhm low range, so IN stays 0.4 V below the range node in both. 1 uA is
* drawn through the sense gate from OUT, so the force gate carries 3 uA and
* 21 uA.
vdd      vdd      0        {vdd}
vota     ota_out  0        1.4
vhigh    en_high  0        {vdd}
vlow     en_low   0        0

xhigh    vdd 0 in_h ota_out out_h en_high en_low en_high en_low  fb_net
iin_h    in_h     0        2u
iout_h   out_h    0        1u

xlow     vdd 0 in_l ota_out out_l en_low en_high en_low en_high  fb_net
iin_l    in_l     0        20u
iout_l   out_l    0        1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ota_out) v(xhigh.rng_hi) v(xlow.rng_lo) v(out_h) v(out_l)
dc vota 0.3 1.4 0.01

* Gate resistances over the sweep; measure/figures.tcl takes the value at
* 1.4 V and the worst
let force_h = (v(ota_out) - v(xhigh.rng_hi))/3u
let force_l = (v(ota_out) - v(xlow.rng_lo))/21u
let sense_h = (v(xhigh.rng_hi) - v(out_h))/1u
let sense_l = (v(xlow.rng_lo) - v(out_l))/1u
wrdata switch.dat force_h force_l sense_h sense_l
.endc
.end
