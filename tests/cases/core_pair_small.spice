* pair lines as the extraction writes them
.subckt core vcc gnd fd_in_p fd_in_n fd_out
X1 xdbl_cn fd_in_p gnd gnd npn13g2 nx=1
X2 xdbl_cn fd_in_n gnd gnd npn13g2 nx=1
X3 xdbl_cn fd_in_p gnd gnd npn13g2 nx=1
X4 xdbl_cn fd_in_n gnd gnd npn13g2 nx=1
X5 fd_out cas_fd xdbl_cn gnd npn13g2 nx=9
C1 xdbl_cn gnd 32f
.ends
