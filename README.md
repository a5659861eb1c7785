# vouchram

vouchram is a 64-word by 4-bit single-port SRAM macro with a strike-hardened read path, for a radiation-tolerant microcontroller on IHP SG13G2. Every analog device is an sg13_lv transistor at 1.2 V, and the macro is specified from 1.08 V to 1.32 V and from -40 C to 125 C.

Each bit senses its data lines with two latch-type sense amplifiers. Their outputs stay low unless SAE is high, and each writes one port of a DICE latch directly, SA_A into N0 and SA_B into N2, so no delay chain stands between sensing and the latch. Q is driven through two stages of Muller C-elements, both gated by OE, and a weak OE-gated C-element of N1 and N3 keeps Q at the DICE's word. A strike on any DICE node or C-element node, or on a resolved sense-amplifier output or latch node, leaves the next C-element holding, so Q keeps its value. The latch devices of each sense amplifier are short and wide, so a resolved latch holds its nodes against the strike. One bit's read path is drawn in Magic from the kit's device generators and signed off extracted.

```
            A[5:2]  A[1:0]                16 x 16 6T array, four local word lines a row
 CLK   ---+  +-------+  WL[63:0]  +------------------------------------------+
 RST_N    |  | rowdec|----------->| bit 0  | bit 1  | bit 2  | bit 3          |
 CEN   ---+->|       |            | col 0-3| col 4-7| col 8-11| col 12-15    |
 WEN      |  +-------+            +------------------------------------------+
 A, D     |     ^                 | precharge and equalise, 16 columns       |
          v     | RA, CS, WLEN    | colmux 4:1 with data-line precharge (x4) |
        ctrl ---+--> ctlbuf ----->| wdrv (x4)                                |
   (sg13g2_stdcell, VDDC)         | readpath (x4): SA_A, SA_B -> DICE        |
                                  |   -> C1a, C1b (OE) -> C2 (OE) -> Q[b]     |
                                  +------------------------------------------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock; an access starts at the rising edge. High time 1.6 ns to 2.0 ns, low time at least 2.4 ns, at any period. The pin loads about 6 fF (the inputs of the sequencer's two clock-tree buffers). |
| RST_N | input | reset, active low, asserted asynchronously and released synchronously; the first access may start at the third rising edge after release |
| CEN | input | chip enable, active low, sampled at the rising edge |
| WEN | input | write enable, active low, sampled at the rising edge |
| A[5:0] | input | word address; A[5:2] selects the row, A[1:0] the column |
| D[3:0] | input | write data, sampled at the rising edge |
| Q[3:0] | output | read data, valid at the rising edge after the read; high impedance from reset until the first read, then held until the next read |
| VDD | supply | array, periphery and read paths |
| VDDC | supply | sequencer only, at the VDD voltage |
| VSS | ground | common |

Sensing starts at the falling edge of CLK, so the clock-to-Q time grows with the high time. The access bench runs at the longest high time (2.0 ns in a 4.4 ns period) and the readback at the shortest phases (1.6 ns high, 2.4 ns low).

## Results

The figures below come from the CI run of `.ci/run` in a fresh clone of commit 18f8cf6 beside the shared folder, with an empty HOME, on 8 cores with nothing else running: 20 s for signoff/readpath.toml, 1,927 s for signoff/vouchram.toml, 1,997 s (33.3 minutes) in all and 234.0 core-minutes of CPU. The time is within the 35 minutes allowed and the CPU total is over the 200 core-minutes, so it stands in signoff/pending as ci-time. An earlier CI run of 4b312c9, with the same circuits and benches, gave the same figures in 35.4 minutes and 246.7 core-minutes. In every transistor bench of the macro the read path is the one extracted from its layout, the sequencer is the OpenROAD flow's final netlist of kit cells, and the rest is schematic, with ngspice integrating with the trapezoidal rule. signoff/readpath.toml ended SIGNOFF PASS and signoff/vouchram.toml SIGNOFF OPEN: 22 of its 23 spec items passed, the one that failed, read_energy, stands in signoff/pending, and all four planted faults were caught. The commits after 18f8cf6 change only documents.

doc/results.rst holds the results table of the run of 18f8cf6: every row of the specification and of the project at every corner with its limit, margin and source, the planted faults and the other checks of both configurations. `make results REPORTS="..." RUN="..."` writes it from signoff's reports of a run, and doc/datasheet.rst includes it.

The strike bench judges the specification's upset: a wrong crossing of VDD/2 by Q, Q wrong when the read is due (4.0 ns after its rising edge), or a stale word in the DICE. In the same run no strike upset a read at 100 fC or at 200 fC at any corner. A strike delayed a read by at most 514 ps (ss), a hold strike delayed the next read by at most 42 ps (ss), and the least Q margin at the due time was 505 mV (ss). A hold strike on a DICE node can leave that node off its word at the next rising edge, up to 1.44 ns past it at ss (dice_settle_ps), while Q stays right. The readback read all five corners without error and with no bit crossing VDD/2 more than once in a cycle, the first read after reset included. Its edge-order margins are at least 76 ps (SAE rise to PRE_N fall at sf) against 50 ps. The data-line differential at SAE for a read after a read of opposite data is at least 91 mV (ss, all four bits), under the architecture's 150 mV budget (signoff/pending) and 11 times the sense amplifiers' offset sigma. The Tcl tests give 280 passed and 0 failed, and the Icarus bench of ctrl gives 555 checks passed on the RTL and 555 on the mapped netlist.

Runs outside CI are recorded in doc/crossings.rst (crossings and mismatch, mostly of an earlier read path), doc/cell.rst, doc/strike_sweep.rst, doc/strike_sweep_model.rst and doc/model.rst. The crossings and the strike-time sweep of the transistor bench have not been repeated on the compact read path, and the strike mismatch only at sf.

## Building and testing

Two commands set up and check a fresh machine, from the project's root with ../shared absent or present:

    make          # synthesises the sequencer, writes its transistor netlist, draws the read path, runs the readback at tt
    make test     # Tcl tests, then signoff run on every configuration in signoff/

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, Magic, Yosys, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and Tcl with tcllib. `make layout-png` also needs `$PYTHON_EXE` with its klayout module, and `make plots` and `make strike-sweep` need gnuplot (Debian's gnuplot-nox). `.ci/run` installs the Debian packages it uses and then calls `make test`.

Runs outside CI, recorded in doc/, each taking `JOBS=N` for the cores it may use:

| Target | Run | Record |
|---|---|---|
| `make crossings` | the block benches at the corners past the locked ones | doc/crossings.rst |
| `make mismatch` | penalty and strike with fixed-seed mismatch, the strike at tt, ss and sf | doc/crossings.rst |
| `make model-corners` | the model bench at all five corners, sf and fs included; writes model/params/ | doc/model.rst |
| `make march CORNER=...` | March C- over the 64 words on ctrl and the model at one corner's parameters | doc/model.rst |
| `make strike-sweep` | strike time swept through a read on the model at tt and ss, with the transistor strike bench's delay | doc/strike_sweep_model.rst |
| `make strike-sweep-transistor` | strike time swept through both reads of the transistor strike bench at tt and ss | doc/strike_sweep.rst |
| `make cell-mismatch` | the cell bench nominal and with 100 fixed-seed samples at the corners of its rows | doc/cell.rst |
| `make plots` | read waveforms at tt and ss, penalty and access time at the five corners | doc/*.png |
| `make wiring` | wiring capacitance of each net of the extracted read path, largest first, with the total | printed only |

`signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row not yet met and every part not yet built, with its reason.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one block a file; vouchram.sp, array.sp and rowdec.sp are written by their generators in scripts/ |
| rtl/ | the sequencer, ctrl.sv |
| model/ | the real-number model of the macro, vouchram.sv, and its parameters at the five corners in params/, written by `make model-corners` |
| flow/ | the Yosys script that maps ctrl to sg13g2_stdcell for the logic benches, and the OpenROAD flow of ctrl (seq_flow.sh with its configuration, constraints and report reader), whose final netlist every transistor bench simulates |
| layout/ | the Magic Tcl script that draws the read path at written coordinates, the spacing check and the layout picture |
| bench/ | ngspice decks, access patterns (.pat), the stimulus and expectation files generated from them, the SystemVerilog benches around the model, and the configurations of the runs outside CI (crossings.toml, mismatch.toml) |
| scripts/ | the stimulus generator, the readback measurement, the read noise-margin measurement, the results-table generator, the strike-log summary, the model bench, the raw-file reader, the netlister and the generators, each tested with tcltest in tests/ |
| signoff/ | the two configurations (vouchram.toml for the macro, readpath.toml for the drawn read path), the copies of the locked limits and the pending list |
| doc/ | the datasheet, the results table written by `make results`, design review table, failure notes, model record, crossings and mismatch, strike sweeps, run-time record, plots (gnuplot scripts in doc/plots/) and the layout picture |
| tests/ | tcltest files, tests/cases/, and the planted faults in tests/faults/ |
