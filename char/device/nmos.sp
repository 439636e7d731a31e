* sg13_lv_nmos drain current, diode-connected and at a fixed VDS
.lib cornerMOSlv.lib @MOS@
.temp @TEMP@
.option seed=1 reltol=1e-5

* mirror master, drain on the gate
Vg g 0 dc @VGS_START@
xdiode g g 0 0 sg13_lv_nmos w=@WIDTH@u l=@LENGTH@u ng=1

* drain held for the threshold
Vs s 0 dc @VGS_START@
Vd d 0 dc @VDS@
xfixed d s 0 0 sg13_lv_nmos w=@WIDTH@u l=@LENGTH@u ng=1

.control
set num_threads=1

foreach vgs @VGS_LIST@
  alter vg dc=$vgs
  alter vs dc=$vgs
  op
  let diode = -i(vg)
  let fixed = -i(vd)
  echo "nmos $vgs $&diode $&fixed"
end

echo "done"
.endc
.end
