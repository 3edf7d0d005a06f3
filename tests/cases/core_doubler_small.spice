* core, extracted (a hand-written excerpt for the doubler unit tests)
.subckt core vcc gnd iref range da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out
X1 xdbl_cn fd_in_p gnd gnd npn13g2 nx=1
X2 xdbl_cn fd_in_n gnd gnd npn13g2 nx=1
X3 xdbl_cn fd_in_p gnd gnd npn13g2 nx=1
X4 xdbl_cn fd_in_n gnd gnd npn13g2 nx=1
X5 xdbl_cn fd_in_p gnd gnd npn13g2 nx=1
X8 xdbl_cn fd_in_n gnd gnd npn13g2 nx=1
X6 vcas_fd cas_fd gnd rppd l=2u w=1u
Xdbl_xqc fd_out cas_fd xdbl_cn gnd npn13g2 nx=9
X7 gnd xdbl_cn gnd rhigh l=12u w=0.5u
Cw1 xdbl_cn gnd 2.1e-14
Cw2 fd_in_p xdbl_cn 2.6e-15
.ends
