* ----------------------------------------------------------------------
* efpair_standin_heavy_y.sp   stand-in efpair, the Y sink at 150 ohm
* ----------------------------------------------------------------------

.subckt sutrak_efpair_1 A A_N Y Y_N VBIAS VCC VEE
XQF    VCC     A       Y       VEE    npn13G2 Nx=1
XQFN   VCC     A_N     Y_N     VEE    npn13G2 Nx=1
XRS    Y       drop    VEE     rppd   w=0.7e-6 l=0.5e-6 b=0
XRSN   Y_N     drop_n  VEE     rppd   w=0.7e-6 l=0.5e-6 b=0
XQS    drop    VBIAS   sink    VEE    npn13G2 Nx=1
XQSN   drop_n  VBIAS   sink_n  VEE    npn13G2 Nx=1
XRE    sink    VEE     VEE     rppd   w=1.33e-6 l=0.5e-6 b=0
XREN   sink_n  VEE     VEE     rppd   w=0.99e-6 l=0.5e-6 b=0
.ends
