model transfer: the output network alone at fd_out, with the core quiescent beside it
.include $ROOT/circuits/coils.spice
.include $ROOT/circuits/networks.spice
.include $ROOT/benches/fixture.spice

vsup vsrc 0 {vdd}
iiref 0 iref {iref_ua*1u}
vrange rsrc 0 {vdd}
vsp sp 0 0
vsn sn 0 0

* the core's fd_out is held at the supply, so the test current at fd_out sees the networks alone
xfix vsrc rsrc sp sn iref vcc in_p in_n range out_p out_n fixture
xcore vcc 0 iref range da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_core core
xnet in_p in_n out_p out_n vcc 0 da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out networks
vcore fd_core vcc 0

* test current into fd_out
iout 0 fd_out dc 0 ac 1

.control
set num_threads=1
option method=gear reltol=1e-4
ac lin 161 20g 100g
let zout = v(out_p) - v(out_n)
let zfd = v(fd_out)
wrdata output.txt zout zfd
.endc
.end
