* @DEVICE@ resistance at four geometries
.lib cornerRES.lib @RES@
.option seed=1 reltol=1e-5

* one source for each geometry, body at 0
V1 p1 0 dc @VR@
V2 p2 0 dc @VR@
V3 p3 0 dc @VR@
V4 p4 0 dc @VR@
xr1 p1 0 0 @DEVICE@ w=@W1@u l=@L1@u
xr2 p2 0 0 @DEVICE@ w=@W2@u l=@L2@u
xr3 p3 0 0 @DEVICE@ w=@W3@u l=@L3@u
xr4 p4 0 0 @DEVICE@ w=@W4@u l=@L4@u

.control
set num_threads=1

* the loop variable must not be called temp, which is the option
foreach celsius @TEMP_LIST@
  option temp=$celsius
  op
  let r1 = @VR@ / -i(v1)
  let r2 = @VR@ / -i(v2)
  let r3 = @VR@ / -i(v3)
  let r4 = @VR@ / -i(v4)
  echo "res $celsius $&r1 $&r2 $&r3 $&r4"
end

echo "done"
.endc
.end
