tail current of the PT-ratio study's pt-1 latches
* ----------------------------------------------------------------------
* tail.sp   pt-1 study latches on the fixture's VBIAS
* ----------------------------------------------------------------------

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option seed=1
.temp 27
.param vdd         = 3.3
.param itail_scale = 1

.include ../cells/extracted/pt_i2500_vsw250_pt100.spice
.include ../cells/extracted/pt_i1250_vsw250_pt100.spice

* ----------------------------------------------------------------------
* Latches, each on its own supply
* ----------------------------------------------------------------------

X2500  D      D_N    CLK    CLK_N  Q2500  QN2500 VBIAS  VCC2500 VEE  pt_i2500_vsw250_pt100
X1250  D      D_N    CLK    CLK_N  Q1250  QN1250 VBIAS  VCC1250 VEE  pt_i1250_vsw250_pt100

V2500  VCC2500 0     {vdd}
V1250  VCC1250 0     {vdd}
Vcc    VCC    0      {vdd}
Vee    VEE    0      0

* Transparent, D high
Vd     D      0      {vdd}
Vdn    D_N    0      {vdd - 0.25}
Vclk   CLK    0      {vdd - 0.87}
Vclkn  CLK_N  0      {vdd - 1.12}

* ----------------------------------------------------------------------
* Reference branch of the [library] fixture
* ----------------------------------------------------------------------

Iref   0      vref   {2.5m * itail_scale}
XQref  vref   VBIAS  eref   VEE    npn13G2 Nx=1
XRref1 eref   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRref2 eref   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQdrop VCC    VCC    chelp  VEE    npn13G2 Nx=1
XQhelp chelp  vref   VBIAS  VEE    npn13G2 Nx=1
XRhelp VBIAS  VEE    VEE    rppd   w=0.5e-6 l=26e-6 b=0

.control
op
let icc_2500_ma = -i(V2500) * 1e3
let icc_1250_ma = -i(V1250) * 1e3
let swing_2500_mv = (v(Q2500) - v(QN2500)) * 1e3
let swing_1250_mv = (v(Q1250) - v(QN1250)) * 1e3
print icc_2500_ma icc_1250_ma swing_2500_mv swing_1250_mv v(VBIAS)
.endc

.end
