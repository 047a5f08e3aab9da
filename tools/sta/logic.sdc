# times in ps, loads in fF
create_clock -name refck -period 4000 [get_ports clk]
create_clock -name div4 -period 714 [get_ports div4]
create_clock -name div -period 4000 [get_ports div]

# the counters' counted sides hand their counts back by toggle and synchroniser
set_clock_groups -asynchronous -group refck -group div4 -group div

set data_inputs [get_ports {rst_n enable start m[*] preset preset_r[*] preset_c[*] preset_f[*] up ki_sel[*] trim_en dcd_out}]
set_input_delay 800 -clock refck $data_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_output_delay 800 -clock refck [all_outputs]
set_load 4 [all_outputs]
