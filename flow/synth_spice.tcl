# ------------------------------------------------------------------------------
# synth_spice.tcl  sequencer as a SPICE netlist of kit cells
# ------------------------------------------------------------------------------

yosys -import

set liberty   $::env(LIBERTY)
set cell_file $::env(CELL_SPICE)
set folder    $::env(GATES_DIR)
set top       annexbias_seq_gates

# ---- kit cell ports ----------------------------------------------------------

# The blackboxes read from Liberty carry neither the power pins nor the order
# of the kit's subcircuits, so stubs are written in that order from the .subckt
# lines and take their place before the netlist is written.
set ports [dict create]
set input [open $cell_file r]
while {[gets $input line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(sg13g2_\w+)\s+(.*)$} $line -> name pins]} {
        dict set ports $name [regexp -all -inline {\S+} $pins]
    }
}
close $input
if {[dict size $ports] == 0} {
    error "no sg13g2 subcircuits in $cell_file"
}

set stubs [open $folder/kit_cells.v w]
dict for {name pins} $ports {
    puts $stubs "(* blackbox *)"
    puts $stubs "module $name ([join $pins {, }]);"
    foreach pin $pins {
        puts $stubs "    inout $pin;"
    }
    puts $stubs "endmodule"
}
close $stubs

# ---- top with power ports ----------------------------------------------------

# One clock buffer stands for the routed design's clock tree, so CLK sees one
# gate input. Ten bare flip-flop clock pins behind 1 kOhm stopped the
# transient with a time step too small at fast.

set wrapper [open $folder/$top.v w]
puts $wrapper "module $top (
    inout  VDD,
    inout  VSS,
    input  SLEEP_INT,
    input  CLK,
    input  BG,
    output BGOOD,
    output RUN,
    output DUM_ON
);
    wire clock;

    sg13g2_buf_4 clock_buffer (
        .A (CLK),
        .X (clock)
    );

    annexbias_seq sequencer (
        .SLEEP_INT (SLEEP_INT),
        .CLK       (clock),
        .BG        (BG),
        .DUM_ON    (DUM_ON),
        .RUN       (RUN),
        .BGOOD     (BGOOD)
    );
endmodule"
close $wrapper

# ---- synthesis ---------------------------------------------------------------

# The mapper leaves out the cells that the kit's flow avoids.
set dont_use {}
foreach cell {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2} {
    lappend dont_use -dont_use $cell
}

read_liberty -lib $liberty
read_verilog -sv rtl/annexbias_seq.sv
read_verilog -sv $folder/$top.v
hierarchy -check -top $top
flatten -separator _

synth -top $top
dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero
abc -liberty $liberty {*}$dont_use
splitnets
opt_clean -purge

# ---- constants and feedthroughs ----------------------------------------------

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert -mapped
tee -o $folder/stat.txt stat -liberty $liberty

# ---- power pins and netlist --------------------------------------------------

read_verilog -lib -overwrite $folder/kit_cells.v
renames -enumerate -pattern g% t:sg13g2_*
renames -enumerate -pattern n% w:\$*
yosys cd $top
foreach cell [tee -q -s result.string select -list t:sg13g2_*] {
    set name [lindex [split $cell /] end]
    connect -port $name VDD VDD
    connect -port $name VSS VSS
}
yosys cd ..

# write_spice leaves the top module without its .subckt lines.
setattr -mod -unset top $top
write_spice -neg VSS -pos VDD $folder/$top.spice
