unit: collector current of each doubler pair side under 0 dBm drive, high range from power-up, then low
.include $ROOT/circuits/coils.spice
.include $ROOT/circuits/networks.spice
.include $ROOT/benches/fixture.spice

* supply and reference together, range high, low from 13.2 ns
* windows open 10 ns after the supply ramp and 8 ns after the range switch, as in drive
vsup vsrc 0 pwl(0 0 1n {vdd})
iiref 0 iref pwl(0 0 1n {iref_ua*1u})
vrange rsrc 0 pwl(0 {vdd} 13.2n {vdd} 13.25n 0)

* 30 GHz at 0 dBm available from 100 ohm differential
venv env 0 pwl(0 0 1n 0 2n 1)
bsp sp 0 v={0.4472*v(env)*sin(6.283185307179586*30e9*time)}
bsn sn 0 v={-0.4472*v(env)*sin(6.283185307179586*30e9*time)}

* the core's netlist joins each pair side's collectors to the common node through its own
* 0 V source, vprobe_p and vprobe_n, whose branch current runs from the side to the node
xfix vsrc rsrc sp sn iref vcc in_p in_n range out_p out_n fixture
xcore vcc 0 iref range da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out core
xnet in_p in_n out_p out_n vcc 0 da_in_p da_in_n vb_da da_out_p da_out_n fd_in_p fd_in_n vb_fd fd_out networks

.control
set num_threads=1
option method=gear reltol=5e-4
save v.xcore.vprobe_p#branch v.xcore.vprobe_n#branch
tran 0.5p 21.8n 0 0.8p
let iside_p = -v.xcore.vprobe_p#branch
let iside_n = -v.xcore.vprobe_n#branch
wrdata unit.txt iside_p iside_n
.endc
.end
