# Constraints of the March C- engine beside the AROW macro. Times in ns.
# The macro's CLK is taken at the engine's CLK port, so the macro's pin times below count from
# that port's edge (no reference pin).

# the macro's minimum period: high 4.0 ns, low 2.5 ns
create_clock -name CLK -period 6.5 -waveform {0 4.0} [get_ports CLK]
set_clock_uncertainty -setup 0.10 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] [get_ports CLK]]
set_load 0.010 [all_outputs]

# QA/QB: valid at most 4.0 ns after CLK rises (read_access); they change no sooner than 1.0 ns
# after it (the fastest access is 1.28 ns at ff_hot, less margin)
set q_ports [get_ports {QA[*] QB[*]}]
set_input_delay -clock CLK -max 4.0 $q_ports
set_input_delay -clock CLK -min 1.0 $q_ports

# rst_n and start: from a register of the core, launched at CLK rise
set core_in [get_ports {rst_n start}]
set_input_delay -clock CLK -max 2.0 $core_in
set_input_delay -clock CLK -min 0.3 $core_in

# the macro's inputs: the macro's input latches close one gate after CLK rises; judged here
# as a setup of 0.5 ns and a hold of 0.5 ns at its pins
set macro_in [get_ports {WA[*] WD[*] WE RAA[*] REA RAB[*] REB}]
set_output_delay -clock CLK -max 0.5 $macro_in
set_output_delay -clock CLK -min -0.5 $macro_in

# the result, to a register of the core
set core_out [get_ports {busy done fail fail_addr[*] fail_port[*] fail_elem[*]}]
set_output_delay -clock CLK -max 2.0 $core_out
set_output_delay -clock CLK -min 0.0 $core_out
