* npn13G2 fT and junction capacitances, collector at the base voltage
.lib cornerHBT.lib @HBT@
.temp @TEMP@
.option seed=1 reltol=1e-5

* base and collector sources at one DC voltage
Vb b 0 dc @VBE_START@ ac 0
Vc c 0 dc @VBE_START@ ac 0
xq c b 0 0 npn13G2 Nx=@NX@

.control
set num_threads=1

foreach vbe @VBE_LIST@
  alter vb dc=$vbe
  alter vc dc=$vbe

  * take the collector current at the operating point
  op
  let ic = -i(vc)
  echo "op $vbe $&ic"

  * drive the base for h21, y11 and the input resistance
  alter vb acmag=1
  alter vc acmag=0
  ac lin 1 @FREQ@ @FREQ@
  let ft = frequency * mag(i(vc) / i(vb))
  let y11 = imag(-i(vb))
  let g11 = real(-i(vb))
  echo "base $vbe $&ft $&y11 $&g11"

  * drive the collector for y12 and y22
  alter vb acmag=0
  alter vc acmag=1
  ac lin 1 @FREQ@ @FREQ@
  let y12 = imag(-i(vb))
  let y22 = imag(-i(vc))
  echo "collector $vbe $&y12 $&y22"
end

echo "done"
.endc
.end
