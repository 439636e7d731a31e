# weft-cml

weft-cml is a current-mode logic (CML) cell library for the SiGe HBT process IHP SG13G2. Its cells are built for the serial paths of optical-link transceivers: buffers, latches, dividers and simple gates that run at tens of gigabits per second from a 2.5 V supply. Every signal is a differential pair, every cell sits on one row template, and a block built from the cells can be placed and routed by OpenROAD.

A Tcl generator sizes each cell, writes its xschem schematic, and draws its layout with Magic Tcl scripts. A Tcl characteriser runs ngspice on the extracted layout and writes the Liberty and Verilog views. The library ships the schematic, the layout script, the LEF view, the Liberty view of each corner and the Verilog model of every cell, and the datasheets as they are written.

## Cells

| Cell | Function | Status |
|---|---|---|
| cml_bias | VBN for every tail in the row, from a bandgap reference whose regulation loop sets the master's current to V_REF / R_ref | drawn and clean in DRC, abutment and LVS, with LEF, Liberty and Verilog views; holds 32 unit tails within its tail-current, loop, VCE and NMOS voltage rows, started from VCC ramps of 1 µs and 100 ns, and keeps a cml_buf on its VBN within its swing bounds through a 5 % VCC step in 100 ps |
| cml_buf | Y = A, one differential pair with rppd loads and a tail below an rppd drop resistor | sized by the delay model for two cml_buf and 20 fF on each leg; drawn and clean in DRC, abutment and LVS; characterised at tt and ss after extraction, with LEF, Liberty and Verilog views; within its voltage limits, swing bounds and 15 ps delay |
| cml_fill_1, cml_fill_2, cml_fill_4, cml_fill_8 | fill of 1, 2, 4 and 8 sites that carries the rails, the ptap1 strip and VBN across a gap in a row, with no devices | drawn and clean in DRC, abutment and LVS, with LEF, Liberty (dont_use) and Verilog views; neither sized nor characterised |
| cml_dlatch | Q follows D while CK is high | planned |
| cml_div2 | divide by two, outputs I (slave) and Q (master) | planned |
| cml_and2, cml_xor2, cml_mux2 | two-level gates | planned |
| ecl_efbuf_1, ecl_efbuf_2, ecl_efbuf_4 | emitter followers, L1 to L2 | planned |
| cml_term | rppd termination pair to VCC | planned |

The planned cells follow these rules, found by reviewing the plan before they are drawn:

- cml_term terminates an L1 input of the block. It must be driven only by an L1 source that has no loads of its own, never by an ecl_efbuf, because the termination current holds the follower's emitter near VCC and no signal passes.
- cml_div2 gives I ahead of Q by a quarter output period. The loop's inversion lies between master and slave, and the I/Q skew is measured from I rising to the next Q rising.
- Each ecl_efbuf size bounds the fall time of each output leg at its rated load, and its full single-ended swing is checked at the stated maximum toggle rate.
- The swing and divider benches of every cell run at 2.375 V and 2.625 V and at -40 °C and 125 °C within each corner.

## Levels and pins

The supply is VCC = 2.5 V (2.375 V to 2.625 V) over VEE = 0 V, which is the substrate. An L1 signal is high at VCC and low at VCC - ΔV, with ΔV = 300 mV nominal. An L2 signal is L1 shifted down by one VBE. Every CML output and every upper-pair input is at L1.

| Pin | Direction | Meaning |
|---|---|---|
| A, A_N | input | data pair, L1 |
| Y, Y_N | output | output pair, L1 |
| VBN | input (output of cml_bias) | gate voltage of every tail NMOS in the row |
| VCC, VEE | supply | 2.5 V and 0 V rails |

## Power-up

VCC must take at least 100 ns to rise from 0 V to its final value. VBN is held against VEE so that it stays still through supply noise, so it also comes up behind a faster ramp, and until it does the tails carry no current and their drains float up toward VCC. At 100 ns every npn13G2 stays within 1.6 V of VCE and every sg13_lv_nmos within 1.65 V. The Bias reference note gives the figures.

## Template

Every cell is a row cell on the site `weft_cml` (0.48 µm by 18.90 µm). VCC and VEE are stacked Metal1 and Metal3 rails, 2.40 µm wide, centred on the top and bottom edges. VBN is a horizontal Metal2 rail that runs the full width of every cell, so one cml_bias drives it for a row. In the routed block the router joins it between cells. Signal pins are vertical Metal2 on the 0.48 µm grid, and the two pins of a pair lie at mirrored offsets. The template, its edge keep-outs and its current ratings are given in the Cell template note.

## Tools

