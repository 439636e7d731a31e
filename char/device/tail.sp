* unit tail current from cml_bias
.lib cornerMOSlv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerHBT.lib @HBT@
.include @NETLIST@
.temp @TEMP@
.option seed=1 reltol=1e-5

Vcc vcc 0 dc @VCC@
xbias vbn vcc 0 cml_bias

* one tail of the master's geometry, drain held
Vd d 0 dc @VDS@
xtail d vbn 0 0 sg13_lv_nmos w=@W@ l=@L@ ng=@NG@

.control
set num_threads=1
op
let tail = -i(vd)
let vbn = v(vbn)
echo "tail $&tail $&vbn"
echo "done"
.endc
.end
