# DIV_CLK BUFFER
# div_clk's 16 registers take one strong buffer at their centre in place of a tree: a two-level tree
# added 44 ps of insertion at the slow corner, and the bare port's slow edge 23 ps of clock-to-output.
set xs {}
set ys {}
foreach pin [get_pins -of_objects [get_nets div_clk] -filter "direction==input"] {
  set box [[[sta::sta_to_db_pin $pin] getInst] getBBox]
  lappend xs [expr {([$box xMin] + [$box xMax]) / 2.0}]
  lappend ys [expr {([$box yMin] + [$box yMax]) / 2.0}]
}
if {[llength $xs] == 0} {
  error "div_clk drives no register"
}
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set x [expr {[tcl::mathop::+ {*}$xs] / [llength $xs] / $dbu}]
set y [expr {[tcl::mathop::+ {*}$ys] / [llength $ys] / $dbu}]
insert_buffer -net div_clk -buffer_cell BUFx12f_ASAP7_75t_R -location [list $x $y] -buffer_name div_clk_root
