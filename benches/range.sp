nildrop-tia range change testbench
* ----------------------------------------------------------------------------
* range.sp : range changes driven by the synthesised range_ctrl
* ----------------------------------------------------------------------------

* ============================================================================
* Three channels at 0, 10% and 100% of high-range full scale
* ============================================================================
* The enable outputs of each tia_sources end on nodes of their own, so the
* channels take FHI, FLO, SHI and SLO from range_ctrl alone.
vdd      vdds     0        {vdd}

xch0     vdds vssl0 ibias0 vref0 in0 out0 fhi flo shi slo t4_0 t3_0 t2_0 t1_0 t0_0
+        tia_channel
xsrc0    ibias0 vref0 open_fhi0 open_flo0 open_shi0 open_slo0 t4_0 t3_0 t2_0 t1_0 t0_0
+        vssl0 vdds 0 tia_sources code=16
cdet0    in0      vssl0    5p
cadc0    out0     vssl0    2p
iph0     in0      vssl0    0

xch1     vdds vssl1 ibias1 vref1 in1 out1 fhi flo shi slo t4_1 t3_1 t2_1 t1_1 t0_1
+        tia_channel
xsrc1    ibias1 vref1 open_fhi1 open_flo1 open_shi1 open_slo1 t4_1 t3_1 t2_1 t1_1 t0_1
+        vssl1 vdds 0 tia_sources code=16
cdet1    in1      vssl1    5p
cadc1    out1     vssl1    2p
iph1     in1      vssl1    0.5u

xch2     vdds vssl2 ibias2 vref2 in2 out2 fhi flo shi slo t4_2 t3_2 t2_2 t1_2 t0_2
+        tia_channel
xsrc2    ibias2 vref2 open_fhi2 open_flo2 open_shi2 open_slo2 t4_2 t3_2 t2_2 t1_2 t0_2
+        vssl2 vdds 0 tia_sources code=16
cdet2    in2      vssl2    5p
cadc2    out2     vssl2    2p
iph2     in2      vssl2    5u

* ============================================================================
* Range sequencer on the full-scale channel's ground tap
* ============================================================================
xlogic   vdds vssl2 clk rst_n range fhi flo shi slo ready range_ctrl

* Clock edges at 50 ns past each 100 ns, reset and RANGE edges on the
* 100 ns marks. The low to high change starts at 0.3 us, during the count
* that follows reset, and the high to low change at 4.2 us. range.tcl reads
* these three sources and the tran line to run the gate netlist in Icarus
* on the same edges.
vclk     clk_drv   vssl2   pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst     rst_drv   vssl2   pwl(0 0  200n 0  201n {vdd})
vrange   range_drv vssl2   pwl(0 0  0.3u 0  0.301u {vdd}  4.2u {vdd}  4.201u 0)
rclk     clk_drv   clk     1k
rrst     rst_drv   rst_n   1k
rrange   range_drv range   1k

* range_ctrl runs on the kit's cells extracted with their junctions and
* wiring. With device bypass and steps of at most 5 ns, its count holds at
* every corner at reltol 1e-3 but not at 1e-2, and the deck runs one decade
* tighter. Steps of up to 10 ns between the clock edges let the count slip
* at 1e-3.
.option reltol=1e-4 bypass=1 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(range) v(ready) v(fhi) v(flo) v(shi) v(slo) v(out0) v(out1) v(out2)
tran 1n 8.1u 0 5n
wrdata range_wave.dat v(clk) v(range) v(ready) v(fhi) v(flo) v(shi) v(slo) v(out0) v(out1) v(out2)
let points = length(time)
echo "points = $&points"
.endc
.end
