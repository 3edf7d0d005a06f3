model chain: the whole circuit at 30 GHz in, high range from the supply ramp, then low
.include $ROOT/circuits/coils.spice
.include $ROOT/circuits/networks.spice
.include $ROOT/benches/fixture.spice

* windows open 10 ns after the ramp and 8 ns after the range switch at 13.2 ns
vsup vsrc 0 pwl(0 0 1n {vdd})
iiref 0 iref pwl(0 0 1n {iref_ua*1u})
vrange rsrc 0 pwl(0 {vdd} 13.2n {vdd} 13.25n 0)

* 0 dBm available from 100 ohm differential
venv env 0 pwl(0 0 1n 0 2n 1)
bsp sp 0 v={0.4472*v(env)*sin(6.283185307179586*30e9*time)}
bsn sn 0 v={-0.4472*v(env)*sin(6.283185307179586*30e9*time)}

xfix vsrc rsrc sp sn iref vcc in_p in_n range out_p out_n fixture
xcore vcc 0 iref range da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out core
xnet in_p in_n out_p out_n vcc 0 da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out networks

.control
set num_threads=1
option method=gear reltol=5e-4
save v(out_p) v(out_n)
tran 0.5p 23.4n 0 0.5p
let vd = v(out_p) - v(out_n)
wrdata chain.txt vd
.endc
.end
