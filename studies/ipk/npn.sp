npn13G2 Nx=1 peak-fT current and Vbe
* ----------------------------------------------------------------------
* npn.sp   npn13G2 Nx=1 peak-fT current and Vbe
* ----------------------------------------------------------------------

.lib cornerHBT.lib hbt_typ

* ----------------------------------------------------------------------
* Device at Vce = 0.9 V
* ----------------------------------------------------------------------

Vc      c     0     dc 0.9
Xq      c     b     0     0     npn13G2 Nx=1
Ib      0     b     dc 0  ac 1

* ----------------------------------------------------------------------
* Collector current servo
* ----------------------------------------------------------------------

* The servo holds Ic at v(set) mA through the base. The choke is made 1 MH
* so that the servo loop gain stays below 1e-4 from 1 GHz up and the AC
* base drive is the current source Ib alone.
Vset    set   0     dc 1
Hic     ic    0     Vc    -1000
Eservo  drive 0     set   ic    1e6
Lchoke  drive b     1meg

.nodeset v(b)=0.85

.control
set num_threads=1
option temp=27

* fT over a log grid of Ic
* Columns are Ic (A), |h21| times f at 10 GHz and at 20 GHz (Hz), and the
* |h21| = 1 crossing (Hz). Above about 9 mA |h21| stays below 1, so the
* crossing is then reported as none. The loop counter lives in the const
* plot because every analysis opens a plot of its own.
let step = 0
while step < 41
  let current = 0.1*10^(step/20)
  alter vset dc = $&current
  op
  let ic = -i(vc)
  set icout = "$&ic"

  ac dec 40 1e9 2e12
  let h21 = mag(i(vc))
  meas ac h21x find h21 at=10e9
  meas ac h21y find h21 at=20e9
  let ftx = h21x*10e9
  let fty = h21y*20e9
  set unity = none
  if h21[0] > 1
    meas ac funity when h21=1
    set unity = "$&funity"
  end
  echo "ipk_point $icout $&ftx $&fty $unity"

  setplot const
  let step = step + 1
end

* Vbe at 1 mA over temperature
alter vset dc = 1
foreach temperature -40 27 125
  option temp=$temperature
  op
  let vbe = v(b)
  let ic = -i(vc)
  echo "ipk_vbe $temperature $&ic $&vbe"
end
.endc

.end
