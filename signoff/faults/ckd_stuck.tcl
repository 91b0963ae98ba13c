# Planted fault: the keeper clock stuck high (each keeper NAND's CKD input on VPWR, as a short of the CKD
# line to the supply), so PK2 is on from the start of every evaluation and fights the discharge:
# overlay signoff/faults/ckd_stuck.sp (netlist/lbl_periph.sp's lbl_ckp with that one change).
# (The brief's "delay element halved", and even the element shorted out, are absorbed in this design:
# T_keeper also holds the LBL half's precharge-clock path, which runs beside the row driver, so PK2 turns
# on after a worst-case evaluation even without the element; porting note 3b.)
#   tclsh signoff/faults/ckd_stuck.tcl SRC_NETLIST_DIR DST_DIR
source [file join [file dirname [info script]] lib.tcl]
if {[llength $argv] != 2} { puts stderr "usage: tclsh [info script] SRC_NETLIST_DIR DST_DIR"; exit 2 }
if {[catch {fault::replace_subckt {*}$argv lbl_periph.sp lbl_ckp [file join [file dirname [info script]] ckd_stuck.sp]} err]} { puts stderr $err; exit 2 }
