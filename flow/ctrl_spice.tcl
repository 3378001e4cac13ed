# felhr_ctrl mapped onto the kit's cells and written as a SPICE subcircuit for ngspice
yosys -import

set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set spice $cells/spice/sg13g2_stdcell.spice
set out build/ctrl
file mkdir $out

# synthesis
read_liberty -lib $liberty
read_slang --top felhr_ctrl rtl/felhr_ctrl.sv
hierarchy -check -top felhr_ctrl
synth -top felhr_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
opt_clean -purge
tee -o $out/stat.txt stat -liberty $liberty

# Liberty gives the cells neither supply pins nor the SPICE port order, so each cell is
# declared again from its .subckt line before the supplies are wired.
set stubs [open $out/cells.v w]
set source [open $spice]
while {[gets $source line] >= 0} {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
    set ports [regexp -all -inline {\S+} $ports]
    puts $stubs "module $name ([join $ports {, }]);"
    puts $stubs "  inout [join $ports {, }];"
    puts $stubs "endmodule"
  }
}
close $source
close $stubs
read_verilog -lib -overwrite $out/cells.v

# supplies
add -inout vdd 1 felhr_ctrl
add -inout vss 1 felhr_ctrl
yosys cd felhr_ctrl
yosys rename -enumerate -pattern cell_% t:sg13g2_*
foreach cell [tee -q -s result.string select -list t:sg13g2_*] {
  set cell [lindex [split $cell /] end]
  connect -port $cell VDD vdd
  connect -port $cell VSS vss
}
yosys cd ..

setattr -mod -unset top felhr_ctrl
write_spice -neg vss -pos vdd $out/felhr_ctrl_yosys.spice

# header in lower case like the design's own netlists, and only cell calls inside
set netlist $out/felhr_ctrl.spice
set stream [open $out/felhr_ctrl_yosys.spice]
set text [string map {".SUBCKT " ".subckt " ".ENDS " ".ends "} [read $stream]]
close $stream
set header ".subckt felhr_ctrl clk en rst_n bias_en path_en lo_en ready vdd vss"
if {[lsearch -exact [split $text "\n"] $header] < 0} {
  error "$netlist lacks the line '$header'"
}
if {[regexp -line {^[^X*.\s]} $text line]} {
  error "$netlist holds an element other than a cell call: '$line'"
}
set stream [open $netlist w]
puts -nonewline $stream $text
close $stream
