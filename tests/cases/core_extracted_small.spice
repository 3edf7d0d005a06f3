* core, extracted (a hand-written excerpt for the strap tests)
.subckt core vcc gnd iref range da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out
X1 da_out_p cas_da xdrv_ce_p gnd npn13g2 nx=1
X2 vcas_da cas_da gnd rppd l=2u w=1u
X3 vcas_fd cas_fd gnd rppd l=2u w=1u
X4 cas_fd cdfd cap_cmim l=20u w=20u
X5 fd_out cas_fd xdbl_cn gnd npn13g2 nx=9
C1 cas_fd gnd 3.1f
.ends
