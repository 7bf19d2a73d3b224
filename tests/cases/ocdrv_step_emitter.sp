* ocdrv_step_emitter.sp   neighbouring tail's emitter current across EN edges
* ----------------------------------------------------------------------

Xdut   A      A_N    EN     Y      Y_N    VBIAS  VCC    VEE    sutrak_ocdrv_1

Vcc    VCC    0      {vdd}
Vee    VEE    0      0
RY     VCC    Y      50
RYN    VCC    Y_N    50

Iref   0      vref   {2.5m * itail_scale}
XQref  vref   VBIAS  eref   VEE    npn13G2 Nx=1
XRref1 eref   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRref2 eref   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQdrop VCC    VCC    chelp  VEE    npn13G2 Nx=1
XQhelp chelp  vref   VBIAS  VEE    npn13G2 Nx=1
XRhelp VBIAS  VEE    VEE    rppd   w=0.5e-6 l=26e-6 b=0

* Fifteen unit tails, and the probed one last, read through its two
* emitter resistors
Vcol   COL    0      1.5
XQu0    COL    VBIAS  eu0    VEE    npn13G2 Nx=1
XRu0a   eu0    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRu0b   eu0    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQu1    COL    VBIAS  eu1    VEE    npn13G2 Nx=1
XRu1a   eu1    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRu1b   eu1    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQu2    COL    VBIAS  eu2    VEE    npn13G2 Nx=1
XRu2a   eu2    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRu2b   eu2    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQu3    COL    VBIAS  eu3    VEE    npn13G2 Nx=1
XRu3a   eu3    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRu3b   eu3    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQu4    COL    VBIAS  eu4    VEE    npn13G2 Nx=1
XRu4a   eu4    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRu4b   eu4    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQu5    COL    VBIAS  eu5    VEE    npn13G2 Nx=1
XRu5a   eu5    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRu5b   eu5    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQu6    COL    VBIAS  eu6    VEE    npn13G2 Nx=1
XRu6a   eu6    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRu6b   eu6    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQu7    COL    VBIAS  eu7    VEE    npn13G2 Nx=1
XRu7a   eu7    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRu7b   eu7    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQu8    COL    VBIAS  eu8    VEE    npn13G2 Nx=1
XRu8a   eu8    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRu8b   eu8    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQu9    COL    VBIAS  eu9    VEE    npn13G2 Nx=1
XRu9a   eu9    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRu9b   eu9    VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQu10   COL    VBIAS  eu10   VEE    npn13G2 Nx=1
XRu10a  eu10   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRu10b  eu10   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQu11   COL    VBIAS  eu11   VEE    npn13G2 Nx=1
XRu11a  eu11   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRu11b  eu11   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQu12   COL    VBIAS  eu12   VEE    npn13G2 Nx=1
XRu12a  eu12   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRu12b  eu12   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQu13   COL    VBIAS  eu13   VEE    npn13G2 Nx=1
XRu13a  eu13   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRu13b  eu13   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQu14   COL    VBIAS  eu14   VEE    npn13G2 Nx=1
XRu14a  eu14   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRu14b  eu14   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQu15  COL    VBIAS  eu15   VEE    npn13G2 Nx=1
Vsa    eu15   ra     0
Vsb    eu15   rb     0
XRu15a ra     VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRu15b rb     VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0

* EN rises at 0.4 ns and falls at 4 ns, with 20 ps edges
Va     A      0      {vdd}
Van    A_N    0      {vdd - vsw_input}
Ven    EN     0      pulse(0 1.2 0.4n 20p 20p 3.58n 10n)

.control
save i(vsa) i(vsb) v(en)
tran 0.5p 8n 0 1p
let emitter = i(vsa) + i(vsb)
meas tran settled_low  find emitter at=0.39n
meas tran settled_high find emitter at=3.99n
meas tran rise_high max emitter from=0.4n to=4n
meas tran rise_low  min emitter from=0.4n to=4n
meas tran fall_high max emitter from=4n to=8n
meas tran fall_low  min emitter from=4n to=8n
let rise_up   = (rise_high - settled_low) / settled_low
let rise_down = (settled_low - rise_low) / settled_low
let fall_up   = (fall_high - settled_high) / settled_high
let fall_down = (settled_high - fall_low) / settled_high
let emitter_rise_pct = 100 * max(rise_up, rise_down)
let emitter_fall_pct = 100 * max(fall_up, fall_down)
echo "emitter_rise_pct = $&emitter_rise_pct"
echo "emitter_fall_pct = $&emitter_fall_pct"
.endc

.end