| Tool | Used for |
|---|---|
| tclsh 8.6 | the generator (gen/weft.tcl), the device table (char/device.tcl), the review runs and the bench measurements |
| Magic 8.3 with the kit's ihp-sg13g2 tech files | layout, GDS and LEF |
| KLayout | the kit's DRC decks, run by signoff, and the kit's npn13G2 PCell for devices with more than one emitter |
| xschem with the kit's xschemrc | the schematic netlist that LVS reads |
| ngspice with the kit's models and .spiceinit | simulation |
| Netgen | LVS, run by signoff |
| GNU Make | the flow |
| signoff | the sign-off |
| Python 3 with pytest | the test harness only |

The kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`. Every step sets `PDK=ihp-sg13g2`, because the machine's default kit is another one.

Everything that you run is Tcl. Python serves only the pytest harness in tests/. One step is not Tcl: an npn13G2 with more than one emitter is written by the kit's KLayout PCell through a short KLayout Ruby script, because Magic's own npn13G2 generator writes a buried layer that the kit's DRC deck refuses (NBL.a, NBL.b, NBL.e and NBL.f on an Nx = 2 device). The Nx = 1 device is the kit's own cell from its primitive-device GDS, placed as a read-only instance. The cells drawn so far use only Nx = 1.

## Set-up and use

Two commands set up and check the library on a fresh machine:

    make
    make check

`make` builds the views of every listed cell under build/. `make check` builds whatever is out of date, checks the routed block's rails and links and the timing tables at their corners and cell centres, runs the pytest tests, and then runs `signoff run signoff/weft_cml.toml` whole.

The flow for one cell is:

1. `make device` runs ngspice on the kit's devices at tt and ss and writes build/device/table.tcl, the only source of device figures for the generator.
2. `tclsh gen/weft.tcl size CELL` sizes the cell from that table and writes build/size/CELL.tcl.
3. `tclsh gen/weft.tcl schematic CELL` writes build/sch/CELL.sch and CELL.sym.
4. xschem netlists the committed cells/CELL/CELL.sch into build/netlist/CELL.spice, the schematic that LVS reads.
5. Magic runs layout/CELL.tcl, which reads only build/size/CELL.tcl, and writes build/gds/CELL.gds and build/lef/CELL.lef.
6. `signoff extract` writes build/extracted/CELL.spice, the netlist that signoff simulates again.
7. `tclsh char/char.tcl CELL CORNER` characterises that netlist at tt or ss and writes build/char/CORNER/CELL.tcl.
8. `tclsh gen/liberty.tcl CELL ...` writes build/lib/weft_cml_tt.lib and weft_cml_ss.lib, and `tclsh gen/verilog.tcl CELL ...` writes build/verilog/CELL.v with specify delays from the tt Liberty.

The schematic is drawn as a designer reads it. The ports stand in a column on the left, the load resistors at the top, each differential pair below its loads with its right-hand transistor mirrored so that both emitters meet in the middle, the drop resistor and the tail below the pair, and the bias devices at the bottom. Wires join the devices of one branch. A net label stands only where a net leaves its branch, on a port, and on each VCC, VEE and VBN pin that the drawing does not wire, and every internal net is named once on its wire, so that the netlist keeps the names of the topology. The column, row and mirroring of each device and the wire groups of each net come from the `drawing` procedure in gen/cells/CELL.tcl. The generator refuses a drawing in which two symbols overlap, a wire runs over a pin, or the wires and labels join other pins than the topology does. To open a cell in xschem with the kit's symbols, set the kit as well, because the kit's xschemrc reads PDK:

    PDK=ihp-sg13g2 xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc cells/cml_buf/cml_buf.sch

## Sizing

A gate is sized for its load and delay target. The generator tries tail currents from 0.30 mA to 3.00 mA in steps of 0.05 mA, derives the load and drop resistors, Nx and the tail NMOS from each, and keeps the lowest current whose modelled delay meets the target at both tt and ss. cml_buf takes the load and target of its specification row by default, and you can size it for another with

    tclsh gen/weft.tcl size cml_buf -load 30 -fanout 2 -delay 18

in fF, inputs and ps. A target that no current on the grid meets is refused, and the message gives the fastest estimate. The Gate sizing note gives the rules, the model and its error against the extracted layout, and the Headroom note gives the stack voltages that follow from the measured VBE. The notes are the .rst files in doc/.

Each cell is a Make target (`make cml_buf`), and every Magic, xschem and ngspice process runs in its own folder under build/run/. `make cells` stops after the layouts, `make char` after the characterisation, and `make` goes on to the Liberty and Verilog views. After a change, `make views` copies the built schematics, symbols and LEF views over the committed ones in cells/ and lef/, then characterises the cells against them and copies the Liberty and Verilog views into lib/ and verilog/. Commit the result. `make review` reruns the schematic simulations behind the Design review note.

## Routing a block

The cells are row cells on the site `weft_cml`, and they abut. To place and route them with OpenROAD:

1. Read the kit's technology LEF, lef/weft_cml_site.lef and the cell LEFs, the fill cells among them.
2. Make the tracks from the technology LEF's layer pitches (Metal2 and Metal4 at 0.48 µm), not from the flow scripts' platform track file, which puts the pins off track.
3. Flip every second row so that rows share a rail. Place the cells, abutted where you can, and fill every gap with `filler_placement cml_fill_1 cml_fill_2 cml_fill_4 cml_fill_8`, so that each row's rails and VBN run unbroken.
4. Build VCC and VEE with pdngen: followpins on Metal1 and Metal3 over every row, and straps that land on Metal3, close enough that no stacked rail segment carries more than 2.77 mA.
5. Build VBN with pdngen as a special net, not as a signal: make it a secondary power net of the voltage domain, draw a 0.48 µm Metal2 stripe over each row's VBN rail (2.64 µm inside the row's VEE edge), at least one Metal4 stripe across the rows, and a Metal2 to Metal4 connect. pdngen draws stripes in the layer's preferred direction only, so turn Metal2 horizontal while it runs, and give `pdngen -skip_trim`, or it removes the VBN stripes as floating. A detailed router does not complete VBN as a signal between abutting cells (DRT-0206).
6. Route the signals on Metal3 and Metal4, so that each leg of a link reaches its Metal2 pin through one Via2, and fix each block port of a pair straight below or above its pin.

block/pnr.tcl does all of this for the chain block, and `make block`, `make rails` and `make links` build it and check its rail current and link balance. The Routed block note gives the floorplan and the figures.

## Timing views

The Liberty views describe every pin of a pair as its own pin. Delays run from the 50 % point of the input's L1 swing to the 50 % point of the output's own swing, and slews from 20 % to 80 % of that swing, which the characteriser reads from the settled levels of each run. A tool that applies the Liberty thresholds between 0 V and VCC, as OpenSTA does, takes them at the wrong voltages, so the timing views serve paths between weft-cml cells within the errors that the Characterisation note gives. Each input pair must switch as a pair.

Each table entry is its own edge, simulated from the settled state before it with the kit's self-heating model on. The load index runs to 100 fF and the slew index to 70 ps. Every input of a pair has a rise and a fall capacitance, because a CML input loads a rising and a falling leg differently. The static power of each input state is VCC times the cell's own supply current, the tail current and the base currents of its pair, and leaves out the cml_bias that sets VBN, which has a Liberty power figure of its own. The Verilog specify delays are the tt tables' values at the nominal slew of 20 ps and the load of the cell's delay row, interpolated, and the first line of each Verilog file states that point. `make points` simulates every table again with a deck of its own, at tt and ss, and fails an entry at the four corners of the index or the specify point more than 5 % or 0.5 ps off, and an entry at the centre of any cell of the index more than 5 % or 2 ps off, since OpenSTA reads the tables between their points. The Characterisation note gives the stimulus, the tables and their comparison with signoff's own runs.

## Benches

The specification benches are ngspice benches under benches/, one for each cell. signoff runs them on the extracted netlists at the tt and ss corners, and the stress and swing rows also at 2.375 V and 2.625 V and at -40 °C and 125 °C. The cml_buf deck takes the cells from an idle input to switching at L1 at the corner's VCC and prints the swing of each output leg. benches/cml_buf.tcl then runs two more decks, each only at the points whose rows read it. The power-up deck takes the same cell through a VCC ramp from 0 V. The chain deck, in which a cml_buf drives the cell under test under the load of its delay row, gives the delay, the crossing skew, the rise/fall mismatch and the delay change for a 5 % VCC step and for a VBN step that moves the tail current by 10 %. The first deck and the power-up deck write the terminal voltages of every npn13G2 and sg13_lv_nmos of the cell under test, from which benches/stress.tcl prints the largest VCE and the largest NMOS voltage. The power-up deck ramps VCC in 100 ns, the fastest ramp allowed. benches/cml_bias.tcl writes and runs the decks of cml_bias with 32 unit tails on VBN: the start-up from VCC ramps of 1 µs and 100 ns, whose tail currents give the tail error, a 5 % VCC step in 100 ps with a cml_buf on the same VBN, which gives the swing through the step, and an AC run with the loop broken at the follower's base, which gives the phase margin. Every transient deck writes the terminal voltages of every npn13G2 and sg13_lv_nmos that it reads from the netlist. The Bias reference note gives the circuit and its figures. To run one bench on the cells that `make` has built:

    signoff sim signoff/weft_cml.toml cml_buf
    signoff sim signoff/weft_cml.toml cml_buf --schematic

The Specification benches note gives the stimulus, the loads and the results.

## Sign-off

`signoff` is the project's sign-off command. The library is signed off only when the last line of `signoff run signoff/weft_cml.toml` is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the list of what is not met yet. CI prints that list on every run.
