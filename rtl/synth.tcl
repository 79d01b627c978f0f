yosys -import

set kit $::env(PDK_ROOT)/ihp-sg13g2
set liberty $kit/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set cell_spice $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set out $::env(GATES_DIR)

# synthesis

read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/tdc_control.sv --top tdc_control
hierarchy -check -top tdc_control
synth -flatten -top tdc_control
dfflibmap -liberty $liberty
# merge the per-flip-flop reset inverters first, or abc gives every RESET_B pin its own buffer
opt -purge
abc -liberty $liberty
# One clock buffer stands in for the clock tree that place and route builds. Without it the
# clock pin drives all flip-flops and clock gates, whose edges then take about 1 ns and add
# crowbar current. The gated clocks stay on their gates' own outputs.
setattr -set clkbuf_sink 1 =sg13g2_*/w:CLK
setattr -set clkbuf_driver 1 =sg13g2_lgcp_1/w:GCLK
clkbufmap -buf sg13g2_buf_16 X:A
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert -noinit
tee -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/tdc_control.v

# power pins

set file [open $out/tdc_control.v]
set netlist [read $file]
close $file
if {![regsub {module tdc_control\(([^;]*)\);} $netlist "module tdc_control(\\1, VDD, VSS);\n  inout VDD;\n  inout VSS;" netlist]} {
    error "module header not found in $out/tdc_control.v"
}
# an escaped instance name ends in a space of its own, so any run of spaces may follow a name
set cells [regexp -all {\n  sg13g2_\w+ } $netlist]
set instances [regsub -all {\n  (sg13g2_\w+) (\S+)\s+\(\n} $netlist "\n  \\1 \\2 (\n    .VDD(VDD),\n    .VSS(VSS),\n" netlist]
if {$instances == 0} {
    error "no kit cells found in $out/tdc_control.v"
}
if {$instances != $cells} {
    error "$instances of $cells kit cells in $out/tdc_control.v took the power pins"
}
set file [open $out/tdc_control_powered.v w]
puts -nonewline $file $netlist
close $file

# Cell prototypes take the pin order of the kit subcircuits, so that write_spice
# connects every pin where the subcircuit expects it.
set file [open $cell_spice]
set prototypes ""
foreach line [split [read $file] "\n"] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        set pins [regexp -all -inline {\S+} $pins]
        append prototypes "(* blackbox *)\nmodule $name ([join $pins {, }]);\n"
        foreach pin $pins {
            append prototypes "  inout $pin;\n"
        }
        append prototypes "endmodule\n\n"
    }
}
close $file
set file [open $out/cells.v w]
puts -nonewline $file $prototypes
close $file

# SPICE subcircuit

design -reset
read_verilog -lib $out/cells.v
read_verilog $out/tdc_control_powered.v
hierarchy -check -top tdc_control
yosys rename tdc_control tdc_control_gates
# without the top attribute write_spice wraps the module in .SUBCKT
setattr -mod -unset top tdc_control_gates
write_spice -big_endian $out/tdc_control.spice
