* ----------------------------------------------------------------------------
* trim_floating_fixture.spice : fixture with the bench input left open
* ----------------------------------------------------------------------------

* ============================================================================
* One channel with its sources, detector and ADC load
* ============================================================================
.subckt tia_bench IN OUT VSSL VDDS GREF params: range=1 code=16 shift=0 cdet=5p cadc=2p
xch      VDDS VSSL ibias vref chin OUT fhi flo shi slo
+        trim4 trim3 trim2 trim1 trim0
+        tia_channel
xsrc     ibias vref fhi flo shi slo trim4 trim3 trim2 trim1 trim0 VSSL VDDS GREF
+        tia_sources range={range} code={code} shift={shift}
cdet     IN       VSSL     {cdet}
cadc     OUT      VSSL     {cadc}
.ends tia_bench

* ============================================================================
* Sources around the channel pins
* ============================================================================
.subckt tia_sources IBIAS VREF FHI FLO SHI SLO TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+                   VSSL VDDS GREF params: range=1 code=16 shift=0

* Local ground: shared 2 Ohm rail with the shift source
vshift   rail     GREF     {shift}
rrail    VSSL     rail     2

* Remote bias reference and its wire
iref     GREF     ref      10u
rref     ref      GREF     5Meg
rwire    ref      IBIAS    1k
cwire    IBIAS    GREF     0.5p

* Input common-mode reference
vvref    vref_src GREF     0.3
rvref    vref_src VREF     1k

* Each driver is a stage on VDDS and VSSL, so its level follows a supply ramp
efhi     fhi_drv  VSSL     VDDS VSSL {range}
eflo     flo_drv  VSSL     VDDS VSSL {1-range}
rfhi     fhi_drv  FHI      1k
rflo     flo_drv  FLO      1k
rshi     fhi_drv  SHI      1k
rslo     flo_drv  SLO      1k

etrim4   t4_drv   VSSL     VDDS VSSL {floor(code/16) - 2*floor(code/32)}
etrim3   t3_drv   VSSL     VDDS VSSL {floor(code/8)  - 2*floor(code/16)}
etrim2   t2_drv   VSSL     VDDS VSSL {floor(code/4)  - 2*floor(code/8)}
etrim1   t1_drv   VSSL     VDDS VSSL {floor(code/2)  - 2*floor(code/4)}
etrim0   t0_drv   VSSL     VDDS VSSL {code           - 2*floor(code/2)}
rtrim4   t4_drv   TRIM4    1k
rtrim3   t3_drv   TRIM3    1k
rtrim2   t2_drv   TRIM2    1k
rtrim1   t1_drv   TRIM1    1k
rtrim0   t0_drv   TRIM0    1k
.ends tia_sources
