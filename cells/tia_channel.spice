* ----------------------------------------------------------------------------
* tia_channel.spice : whole channel, core and offset trim DAC
* ----------------------------------------------------------------------------

.subckt tia_channel VDD VSS IBIAS VREF IN OUT FHI FLO SHI SLO
+                   TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* ============================================================================
* Blocks
* ============================================================================
xcore    VDD VSS IBIAS VREF IN OUT FHI FLO SHI SLO ib_dac trim_a trim_b
+        tia_core
xdac     VDD VSS ib_dac TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_a trim_b
+        trim_dac

.ends tia_channel
