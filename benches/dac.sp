nildrop-tia trim dac testbench
* ----------------------------------------------------------------------------
* dac.sp : trim DAC step, total and linearity
* ----------------------------------------------------------------------------

* ============================================================================
* Supply and reference
* ============================================================================
vdd     vdd     0       {vdd}
iref    iref    0       2u

* ============================================================================
* Trim bits through 1 kOhm
* ============================================================================
vtrim4  drive4  0       0
vtrim3  drive3  0       0
vtrim2  drive2  0       0
vtrim1  drive1  0       0
vtrim0  drive0  0       0
rtrim4  drive4  trim4   1k
rtrim3  drive3  trim3   1k
rtrim2  drive2  trim2   1k
rtrim1  drive1  trim1   1k
rtrim0  drive0  trim0   1k

* ============================================================================
* Load nodes held at the OTA first-stage level
* ============================================================================
vout_a  out_a   0       0.75
vout_b  out_b   0       0.75

xdac vdd 0 iref trim4 trim3 trim2 trim1 trim0 out_a out_b trim_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)

* Each op opens a new plot, so results are kept in a plot of their own
* and carried across as variables.
setplot new
set results = $curplot
let codes = vector(32)
let supply = $&op1.supply
let diff = vector(32)
let total = vector(32)
let idd = vector(32)
let code = 0
while code < 32
  let bit4 = floor(code / 16)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  let level = bit4 * supply
  alter vtrim4 dc = $&level
  let level = bit3 * supply
  alter vtrim3 dc = $&level
  let level = bit2 * supply
  alter vtrim2 dc = $&level
  let level = bit1 * supply
  alter vtrim1 dc = $&level
  let level = bit0 * supply
  alter vtrim0 dc = $&level
  op
  let point_diff = i(vout_a) - i(vout_b)
  let point_total = i(vout_a) + i(vout_b)
  let point_idd = -i(vdd)
  set value_diff = $&point_diff
  set value_total = $&point_total
  set value_idd = $&point_idd
  set point_plot = $curplot
  setplot $results
  destroy $point_plot
  let diff[code] = $value_diff
  let total[code] = $value_total
  let idd[code] = $value_idd
  let code = code + 1
end

* Step, total and linearity come from measure/figures.tcl
wrdata dac.dat diff total idd
.endc

.end
