# Logara logic: Yosys synthesis of logara_ctrl on one Liberty file, no buffering or resizing.
# Environment: LIBERTY (the .lib), NETLIST (output Verilog), RTL_DIR (the rtl folder).
yosys -import

set lib $::env(LIBERTY)
set rtl [lsort [glob $::env(RTL_DIR)/*.sv]]

read_slang -D SYNTHESIS {*}$rtl --top logara_ctrl
hierarchy -check -top logara_ctrl
synth -top logara_ctrl -flatten
yosys rename -wire -suffix _reg {t:$_*DFF*}
dfflibmap -liberty $lib
abc -D 20000 -liberty $lib
opt_clean
setundef -zero
tee -o $::env(NETLIST).stat stat -liberty $lib
write_verilog -noattr -noexpr $::env(NETLIST)
