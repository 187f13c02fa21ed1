# Logara logic: OpenSTA setup report of one synthesised netlist, worst path of each edge pair.
# Environment: LIBERTY, NETLIST, SDC.
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design logara_ctrl
read_sdc $::env(SDC)

proc section {name args} {
  puts "==== $name"
  report_checks -path_delay max -format full -digits 3 {*}$args
}

# full cycle
section full:clk_ref:rise-rise -rise_from [get_clocks clk_ref] -rise_to [get_clocks clk_ref]
section full:clk_ref:fall-fall -fall_from [get_clocks clk_ref] -fall_to [get_clocks clk_ref]
section full:clk2 -from [get_clocks clk2] -to [get_clocks clk2]
section full:fdiv -from [get_clocks fdiv] -to [get_clocks fdiv]
# half cycle
section half:clk_ref:fall-rise -fall_from [get_clocks clk_ref] -rise_to [get_clocks clk_ref]
section half:clk_ref:rise-fall -rise_from [get_clocks clk_ref] -fall_to [get_clocks clk_ref]
puts "==== end"
exit
