* ----------------------------------------------------------------------------
* tia_core.spice : amplifier core, bias receiver, OTA and feedback
* ----------------------------------------------------------------------------

.subckt tia_core VDD VSS IBIAS VREF IN OUT FHI FLO SHI SLO IB_DAC TRIM_A TRIM_B

* ============================================================================
* Blocks
* ============================================================================
xbias    VDD VSS IBIAS ib_ota IB_DAC                bias_rx
xota     VDD VSS VREF IN ota_out ib_ota TRIM_A TRIM_B tia_ota
xfb      VDD VSS IN ota_out OUT FHI FLO SHI SLO     fb_net

.ends tia_core
