* sutrak_latch_1 with its VBIAS pin renamed, so the study must refuse it
.subckt sutrak_latch_1 D D_N CLK CLK_N Q Q_N BIAS VCC VEE
XQD Q_N D TRACK VEE npn13G2 Nx=1
XQDN Q D_N TRACK VEE npn13G2 Nx=1
XQL Q_N Q HOLD VEE npn13G2 Nx=1
XQLN Q Q_N HOLD VEE npn13G2 Nx=1
XQCLK TRACK CLK TAIL VEE npn13G2 Nx=1
XQCLKN HOLD CLK_N TAIL VEE npn13G2 Nx=1
XQTAIL TAIL BIAS EMIT VEE npn13G2 Nx=1
XRE EMIT VEE VEE rppd w=0.5e-6 l=0.51e-6 b=0
XREN EMIT VEE VEE rppd w=0.5e-6 l=0.51e-6 b=0
XRL VCC Q_N VEE rppd w=1.99e-6 l=0.5e-6 b=0
XRLN VCC Q VEE rppd w=1.99e-6 l=0.5e-6 b=0
.ends
