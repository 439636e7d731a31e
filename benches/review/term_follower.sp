* follower into a termination to VCC
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerMOSlv.lib mos_tt
.param rterm=50

Vcc VCC 0 2.5
Vin B 0 2.5
XQ1 VCC B Y 0 npn13G2 Nx=1
Isink Y 0 1m
Rterm VCC Y {rterm}

.control
foreach rterm 1e9 50
  alterparam rterm=$rterm
  foreach vin 2.5 2.2
    reset
    alter Vin dc=$vin
    op
    echo "rterm = $rterm vin = $vin emitter = $&v(y)"
  end
end
.endc
.end
