* ----------------------------------------------------------------------------
* figures_dac.sp : trim DAC table with a backward major-carry step
* ----------------------------------------------------------------------------
* Differential output 2 UNIT per code less GLITCH from code 16 up, total
* TOTAL plus SLOPE per code, and 1.8 V over 500 kOhm from the supply.

vdd     vdd     0       {vdd}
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
vout_a  out_a   0       0.75
vout_b  out_b   0       0.75

.param vdd = 1.8
.param unit = 50n
.param glitch = 150n
.param total = 1.8u
.param slope = 1n

bcode   code    0       v = (v(trim4) > 0.9 ? 16 : 0) + (v(trim3) > 0.9 ? 8 : 0)
+                           + (v(trim2) > 0.9 ? 4 : 0) + (v(trim1) > 0.9 ? 2 : 0)
+                           + (v(trim0) > 0.9 ? 1 : 0)
rcode   code    0       1meg
bdiff   diff    0       v = 2*unit*v(code) - 31*unit - (v(code) > 15.5 ? glitch : 0)
rdiff   diff    0       1meg
btotal  sum     0       v = total + slope*v(code)
rtotal  sum     0       1meg
ba      0       out_a   i = (v(sum) + v(diff))/2
bb      0       out_b   i = (v(sum) - v(diff))/2
rsupply vdd     0       500k
