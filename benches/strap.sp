strap: whole circuit with 25 pH cascode base straps, driven in both ranges at 30 GHz
.include $ROOT/circuits/lodoubler.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/strap.spice

vsup vsrc 0 pwl(0 0 1n {vdd})
iiref 0 iref pwl(0 0 1n {iref_ua*1u})
* windows open 10 ns after the supply ramp and 8 ns after the range switch at 13.2 ns
vrange rsrc 0 pwl(0 {vdd} 13.2n {vdd} 13.25n 0)

venv env 0 pwl(0 0 1n 0 2n 1)
bsp sp 0 v={0.4472*v(env)*sin(6.283185307179586*30e9*time)}
bsn sn 0 v={-0.4472*v(env)*sin(6.283185307179586*30e9*time)}

xfix vsrc rsrc sp sn iref vcc in_p in_n range out_p out_n fixture
xdut in_p in_n out_p out_n vcc 0 iref range lodoubler_strap

* reltol 1e-4: the only row is a spur row, and at 5e-4 the numerical floor of lines
* beside the carrier reached -50.8 dBm at ff_cold
.control
set num_threads=1
option method=gear reltol=1e-4
save v(out_p) v(out_n)
tran 0.5p 23.4n 0 0.5p
let vd = v(out_p) - v(out_n)
wrdata strap.txt vd
.endc
.end
