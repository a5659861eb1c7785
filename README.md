# vouchram

vouchram is a 64-word by 4-bit single-port SRAM macro with a strike-hardened read path, for a radiation-tolerant microcontroller on IHP SG13G2. Every analog device is an sg13_lv transistor at 1.2 V, and the macro is specified from 1.08 V to 1.32 V and from -40 C to 125 C.

Each bit senses its data lines with two latch-type sense amplifiers. Both write a DICE latch directly, one into N0 and one into N2, so no delay chain stands between sensing and the latch. Q is driven through two stages of Muller C-elements, and the last one is gated by OE. A strike on any DICE node, stage-1 C-element node or resolved sense-amplifier output leaves the next C-element holding, so Q keeps its value.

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
                                  |   -> C1a, C1b -> C2 (OE) -> Q[b]          |
                                  +------------------------------------------+
```

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock; an access starts at the rising edge. High time 1.6 ns to 2.0 ns, low time at least 2.4 ns, at any period. The pin loads about 60 fF (19 flip-flop and clock-gate inputs). |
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

RESULTS_TABLE

## Building and testing

Two commands set up and check a fresh machine, from the project's root with ../shared absent or present:

    make          # synthesises the sequencer, writes its transistor netlist, runs the readback at tt
    make test     # Tcl tests, then signoff run on every configuration in signoff/

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, Yosys, Icarus Verilog and Tcl with tcllib. `.ci/run` installs the Debian packages it uses and then calls `make test`.

`signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row not yet met and every part not yet built, with its reason.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one block a file; vouchram.sp and array.sp are written by their generators in scripts/ |
| rtl/ | the sequencer, ctrl.sv |
| flow/ | the Yosys script that maps ctrl to sg13g2_stdcell |
| bench/ | ngspice decks, access patterns (.pat) and the stimulus and expectation files generated from them |
| scripts/ | the stimulus generator, the readback measurement, the netlister and the generators, each tested with tcltest in tests/ |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | design review table, failure notes and run-time record |
