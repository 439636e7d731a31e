* npn13G2 VBE against current, diode-connected
.lib cornerHBT.lib @HBT@
.option seed=1 reltol=1e-5

* collector tied to the base and fed by a current source
Iin 0 b dc 1m
xq b b 0 0 npn13G2 Nx=@NX@

.control
set num_threads=1

* the loop variable must not be called temp, which is the option
foreach celsius @TEMP_LIST@
  option temp=$celsius
  foreach current @CURRENT_LIST@
    alter iin dc=$current
    op
    echo "vbe $celsius $current $&v(b)"
  end
end

echo "done"
.endc
.end
