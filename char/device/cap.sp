* rppd capacitance to its body terminal at two areas
.lib cornerRES.lib @RES@
.temp @TEMP@
.option seed=1 reltol=1e-5

* both ends on one AC source, body at 0
V1 p1 0 dc 0 ac 1
V2 p2 0 dc 0 ac 1
xr1 p1 p1 0 rppd w=@W1@u l=@L1@u
xr2 p2 p2 0 rppd w=@W2@u l=@L2@u

.control
set num_threads=1
ac lin 1 @FREQ@ @FREQ@
let c1 = imag(-i(v1)) / (2 * pi * frequency)
let c2 = imag(-i(v2)) / (2 * pi * frequency)
echo "cap $&c1 $&c2"
echo "done"
.endc
.end
