nildrop-tia model fit, OTA block
* ----------------------------------------------------------------------------
* model_ota.sp : OTA port admittances for the model fit
* ----------------------------------------------------------------------------

* ============================================================================
* Bias receiver, trim DAC at code 16 and channel wiring around each OTA copy
* ============================================================================
.subckt ota_bias VDD IB_OTA TRIM_A TRIM_B
iref     0        ref_out  10u
rref     ref_out  0        5meg
rwire    ref_out  ibias    1k
cwire    ibias    0        0.5p
xrx      VDD 0 ibias IB_OTA ib_dac bias_rx
rtrim4   VDD      trim4    1k
rtrim3   0        trim3    1k
rtrim2   0        trim2    1k
rtrim1   0        trim1    1k
rtrim0   0        trim0    1k
xdac     VDD 0 ib_dac trim4 trim3 trim2 trim1 trim0 TRIM_A TRIM_B trim_dac
cwire_a  TRIM_A   0        {wire_trim_a}
cwire_b  TRIM_B   0        {wire_trim_b}
.ends ota_bias

* ============================================================================
* Supplies
* ============================================================================
vdd      vdd      0        {vdd}
vref     ref      0        0.3

* ============================================================================
* 1: open loop, OUT servoed to VREF
* ============================================================================
* The servo opens above a fraction of a hertz, so the AC gain is the
* open-loop gain. Ammeters read the trim currents.
xb1      vdd ib1 ta1d tb1d ota_bias
vta1     ta1d     ta1      0
vtb1     tb1d     tb1      0
vinp1    inp1     ref      dc 0 ac 1
vshift1  out1     servo1   0
rservo1  servo1   inn1     1g
cservo1  inn1     0        1
xo1      vdd 0 inp1 inn1 out1 ib1 ta1 tb1 tia_ota

* ============================================================================
* 2: first-stage transconductance from INN, TRIM_B and OUT held
* ============================================================================
* Driven from INN, as the channel drives it, because the mirror and the
* tail node make the two inputs differ at high frequency
xb2      vdd ib2 ta2 tb2 ota_bias
vinn2    inn2     ref      dc 0 ac 1
vhb2     tb2      0        0.7
vho2     out2     0        0.3
xo2      vdd 0 ref inn2 out2 ib2 ta2 tb2 tia_ota

* ============================================================================
* 3: TRIM_B driven, OUT held
* ============================================================================
xb3      vdd ib3 ta3 tb3 ota_bias
vdb3     tb3      0        dc 0.7 ac 1
vho3     out3     0        0.3
xo3      vdd 0 ref ref out3 ib3 ta3 tb3 tia_ota

* ============================================================================
* 4: OUT driven, TRIM_B held
* ============================================================================
xb4      vdd ib4 ta4 tb4 ota_bias
vhb4     tb4      0        0.7
vdo4     out4     0        dc 0.3 ac 1
xo4      vdd 0 ref ref out4 ib4 ta4 tb4 tia_ota

* ============================================================================
* 5: INN driven, TRIM_B and OUT held
* ============================================================================
xb5      vdd ib5 ta5 tb5 ota_bias
vdi5     inn5     ref      dc 0 ac 1
vhb5     tb5      0        0.7
vho5     out5     0        0.3
xo5      vdd 0 ref inn5 out5 ib5 ta5 tb5 tia_ota

* ============================================================================
* 6: output swing, input overdriven, 20 kOhm to VREF
* ============================================================================
xb6      vdd ib6 ta6 tb6 ota_bias
vinp6    inp6     ref      0.05
rload6   out6     ref      20k
xo6      vdd 0 inp6 ref out6 ib6 ta6 tb6 tia_ota

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Operating point, holds set to the servoed copy
op
let out_v = v(out1)
let trim_b_v = v(tb1)
let itrim_na = (i(vtb1) - i(vta1))*1e9
let tail_ua = -i(vdd)*1e6
echo "out_v = $&out_v"
echo "trim_b_v = $&trim_b_v"
echo "itrim_na = $&itrim_na"
alter vhb2 dc = trim_b_v
alter vho2 dc = out_v
alter vdb3 dc = trim_b_v
alter vho3 dc = out_v
alter vhb4 dc = trim_b_v
alter vdo4 dc = out_v
alter vhb5 dc = trim_b_v
alter vho5 dc = out_v

* Output swing
op
let swing_high_v = v(out6)
echo "swing_high_v = $&swing_high_v"
alter vinp6 dc = -0.05
op
let swing_low_v = v(out6)
echo "swing_low_v = $&swing_low_v"

* Port admittances, each as current delivered into the node per volt
ac dec 10 1 1g
let gain = v(out1)
let y_gm1 = i(vhb2)
let y11 = -i(vdb3)
let y21 = -i(vho3)
let y22 = -i(vdo4)
let y_cc = i(vhb4)
let y_inn = -i(vdi5)
wrdata model_ota_ac.dat gain y_gm1 y11 y21 y22 y_cc y_inn
let ota_points = length(frequency)
echo "ota_points = $&ota_points"

* Input voltage noise of the servoed copy
noise v(out1) vinp1 dec 10 100 100meg
setplot previous
let en = inoise_spectrum
wrdata model_ota_noise.dat en
.endc
.end
