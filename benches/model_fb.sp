nildrop-tia model fit, feedback network
* ----------------------------------------------------------------------------
* model_fb.sp : feedback network admittances for the model fit
* ----------------------------------------------------------------------------
* Every node sits at VREF (0.3 V), where the AC bench holds the channel with
* no input current.

* ============================================================================
* One network with its range enables through 1 kOhm
* ============================================================================
.subckt fb_range VDD IN OTA_OUT OUT params: high=1
efhi     fhi_drv  0        VDD 0 {high}
eflo     flo_drv  0        VDD 0 {1-high}
rfhi     fhi_drv  fhi      1k
rflo     flo_drv  flo      1k
rshi     fhi_drv  shi      1k
rslo     flo_drv  slo      1k
xfb      VDD 0 IN OTA_OUT OUT fhi flo shi slo fb_net
.ends fb_range

vdd      vdd      0        {vdd}

* ============================================================================
* Force drive: OTA_OUT driven, IN held
* ============================================================================
vota_fh  ota_fh   0        dc 0.3 ac 1
vin_fh   in_fh    0        0.3
xfh      vdd in_fh ota_fh out_fh fb_range high=1

vota_fl  ota_fl   0        dc 0.3 ac 1
vin_fl   in_fl    0        0.3
xfl      vdd in_fl ota_fl out_fl fb_range high=0

* ============================================================================
* Sense drive: OUT driven, OTA_OUT and IN held
* ============================================================================
vout_sh  out_sh   0        dc 0.3 ac 1
vota_sh  ota_sh   0        0.3
vin_sh   in_sh    0        0.3
xsh      vdd in_sh ota_sh out_sh fb_range high=1

vout_sl  out_sl   0        dc 0.3 ac 1
vota_sl  ota_sl   0        0.3
vin_sl   in_sl    0        0.3
xsl      vdd in_sl ota_sl out_sl fb_range high=0

* ============================================================================
* Input drive: IN driven, OTA_OUT held, OUT open
* ============================================================================
vin_ch   in_ch    0        dc 0.3 ac 1
vota_ch  ota_ch   0        0.3
xch      vdd in_ch ota_ch out_ch fb_range high=1

vin_cl   in_cl    0        dc 0.3 ac 1
vota_cl  ota_cl   0        0.3
xcl      vdd in_cl ota_cl out_cl fb_range high=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Currents delivered into the driven node, or taken by the held one
ac dec 20 1k 100meg
let i_in_high = i(vin_fh)
let v_rng_high = v(xfh.xfb.rng_hi)
let i_force_high = -i(vota_fh)
let i_sense_high = -i(vout_sh)
let v_sense_high = v(xsh.xfb.rng_hi)
let y_in_high = -i(vin_ch)
let i_return_high = i(vota_ch)
let i_in_low = i(vin_fl)
let v_rng_low = v(xfl.xfb.rng_lo)
let i_force_low = -i(vota_fl)
let i_sense_low = -i(vout_sl)
let v_sense_low = v(xsl.xfb.rng_lo)
let y_in_low = -i(vin_cl)
let i_return_low = i(vota_cl)
let fb_points = length(frequency)
echo "fb_points = $&fb_points"
wrdata model_fb_ac.dat i_in_high v_rng_high i_force_high i_sense_high v_sense_high y_in_high i_return_high i_in_low v_rng_low i_force_low i_sense_low v_sense_low y_in_low i_return_low
.endc
.end
