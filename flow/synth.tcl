yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/ctrl/ctrl_mapped.v
file mkdir [file dirname $output]

# kit cells kept out of the macro
set excluded {
    sg13g2_*_2 sg13g2_*_4 sg13g2_*_8 sg13g2_*_16
    sg13g2_a21o_* sg13g2_a22* sg13g2_and3* sg13g2_and4*
    sg13g2_nand2b* sg13g2_nand3* sg13g2_nand4* sg13g2_nor2b* sg13g2_nor3* sg13g2_nor4*
    sg13g2_or3* sg13g2_or4* sg13g2_xnor* sg13g2_mux4*
    sg13g2_dl* sg13g2_e* sg13g2_sdf* sg13g2_slgcp* sg13g2_dfrbpq* sg13g2_tie*
    sg13g2_sighold sg13g2_antenna* sg13g2_decap* sg13g2_fill*
}
set dont_use {}
foreach pattern $excluded {
    lappend dont_use -dont_use $pattern
}

read_liberty -lib $liberty
read_slang rtl/ctrl.sv
hierarchy -check -top ctrl
synth -top ctrl -flatten

dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use
opt_clean -purge

tee -o build/ctrl/ctrl_cells.txt stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $output
