source [file join [file dirname [info script]] rx_frontend_slicer.tcl]
set errors [draw_slicer]
if {[llength $errors] > 0} {
    foreach error $errors {puts stderr "slicer: $error"}
    quit -noprompt
}
select top cell
puts "slicer: [box values]"
file mkdir build/layout
gds write build/layout/slicer.gds
quit -noprompt
