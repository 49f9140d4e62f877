# Control logic synthesis
# Run from the repository root: yosys -c scripts/synth_ctrl.tcl

yosys -import

proc step {text} {
    puts "synth_ctrl: $text"
}

# Locate the kit
if {![info exists ::env(PDK_ROOT)]} {
    error "synth_ctrl: PDK_ROOT is not set"
}
set liberty "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
if {![file exists $liberty]} {
    error "synth_ctrl: Liberty file not found: $liberty"
}
set source rtl/bias_ctrl.sv
set output build/ctrl/bias_ctrl.syn.v

# Keep abc scratch files out of the working tree
if {![info exists ::env(TMPDIR)]} {
    set ::env(TMPDIR) /tmp
}
file mkdir [file dirname $output]

# Read the cell interfaces
step "reading cell interfaces from [file tail $liberty]"
read_liberty -lib $liberty

# Elaborate
step "reading $source"
read_slang $source
hierarchy -check -top bias_ctrl
synth -top bias_ctrl -flatten
opt_clean -purge

# Map to the typical library
# Zero-strength cells, power-gating cells, clock and delay cells are kept out so that
# every output is driven by a size-1 or larger general logic cell.
step "mapping with abc against [file tail $liberty]"
abc -liberty $liberty \
    -dont_use *_0 \
    -dont_use *lpflow* \
    -dont_use *probe* \
    -dont_use *clk* \
    -dont_use *dly* \
    -dont_use *conb*
opt_clean -purge

# Buffer direct port connections
# An output that is only a copy of an input (en_b) or of another net would leave an
# assign in the netlist, so each one gets its own buf_1.
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# Check the mapping
step "checking that only kit cells remain"
select -assert-none {t:$*}
select -assert-none {t:*} {t:sky130_fd_sc_hd__*} %d
check -assert
tee -o build/ctrl/bias_ctrl.stat.txt stat -liberty $liberty

# Write the netlist
write_verilog -noattr -noexpr -nohex -nodec $output
step "wrote $output"
