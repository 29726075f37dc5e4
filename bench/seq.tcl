set root [file dirname [file dirname [file normalize [info script]]]]
set dir $::env(SIGNOFF_DIR)
file mkdir $dir

set vvp [file join $dir seq_reset_tb.vvp]
exec iverilog -g2012 -o $vvp [file join $root rtl qosc_seq.sv] [file join $root tests seq_reset_tb.sv] 2>@1
set log [exec vvp -n $vvp 2>@1]
set channel [open [file join $dir seq_reset_tb.log] w]
puts $channel $log
close $channel

if {![regexp -line {^seq_reset_tb: (\d+) unknown outputs after reset$} $log -> unknowns]} {
    puts stderr "the reset test printed no count of unknown outputs"
    exit 1
}
puts "reset_unknowns = $unknowns"
