* whole circuit around core_strap, the extracted core with its cascode base straps, which
* benches/straps.py writes for each run

.subckt lodoubler_strap in_p in_n out_p out_n vcc gnd iref range
xcore vcc gnd iref range da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out core_strap
xnet in_p in_n out_p out_n vcc gnd da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out networks
.ends lodoubler_strap
