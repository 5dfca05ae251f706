* Channel schematic in its hierarchy, as signoff gives it with --schematic
.subckt tia_core VDD VSS IBIAS VREF IN OUT FHI FLO SHI SLO IB_DAC TRIM_A TRIM_B
xbias VDD VSS IBIAS ib_ota IB_DAC bias_rx
xota VDD VSS VREF IN ota_out ib_ota TRIM_A TRIM_B tia_ota
xfb VDD VSS IN ota_out OUT FHI FLO SHI SLO fb_net
.ends
.subckt tia_channel VDD VSS IBIAS VREF IN OUT FHI FLO SHI SLO TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore VDD VSS IBIAS VREF IN OUT FHI FLO SHI SLO ib_dac trim_a trim_b
+ tia_core
xdac VDD VSS ib_dac TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_a trim_b trim_dac
.ends
