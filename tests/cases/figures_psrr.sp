* ----------------------------------------------------------------------------
* figures_psrr.sp : supply through an RC to OUT, local ground following VDD
* ----------------------------------------------------------------------------
* OUT - VSSL = K / (1 + j f/fc) - M for the AC supply of 1 V.

.subckt leak VDDS OUT VSSL params: k=0.01 fc=1e6 m=0
rleak    VDDS     mid      1k
cleak    mid      0        {1/(2*3.141592653589793*1k*fc)}
eout     OUT      0        mid      0        {k}
evssl    VSSL     0        VDDS     0        {m}
.ends leak

vdd      vdds     0        dc 1.8 ac 1
xhigh    vdds     out_h    vssl_h   leak k=@k_h@ fc=300e3 m=1m
xlow     vdds     out_l    vssl_l   leak k=@k_l@ fc=500e3 m=0
