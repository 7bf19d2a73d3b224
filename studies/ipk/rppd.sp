rppd resistance against the sheet and head formula
* ----------------------------------------------------------------------
* rppd.sp   rppd resistance over six sizes
* ----------------------------------------------------------------------

.lib cornerRES.lib res_typ

* ----------------------------------------------------------------------
* Resistors at 10 mV
* ----------------------------------------------------------------------

V1   n1   0   dc 10m
V2   n2   0   dc 10m
V3   n3   0   dc 10m
V4   n4   0   dc 10m
V5   n5   0   dc 10m
V6   n6   0   dc 10m

X1   n1   0   0   rppd w=2e-6      l=0.5e-6
X2   n2   0   0   rppd w=1.995e-6  l=0.5e-6
X3   n3   0   0   rppd w=4e-6      l=0.5e-6
X4   n4   0   0   rppd w=3.995e-6  l=0.5e-6
X5   n5   0   0   rppd w=0.5e-6    l=0.505e-6
X6   n6   0   0   rppd w=1e-6      l=1e-6

.control
set num_threads=1
option temp=27
op

* Columns are w (um), l (um) and resistance (ohm)
let r1 = -v(n1)/i(v1)
let r2 = -v(n2)/i(v2)
let r3 = -v(n3)/i(v3)
let r4 = -v(n4)/i(v4)
let r5 = -v(n5)/i(v5)
let r6 = -v(n6)/i(v6)
echo "ipk_rppd 2     0.5    $&r1"
echo "ipk_rppd 1.995 0.5    $&r2"
echo "ipk_rppd 4     0.5    $&r3"
echo "ipk_rppd 3.995 0.5    $&r4"
echo "ipk_rppd 0.5   0.505  $&r5"
echo "ipk_rppd 1     1      $&r6"
.endc

.end
