# Fault "noring": the p+ guard ring around the nfets is removed (all psubstrate tap erased).
source [file join [file dirname [info script]] layout_common.tcl]
select top cell
erase psc
erase psd
save_fault
