# rf_logic timing constraints (the plan, section Interface and cycle). Times in ns, loads in pF.
current_design rf_logic

# One clock, 10 ns, 50 % duty, on the CLK pin. Its tree is the hand-made one (clkbuf_16 to the flops, clkbuf_4 and
# the delay chain to the phase gates): propagated, never ideal.
create_clock -name clk -period 10.0 -waveform {0 5.0} [get_ports CLK]
set_propagated_clock [get_clocks clk]

set inputs [get_ports {WE WA[*] WD[*] RE RA[*]}]
# Every input reaches the macro through a kit buf_2 (the pattern bench's stimulus, benches/pattern_stim.spice).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
# Inputs change no sooner than 0.38 ns after CLK rise at the macro's pins (the pattern bench's hold, ss -40 C with
# bounce; the design notes, Flop clock and hold): the hold check of the write flops.
set_input_delay -min 0.38 -clock clk $inputs
# Inputs are launched at CLK rise by the core that drives the macro and are valid by mid-cycle: WE, WA, WD are
# registered at the next CLK rise, and RE, RA pass the read latches while CLK is low and must be decoded before
# CLK rise. Half the cycle leaves the other half to the block.
set_input_delay -max 5.0 -clock clk $inputs

# The write address and word (WAQ, WDQ) must reach the write decoder and drivers before the write pulse opens,
# which is about t_d (0.7 ns) after CLK fall: required at 5.0 ns, so 5.0 ns of output delay in the 10 ns cycle.
set_output_delay -max 5.0 -clock clk [get_ports {WAQ* WDQ*}]
# The read address (RAQ) is decoded during CLK low and must be at the read word-line gates before CLK rise; the
# predecoder and NOR stage take about 1 ns at ss (the plan, Timing budget): 1.5 ns of output delay.
set_output_delay -max 1.5 -clock clk [get_ports {RAQ*}]
set_output_delay -min 0.0 -clock clk [get_ports {WAQ* WDQ* RAQ*}]

# Loads: the periphery's pins and estimated wires (cells/theta_port.spice and rf_dec; the design notes, Periphery
# wire loads): WAQ and RAQ feed predecoder inputs and 3 to 5 fF of wire, WDQ a write driver and up to 10 fF, REN
# about 45 fF, RLE and PRE_B about 100 fF each, WEN about 20 fF, WEND about 60 fF (rtl/rf_logic.sv).
set_load 0.010 [get_ports {WAQ* RAQ*}]
set_load 0.015 [get_ports {WDQ*}]
set_load 0.045 [get_ports REN]
set_load 0.100 [get_ports {RLE PRE_B}]
set_load 0.020 [get_ports WEN]
set_load 0.060 [get_ports WEND]
