# cmp decides once a cycle in 10 of 12 cycles; reset and speed are held
set_power_activity -input_ports cmp -activity 0.5 -duty 0.5
set_power_activity -input_ports {rst_n speed} -activity 0 -duty 1
