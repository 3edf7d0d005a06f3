* top level: core with the coil networks T1, T2, output tank, trap and T3

.include coils.spice
.include core.spice
.include networks.spice

.subckt lodoubler in_p in_n out_p out_n vcc gnd iref range
xcore vcc gnd iref range da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out core
xnet in_p in_n out_p out_n vcc gnd da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out networks
.ends lodoubler
