# stage_logic timing, times in ns from the rising edge of clk (the falling edge of p2)
current_design stage_logic

# conversion clock, 20 MHz
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set dac_lines [get_ports {up[*] dn[*] ready}]
set_load 0.02 $dac_lines
set_load 0.01 [get_ports {code[*] word[*]}]

# Inputs that reach the DAC lines are referred to virtual clocks at their own
# latest edge, with zero delay, because a path delay counts the input delay
# but not the clock edge. Decisions are in by 28 ns, p2 rises at 25 ns and
# late 2 ns after it.
create_clock -name decision -period 50.0 -waveform {28.0 53.0}
create_clock -name amplify -period 50.0 -waveform {25.0 50.0}
create_clock -name amplify_late -period 50.0 -waveform {27.0 52.0}

# comparators
# Decisions are valid 0.5 to 3 ns after p2 rises and held until p1 rises
# 1 ns after the clock edge that registers them.
set_input_delay -clock decision -max 0.0 [get_ports {t[*] ready_in[*]}]
set_input_delay -clock clk -min 1.0 -add_delay [get_ports {t[*] ready_in[*]}]

# amplify phase and its delayed copy, which reach only the DAC lines
set_input_delay -clock amplify 0.0 [get_ports p2]
set_input_delay -clock amplify_late 0.0 [get_ports late]

# backend code, launched by the next stage on the same clock
set_input_delay -clock clk -max 10.0 [get_ports {backend_code[*]}]
set_input_delay -clock clk -min 0.3 [get_ports {backend_code[*]}]

# Reset is asynchronous, but its release is taken as clocked so that
# recovery and removal are checked.
set_input_delay -clock clk -max 10.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# registered outputs, to registers on clk that hold for 0.2 ns
set_output_delay -clock clk -max 10.0 [get_ports {code[*] word[*]}]
set_output_delay -clock clk -min -0.2 [get_ports {code[*] word[*]}]

# DAC lines
# They drive the MDAC switches directly and have no capture clock, so each
# path from a comparator or phase input is bounded on its own.
set_max_delay 2.0 -from [get_ports {t[*] ready_in[*] p2 late}] -to $dac_lines

# 5% on cell and net delays, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
