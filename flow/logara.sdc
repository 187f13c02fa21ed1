# Logara logic: clocks, inputs and outputs of logara_ctrl for static timing.
# CLK2_PERIOD and FDIV_PERIOD come from the runner: the fastest band's ring / 2 and / 8.

# ---- clocks
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
# band-search counter: the fastest band / 2
create_clock -name clk2 -period $::env(CLK2_PERIOD) [get_ports clk2]
# reference monitor: the fastest band / 8 (N_int 8)
create_clock -name fdiv -period $::env(FDIV_PERIOD) [get_ports fdiv]

# The band-search count is read on clk_ref only after the ring, and so clk2, has stopped for
# a cycle, and its clear changes only while the ring is stopped. The reference monitor samples
# a Gray count into its own sample flop, whose output settles for a whole divider period, and
# its slip counts return to clk_ref as Gray counts through two flops. No crossing is timed.
set_clock_groups -asynchronous -group {clk_ref} -group {clk2} -group {fdiv}

# ---- inputs
# register port and reset: from the host's flops on the reference's rising edge
set_input_delay 0.0 -clock clk_ref [get_ports {reg_we reg_addr* reg_wdata* rst_n}]
# decision: the detector's retiming flop on the falling edge, clock-to-q and wire 1.0 ns
set_input_delay 1.0 -clock clk_ref -clock_fall [get_ports late]

# ---- outputs (delay before the next rising edge that each leaf needs)
# divider ratio: sampled about four ring periods (up to 10 ns at 400 MHz) before its edge
set_output_delay 10.0 -clock clk_ref [get_ports {p*}]
# F1, F2, F3: the fine codes settle within 10 ns, half the cycle they set
set_output_delay 10.0 -clock clk_ref [get_ports {f1* f2* f3*}]
# coarse codes, ring enable, divider reset: change with the ring stopped, 10 ns
set_output_delay 10.0 -clock clk_ref [get_ports {cdis* s1* s2* dco_en mmd_rst}]
# output enable: retimed on the ring's own edges in the buffer, 10 ns
set_output_delay 10.0 -clock clk_ref [get_ports oe]
# DTC controls, launched on the falling edge: settled 4 ns after it, before the next edge
set_output_delay 6.0 -clock clk_ref [get_ports {dsel1* dsel2* dcap*}]
# read data and status: sampled by the host's flops at the next rising edge
set_output_delay 0.0 -clock clk_ref [get_ports {reg_rdata* locked state* int_sat}]
set_output_delay 0.0 -clock clk_ref [get_ports {dtc_code* w_word* g_gain* acc_res*}]

# ---- corner
set_timing_derate -late 1.05
